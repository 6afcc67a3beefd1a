"""Plots of each cell's sweep at the sign-off corners, for a designer to see a degraded level."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch

from onpitch import cells, corners
from onpitch.bench import sweep
from onpitch.decks.layout import DeckError
from onpitch.spec import ROOT

EXPECTED = {0: ("expected 0", "v", "tab:blue"), 1: ("expected 1", "^", "tab:red"),
            None: ("not judged at switch level", "o", "tab:gray")}
ENERGIES = {"total": "cell, drivers and loads", "cell": "cell alone"}
FULL_SWING, STATED = "tab:green", "tab:purple"


@dataclass(frozen=True)
class Reading:
    node: str
    previous: str
    vector: str
    volts: float
    expected: int | None


@dataclass(frozen=True)
class Transition:
    previous: str
    vector: str
    energy_fj: dict[str, float]


@dataclass(frozen=True)
class Sweep:
    path: Path
    cell: str
    corner: str
    vdd: float
    temp: float | None
    bounds: tuple[float, float]
    readings: list[Reading]
    flags: dict[str, list[str]]
    transitions: list[Transition]

    @property
    def nodes(self) -> list[str]:
        return list(dict.fromkeys(reading.node for reading in self.readings))


@dataclass(frozen=True)
class Band:
    low: float
    high: float
    stated: bool

    def outside(self, reading: Reading) -> bool:
        """A level at its bound is good, as the sweep judges it."""
        if reading.expected == 0:
            return reading.volts > self.low
        if reading.expected == 1:
            return reading.volts < self.high
        return False


@dataclass
class Marks:
    out_of_band: list[tuple[str, Reading]] = field(default_factory=list)
    flagged: list[tuple[str, str]] = field(default_factory=list)


# Reports

def shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT.resolve())) if path.is_relative_to(ROOT.resolve()) else str(path)


def report_path(name: str, corner: str) -> Path:
    return sweep.WORK / f"{name}_{corner}" / sweep.REPORT


def fresh_report(name: str, corner: str) -> Path:
    """Run the sweep where its report is missing or older than the extracted netlist."""
    netlist = sweep.EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        raise DeckError(f"{name}: netlist {shown(netlist)} is missing (make extract)")
    path = report_path(name, corner)
    if path.is_file() and path.stat().st_mtime >= netlist.stat().st_mtime:
        return path
    try:
        # An empty environment keeps signoff's variables, if set, from moving the run elsewhere
        sweep.run(name, corner, environment={})
    except sweep.SweepError as error:
        raise DeckError(str(error)) from None
    return path


def number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a number")
    return float(value)


def vector(value, what: str) -> str:
    if not isinstance(value, str) or not value or set(value) - {"0", "1"}:
        raise ValueError(f"{what} is {value!r}, not a vector of 0 and 1")
    return value


def parse(data: dict, path: Path) -> Sweep:
    vdd = number(data["vdd"], "vdd")
    bounds = (number(data["bounds_v"]["low_max"], "bounds_v.low_max"),
              number(data["bounds_v"]["high_min"], "bounds_v.high_min"))
    if not 0 < bounds[0] < bounds[1] < vdd:
        raise ValueError(f"bounds_v of {bounds[0]:g} V and {bounds[1]:g} V are not in order below {vdd:g} V")
    readings = []
    for index, entry in enumerate(data["levels"]):
        where = f"levels[{index}]"
        expected = entry["expected"]
        if not (expected is None or type(expected) is int and expected in EXPECTED):
            raise ValueError(f"{where}.expected is {expected!r}, not 0, 1 or null")
        if not isinstance(entry["node"], str) or not entry["node"]:
            raise ValueError(f"{where}.node is {entry['node']!r}, not a node name")
        readings.append(Reading(entry["node"], vector(entry["from"], f"{where}.from"),
                                vector(entry["vector"], f"{where}.vector"),
                                number(entry["volts"], f"{where}.volts"), expected))
    transitions = []
    for index, entry in enumerate(data["transitions"]):
        where = f"transitions[{index}]"
        energies = {key: number(entry["energy_fj"][key], f"{where}.energy_fj.{key}")
                    for key in ENERGIES if key in entry["energy_fj"]}
        if not energies:
            raise ValueError(f"{where}.energy_fj has neither {' nor '.join(ENERGIES)}")
        transitions.append(Transition(vector(entry["from"], f"{where}.from"), vector(entry["to"], f"{where}.to"),
                                      energies))
    if not readings:
        raise ValueError("levels is empty")
    if not transitions:
        raise ValueError("transitions is empty")
    if len({tuple(transition.energy_fj) for transition in transitions}) > 1:
        raise ValueError("transitions name their energies unlike one another")
    flags = {}
    for node, flag in data["flags"].items():
        kinds = flag["kinds"]
        if not isinstance(kinds, list) or not all(isinstance(kind, str) for kind in kinds):
            raise ValueError(f"flags.{node}.kinds is {kinds!r}, not a list of names")
        flags[node] = sorted(kinds)
    temp = None if data.get("temp") is None else number(data["temp"], "temp")
    return Sweep(path, str(data["cell"]), str(data["corner"]), vdd, temp, bounds, readings, flags, transitions)


def read_report(path: Path, name: str | None = None, corner: str | None = None) -> Sweep:
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DeckError(f"sweep report {shown(path)} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeckError(f"sweep report {shown(path)} is not readable: {error}") from None
    try:
        found = parse(data, path)
    except KeyError as error:
        raise DeckError(f"sweep report {shown(path)} lacks {error}") from None
    except (TypeError, ValueError, AttributeError) as error:
        raise DeckError(f"sweep report {shown(path)} is garbled: {error}") from None
    for key, wanted, got in (("cell", name, found.cell), ("corner", corner, found.corner)):
        if wanted is not None and got != wanted:
            raise DeckError(f"sweep report {shown(path)} is of {key} {got}, not {wanted}")
    return found


# Bands

def bands(report: Sweep, stated: dict[str, tuple[cells.Level, cells.Level]]) -> dict[str, Band]:
    """Full swing for every node, or the stated levels for a reduced-swing output."""
    # SPICE names are alike in any case
    by_name = {pin.lower(): pair for pin, pair in stated.items()}
    missing = sorted(pin for pin in stated if pin.lower() not in {node.lower() for node in report.nodes})
    if missing:
        raise DeckError(f"sweep report {shown(report.path)} has no level of stated output {', '.join(missing)}")
    found = {}
    for node in report.nodes:
        pair = by_name.get(node.lower())
        if pair:
            found[node] = Band(pair[0].at(report.vdd), pair[1].at(report.vdd), True)
        else:
            found[node] = Band(*report.bounds, False)
    return found


# Drawing

def title(report: Sweep) -> str:
    temperature = "" if report.temp is None else f", {report.temp:g} C"
    return f"{report.cell} at {report.corner}, {report.vdd:g} V{temperature}\n{shown(report.path)}"


def draw_levels(axes, report: Sweep, stated: dict[str, tuple[cells.Level, cells.Level]]) -> Marks:
    """Each node's readings in transition order across its own slot, with its band."""
    marks = Marks()
    limits = bands(report, stated)
    full_swing = Band(*report.bounds, False)
    nodes = report.nodes
    for slot, node in enumerate(nodes):
        band = limits[node]
        colour = STATED if band.stated else FULL_SWING
        axes.fill_between([slot - 0.45, slot + 0.45], band.low, band.high, color=colour, alpha=0.08, linewidth=0)
        axes.hlines([band.low, band.high], slot - 0.45, slot + 0.45, colors=colour, linestyles="dashed",
                    linewidth=1)
        if slot:
            axes.axvline(slot - 0.5, color="0.85", linewidth=0.8)
        readings = [reading for reading in report.readings if reading.node == node]
        for index, reading in enumerate(readings):
            place = slot - 0.4 + 0.8 * (index + 0.5) / len(readings)
            _, marker, colour = EXPECTED[reading.expected]
            hollow = reading.expected is None
            axes.plot(place, reading.volts, marker=marker, markersize=5, linestyle="none",
                      color=colour, markerfacecolor="none" if hollow else colour)
            # Name the transition of each level that full swing would not hold
            if full_swing.outside(reading):
                axes.annotate(f"{reading.previous}>{reading.vector}", (place, reading.volts), xytext=(4, -3),
                              textcoords="offset points", fontsize=6, color="0.3")
            if band.outside(reading):
                axes.plot(place, reading.volts, marker="o", markersize=11, linestyle="none", color="black",
                          markerfacecolor="none", markeredgewidth=1.2)
                marks.out_of_band.append((report.corner, reading))

    # Flagged nodes
    names = []
    for node in nodes:
        if node in report.flags:
            names.append(f"{node} *")
            marks.flagged.append((report.corner, node))
        else:
            names.append(node)
    axes.set_xticks(range(len(nodes)), names, rotation=45 if len(nodes) > 4 else 0,
                    ha="right" if len(nodes) > 4 else "center", fontsize=8)
    for label, node in zip(axes.get_xticklabels(), nodes):
        if node in report.flags:
            label.set_color("tab:orange")
    axes.set_xlim(-0.5, len(nodes) - 0.5)
    volts = [reading.volts for reading in report.readings]
    margin = 0.05 * report.vdd
    axes.set_ylim(min(-margin, min(volts) - margin), max(report.vdd + margin, max(volts) + margin))
    axes.set_ylabel("level at the end of the period (V)")
    axes.set_xlabel("gate-feeding node, its transitions in bench order")

    # Legend
    seen = {reading.expected for reading in report.readings}
    handles = [Line2D([], [], marker=marker, linestyle="none", color=colour,
                      markerfacecolor="none" if expected is None else colour, label=label)
               for expected, (label, marker, colour) in EXPECTED.items() if expected in seen]
    if any(not band.stated for band in limits.values()):
        handles.append(Patch(facecolor=FULL_SWING, alpha=0.3, edgecolor=FULL_SWING,
                             label=f"full swing, {report.bounds[0]:.3g} V and {report.bounds[1]:.3g} V"))
    for node, band in limits.items():
        if band.stated:
            handles.append(Patch(facecolor=STATED, alpha=0.3, edgecolor=STATED,
                                 label=f"{node} stated, {band.low:.3g} V and {band.high:.3g} V"))
    handles.append(Line2D([], [], marker="o", markersize=9, linestyle="none", color="black",
                          markerfacecolor="none", label=f"out of band ({len(marks.out_of_band)})"))
    for node, kinds in report.flags.items():
        handles.append(Line2D([], [], linestyle="none", label=f"{node} * flagged: {', '.join(kinds)}"))
    if not report.flags:
        handles.append(Line2D([], [], linestyle="none", label="no node flagged"))
    axes.legend(handles=handles, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.22), ncol=2,
                frameon=False)
    return marks


