"""The decks' cases in tests/cases, and the share of the faulty ones that the decks catch by the expected rule."""

import dataclasses
import importlib.util
import json
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from onpitch import cells, corners, kit, logic
from onpitch.bench import schematic, sweep
from onpitch.decks import crossing, erc
from onpitch.decks.layout import DeckError, Finding, Source
from onpitch.pcells.draw import Painter
from onpitch.progress import Progress
from onpitch.report import shown
from onpitch.spice.netlist import NetlistError, logical_lines, read_netlist

CASES = cells.ROOT / "tests" / "cases"
MISSES = CASES / "misses.toml"
LAYOUT_DECKS = ("abut", "taps")
CLEAN = "clean"
KIT_TABLE = CASES / "erc" / "kit_library.toml"
FOLDERS = {"abut": CASES / "abut", "taps": CASES / "taps", "erc": CASES / "erc", "blocks": CASES / "erc" / "blocks",
           "kit": KIT_TABLE}
REPORT = "cases.json"
SWEEP_RULE = "sweep.out_of_band"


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


def case_paths(deck: str, folder: Path | None = None) -> list[Path]:
    return sorted(path for path in (folder or CASES / deck).glob("*.py") if not path.name.startswith("_"))


def misses(path: Path = MISSES) -> dict[str, str]:
    """Cases listed as missed, with the reason for each."""
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    try:
        listed = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"{path.name}: not readable as TOML: {error}") from None
    if not all(isinstance(reason, str) and reason for reason in listed.values()):
        raise DeckError(f"{path.name}: every miss needs its reason")
    return listed


def base_layout(base: str, folder: Path) -> db.Layout:
    """The clean layout a case starts from: a built library cell, or NAME_xN, the decks' array of a slice,
    which is written into the folder so that runs in other folders never share it."""
    from onpitch.decks import tiling

    name, _, count = base.rpartition("_x")
    if name and count.isdigit():
        path = tiling.library_array(name, int(count), folder / "arrays")
    else:
        path = cells.gds_path(base)
    source = Source.read(path, base)
    return source.layout


def write(case: Case, folder: Path) -> Path:
    """The case's GDS: its base with its transform applied."""
    layout = base_layout(case.base, folder)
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


def own_labels(layout: db.Layout, cell: db.Cell, layer: str, text: str) -> list[db.Shape]:
    """The cell's own labels of a name on a layer's text and pin purposes, of which there must be one at least."""
    found = [shape for purpose in ("text", "pin") for shape in shapes_of(layout, cell, layer, purpose).each()
             if shape.is_text() and shape.text.string == text]
    if not found:
        raise ValueError(f"{cell.name} has no label {text} of its own on {layer}")
    return found


def relabel(layout: db.Layout, cell: db.Cell, layer: str, text: str, to_layer: str, to_purpose: str) -> None:
    """Put the labels of a name on another layer or purpose, where they stand."""
    target = shapes_of(layout, cell, to_layer, to_purpose)
    for shape in own_labels(layout, cell, layer, text):
        target.insert(shape.text)
        shape.delete()


def remove_label(layout: db.Layout, cell: db.Cell, layer: str, text: str) -> None:
    for shape in own_labels(layout, cell, layer, text):
        shape.delete()


def add_label(layout: db.Layout, cell: db.Cell, layer: str, text: str, x: int, y: int,
              purpose: str = "text") -> None:
    shapes_of(layout, cell, layer, purpose).insert(db.Text(text, db.Trans(x, y)))


# Corpus score

class CaseError(Exception):
    """A case file or the list of misses that can't be read, which ends the score with exit 2."""


@dataclass(frozen=True)
class Decision:
    """A case as the score counts it: what it expects, what its deck found, and whether that is right."""

    name: str
    clean: bool
    expected: tuple[str, ...]
    found: tuple[str, ...]
    error: str | None
    right: bool

    @property
    def reason(self) -> str:
        if self.error is not None:
            return f"the deck could not run: {self.error}"
        wanted = "clean" if self.clean else "; ".join(self.expected)
        return f"expected {wanted}, found {'; '.join(self.found) or 'nothing'}"

    def to_json(self) -> dict:
        return {"case": self.name, "clean": self.clean, "expected": list(self.expected), "found": list(self.found),
                "error": self.error, "right": self.right}


