"""Our row cells beside the kit's, and our characterisation of the kit's cells against the kit's Liberty."""

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from onpitch import cells, corners, kit, libparse, logic, spec
from onpitch.report import shown, table
from onpitch.studies import threshold
from onpitch.views import plans

OURS = ("onp_xnor2_1", "onp_xor2_1", "onp_xor2tg_1", "onp_xor2pt3_1", "onp_xnor2pt3_1", "onp_mux2pt2_1")
KIT_CELLS = ("sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_mux2_1")
CORNERS = ("tt", "ss")

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
# Attributes that must agree before two files' tables can be compared
SHARED_ATTRIBUTES = (
    "time_unit", "capacitive_load_unit", "voltage_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
)

LIBRARY = cells.BUILD / "lib"
KIT_LIBRARY = cells.BUILD / "kitlib"
RESULT = spec.ROOT / "results" / "xor_vs_kit.md"

TARGET = "make compare"
OUR_RUN = "`onpitch char --out build/lib` under `make lib`"
KIT_RUN = f"`onpitch char --out build/kitlib {' '.join(KIT_CELLS)}` under `{TARGET}`"

# Three significant figures, so that a rebuild elsewhere gives the same text
DIGITS = 3


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    """Values by input transition (rows, ns) and load (columns, pF), row after row."""

    transitions: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[float, ...]

    def at(self, row: int, column: int) -> float:
        return self.values[row * len(self.loads) + column]


@dataclass(frozen=True)
class Arc:
    """One timing or internal_power group of an output pin."""

    output: str
    related_pin: str
    when: str | None
    tables: dict[str, Table]

    @property
    def key(self) -> tuple[str, str, str | None]:
        return self.output, self.related_pin, self.when

    def describe(self) -> str:
        return f"{self.related_pin} to {self.output} when {self.when}"


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    leakage: float
    capacitances: dict[str, float]
    functions: dict[str, str]
    timings: tuple[Arc, ...]
    powers: tuple[Arc, ...]
    max_capacitances: dict[str, float] = field(default_factory=dict)


@dataclass(frozen=True)
class Errors:
    """Relative errors of ours against the kit's.

    The median of their magnitudes, the worst with its sign and the median with signs."""

    points: int
    median: float
    worst: float
    signed_median: float
    worst_point: tuple[float, float] | None = None


@dataclass(frozen=True)
class Matching:
    pairs: tuple[tuple[Arc, Arc], ...]
    only_ours: tuple[Arc, ...]
    only_kit: tuple[Arc, ...]
    unconditional_ours: int
    unconditional_kit: int


# Reading Liberty

def read_library(path: Path) -> libparse.Group:
    try:
        return libparse.read(path)
    except libparse.LibertyError as error:
        raise CompareError(str(error)) from None


def read_table(group: libparse.Group, where: str) -> Table:
    try:
        transitions, loads, values = group.grid()
    except libparse.LibertyError as error:
        raise CompareError(f"{where}: {error}") from None
    return Table(tuple(transitions), tuple(loads), tuple(values))


def canonical_when(text: str) -> str:
    """A condition that is a product of pins, in pin order with &, so that the kit's (!A0 * A1) is our !A0&A1."""
    compact = "".join(text.split())
    while compact.startswith("(") and compact.endswith(")") and "(" not in compact[1:-1]:
        compact = compact[1:-1]
    terms = re.split(r"[&*]", compact)
    if all(re.fullmatch(r"!?\w+", term) for term in terms):
        return "&".join(sorted(terms, key=lambda term: term.lstrip("!")))
    return compact


def read_arc(output: str, group: libparse.Group, kinds: tuple[str, ...], where: str) -> Arc:
    related = group.attributes.get("related_pin")
    if not isinstance(related, str):
        raise CompareError(f"{where}: a {group.kind} group of pin {output} has no related_pin")
    when = group.attributes.get("when")
    when = canonical_when(when) if isinstance(when, str) else None
    arc = f"{where}, {group.kind} {related} to {output} when {when}"
    tables = {}
    for kind in kinds:
        found = group.children(kind)
        if len(found) != 1:
            raise CompareError(f"{arc}: {len(found)} {kind} tables, not one")
        tables[kind] = read_table(found[0], f"{arc}, {kind}")
    return Arc(output, related, when, tables)


