"""Boolean functions of cells, written as in Liberty: ! & * | + ^ and parentheses."""

import itertools
import re
from dataclasses import dataclass

from onpitch.tokens import Tokens

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&*|+^()])|(\S))")
# Liberty writes AND as * and OR as + too, as the kit's files do
SYNONYMS = {"*": "&", "+": "|"}


class LogicError(Exception):
    pass


def tokens(text: str) -> list[str]:
    found = []
    for name, operator, other in TOKEN.findall(text):
        if other:
            raise LogicError(f"function {text!r}: unexpected {other!r}")
        found.append(name or SYNONYMS.get(operator, operator))
    return found


class Parser(Tokens):
    """Precedence from low to high: | then ^ then & then !."""

    def __init__(self, text: str):
        super().__init__(tokens(text))
        self.text = text

    def unexpected(self, item, expected) -> Exception:
        return LogicError(f"function {self.text!r}: expected {expected or 'more'} at the end")

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise LogicError(f"function {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() == "|":
            self.take()
            tree = ("|", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() == "&":
            self.take()
            tree = ("&", tree, self.unary())
        return tree

    def unary(self):
        item = self.take()
        if item == "!":
            return ("!", self.unary())
        if item == "(":
            tree = self.either()
            self.take(")")
            return tree
        if item in "&|^)":
            raise LogicError(f"function {self.text!r}: unexpected {item!r}")
        return ("pin", item)


def evaluate(tree, values: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise LogicError(f"pin {tree[1]} has no value")
        return values[tree[1]]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def pins_of(tree) -> set[str]:
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(branch) for branch in tree[1:]))


@dataclass(frozen=True)
class Function:
    output: str
    text: str
    inputs: tuple[str, ...]

    @property
    def tree(self):
        return Parser(self.text).parse()

    def value(self, values: dict[str, int]) -> int:
        return evaluate(self.tree, values)

    def verilog(self) -> str:
        return self.text.replace("!", "~")


def parse(output: str, text: str, inputs: tuple[str, ...]) -> Function:
    tree = Parser(text).parse()
    unknown = pins_of(tree) - set(inputs)
    if unknown:
        raise LogicError(f"function of {output} names {', '.join(sorted(unknown))}, which are not inputs")
    return Function(output, text, tuple(inputs))


def equivalent(first: str, second: str, inputs: tuple[str, ...]) -> bool:
    """Whether two functions of the same inputs agree on every vector."""
    one, other = parse("first", first, inputs), parse("second", second, inputs)
    return all(one.value(values) == other.value(values) for values in vectors(inputs))


def vectors(inputs: tuple[str, ...]):
    """Every input vector, the first input as the most significant bit."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    side_states: tuple[tuple[tuple[str, int], ...], ...]

    def when(self) -> str:
        """The side states as a Liberty condition."""
        terms = []
        for state in self.side_states:
            literals = [name if value else f"!{name}" for name, value in state]
            terms.append("&".join(literals) if literals else "1")
        if len(terms) == 1:
            return terms[0]
        return "|".join(f"({term})" if "&" in term else term for term in terms)


def arcs(function: Function) -> list[Arc]:
    """Every input to output arc, one for each sense, with the side states that give it."""
    found = []
    for pin in function.inputs:
        others = tuple(name for name in function.inputs if name != pin)
        by_sense: dict[str, list] = {"positive_unate": [], "negative_unate": []}
        for side in vectors(others):
            low = function.value({**side, pin: 0})
            high = function.value({**side, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high > low else "negative_unate"
            by_sense[sense].append(tuple(side.items()))
        for sense, states in by_sense.items():
            if states:
                found.append(Arc(pin, function.output, sense, tuple(states)))
    return found