def crash(error: Exception) -> str:
    """A deck's error as the score reports it, with the kind of error where it is not one the decks raise."""
    if isinstance(error, (DeckError, erc.ErcError, NetlistError, sweep.SweepError, cells.CellError,
                          corners.CornerError)):
        return str(error)
    return f"{type(error).__name__}: {error}"


# Layout decks

def decide_layout(case: Case, folder: Path) -> Decision:
    try:
        outcome = run(case, folder)
    except Exception as error:
        outcome = Outcome(case, (), crash(error))
    expected = () if case.clean else (case.expect,)
    return Decision(case.name, case.clean, expected, tuple(sorted(outcome.rules)), outcome.error, outcome.right)


# ERC on a cell's netlist

def sweep_case(case: erc.Case, corner: str, work: Path) -> sweep.Result:
    """The sweep bench on an ERC case at one corner, with its pins from its *.PININFO line and the levels that
    the static rule expects at every node, outputs included."""
    folder = work / f"{case.path.stem}_{corner}"
    conditions = sweep.conditions_for(case.name, corner, environment={}, folder=folder)
    netlist = folder / f"{case.name}.spice"
    netlist.write_text(schematic.convert(case.path.read_text(), case.name))
    result = sweep.simulate(case.name, dataclasses.replace(conditions, netlist=netlist),
                            cells.read_schematic(case.path, case.name), functions=[], timed=False,
                            legal=case.legal)
    sweep.write_report(result)
    return result


def erc_name(case: erc.Case) -> str:
    return f"erc/{case.path.stem}"


def held_text(held: dict[str, tuple]) -> tuple[str, ...]:
    return tuple(f"held {node} {erc.vector_text(vectors)}" for node, vectors in sorted(held.items()))


def decide_erc(case: erc.Case, work: Path) -> Decision:
    name = erc_name(case)
    expected = tuple([f"erc.{kind} {node} {erc.vector_text(vectors)}" for (node, kind), vectors in case.expected.items()]
                     + [f"{SWEEP_RULE} {node}" for node in case.out_of_band])
    where = ""
    try:
        report = erc.run_case(case)
        flags = erc.found_flags(report)
        out_of_band = {}
        if case.simulated:
            for corner in corners.read():
                where = f"the sweep at {corner}: "
                out_of_band[corner] = sweep_case(case, corner, work).counts.out_of_band
    except Exception as error:
        return Decision(name, case.clean, expected, (), where + crash(error), False)
    found = tuple([f"erc.{kind} {node} {erc.vector_text(vectors)}" for (node, kind), vectors in sorted(flags.items())]
                  + [f"{SWEEP_RULE} {node} at {corner}" for corner, nodes in out_of_band.items() for node in nodes])
    held = erc.found_held(report)
    if held != case.held:
        expected += held_text(case.held)
        found += held_text(held)
        return Decision(name, case.clean, expected, found, None, False)
    if case.clean:
        right = not found
    else:
        flagged = all(set(vectors) <= set(flags.get(key, ())) for key, vectors in case.expected.items())
        simulated = all(any(node in nodes for nodes in out_of_band.values()) for node in case.out_of_band)
        right = flagged and simulated
    return Decision(name, case.clean, expected, found, None, right)


def decide_extracted(path: Path) -> Decision:
    """A library cell as the sign-off extracts it, a clean case of the ERC's static rule."""
    try:
        text = path.read_text(errors="replace")
        names = [line.split()[1] for line in logical_lines(text)
                 if line.lower().startswith(".subckt") and len(line.split()) > 1]
        if not names:
            raise erc.ErcError(f"{path} holds no .subckt")
        name = names[0]
        report = erc.analyse(read_netlist(text, name), cells.read_schematic(cells.schematic_path(name), name))
    except Exception as error:
        return Decision(f"erc/extracted {path.name}", True, (), (), crash(error), False)
    found = tuple(f"erc.{kind} {node} {erc.vector_text(vectors)}"
                  for (node, kind), vectors in sorted(erc.found_flags(report).items()))
    return Decision(f"erc/extracted {name}", True, (), found, None, not found)


# ERC on the kit's library

@dataclass(frozen=True)
class KitVerdict:
    """A kit cell's verdict as its schematic reads: its flags as NODE KIND, its held nodes and its three-state
    outputs with the condition that drives each."""

    name: str
    kind: str
    flags: frozenset[tuple[str, str]]
    held: tuple[str, ...]
    three_state: dict[str, str]

    @property
    def clean(self) -> bool:
        return not self.flags

    @property
    def case(self) -> str:
        return f"erc/kit {self.name}"