def draw_energy(axes, report: Sweep) -> None:
    keys = list(report.transitions[0].energy_fj)
    places = range(len(report.transitions))
    if "total" in keys:
        axes.bar(places, [transition.energy_fj["total"] for transition in report.transitions], width=0.7,
                 color="tab:blue", alpha=0.6, label=ENERGIES["total"])
    if "cell" in keys:
        axes.plot(places, [transition.energy_fj["cell"] for transition in report.transitions], marker="o",
                  markersize=4, linestyle="none", color="black", label=ENERGIES["cell"])
    axes.axhline(0, color="0.5", linewidth=0.8)
    labels = [f"{transition.previous}>{transition.vector}" for transition in report.transitions]
    axes.set_xticks(places, labels, rotation=90, fontsize=7 if len(labels) <= 16 else 5)
    axes.set_xlim(-0.6, len(labels) - 0.4)
    which = "\n".join(f"{'bars' if key == 'total' else 'dots'} for the {ENERGIES[key]}" for key in keys)
    axes.set_ylabel(f"energy a transition (fJ)\n{which}", fontsize=9)
    axes.set_xlabel("transition, from > to")

    # Headroom for the legend above the tallest bar
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.2 * (high - low))
    axes.legend(fontsize=7, loc="upper right", ncol=len(keys))


