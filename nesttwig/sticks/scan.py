"""Token scanner for the text form of the Sticks Standard.

Tokens are taken by the longest-token rule, so TOPS is a name and TOP a keyword, and a minus sign
that touches a digit belongs to the number. Comments are bracketed, nest, and count as space.
Every character that is neither a name character nor a special character separates tokens, which
is how the Standard's commas in `20,0` work.
"""

from dataclasses import dataclass

# X and Y are field names only after a period, so that pins may be named X and Y
KEYWORDS = frozenset({
    "CELL", "MACRO", "COMPONENTS", "TWIGS", "CONSTRAINTS",
    "TOP", "LEFT", "RIGHT", "BOTTOM", "POINT", "CONNECTOR", "END",
})
FIELDS = ("X", "Y")
SPECIAL = frozenset("().:;<>=-+")
MAX_DIGITS = 30


class SticksError(Exception):
    """A fault in a Sticks file, with the place where it was found."""

    def __init__(self, message, line=None, column=None, source=None):
        self.message, self.line, self.column, self.source = message, line, column, source
        super().__init__(self.text())

    def text(self):
        where = ":".join(str(part) for part in (self.source, self.line, self.column) if part is not None)
        return f"{where}: {self.message}" if where else self.message


@dataclass(frozen=True)
class Token:
    kind: str           # keyword, name, number, special, end
    value: object
    line: int
    column: int
    text: str = ""


def _letter(char):
    return "a" <= char <= "z" or "A" <= char <= "Z"


def _digit(char):
    return "0" <= char <= "9"


def _namechar(char):
    return _letter(char) or _digit(char) or char == "_"


def scan(text, source=None):
    tokens = []
    at, line, column = 0, 1, 1
    openings = []

    def advance(count=1):
        nonlocal at, line, column
        for _ in range(count):
            if text[at] == "\n":
                line, column = line + 1, 1
            else:
                column += 1
            at += 1

    while at < len(text):
        char = text[at]

        # comments
        if char == "[":
            openings.append((line, column))
            advance()
            continue
        if char == "]":
            if not openings:
                raise SticksError("] closes no comment", line, column, source)
            openings.pop()
            advance()
            continue
        if openings:
            advance()
            continue

        start = (line, column)
        if _letter(char):
            end = at
            while end < len(text) and _namechar(text[end]):
                end += 1
            word = text[at:end]
            tokens.append(Token("keyword" if word in KEYWORDS else "name", word, *start, word))
            advance(end - at)
        elif _digit(char) or char == "-" and at + 1 < len(text) and _digit(text[at + 1]):
            end = at + 1
            while end < len(text) and _digit(text[end]):
                end += 1
            if end - at - (char == "-") > MAX_DIGITS:
                raise SticksError(f"a number of more than {MAX_DIGITS} digits", line, column, source)
            tokens.append(Token("number", int(text[at:end]), *start, text[at:end]))
            advance(end - at)
        elif char in SPECIAL:
            tokens.append(Token("special", char, *start, char))
            advance()
        elif char == "_":
            raise SticksError("a name must begin with a letter", line, column, source)
        else:
            advance()

    if openings:
        raise SticksError("comment is never closed", *openings[0], source)
    tokens.append(Token("end", None, line, column))
    return tokens