def read_kit_table(path: Path = KIT_TABLE) -> dict[str, KitVerdict]:
    if not path.is_file():
        raise CaseError(f"{shown(path)} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("cell")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CaseError(f"{path.name}: not readable as TOML: {error}") from None
    if not isinstance(entries, dict) or not entries:
        raise CaseError(f"{path.name}: no [cell.NAME] entries")
    verdicts = {}
    for name, entry in entries.items():
        flags = entry.get("flags", [])
        if not isinstance(entry.get("kind"), str) or not isinstance(flags, list):
            raise CaseError(f"{path.name}: {name} needs a kind and a list of flags")
        pairs = [tuple(flag.split()) for flag in flags if isinstance(flag, str)]
        if len(pairs) != len(flags) or any(len(pair) != 2 or pair[1] not in erc.KINDS_OF_FINDING for pair in pairs):
            raise CaseError(f"{path.name}: {name} has a flag that is not NODE KIND: {flags}")
        held, three_state = entry.get("held", []), entry.get("three_state", {})
        if not isinstance(held, list) or not all(isinstance(node, str) for node in held):
            raise CaseError(f"{path.name}: held of {name} is not a list of nodes")
        if not isinstance(three_state, dict) or not all(isinstance(value, str) for value in three_state.values()):
            raise CaseError(f"{path.name}: three_state of {name} is not a table of pins and their enables")
        verdicts[name] = KitVerdict(name, entry["kind"], frozenset(pairs), tuple(sorted(held)), three_state)
    return verdicts


def same_enable(first: str, second: str, inputs: tuple[str, ...]) -> bool:
    try:
        return logic.equivalent(first, second, inputs)
    except logic.LogicError:
        return False


def kit_text(flags, held, three_state) -> tuple[str, ...]:
    return tuple([f"erc.{kind} {node}" for node, kind in sorted(flags)]
                 + ([f"held {' '.join(held)}"] if held else [])
                 + [f"three_state {pin} {enable}" for pin, enable in sorted(three_state.items())])


def decide_kit(verdict: KitVerdict, found: erc.Report | Exception | None) -> Decision:
    expected = kit_text(verdict.flags, verdict.held, verdict.three_state)
    if found is None:
        return Decision(verdict.case, verdict.clean, expected, (), f"no {verdict.name} in the kit's CDL", False)
    if isinstance(found, Exception):
        return Decision(verdict.case, verdict.clean, expected, (), crash(found), False)
    flags = {(node, kind) for node, kind in erc.found_flags(found)}
    held = tuple(sorted(found.held))
    right = (flags == verdict.flags and held == verdict.held and set(found.three_state) == set(verdict.three_state)
             and all(same_enable(enable, found.three_state[pin], found.inputs)
                     for pin, enable in verdict.three_state.items()))
    return Decision(verdict.case, verdict.clean, expected, kit_text(flags, held, found.three_state), None, right)


def kit_decisions(table: Path = KIT_TABLE) -> list[Decision]:
    """Every cell of the kit's standard-cell CDL through the ERC, three-state outputs declared by the typical
    Liberty, against the table's verdict. A cell of the CDL that the table leaves out ends the score."""
    verdicts = read_kit_table(table)
    try:
        found = erc.check_library(kit.stdcell_cdl(), corners.kit_liberty(corners.typical()))
    except Exception as error:
        return [decide_kit(verdict, error) for verdict in verdicts.values()]
    strangers = sorted(set(found) - set(verdicts))
    if strangers:
        raise CaseError(f"{table.name} gives no verdict for {', '.join(strangers)} of the kit's CDL")
    return [decide_kit(verdict, found.get(name)) for name, verdict in verdicts.items()]


# ERC across cells

@dataclass(frozen=True)
class BlockCase:
    """A netlist of tests/cases/erc/blocks with the crossings it must raise, or the error it must be refused with."""

    path: Path
    clean: bool
    crossings: frozenset[tuple[str, str, str]]
    refusal: str | None

    @property
    def name(self) -> str:
        return f"blocks/{self.path.name}"


def read_block_case(path: Path) -> BlockCase:
    clean, crossings, refusal, withdrawn = False, set(), None, False
    for line in path.read_text().splitlines():
        if not line.startswith(("//", "*")):
            continue
        words = line.removeprefix("//").removeprefix("*").split()
        if words[:1] == ["expect"]:
            if words[1:] == ["clean"]:
                clean = True
            elif words[1:2] == ["error"] and len(words) > 2:
                refusal = " ".join(words[2:])
            elif len(words) == 4:
                crossings.add(tuple(words[1:]))
            else:
                raise CaseError(f"{path.name}: garbled expectation: {line}")
        elif words[:2] == ["without", "FULL_SWING_INPUTS"]:
            withdrawn = True
    if [clean, bool(crossings), refusal is not None].count(True) != 1:
        raise CaseError(f"{path.name}: states no single verdict")
    if withdrawn and refusal is None:
        raise CaseError(f"{path.name}: withdraws a declaration, which only a case the deck must refuse may do")
    return BlockCase(path, clean, frozenset(crossings), refusal)


def crossing_text(items) -> tuple[str, ...]:
    return tuple(f"{crossing.RULE} {' '.join(item)}" for item in sorted(items))


def decide_block(case: BlockCase) -> Decision:
    try:
        report = crossing.check_block(case.path)
    except Exception as error:
        return Decision(case.name, case.clean, crossing_text(case.crossings), (), crash(error), False)
    found = {(finding.driver.net, f"{finding.driver.instance}.{finding.driver.pin}",
              f"{finding.receiver.instance}.{finding.receiver.pin}") for finding in report.findings}
    right = not found if case.clean else case.crossings <= found
    return Decision(case.name, case.clean, crossing_text(case.crossings), crossing_text(found), None, right)


# Corpus

def corpus_paths(kind: str, folder: Path) -> list[Path]:
    if not folder.is_dir():
        raise CaseError(f"case folder {shown(folder)} is missing")
    if kind in LAYOUT_DECKS:
        return case_paths(kind, folder)
    if kind == "erc":
        return sorted(folder.glob("*.sp"))
    if kind == "blocks":
        return sorted(path for path in folder.iterdir()
                      if path.suffix in crossing.VERILOG_SUFFIXES + crossing.CDL_SUFFIXES)
    raise ValueError(f"no deck reads cases of kind {kind}")


def read_any(kind: str, path: Path) -> Case | erc.Case | BlockCase:
    """A case of any deck. Every failure is a CaseError that names its file."""
    try:
        if kind in LAYOUT_DECKS:
            return read_case(path)
        if kind == "erc":
            return erc.read_case(path)
        return read_block_case(path)
    except (DeckError, erc.ErcError, CaseError, OSError, UnicodeDecodeError) as error:
        message = str(error)
        raise CaseError(message if path.name in message else f"{shown(path)}: {message}") from None


def read_corpus(folders: dict[str, Path]) -> tuple[list[tuple[str, object]], dict[str, KitVerdict]]:
    """Every case of the folders, each with the kind of its deck, and the kit's table where one is given."""
    found = [(kind, read_any(kind, path)) for kind, folder in folders.items() if kind != "kit"
             for path in corpus_paths(kind, folder)]
    return found, read_kit_table(folders["kit"]) if "kit" in folders else {}


def case_names(found: list[tuple[str, object]], table: dict[str, KitVerdict]) -> set[str]:
    return ({erc_name(case) if kind == "erc" else case.name for kind, case in found}
            | {verdict.case for verdict in table.values()})


@dataclass
class Score:
    decisions: list[Decision]
    listed: dict[str, str] = field(default_factory=dict)
    refusals: list[str] = field(default_factory=list)

    @property
    def faulty(self) -> list[Decision]:
        return [decision for decision in self.decisions if not decision.clean]

    @property
    def clean(self) -> list[Decision]:
        return [decision for decision in self.decisions if decision.clean]

    @property
    def misses(self) -> list[Decision]:
        return [decision for decision in self.faulty if not decision.right]

    @property
    def false_alarms(self) -> list[Decision]:
        return [decision for decision in self.clean if not decision.right]

    @property
    def caught_pct(self) -> float:
        return percent(len(self.faulty) - len(self.misses), len(self.faulty))

    @property
    def false_alarm_pct(self) -> float:
        return percent(len(self.false_alarms), len(self.clean))

    @property
    def figures(self) -> dict[str, float | int]:
        return {"caught_pct": self.caught_pct, "false_alarm_pct": self.false_alarm_pct,
                "faulty": len(self.faulty), "clean": len(self.clean)}

    def lines(self) -> list[str]:
        """Each miss and false alarm with its reason, and each listed case that goes right now."""
        found = []
        for kind, decisions in (("miss", self.misses), ("false alarm", self.false_alarms)):
            for decision in decisions:
                listed = f" (listed: {self.listed[decision.name]})" if decision.name in self.listed else ""
                # One line each, whatever a deck's message holds, so that a line opens with its verdict
                found.append(" ".join(f"{kind} {decision.name}: {decision.reason}{listed}".split()))
        for decision in self.decisions:
            if decision.right and decision.name in self.listed:
                found.append(f"{decision.name} goes right now; take it off {MISSES.name}")
        if self.refusals:
            found.append(f"not scored, as each expects its deck to refuse it: {', '.join(self.refusals)}")
        return found

    def to_json(self) -> dict:
        figures = {key: None if isinstance(value, float) and math.isnan(value) else value
                   for key, value in self.figures.items()}
        return {**figures,
                "cases": [{**decision.to_json(), "listed": self.listed.get(decision.name)}
                          for decision in self.decisions],
                "not_scored": self.refusals}


def percent(part: int, whole: int) -> float:
    """A share in percent, not a number where there is nothing to share."""
    return 100 * part / whole if whole else math.nan


def score(folders: dict[str, Path], out: Path, listed_path: Path = MISSES, extracted: Path | None = None) -> Score:
    """Read every case of the folders, each keyed by the kind of its deck, then run each through its deck.

    An extracted netlist, which the sign-off gives its benches, is one clean case more."""
    try:
        listed = misses(listed_path)
    except DeckError as error:
        raise CaseError(str(error)) from None
    found, table = read_corpus(folders)
    names = case_names(found, table)
    strangers = sorted(set(listed) - names)
    if strangers:
        raise CaseError(f"{listed_path.name} lists {', '.join(strangers)}, which is no case")

    # Simulate the ERC's cases on every core while the other decks run. ngspice runs in each case's own
    # folder, so the folders are given whole.
    decisions, refusals = [], []
    work = out.resolve() / "sweep"
    total = len(found) + bool(table) + (extracted is not None)
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool, \
            Progress("cases", total, "cases") as progress:
        pending = [(kind, case, pool.submit(decide_erc, case, work) if kind == "erc" else None)
                   for kind, case in found]
        for kind, case, simulated in pending:
            if simulated is not None:
                decisions.append(simulated.result())
            elif kind in LAYOUT_DECKS:
                decisions.append(decide_layout(case, out))
            elif case.refusal is None:
                decisions.append(decide_block(case))
            else:
                refusals.append(case.name)
            progress.advance(note=erc_name(case) if kind == "erc" else case.name)
        if table:
            decisions += kit_decisions(folders["kit"])
            progress.advance(note="the kit's library")
        if extracted is not None:
            decisions.append(decide_extracted(extracted))
            progress.advance(note=extracted.name)
    return Score(decisions, listed, refusals)


def figure(value: float | int) -> str:
    return f"{value:.10g}" if isinstance(value, float) else str(value)


def write_report(result: Score, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    path = out / REPORT
    path.write_text(json.dumps(result.to_json(), indent=1) + "\n")
    return path


def main(out: Path, folders: dict[str, Path] | None = None, listed_path: Path = MISSES,
         environment=None) -> int:
    """Print every miss and false alarm and the figures. Exit 0 whatever the score, 2 when a case can't be read."""
    environment = os.environ if environment is None else environment
    extracted = Path(environment["SIGNOFF_NETLIST"]) if environment.get("SIGNOFF_NETLIST") else None
    # The sign-off runs each corner at once in a folder of its own, and the files go there
    if environment.get("SIGNOFF_DIR"):
        out = Path(environment["SIGNOFF_DIR"])
    try:
        result = score(folders or FOLDERS, out, listed_path, extracted)
        path = write_report(result, out)
    except (CaseError, OSError) as error:
        print(f"onpitch cases: {error}", file=sys.stderr)
        return 2
    for line in result.lines():
        print(line)
    print(f"report: {shown(path)}")
    for name, value in result.figures.items():
        print(f"{name} = {figure(value)}")
    return 0