def draw(name: str, reports: list[Sweep], stated: dict[str, tuple[cells.Level, cells.Level]], path: Path) -> Marks:
    """One column a corner: levels against their bands above, energy a transition below."""
    figure = Figure(figsize=(6.5 * len(reports), 10), layout="constrained")
    FigureCanvasAgg(figure)
    grid = figure.add_gridspec(2, len(reports), height_ratios=[3, 2])
    marks = Marks()
    for column, report in enumerate(reports):
        levels = figure.add_subplot(grid[0, column])
        found = draw_levels(levels, report, stated)
        levels.set_title(title(report), fontsize=10)
        marks.out_of_band += found.out_of_band
        marks.flagged += found.flagged
        draw_energy(figure.add_subplot(grid[1, column]), report)
    figure.suptitle(f"{name} sweep: levels against their bands, and energy a transition")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    return marks


def main(names: list[str], out: Path) -> int:
    found = corners.read()
    for name in names or cells.logic_cell_names():
        stated = cells.stated_levels(name)
        reports = [read_report(fresh_report(name, corner), name, corner) for corner in found]
        path = out / f"{name}.png"
        marks = draw(name, reports, stated, path)
        flagged = list(dict.fromkeys(node for _, node in marks.flagged))
        print(f"wrote {path}: {len(marks.out_of_band)} readings out of band at {' and '.join(found)}, "
              f"{len(flagged)} {'node' if len(flagged) == 1 else 'nodes'} flagged {' '.join(flagged)}".rstrip())
    return 0
