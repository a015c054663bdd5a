"""Timing arcs of a cell and the side states that make each of them."""

from dataclasses import dataclass, field

EDGES = ("fall", "rise")


@dataclass(frozen=True)
class Case:
    """One way to make an output edge: the other inputs held, the related pin moved from start."""
    side: tuple          # ((pin, level), ...)
    start: int           # related pin level before the edge
    before: object       # output before: 0, 1 or "z"
    after: object

    def levels(self, related):
        return dict(self.side) | {related: self.start}

    def label(self, related):
        return " ".join([f"{pin}={level}" for pin, level in self.side] + [f"{related}={self.start}->{1 - self.start}"])


@dataclass
class Arc:
    pin: str             # the output
    related: str         # the input that moves
    kind: str            # combinational, three_state_enable, three_state_disable
    sense: str = ""
    cases: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.related}-{self.pin}" + ("" if self.kind == "combinational" else f"/{self.kind.split('_')[-1]}")

    def edge_of(self, case):
        """1 for Liberty's rise tables, 0 for fall. A disable arc's rise table is the output leaving 0."""
        return 1 - case.before if self.kind == "three_state_disable" else case.after

    def cases_for(self, edge):
        return [case for case in self.cases if self.edge_of(case) == edge]


def sense_of(kind, case):
    """Positive when the related pin rises to make the edge (to enable or disable, for a three-state arc)."""
    rising = case.start == 0
    if kind == "combinational":
        return "positive_unate" if rising == (case.after == 1) else "negative_unate"
    return "positive_unate" if rising else "negative_unate"


def find_arcs(logic):
    """Every arc of the cell, each with all its side states."""
    found = {}
    for output in logic.outputs:
        for related in logic.inputs:
            others = [pin for pin in logic.inputs if pin != related]
            for levels in logic.states():
                if levels[related]:
                    continue
                side = tuple((pin, levels[pin]) for pin in others)
                low = logic.value(output.name, levels)
                high = logic.value(output.name, levels | {related: 1})
                if low == high:
                    continue
                for start, before, after in ((0, low, high), (1, high, low)):
                    if before == "z":
                        kind = "three_state_enable"
                    elif after == "z":
                        kind = "three_state_disable"
                    else:
                        kind = "combinational"
                    arc = found.setdefault((output.name, related, kind), Arc(output.name, related, kind))
                    arc.cases.append(Case(side, start, before, after))
    for arc in found.values():
        senses = {sense_of(arc.kind, case) for case in arc.cases}
        arc.sense = senses.pop() if len(senses) == 1 else "non_unate"
    return list(found.values())


def slowest(delays):
    """The case with the largest delay, from {case: delay}. Ties keep the first given."""
    if not delays:
        raise ValueError("no side state was measured")
    best = None
    for case, delay in delays.items():
        if best is None or delay > delays[best]:
            best = case
    return best
