"""The layout decks' cases in tests/cases: small generators, each a transform of a clean cell or array."""

import importlib.util
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from onpitch import cells
from onpitch.decks.layout import DeckError, Finding, Source
from onpitch.pcells.draw import Painter

CASES = cells.ROOT / "tests" / "cases"
MISSES = CASES / "misses.toml"
LAYOUT_DECKS = ("abut", "taps")
CLEAN = "clean"


@dataclass(frozen=True)
class Case:
    """A case's file, the deck it is for, the clean cell or array it starts from, and its verdict."""

    path: Path
    deck: str
    base: str
    expect: str
    module: object

    @property
    def name(self) -> str:
        return f"{self.deck}/{self.path.stem}"

    @property
    def clean(self) -> bool:
        return self.expect == CLEAN


def read_case(path: Path) -> Case:
    path = Path(path)
    deck = path.parent.name
    if deck not in LAYOUT_DECKS:
        raise DeckError(f"{path}: a case of a layout deck lies in tests/cases/{' or '.join(LAYOUT_DECKS)}")
    module_spec = importlib.util.spec_from_file_location(f"onpitch_case_{deck}_{path.stem}", path)
    module = importlib.util.module_from_spec(module_spec)
    try:
        module_spec.loader.exec_module(module)
    except Exception as error:
        raise DeckError(f"{path}: {type(error).__name__}: {error}") from None
    base, expect = getattr(module, "BASE", None), getattr(module, "EXPECT", None)
    if not isinstance(base, str) or not base:
        raise DeckError(f"{path}: BASE names no clean cell or array")
    if not isinstance(expect, str) or not (expect == CLEAN or expect.startswith(f"{deck}.")):
        raise DeckError(f"{path}: EXPECT is neither {CLEAN!r} nor a rule of {deck}")
    if not callable(getattr(module, "transform", None)):
        raise DeckError(f"{path}: no transform(layout, cell)")
    return Case(path, deck, base, expect, module)


def case_paths(deck: str) -> list[Path]:
    return sorted(path for path in (CASES / deck).glob("*.py") if not path.name.startswith("_"))


def misses() -> dict[str, str]:
    """Cases listed as missed, with the reason for each."""
    if not MISSES.is_file():
        raise DeckError(f"{MISSES} is missing")
    try:
        listed = tomllib.loads(MISSES.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"{MISSES.name}: not readable as TOML: {error}") from None
    if not all(isinstance(reason, str) and reason for reason in listed.values()):
        raise DeckError(f"{MISSES.name}: every miss needs its reason")
    return listed


def base_layout(base: str) -> db.Layout:
    """The clean layout a case starts from: a built library cell, or NAME_xN, the decks' array of a slice."""
    from onpitch.decks import tiling

    name, _, count = base.rpartition("_x")
    if name and count.isdigit():
        path = tiling.library_array(name, int(count))
    else:
        path = cells.gds_path(base)
    source = Source.read(path, base)
    return source.layout


def write(case: Case, folder: Path) -> Path:
    """The case's GDS: its base with its transform applied."""
    layout = base_layout(case.base)
    top = layout.cell(case.base)
    case.module.transform(layout, top)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{case.deck}_{case.path.stem}.gds"
    layout.write(str(path))
    return path


def check(case: Case, path: Path) -> list[Finding]:
    from onpitch.decks import abut, taps

    source = Source.read(path)
    if case.deck == "abut":
        if abut.is_array(source):
            return abut.check_array(source)
        sides = getattr(case.module, "SIDES", None)
        return abut.check_slice(source, sides or abut.declared_sides(source.name))
    return taps.check(source, bool(getattr(case.module, "SLICE", False)))


@dataclass(frozen=True)
class Outcome:
    case: Case
    findings: tuple[Finding, ...]
    error: str | None

    @property
    def rules(self) -> set[str]:
        return {finding.rule for finding in self.findings}

    @property
    def right(self) -> bool:
        """A clean case with no finding, or a faulty one with its rule; an error is never right."""
        if self.error is not None:
            return False
        return not self.findings if self.case.clean else self.case.expect in self.rules

    def __str__(self) -> str:
        if self.error is not None:
            return f"{self.case.name}: the deck could not run: {self.error}"
        found = ", ".join(sorted(self.rules)) or "nothing"
        return f"{self.case.name}: expected {self.case.expect}, found {found}"


def run(case: Case, folder: Path) -> Outcome:
    try:
        return Outcome(case, tuple(check(case, write(case, folder))), None)
    except DeckError as error:
        return Outcome(case, (), str(error))


# Transforms that the cases share, on a cell's own shapes, in nm

def painter(layout: db.Layout, cell: db.Cell) -> Painter:
    return Painter(layout, cell)


def shapes_of(layout: db.Layout, cell: db.Cell, layer: str, purpose: str = "drawing") -> db.Shapes:
    return cell.shapes(painter(layout, cell).layer_index(layer, purpose))


def cut(layout: db.Layout, cell: db.Cell, layer: str, box: db.Box, purpose: str = "drawing") -> None:
    """Remove a box from a layer of the cell."""
    shapes = shapes_of(layout, cell, layer, purpose)
    region = db.Region(shapes) - db.Region(box)
    texts = [shape.text for shape in shapes.each() if shape.is_text()]
    shapes.clear()
    shapes.insert(region)
    for text in texts:
        shapes.insert(text)


def move(layout: db.Layout, cell: db.Cell, layer: str, inside: db.Box, dx: int, dy: int,
         purpose: str = "drawing") -> int:
    """Move the polygons of a layer that lie inside a box, and return how many moved."""
    shapes = shapes_of(layout, cell, layer, purpose)
    moved = [shape for shape in shapes.each() if not shape.is_text() and shape.bbox().inside(inside)]
    for shape in moved:
        shape.transform(db.Trans(dx, dy))
    return len(moved)


def move_label(layout: db.Layout, cell: db.Cell, layer: str, text: str, dx: int, dy: int) -> None:
    for purpose in ("text", "pin"):
        for shape in shapes_of(layout, cell, layer, purpose).each():
            if shape.is_text() and shape.text.string == text:
                shape.transform(db.Trans(dx, dy))