def read_cell(library: libparse.Group, name: str, path: Path) -> Cell:
    where = f"{shown(path)}, cell {name}"
    try:
        group = library.child("cell", name)
        area = float(group.attributes["area"])
        leakage = float(group.attributes["cell_leakage_power"])
    except libparse.LibertyError:
        raise CompareError(f"{path} has no cell {name}") from None
    except (KeyError, ValueError):
        raise CompareError(f"{where}: no numeric area or cell_leakage_power") from None
    capacitances, functions, timings, powers, limits = {}, {}, [], [], {}
    for pin in group.children("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            try:
                capacitances[pin.name] = float(pin.attributes["capacitance"])
            except (KeyError, ValueError):
                raise CompareError(f"{where}: input {pin.name} has no numeric capacitance") from None
        elif direction == "output":
            functions[pin.name] = pin.attributes.get("function", "")
            if "max_capacitance" in pin.attributes:
                try:
                    limits[pin.name] = float(pin.attributes["max_capacitance"])
                except ValueError:
                    raise CompareError(f"{where}: output {pin.name} has no numeric max_capacitance") from None
            timings += [read_arc(pin.name, timing, TIMING_TABLES, where) for timing in pin.children("timing")]
            powers += [read_arc(pin.name, power, POWER_TABLES, where) for power in pin.children("internal_power")]
    if not timings or not powers:
        raise CompareError(f"{where}: no timing or no internal_power group")
    return Cell(name, area, leakage, capacitances, functions, tuple(timings), tuple(powers), limits)


def check_shared(ours: libparse.Group, ours_path: Path, theirs: libparse.Group, theirs_path: Path) -> None:
    for name in SHARED_ATTRIBUTES:
        mine, other = ours.attributes.get(name), theirs.attributes.get(name)
        if mine is None or mine != other:
            raise CompareError(f"{name} is {mine} in {shown(ours_path)} and {other} in {shown(theirs_path)}")


# Figures at the middle point

LAST = -1


@dataclass(frozen=True)
class Reading:
    """Where a cell's tables are read: index_1[MIDDLE] and index_2[column], which lie at transition (ns) and
    load (pF)."""

    transition: float
    load: float
    column: int

    @property
    def limited(self) -> bool:
        return self.column == LAST

    def describe(self) -> str:
        place = "the max_capacitance" if self.limited else "the kit's middle point"
        return f"{self.transition:g} ns and {self.load:g} pF, {place}"


def reading(cell: Cell, point: tuple[float, float]) -> Reading:
    """The kit's middle point, or for a cell whose outputs allow less than its load, as a pass cell's do, the
    middle transition and the least max_capacitance, which must be the last load of its tables."""
    limit = min(cell.max_capacitances.values(), default=point[1])
    if limit < point[1]:
        return Reading(point[0], limit, LAST)
    return Reading(*point, plans.MIDDLE)


def value_at(table: Table, at: Reading, where: str) -> float:
    row = plans.MIDDLE
    if len(table.transitions) <= row or len(table.loads) <= row:
        raise CompareError(f"{where}: the table has no point {row}, {row}")
    column = at.column % len(table.loads)
    found = (table.transitions[row], table.loads[column])
    if not all(math.isclose(one, other, rel_tol=1e-6) for one, other in zip(found, (at.transition, at.load))):
        raise CompareError(f"{where}: point {row}, {column} is at {found[0]:g} ns and {found[1]:g} pF, not at "
                           f"{at.describe()}")
    return table.at(row, column)


def interpolated(table: Table, transition: float, load: float, where: str) -> float:
    """The middle transition's row at a load between two of the table's loads, linear as timing analysis reads it."""
    row = plans.MIDDLE
    if len(table.transitions) <= row or not math.isclose(table.transitions[row], transition, rel_tol=1e-6):
        raise CompareError(f"{where}: the table has no row {row} at {transition:g} ns")
    try:
        return libparse.interpolate(table.loads, [table.at(row, column) for column in range(len(table.loads))], load,
                                    "loads", "pF")
    except libparse.LibertyError as error:
        raise CompareError(f"{where}: {error}") from None


def worst_interpolated(arcs: tuple[Arc, ...], at: Reading, where: str) -> float:
    """The worst delay over the arcs at a load that need not lie on the tables' grid."""
    return max(interpolated(arc.tables[kind], at.transition, at.load, f"{where}, {kind} of {arc.describe()}")
               for arc in arcs for kind in DELAY_TABLES)


def worst_at(arcs: tuple[Arc, ...], kind: str, at: Reading, where: str) -> float:
    return max(value_at(arc.tables[kind], at, f"{where}, {kind} of {arc.describe()}") for arc in arcs)


def energy_at(arcs: tuple[Arc, ...], at: Reading, where: str) -> float:
    return statistics.fmean(value_at(arc.tables[kind], at, f"{where}, {kind} of {arc.describe()}")
                            for arc in arcs for kind in POWER_TABLES)


def truth_table(cell: Cell) -> tuple:
    """Output values over every input vector, with the inputs in name order, whatever they are called."""
    inputs = tuple(sorted(cell.capacitances))
    try:
        functions = [logic.parse(output, text, inputs) for output, text in sorted(cell.functions.items())]
    except logic.LogicError as error:
        raise CompareError(f"{cell.name}: {error}") from None
    return len(inputs), tuple(tuple(function.value(vector) for vector in logic.vectors(inputs))
                              for function in functions)


# Errors against the kit

def relative_errors(ours: Table, theirs: Table, where: str) -> list[float]:
    """(ours - kit) / kit at every grid point, on grids that must be the same."""
    shape = (len(ours.transitions), len(ours.loads)), (len(theirs.transitions), len(theirs.loads))
    if shape[0] != shape[1]:
        raise CompareError(f"{where}: ours is {shape[0][0]} by {shape[0][1]} points, the kit's "
                           f"{shape[1][0]} by {shape[1][1]}")
    for axis, mine, other in (("index_1", ours.transitions, theirs.transitions), ("index_2", ours.loads, theirs.loads)):
        if not all(math.isclose(one, two, rel_tol=1e-6) for one, two in zip(mine, other)):
            raise CompareError(f"{where}: {axis} differs from the kit's")
    errors = []
    for mine, other in zip(ours.values, theirs.values):
        if other == 0:
            raise CompareError(f"{where}: the kit's table holds a zero")
        errors.append((mine - other) / other)
    return errors


def summarise(errors: list[float], points: list[tuple[float, float]] | None = None) -> Errors:
    """The statistics of the errors, with the grid point of the worst where points are given alongside."""
    if not errors:
        raise CompareError("no grid point to compare")
    index = max(range(len(errors)), key=lambda index: (abs(errors[index]), errors[index]))
    return Errors(len(errors), statistics.median(abs(error) for error in errors), errors[index],
                  statistics.median(errors), points[index] if points else None)


def match_arcs(ours: tuple[Arc, ...], theirs: tuple[Arc, ...], where: str) -> Matching:
    """Arcs paired by output, related_pin and when. Those without when are counted and left out."""
    sides = []
    for name, arcs in (("ours", ours), ("the kit's", theirs)):
        keyed = {}
        for arc in arcs:
            if arc.when is None:
                continue
            if arc.key in keyed:
                raise CompareError(f"{where}: {name} has two arcs {arc.describe()}")
            keyed[arc.key] = arc
        sides.append(keyed)
    mine, other = sides
    return Matching(
        tuple((arc, other[key]) for key, arc in mine.items() if key in other),
        tuple(arc for key, arc in mine.items() if key not in other),
        tuple(arc for key, arc in other.items() if key not in mine),
        sum(arc.when is None for arc in ours),
        sum(arc.when is None for arc in theirs))


def compare_cell(ours: Cell, theirs: Cell, where: str) -> tuple[dict[str, Errors], Matching]:
    matching = match_arcs(ours.timings, theirs.timings, where)
    if not matching.pairs:
        raise CompareError(f"{where}: no arc of ours matches one of the kit's")
    found = {}
    for kind in TIMING_TABLES:
        errors, points = [], []
        for mine, other in matching.pairs:
            table = mine.tables[kind]
            errors += relative_errors(table, other.tables[kind], f"{where}, {kind} of {mine.describe()}")
            points += [(transition, load) for transition in table.transitions for load in table.loads]
        found[kind] = summarise(errors, points)
    return found, matching


# Text

def significant(value: float, digits: int = DIGITS) -> str:
    if value == 0:
        return "0"
    rounded = round(value, digits - 1 - math.floor(math.log10(abs(value))))
    if rounded == 0:
        return "0"
    # Rounding may carry into a new leading digit, as 9.996 does to 10.0
    decimals = max(digits - 1 - math.floor(math.log10(abs(rounded))), 0)
    return f"{rounded:.{decimals}f}"


def percent(value: float) -> str:
    return significant(value * 100)


def signed_percent(value: float) -> str:
    text = percent(value)
    return text if text.startswith("-") or text == "0" else f"+{text}"


def direction(value: float) -> str:
    text = percent(value)
    return "even" if text == "0" else "fast" if value < 0 else "slow"


def conditions(corner: corners.Corner) -> str:
    return f"{corner.name}, {corner.vdd:g} V and {corner.temp:g} C"


NUMBERS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")


def spelled(number: int) -> str:
    return NUMBERS[number] if number < len(NUMBERS) else str(number)


def count(number: int, noun: str) -> str:
    return f"{number} {noun}" + ("" if number == 1 else "s")


def listing(words: list[str]) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


@dataclass(frozen=True)
class CornerData:
    corner: corners.Corner
    point: tuple[float, float]
    ours_path: Path
    kit_path: Path
    reference_path: Path
    ours: dict[str, Cell]
    kit: dict[str, Cell]
    reference: dict[str, Cell]


def read_corner(corner: corners.Corner, library: Path, kit_library: Path) -> CornerData:
    try:
        point = plans.read_grid(corner).middle
        reference_path = corners.kit_liberty(corner)
    except (plans.CharError, corners.CornerError) as error:
        raise CompareError(str(error)) from None
    ours_path = library / f"{corner.library}.lib"
    kit_path = kit_library / f"{corner.library}.lib"
    ours_group, kit_group = read_library(ours_path), read_library(kit_path)
    reference_group = read_library(reference_path)
    check_shared(kit_group, kit_path, reference_group, reference_path)
    return CornerData(
        corner, point, ours_path, kit_path, reference_path,
        {name: read_cell(ours_group, name, ours_path) for name in OURS},
        {name: read_cell(kit_group, name, kit_path) for name in KIT_CELLS},
        {name: read_cell(reference_group, name, reference_path) for name in KIT_CELLS})


def thresholds() -> tuple[str, str]:
    """The delay threshold and the transition's thresholds, as a sentence names them."""
    stimulus = spec.current()["stimulus"]
    low, high = stimulus["slew_pct"]
    return f"{stimulus['delay_pct']:g}%", f"{low:g}% and {high:g}%"


def design_text(data: list[CornerData]) -> list[str]:
    delay, slew = thresholds()
    described = listing([f"{one.corner.name} (mos_{one.corner.process} at {one.corner.vdd:g} V and "
                         f"{one.corner.temp:g} C)" for one in data])
    kit_files = listing([one.reference_path.stem.removeprefix("sg13g2_stdcell_") for one in data])
    every = spelled(len(OURS) + len(KIT_CELLS))
    return [
        "## Design",
        "",
        f"We set our cells {listing(list(OURS))} beside the kit's {listing(list(KIT_CELLS))}, and we check our "
        f"characterisation of the kit's {spelled(len(KIT_CELLS))} cells against the kit's own Liberty.",
        "",
        f"All {every} cells go through the same characterisation. onpitch char simulates with ngspice the "
        "netlist that `signoff extract` writes with Magic, on the kit's own grid of input transitions and loads at "
        f"each corner, with the same stimulus, the delay taken at {delay} of the supply and the transition between "
        f"{slew}. A pass cell, whose outputs an input drives through a channel, keeps the kit's transitions but "
        "takes loads of its own, from the kit's first up to the cell's max_capacitance. For our cells it takes the "
        "pins and the logic from cells/NAME/ and the area from the LEF. For a kit cell it takes the pin directions, "
        "the logic and the area from the kit's typical Liberty, and writes its Liberty to build/kitlib, apart from "
        "our library.",
        "",
        f"We use the corners {described}, the conditions of the kit's Liberty files {kit_files}. In the first "
        f"comparison all {every} cells come from our own flow, so a difference between two cells is a difference "
        "between the circuits. The second shows how far our flow lies from the kit's own characterisation of the "
        "same cells.",
        "",
    ]


def middle_text(data: list[CornerData]) -> list[str]:
    lines = [
        "## Cells at the middle point",
        "",
        f"We read each table at the kit's middle grid point, index_1[{plans.MIDDLE}] and index_2[{plans.MIDDLE}] "
        "counted from 0. cell_rise, cell_fall, rise_transition and fall_transition are each the largest over the "
        "cell's arcs, which are its timing groups. The internal energy is the mean of rise_power and fall_power over "
        "the cell's internal_power groups at the same point. The leakage is cell_leakage_power, the mean over the "
        "input states, and the input capacitance is each input pin's capacitance, the mean of its rising and falling "
        "values.",
        "",
        "A cell whose outputs allow less than the middle point's load, as our pass cells' do, has tables whose loads "
        f"end at that max_capacitance. We read it at index_1[{plans.MIDDLE}] and at its last load, so that its "
        "figures lie within the range in which timing analysis lets it be used. The load column gives the load at "
        "which each cell is read.",
        "",
        *table(["corner", f"input transition, index_1[{plans.MIDDLE}] (ns)", f"load, index_2[{plans.MIDDLE}] (pF)"],
               [[one.corner.name, f"{one.point[0]:g}", f"{one.point[1]:g}"] for one in data]),
    ]
    for one in data:
        lines += middle_corner(one)
    return lines


def middle_corner(data: CornerData) -> list[str]:
    everyone = {**data.ours, **data.kit}
    pins = sorted({pin for cell in everyone.values() for pin in cell.capacitances})
    header = ["cell", "area (um^2)", *(f"C({pin}) (fF)" for pin in pins), "load (pF)",
              *(f"{kind} (ps)" for kind in TIMING_TABLES), "leakage (pW)", "internal energy (fJ)", "Liberty"]
    rows, figures = [], {}
    readings = {name: reading(cell, data.point) for name, cell in everyone.items()}
    for name, cell in everyone.items():
        where = f"{name} at {data.corner.name}"
        worst = {kind: worst_at(cell.timings, kind, readings[name], where) for kind in TIMING_TABLES}
        energy = energy_at(cell.powers, readings[name], where)
        figures[name] = (cell.area, max(worst[kind] for kind in DELAY_TABLES), energy, cell.leakage)
        path = data.ours_path if name in data.ours else data.kit_path
        rows.append([name, significant(cell.area),
                     *(significant(cell.capacitances[pin] * 1e3) if pin in cell.capacitances else "none"
                       for pin in pins),
                     f"{readings[name].load:g}",
                     *(significant(worst[kind] * 1e3) for kind in TIMING_TABLES),
                     significant(cell.leakage), significant(energy * 1e3), shown(path)])

    lines = [
        f"### {conditions(data.corner)}",
        "",
        f"Our cells' figures come from {shown(data.ours_path)}, written by {OUR_RUN}. The kit cells' figures come "
        f"from {shown(data.kit_path)}, written by {KIT_RUN}.",
        "",
        *table(header, rows),
    ]
    sentences = [f"At {data.corner.name} we set each of our cells against the kit cell of the same logic."]
    logic_of = {name: truth_table(cell) for name, cell in everyone.items()}
    for name in data.ours:
        partners = [other for other in data.kit if logic_of[other] == logic_of[name]]
        if not partners:
            sentences.append(f"No kit cell here has the logic of {name}.")
            continue
        partner = partners[0]
        ratios = [significant(mine / other) for mine, other in zip(figures[name], figures[partner])]
        if readings[name].load != readings[partner].load:
            theirs = worst_interpolated(everyone[partner].timings, readings[name], f"{partner} at {data.corner.name}")
            sentences.append(f"{name} takes {ratios[0]} times the area of {partner} and "
                             f"{significant(figures[name][1] / theirs)} times its worst delay at "
                             f"{significant(readings[name].load * 1e3)} fF, where the kit cell's tables are read "
                             "between their loads as timing analysis reads them.")
        elif cells.stated_levels(name):
            sentences.append(f"{name} takes {ratios[0]} times the area of {partner} and {ratios[1]} times its "
                             "worst delay.")
        else:
            sentences.append(f"{name} takes {ratios[0]} times the area of {partner}, {ratios[1]} times its worst "
                             f"delay, {ratios[2]} times its internal energy and {ratios[3]} times its "
                             "leakage.")
    lines += [" ".join(sentences), ""]
    for name, cell in data.ours.items():
        if cells.stated_levels(name):
            lines += [reduced_swing(name, figures[name][2] < 0), ""]
        if readings[name].limited:
            lines += [limit_text(name, cell, data.point), ""]
    return lines


def limit_text(name: str, cell: Cell, point: tuple[float, float]) -> str:
    below = [pin for pin, limit in sorted(cell.max_capacitances.items()) if limit < point[1]]
    limits = listing([f"{significant(cell.max_capacitances[pin] * 1e3)} fF on {pin}" for pin in below])
    return (f"{name} allows at most {limits}, less than the middle point's load, so its row gives its figures at "
            "that load, the last of its tables, and at the middle input transition.")


def reduced_swing(name: str, giving_back: bool = False) -> str:
    slew = thresholds()[1]
    sentences = [
        f"{name} swings short of the rails. Our characteriser takes its transitions between {slew} of its own "
        "swing rather than of the supply, so they do not compare one to one with the full-swing cells', and "
        "neither do its leakage and internal energy.",
        "Its leakage counts the power drawn from the inputs as well as from VDD, and so holds the static current "
        "of any state in which its devices fight.",
    ]
    if name in threshold.CELLS:
        sentences.append(f"The report {threshold.TITLE} measures that current.")
    if giving_back:
        sentences.append("Its internal energy is negative here because VDD fights an input in one state. Liberty "
                         "books that state's leakage from the middle of the input's ramp, while a slow ramp opens "
                         "and closes the fight gradually, and the internal energy gives back the difference.")
    return " ".join(sentences)


def reference_text(data: list[CornerData]) -> list[str]:
    lines = [
        "## Our characterisation against the kit's Liberty",
        "",
        f"For each of the kit's {spelled(len(KIT_CELLS))} cells we pair the timing arcs of our characterisation "
        "with the kit's by output, related_pin and when, and take the relative error (ours - kit) / kit at every "
        "grid point of every pair. "
        "Each row gives the median of its magnitude, the worst point with its sign, and the median of the signed "
        "error. A negative signed median means that our figures run fast, shorter than the kit's, and a positive "
        "one that they run slow. The kit's file also holds arcs without when, each timing one input over every "
        "state of the others, which our characteriser does not write. We leave those out.",
        "",
    ]
    everything = []
    for one in data:
        text, results = reference_corner(one)
        lines += text
        everything += [errors for _, _, errors in results]
    signed = [errors.signed_median for errors in everything]
    worst = max((errors.worst for errors in everything), key=lambda error: (abs(error), error))
    names = listing([one.corner.name for one in data])
    side = "below" if worst < 0 else "above"
    lines += ["### Result", "",
              f"Over {names}, the signed median errors of our characterisation of the kit's cells lie between "
              f"{signed_percent(min(signed))}% and {signed_percent(max(signed))}% in all {len(signed)} tables. "
              f"The worst grid point lies {percent(abs(worst))}% {side} the kit's figure.", ""]
    return lines


def reference_corner(data: CornerData) -> tuple[list[str], list[tuple[str, str, Errors]]]:
    rows, results, one_sided, left_out = [], [], [], 0
    for name in KIT_CELLS:
        where = f"{name} at {data.corner.name}"
        found, matching = compare_cell(data.kit[name], data.reference[name], where)
        left_out += matching.unconditional_kit
        one_sided += [[name, arc.describe(), "ours"] for arc in matching.only_ours]
        one_sided += [[name, arc.describe(), "the kit's"] for arc in matching.only_kit]
        for kind in TIMING_TABLES:
            errors = found[kind]
            results.append((name, kind, errors))
            rows.append([name, kind, str(len(matching.pairs)), str(errors.points), percent(errors.median),
                         signed_percent(errors.worst), signed_percent(errors.signed_median),
                         direction(errors.signed_median)])

    lines = [
        f"### {conditions(data.corner)}",
        "",
        f"Ours come from {shown(data.kit_path)}, written by {KIT_RUN}. The kit's come from "
        f"{shown(data.reference_path)}.",
        "",
        *table(["cell", "table", "arcs", "points", "median error (%)", "worst error (%)", "signed median (%)",
                "ours runs"], rows),
    ]
    medians = [errors.median for _, _, errors in results]
    name, kind, worst = max(results, key=lambda result: (abs(result[2].worst), result[2].worst))
    fast = sum(direction(errors.signed_median) == "fast" for _, _, errors in results)
    slow = sum(direction(errors.signed_median) == "slow" for _, _, errors in results)
    total = len(results)
    if fast == total or slow == total:
        leaning = f"Ours runs {'fast' if fast else 'slow'} in all {total} tables."
    else:
        leaning = f"Ours runs fast in {fast} of the {total} tables and slow in {slow}."
    place = (f" at an input transition of {worst.worst_point[0]:g} ns and a load of {worst.worst_point[1]:g} pF"
             if worst.worst_point else "")
    sentences = [
        f"At {data.corner.name} the median error of the {total} tables lies between {percent(min(medians))}% "
        f"and {percent(max(medians))}%.",
        f"The worst point is {signed_percent(worst.worst)}%, in the {kind} of {name}{place}.",
        leaning,
    ]
    for group, label in ((DELAY_TABLES, "delays"), (TRANSITION_TABLES, "transitions")):
        signed = [errors.signed_median for _, kind, errors in results if kind in group]
        sentences.append(f"The signed medians of the {label} lie between {signed_percent(min(signed))}% and "
                         f"{signed_percent(max(signed))}%.")
    sentences.append(f"We leave out the kit's {count(left_out, 'arc')} without when.")
    lines += [" ".join(sentences), ""]
    if one_sided:
        lines += ["These arcs are in one file only, and take no part in the errors above.", "",
                  *table(["cell", "arc", "only in"], one_sided)]
    else:
        lines += ["Every arc with a when in one file has its match in the other.", ""]
    return lines, results


def report(library: Path | None = None, kit_library: Path | None = None) -> str:
    library, kit_library = library or LIBRARY, kit_library or KIT_LIBRARY
    try:
        known = corners.read()
    except corners.CornerError as error:
        raise CompareError(str(error)) from None
    missing = [name for name in CORNERS if name not in known]
    if missing:
        raise CompareError(f"corner {', '.join(missing)} is not in {corners.LIMITS.name}")
    data = [read_corner(known[name], library, kit_library) for name in CORNERS]
    lines = [
        f"Generated by `{TARGET}` from onpitch/studies/compare.py. Do not edit.",
        "",
        "# Our row cells against the kit's",
        "",
        *design_text(data),
        *middle_text(data),
        *reference_text(data),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m onpitch.studies.compare",
                                     description="compare our row cells with the kit's")
    parser.add_argument("--out", default=str(RESULT), help="report to write (default: results/xor_vs_kit.md)")
    parser.add_argument("--kit-cells", action="store_true", help="print the kit cells compared and stop")
    arguments = parser.parse_args(argv)
    if arguments.kit_cells:
        print(*KIT_CELLS)
        return 0
    path = Path(arguments.out)
    try:
        text = report()
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except (CompareError, kit.KitError, spec.SpecError, cells.CellError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
