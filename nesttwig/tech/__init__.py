"""Technology parts of the Sticks Standard: component names, connector types and twig colours."""


class TechnologyError(Exception):
    pass


class Technology:
    """What a technology part tells the Sticks reader. Subclasses fill in the tables."""

    name = ""

    def knows(self, component_type):
        raise NotImplementedError

    def component(self, component_type, params):
        """The connector names of a component, after its parameters are checked."""
        raise NotImplementedError

    def connector(self, params):
        raise NotImplementedError

    def twig(self, color, params):
        raise NotImplementedError


def integers(params, what):
    if params is None or any(not isinstance(value, int) or isinstance(value, bool) for value in params):
        raise TechnologyError(f"{what} takes whole numbers, not {shown(params)}")
    return list(params)


def shown(params):
    return "nothing" if params is None else "(" + " ".join(str(value) for value in params) + ")"
