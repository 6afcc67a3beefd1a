"""A reader for Liberty files: groups, simple and complex attributes, and tables read between their points."""

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

from onpitch.tokens import Tokens

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    arguments: list[str]
    attributes: dict[str, object] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind: str, argument: str | None = None) -> "Group":
        for group in self.children(kind):
            if argument is None or (group.arguments and group.arguments[0] == argument):
                return group
        raise LibertyError(f"{self.kind} {self.name}: no {kind} {argument or ''}".rstrip())

    @property
    def name(self) -> str:
        return self.arguments[0] if self.arguments else ""

    def grid(self) -> tuple[list[float], list[float], list[float]]:
        """A table's index_1, index_2 and values, whose count must fill the grid."""
        first, second, values = self.floats("index_1"), self.floats("index_2"), self.floats("values")
        if len(values) != len(first) * len(second):
            raise LibertyError(f"{self.kind} {self.name}: {len(values)} values for {len(first)} by "
                               f"{len(second)} points")
        return first, second, values

    def floats(self, attribute: str) -> list[float]:
        """A table's values or an index, as one flat list."""
        value = self.attributes.get(attribute)
        if value is None:
            raise LibertyError(f"{self.kind} {self.name}: no {attribute}")
        text = ",".join(value if isinstance(value, list) else [value])
        try:
            return [float(item) for item in text.replace('"', "").split(",") if item.strip()]
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name}: {attribute} is not numeric") from None


def tokens(text: str) -> list[str]:
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable text at character {position}")
            break
        position = match.end()
        comment, string, punctuation, _, word = match.groups()
        if comment is not None or (string is None and punctuation is None and word is None):
            continue
        found.append(string if string is not None else punctuation if punctuation is not None else word)
    return found


class Reader(Tokens):
    def __init__(self, text: str):
        super().__init__(tokens(text))

    def unexpected(self, item, expected) -> Exception:
        if item is None:
            return LibertyError(f"file ends where {expected or 'more'} was expected")
        return LibertyError(f"{expected!r} expected, {item!r} found (token {self.position})")

    def arguments(self) -> list[str]:
        self.take("(")
        values = []
        while self.peek() != ")":
            item = self.take()
            if item != ",":
                values.append(item.strip('"') if item.startswith('"') else item)
        self.take(")")
        return values

    def statement(self, parent: Group) -> None:
        name = self.take()
        if self.peek() == ":":
            self.take()
            value = self.take()
            parent.attributes[name] = value.strip('"') if value.startswith('"') else value
            if self.peek() == ";":
                self.take()
            return
        arguments = self.arguments()
        if self.peek() == "{":
            self.take()
            group = Group(name, arguments)
            while self.peek() != "}":
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
        else:
            parent.attributes[name] = arguments
            if self.peek() == ";":
                self.take()


def parse(text: str) -> Group:
    reader = Reader(text)
    top = Group("file", [])
    while reader.peek() is not None:
        reader.statement(top)
    libraries = top.children("library")
    if len(libraries) != 1:
        raise LibertyError(f"{len(libraries)} library groups, not one")
    return libraries[0]


def read(path: Path) -> Group:
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path.name}: {error}") from None


def interpolate(points: list[float], values: list[float], at: float, axis: str, unit: str) -> float:
    """The value at a point of one index, linear between the two points around it, as timing analysis reads a
    table. axis and unit name the index, such as the loads in pF."""
    if not points[0] <= at <= points[-1]:
        raise LibertyError(f"{at:g} {unit} lies outside the {axis} {points[0]:g} to {points[-1]:g} {unit}")
    index = max(bisect.bisect_left(points, at), 1)
    low, high = points[index - 1], points[index]
    share = (at - low) / (high - low) if high > low else 0.0
    return values[index - 1] + share * (values[index] - values[index - 1])
