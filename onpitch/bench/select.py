"""Select delay of the pass cells with their data inputs driven by a kit cell, against ideal sources."""

import argparse
import functools
import itertools
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from onpitch import cells, corners, kit, libparse, logic, spec
from onpitch.bench import schematic, sweep
from onpitch.decks import crossing, erc
from onpitch.report import shown, table
from onpitch.spice import measure, ngspice
from onpitch.spice.measure import FALL, RISE
from onpitch.spice.netlist import SUPPLIES, Netlist, NetlistError, read_netlist
from onpitch.spice.ngspice import node

WORK = cells.BUILD / "select"
EXTRACTED = cells.BUILD / "extracted"
REPORT = WORK / "select_delay.json"
DOCUMENT = WORK / "select_delay.md"
DERATE = WORK / "derate.tcl"
BLOCK_NETLIST = cells.BUILD / "block" / "6_final.v"
GENERATOR = "onpitch/bench/select.py"
TARGET = "make select"

DRIVER = "sg13g2_inv_1"
CASES = ("ideal", "driven")
DATA = "select.data"
WORKERS = 2

# Each run holds its vector for LEAD from the operating point, ramps the moving input once and
# then holds it for one period of the sweep, as the characteriser starts from its operating point
LEAD = 100e-12
LARGEST_STEP = 1e-12

# The hand calculation takes a run whose data driver ends with less standing current than this,
# since a fight at the end vector would add its current to the charge the driver moves
STANDING_CURRENT = 1e-6
AGREEMENT = 2.0


class SelectError(Exception):
    pass


# Arcs of a pass cell

@dataclass(frozen=True)
class Edge:
    """One direction of the moving input and the output edge it makes."""

    input_edge: str
    output_edge: str
    before: tuple[int, ...]
    after: tuple[int, ...]
    sources: tuple[str, ...]


@dataclass(frozen=True)
class Arc:
    """A moving input that only gates, with the other inputs held and the output charged through a data input."""

    moving: str
    output: str
    side: tuple[tuple[str, int], ...]
    data: tuple[str, ...]
    edges: tuple[Edge, ...]

    def describe(self) -> str:
        held = ", ".join(f"{pin} = {bit}" for pin, bit in self.side)
        return f"{self.moving} to {self.output}" + (f", {held}" if held else "")

    def tag(self) -> str:
        return "_".join([self.moving, *(f"{pin}-{bit}" for pin, bit in self.side)])


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    data_inputs: tuple[str, ...]
    pass_outputs: tuple[str, ...]
    arcs: tuple[Arc, ...]


def reached(netlist: Netlist, states: dict[str, str], start: str, stops: set[str]) -> set[str]:
    """Nets joined to start through conducting channels, not crossing a supply or an input."""
    edges: dict[str, list[str]] = {}
    for device in netlist.devices:
        if erc.conducts(device, states[device.gate]):
            edges.setdefault(device.drain, []).append(device.source)
            edges.setdefault(device.source, []).append(device.drain)
    found, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        if net in stops and net != start:
            continue
        for other in edges.get(net, ()):
            if other not in found:
                found.add(other)
                frontier.append(other)
    return found


def find_arcs(netlist: Netlist, report: erc.Report, functions) -> tuple[Arc, ...]:
    """Every arc whose moving input reaches no pass output through a channel, before or after its edge,
    and whose output charge flows through a data input at the output's new level."""
    inputs = report.inputs
    data = netlist.pass_inputs(inputs)
    stops = set(SUPPLIES) | set(inputs)
    found = []
    for output in netlist.pass_outputs(inputs, report.outputs):
        for moving in inputs:
            others = tuple(pin for pin in inputs if pin != moving)
            for side in itertools.product((0, 1), repeat=len(others)):
                held = dict(zip(others, side))
                edges = []
                for start in (0, 1):
                    before = tuple(held.get(pin, start) for pin in inputs)
                    after = tuple(held.get(pin, 1 - start) for pin in inputs)
                    old, new = report.expected(output, before, functions), report.expected(output, after, functions)
                    if old == new:
                        continue
                    joined_before = reached(netlist, report.states[before], output, stops)
                    joined_after = reached(netlist, report.states[after], output, stops)
                    if moving in joined_before | joined_after:
                        continue
                    sources = tuple(pin for pin in data if pin != moving and pin in joined_after
                                    and held[pin] == new)
                    if sources:
                        edges.append(Edge(RISE if start == 0 else FALL, RISE if new else FALL, before, after,
                                          sources))
                if edges:
                    found.append(Arc(moving, output, tuple(held.items()),
                                     tuple(pin for pin in others if pin in data), tuple(edges)))
    return tuple(found)


def read_cell(name: str, netlist_path: Path | None = None) -> Cell:
    """The cell's data inputs, pass outputs and select arcs, from the netlist that is simulated."""
    path = Path(netlist_path) if netlist_path else EXTRACTED / f"{name}.spice"
    if not path.is_file():
        raise SelectError(f"{name}: netlist {shown(path)} is missing (make extract)")
    try:
        schematic = cells.read_schematic(cells.schematic_path(name), name)
        functions = cells.functions(name)
        netlist = read_netlist(path.read_text(errors="replace"), name)
        report = erc.analyse(netlist, schematic)
    except (cells.CellError, erc.ErcError, NetlistError) as error:
        raise SelectError(f"{name}: {error}") from None
    pass_outputs = netlist.pass_outputs(report.inputs, report.outputs)
    if not pass_outputs:
        raise SelectError(f"{name}: no output is reached from an input through a channel, so it is no pass cell")
    arcs = find_arcs(netlist, report, functions)
    if not arcs:
        raise SelectError(f"{name}: no arc moves its output through a data input")
    return Cell(name, path, netlist.ports, report.inputs, netlist.pass_inputs(report.inputs), pass_outputs, arcs)


def pass_cells(config: Path = cells.CONFIG) -> list[str]:
    """Row cells of the library whose schematic passes an input to an output through a channel."""
    found = []
    try:
        data = tomllib.loads(config.read_text())
        row = data.get("library", {}).get("row", True)
        rows = {entry.get("name"): entry.get("row", row) for entry in data.get("cell", [])}
        for name in cells.cell_names(config):
            if not rows.get(name, row):
                continue
            schematic = cells.read_schematic(cells.schematic_path(name), name)
            netlist = read_netlist(cells.schematic_path(name).read_text(), name)
            if netlist.pass_outputs(schematic.inputs, schematic.outputs):
                found.append(name)
    except (cells.CellError, NetlistError, tomllib.TOMLDecodeError, OSError) as error:
        raise SelectError(str(error)) from None
    if not found:
        raise SelectError(f"{shown(config)} lists no pass cell")
    return found


# Drive from Liberty

@dataclass(frozen=True)
class Drive:
    """Slopes of cell_rise and cell_fall over load at one input transition, in ns/pF (kOhm)."""

    cell: str
    pin: str
    rise: float
    fall: float

    def slope(self, edge: str) -> float:
        return self.rise if edge == RISE else self.fall


def load_slope(group: libparse.Group, transition: float, where: str) -> float:
    """Least-squares slope over load of one delay table, interpolated at the transition."""
    try:
        transitions, loads, values = group.grid()
        if len(loads) < 2:
            raise SelectError(f"{where}: fewer than two loads")
        rows = range(len(transitions))
        column = [libparse.interpolate(transitions, [values[row * len(loads) + index] for row in rows], transition,
                                       "transitions", "ns") for index in range(len(loads))]
    except libparse.LibertyError as error:
        raise SelectError(f"{where}: {error}") from None
    mean_load, mean_delay = sum(loads) / len(loads), sum(column) / len(column)
    covariance = sum((load - mean_load) * (delay - mean_delay) for load, delay in zip(loads, column))
    spread = sum((load - mean_load) ** 2 for load in loads)
    return covariance / spread


def middle_transition(library: libparse.Group, cell: str) -> float:
    """The middle input transition of the cell's first delay table."""
    for pin in library.child("cell", cell).children("pin"):
        for timing in pin.children("timing"):
            for group in timing.children("cell_rise") + timing.children("cell_fall"):
                transitions, _, _ = group.grid()
                return transitions[len(transitions) // 2]
    raise SelectError(f"cell {cell} has no delay table")


KINDS = {RISE: "cell_rise", FALL: "cell_fall"}


def slopes(library: libparse.Group, cell: str, pin: str, edge: str, transition: float,
           related: str | None = None) -> list[float]:
    """Slopes of every delay table of the output's edge, or of the arcs from one input."""
    try:
        group = library.child("cell", cell).child("pin", pin)
    except libparse.LibertyError as error:
        raise SelectError(str(error)) from None
    kind = KINDS[edge]
    return [load_slope(table, transition, f"{cell} {pin} {kind} of {timing.attributes.get('related_pin')}")
            for timing in group.children("timing") if related in (None, timing.attributes.get("related_pin"))
            for table in timing.children(kind)]


def input_slope(library: libparse.Group, cell: str, pin: str, related: str, edge: str, transition: float) -> float:
    found = slopes(library, cell, pin, edge, transition, related)
    if not found:
        raise SelectError(f"{cell} pin {pin} has no {KINDS[edge]} table from {related}")
    return max(found)


def drive(library: libparse.Group, cell: str, pin: str, transition: float) -> Drive:
    """The output's weakest slope over every arc, for each edge."""
    weakest = {}
    for edge in (RISE, FALL):
        found = slopes(library, cell, pin, edge, transition)
        if not found:
            raise SelectError(f"{cell} pin {pin} has no {KINDS[edge]} table")
        weakest[edge] = max(found)
    return Drive(cell, pin, weakest[RISE], weakest[FALL])


def weaker_edges(candidate: Drive, reference: Drive) -> list[str]:
    """Edges on which the candidate's delay grows faster with load than the reference's."""
    return [edge for edge in (RISE, FALL) if candidate.slope(edge) > reference.slope(edge)]


# Kit cells

def read_liberty(path: Path) -> libparse.Group:
    if not path.is_file():
        raise SelectError(f"Liberty {shown(path)} is missing")
    try:
        library = libparse.read(path)
    except libparse.LibertyError as error:
        raise SelectError(f"{shown(path)}: {error}") from None
    units = (library.attributes.get("time_unit"), library.attributes.get("capacitive_load_unit"))
    if units != ("1ns", ["1", "pf"]):
        raise SelectError(f"{shown(path)}: units are {units[0]} and {units[1]}, not 1ns and 1 pf")
    return library


@dataclass(frozen=True)
class Driver:
    """A kit cell with one output, and the input levels that hold its output at each level."""

    name: str
    output: str
    ports: tuple[str, ...]
    holds: dict[int, dict[str, int]]


def kit_spice() -> Path:
    path = kit.stdcell_dir() / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise SelectError(f"{shown(path)} is missing")
    return path


def read_driver(name: str, library: libparse.Group) -> Driver:
    """The driver holds each level through the input whose arc is slowest with load for that edge, with the
    other inputs at the first values that let it through, which leaves one conducting path."""
    try:
        group = library.child("cell", name)
    except libparse.LibertyError:
        raise SelectError(f"the kit's Liberty has no cell {name}") from None
    pins = {pin.name: pin.attributes.get("direction") for pin in group.children("pin")}
    inputs = tuple(pin for pin, direction in pins.items() if direction == "input")
    outputs = [pin for pin, direction in pins.items() if direction == "output"]
    if not inputs or len(outputs) != 1:
        raise SelectError(f"driver {name} has {len(inputs)} inputs and {len(outputs)} outputs, not one output")
    output = outputs[0]
    # The kit writes AND and OR as * and +
    text = str(group.child("pin", output).attributes.get("function")).strip('"').replace("*", "&").replace("+", "|")
    try:
        function = logic.parse(output, text, inputs)
    except logic.LogicError as error:
        raise SelectError(f"driver {name}: {error}") from None
    transition = middle_transition(library, name)
    holds = {}
    for level, edge in ((1, RISE), (0, FALL)):
        slopes = {pin: input_slope(library, name, output, pin, edge, transition) for pin in inputs}
        pin = max(inputs, key=lambda candidate: slopes[candidate])
        others = tuple(other for other in inputs if other != pin)
        for side in logic.vectors(others):
            values = {bit: function.value({**side, pin: bit}) for bit in (0, 1)}
            if values[0] != values[1]:
                holds[level] = {**side, pin: next(bit for bit in (0, 1) if values[bit] == level)}
                break
        else:
            raise SelectError(f"driver {name}: no input moves {output}")
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", kit_spice().read_text())
    if not match:
        raise SelectError(f"{shown(kit_spice())} has no subcircuit {name}")
    ports = tuple(match.group(1).split())
    if set(ports) != {*inputs, output, "VDD", "VSS"}:
        raise SelectError(f"driver {name} has ports {' '.join(ports)}, not {' '.join(inputs)} {output} VDD VSS")
    return Driver(name, output, ports, holds)


# Decks

@dataclass(frozen=True)
class Run:
    """One edge of one arc at one corner, with ideal or driven data inputs, in a folder of its own."""

    cell: Cell
    arc: Arc
    edge: Edge
    corner: corners.Corner
    case: str
    folder: Path

    @property
    def key(self) -> tuple:
        return (self.cell.name, self.arc.tag(), self.edge.input_edge, self.corner.name, self.case)


def ramp_time() -> float:
    stimulus = spec.current()["stimulus"]
    low, high = stimulus["slew_pct"]
    return stimulus["edge_ps"] * 1e-12 * 100 / (high - low)


def stop_time() -> float:
    return LEAD + ramp_time() + spec.current()["stimulus"]["period_ns"] * 1e-9


def deck(run: Run, driver: Driver) -> str:
    cell, arc, edge, corner = run.cell, run.arc, run.edge, run.corner
    stimulus = spec.current()["stimulus"]
    vdd = corner.vdd
    ramp = ramp_time()
    held = dict(arc.side)
    start = edge.before[cell.inputs.index(arc.moving)] * vdd
    end = edge.after[cell.inputs.index(arc.moving)] * vdd
    lines = [
        f"{cell.name} select delay: {arc.describe()}, {arc.moving} {edge.input_edge}s, data inputs {run.case}, "
        f"at {corner.describe()}",
        *corner.model_lines(),
        f'.include "{cell.netlist.resolve()}"',
        f'.include "{kit_spice()}"',
        ngspice.OPTIONS,
        "",
        f"vsupply vdd 0 {vdd:g}",
        "vground vss 0 0",
        f"vin_{node(arc.moving)} {node(arc.moving)} 0 pwl(0 {start:g} {LEAD:.6g} {start:g} {LEAD + ramp:.6g} {end:g})",
    ]
    for pin in cell.inputs:
        if pin == arc.moving:
            continue
        level = held[pin]
        if run.case == "driven" and pin in arc.data:
            holds = driver.holds[level]
            connections = {driver.output: f"drive_{node(pin)}", "VDD": "vdd", "VSS": "vss",
                           **{input_pin: f"hold_{node(pin)}_{node(input_pin)}" for input_pin in holds}}
            lines += [f"vhold_{node(pin)}_{node(input_pin)} hold_{node(pin)}_{node(input_pin)} 0 {bit * vdd:g}"
                      for input_pin, bit in holds.items()]
            lines += [f"xdriver_{node(pin)} {' '.join(connections[port] for port in driver.ports)} {driver.name}",
                      f"vdata_{node(pin)} drive_{node(pin)} {node(pin)} 0"]
        else:
            lines.append(f"vdata_{node(pin)} {node(pin)} 0 {level * vdd:g}")
    supplies = {"VDD": "vdd", "VSS": "vss"}
    lines.append(f"xdut {' '.join(supplies.get(port, node(port)) for port in cell.ports)} {cell.name}")
    for pin in cell.pass_outputs:
        lines += [f"xload_{node(pin)} load_{node(pin)} {node(pin)} vdd vss {stimulus['load']}",
                  f"cload_{node(pin)} {node(pin)} vss {spec.current()['liberty']['pass_max_capacitance_ff']:g}f"]
    probes = [f"v({node(pin)})" for pin in cell.inputs + cell.pass_outputs]
    probes += [f"i(vdata_{node(pin)})" for pin in cell.inputs if pin != arc.moving]
    lines += [
        "",
        ".control",
        *ngspice.WRDATA_SETTINGS,
        f"tran {LARGEST_STEP:g} {stop_time():.6g} 0 {LARGEST_STEP:g}",
        f"wrdata {DATA} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Reading:
    """The delay, the output before the edge, at the delay's threshold and at the end, and for each data input
    the charge it delivers from the ramp's start to the output's crossing, beyond what it delivered before."""

    delay: float
    start: float
    threshold: float
    end: float
    charges: dict[str, float]
    standing: dict[str, float]
    droops: dict[str, float]


def delivered(run: Run, pin: str, columns: dict) -> list[float]:
    """Current from the data source or driver into the pin.

    ngspice gives a source's current from its positive node through it, which is out of an ideal
    source's pin and into the pin from a driver's sensing source."""
    current = columns[f"i(vdata_{node(pin)})"]
    return current if run.case == "driven" and pin in run.arc.data else [-value for value in current]


def read_run(run: Run, columns: dict) -> Reading:
    vdd = run.corner.vdd
    level = vdd * spec.current()["stimulus"]["delay_pct"] / 100
    time = columns["time"]
    output = columns[f"v({node(run.arc.output)})"]
    moved = measure.last_crossing(time, columns[f"v({node(run.arc.moving)})"], level, run.edge.input_edge,
                                  f"input {run.arc.moving}")
    reached_at = measure.last_crossing(time, output, level, run.edge.output_edge, f"output {run.arc.output}")
    if reached_at <= moved:
        raise SelectError(f"output {run.arc.output} crosses {level:.3g} V before input {run.arc.moving} does")
    held = dict(run.arc.side)
    charges, standing, droops = {}, {}, {}
    for pin in run.arc.data:
        current = delivered(run, pin, columns)
        before = sweep.value_at(time, current, LEAD)
        charges[pin] = sweep.integral(time, [value - before for value in current], LEAD, reached_at)
        standing[pin] = current[-1]
        droops[pin] = max(abs(volts - held[pin] * vdd) for volts in columns[f"v({node(pin)})"])
    return Reading(reached_at - moved, sweep.value_at(time, output, LEAD), level, output[-1], charges, standing,
                   droops)


def simulate(run: Run, driver: Driver) -> Reading:
    where = f"{run.cell.name} at {run.corner.name}, {run.arc.describe()}, {run.arc.moving} {run.edge.input_edge}s, " \
            f"{run.case}"
    folder = run.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA).unlink(missing_ok=True)
    path = folder / "select.sp"
    path.write_text(deck(run, driver))
    try:
        ngspice.run(path, folder)
        columns = ngspice.read_columns(folder / DATA)
        if columns["time"][-1] < stop_time() * (1 - 1e-9):
            raise SelectError(f"the transient stopped at {columns['time'][-1] * 1e9:.4g} ns")
        return read_run(run, columns)
    except (ngspice.NgspiceError, measure.MeasureError, SelectError, KeyError) as error:
        raise SelectError(f"{where}: {error}") from None


def plan(cell: Cell, corner_list: list[corners.Corner], work: Path) -> list[Run]:
    runs = []
    for arc in cell.arcs:
        for edge in arc.edges:
            for corner in corner_list:
                folder = work / cell.name / corner.name / f"{arc.tag()}_{edge.input_edge}"
                runs += [Run(cell, arc, edge, corner, case, folder / case) for case in CASES]
    return runs


# Bench

def ratio_of(ideal: float, driven: float) -> float:
    if not ideal > 0:
        raise SelectError(f"ideal delay of {ideal * 1e12:.4g} ps is not positive")
    return driven / ideal


def worst(measurements: list[dict]) -> dict:
    if not measurements:
        raise SelectError("no measurement")
    return max(measurements, key=lambda item: item["ratio"])


def agrees(measured: float, calculated: float, factor: float = AGREEMENT) -> bool:
    """Within a factor, exclusive, of each other."""
    if not (measured > 0 and calculated > 0):
        return False
    return 1 / factor < measured / calculated < factor


def hand_calculation(measurements: list[dict], drive_of: Drive, typical: str) -> dict:
    """The driver's added RC for the typical corner's largest difference with one data source and no standing
    current: the Liberty slope of the driver's edge times the charge it moves over the output's change."""
    candidates = [item for item in measurements
                  if item["corner"] == typical and len(item["sources"]) == 1
                  and abs(item["standing_ua"][item["sources"][0]]) * 1e-6 < STANDING_CURRENT]
    if not candidates:
        raise SelectError(f"no {typical} edge has one data source and no standing current")
    chosen = max(candidates, key=lambda item: item["driven_ps"] - item["ideal_ps"])
    source = chosen["sources"][0]
    charge = abs(chosen["charge_fc"][source]) * 1e-15
    swing = abs(chosen["threshold_v"] - chosen["start_v"])
    resistance = drive_of.slope(chosen["edge"]) * 1e3
    calculated = resistance * charge / swing
    measured = (chosen["driven_ps"] - chosen["ideal_ps"]) * 1e-12
    return {
        "cell": chosen["cell"], "arc": chosen["arc"], "edge": chosen["edge"], "corner": typical,
        "source": source, "driver": drive_of.cell, "pin": drive_of.pin,
        "resistance_kohm": resistance / 1e3, "charge_fc": charge * 1e15, "swing_v": swing,
        "capacitance_ff": charge / swing * 1e15, "calculated_ps": calculated * 1e12,
        "measured_ps": measured * 1e12, "agrees": agrees(measured, calculated), "run": chosen["run"],
    }


def measurement(run: Run, ideal: Reading, driven: Reading) -> dict:
    arc, edge = run.arc, run.edge
    return {
        "cell": run.cell.name, "arc": arc.describe(), "moving": arc.moving, "output": arc.output,
        "side": dict(arc.side), "input_edge": edge.input_edge, "edge": edge.output_edge,
        "sources": list(edge.sources), "corner": run.corner.name, "vdd": run.corner.vdd,
        "ideal_ps": ideal.delay * 1e12, "driven_ps": driven.delay * 1e12,
        "ratio": ratio_of(ideal.delay, driven.delay),
        "start_v": driven.start, "threshold_v": driven.threshold, "end_v": driven.end,
        "charge_fc": {pin: value * 1e15 for pin, value in driven.charges.items()},
        "standing_ua": {pin: value * 1e6 for pin, value in driven.standing.items()},
        "droop_mv": {pin: value * 1e3 for pin, value in driven.droops.items()},
        "run": shown(run.folder.parent),
    }


def bench(names: list[str], driver_name: str = DRIVER, netlists: dict[str, Path] | None = None,
          work: Path = WORK, corner_names: tuple[str, ...] | None = None) -> dict:
    """Measure every select arc of the cells and return the report."""
    netlists = netlists or {}
    try:
        found = corners.read()
        typical = corners.typical()
    except corners.CornerError as error:
        raise SelectError(str(error)) from None
    unknown = [name for name in corner_names or () if name not in found]
    if unknown:
        raise SelectError(f"corner {', '.join(unknown)} is not one of {', '.join(found)}")
    corner_list = [found[name] for name in corner_names or found]
    library = read_liberty(corners.kit_liberty(typical))
    driver = read_driver(driver_name, library)
    driver_drive = drive(library, driver.name, driver.output, middle_transition(library, driver.name))
    pass_list = [read_cell(name, netlists.get(name)) for name in names]

    runs = [run for cell in pass_list for run in plan(cell, corner_list, work)]
    readings = ngspice.run_all({run.key: functools.partial(simulate, run, driver) for run in runs}, WORKERS)
    measurements = [measurement(run, readings[run.key], readings[run.key[:-1] + ("driven",)])
                    for run in runs if run.case == "ideal"]
    report = {
        "generator": GENERATOR,
        "driver": {"cell": driver.name, "pin": driver.output, "rise_kohm": driver_drive.rise,
                   "fall_kohm": driver_drive.fall, "liberty": shown(corners.kit_liberty(typical)),
                   "holds": {str(level): inputs for level, inputs in sorted(driver.holds.items())}},
        "load": {"capacitance_ff": spec.current()["liberty"]["pass_max_capacitance_ff"],
                 "cell": spec.current()["stimulus"]["load"]},
        "edge_ps": spec.current()["stimulus"]["edge_ps"],
        "ramp_ps": ramp_time() * 1e12,
        "hold_ns": spec.current()["stimulus"]["period_ns"],
        "corners": {corner.name: {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
                    for corner in corner_list},
        "cells": {cell.name: {"netlist": shown(cell.netlist), "inputs": list(cell.inputs),
                              "data_inputs": list(cell.data_inputs), "pass_outputs": list(cell.pass_outputs)}
                  for cell in pass_list},
        "measurements": measurements,
        "worst": worst(measurements),
    }
    if typical.name in {corner.name for corner in corner_list}:
        report["hand"] = hand_calculation(measurements, driver_drive, typical.name)
    return report


# Reports

def read_report(path: Path = REPORT) -> dict:
    if not path.is_file():
        raise SelectError(f"report {shown(path)} is missing (make select)")
    try:
        report = json.loads(path.read_text())
        cells_found = {name: (entry["data_inputs"], entry["pass_outputs"]) for name, entry in report["cells"].items()}
        driver = report["driver"]["cell"]
        ratio = float(report["worst"]["ratio"])
        ratios = [float(item["ratio"]) for item in report["measurements"]]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise SelectError(f"report {shown(path)} is garbled: {error!r}") from None
    if not cells_found or not isinstance(driver, str) or not ratios or not math.isclose(ratio, max(ratios)):
        raise SelectError(f"report {shown(path)} is garbled: no cell, no driver or a worst ratio that is not the "
                          f"greatest")
    if any(not isinstance(data, list) or not data or not all(isinstance(pin, str) for pin in data)
           for data, _ in cells_found.values()):
        raise SelectError(f"report {shown(path)} is garbled: a cell without data inputs")
    return report


def derate_of(ratio: float) -> float:
    """The ratio rounded up to four decimals."""
    if not ratio >= 1:
        raise SelectError(f"worst ratio {ratio:.4g} is below 1, so data drivers would speed the select edge")
    return math.ceil(round(ratio * 1e4, 6)) / 1e4


def derate_tcl(report: dict) -> str:
    """Every pass cell's late cell delays scaled by the worst ratio."""
    derate = derate_of(report["worst"]["ratio"])
    names = " ".join(sorted(report["cells"]))
    worst_case = report["worst"]
    return "\n".join([
        f"# Generated by `{TARGET}` from {GENERATOR}. Do not edit.",
        f"# The worst select-delay ratio with {report['driver']['cell']} data drivers, "
        f"{worst_case['cell']} {worst_case['arc']}, {worst_case['edge']} at {worst_case['corner']}",
        f"set onpitch_select_derate {derate:.4f}",
        f"foreach onpitch_pass_cell {{{names}}} {{",
        "    set_timing_derate -late -cell_delay $onpitch_select_derate \\",
        '        [get_cells -quiet -hierarchical -filter "ref_name == $onpitch_pass_cell"]',
        "}",
        "",
    ])


MOVING = {RISE: "rising", FALL: "falling"}


def holding(driver: dict) -> str:
    """How the driver's inputs hold each level, in a sentence."""
    levels = []
    for level in ("1", "0"):
        inputs = driver.get("holds", {}).get(level)
        if inputs is None:
            raise SelectError(f"the report does not say how {driver['cell']} holds {level}")
        levels.append(f"{level} with " + " and ".join(f"{pin} = {bit}" for pin, bit in sorted(inputs.items())))
    return f"Each {driver['cell']} holds its data input at {levels[0]}, and at {levels[1]}."


def picoseconds(value: float) -> str:
    return f"{value:.1f}"


def document(report: dict) -> str:
    driver = report["driver"]
    load = report["load"]
    worst_case = report["worst"]
    low, high = spec.current()["stimulus"]["slew_pct"]
    conditions = " and ".join(f"{name} at {corner['vdd']:g} V and {corner['temp']:g} C"
                              for name, corner in report["corners"].items())
    lines = [
        f"Generated by `{TARGET}` from {GENERATOR}. Do not edit.",
        "",
        "# Select delay of the pass cells with real data drivers",
        "",
        "## Design",
        "",
        "A pass cell moves its output through a channel from one of its own inputs. Its select is an input that "
        "only gates a pass device while another input's level reaches the output, so on a select edge the "
        "output's charge flows through the driver of that data input. Liberty and the sign-off re-simulation hold "
        "the data inputs at ideal rails, where no such driver exists. We measure how much longer a select edge is "
        "with a real data driver, and the block's constraints derate every pass cell's delay by the worst ratio.",
        "",
        "| cell | netlist | data inputs | pass outputs |",
        "|---|---|---|---|",
        *(f"| {name} | {entry['netlist']} | {' '.join(entry['data_inputs'])} | {' '.join(entry['pass_outputs'])} |"
          for name, entry in report["cells"].items()),
        "",
        "The data inputs and pass outputs come from the netlist that is simulated. An input is a data input where "
        "it lies on a device's channel. An arc is measured where its moving input reaches the output through no "
        "conducting channel, before or after the edge, and the output's new level reaches it through a channel "
        "from a data input at that level.",
        "",
        "## Bench",
        "",
        f"The moving input ramps from an ideal source in {report['edge_ps']:g} ps from {low:g}% to {high:g}%, after "
        f"{LEAD * 1e12:g} ps at the operating point, and then holds for {report['hold_ns']:g} ns. The output drives "
        f"one {load['cell']} and {load['capacitance_ff']:g} fF, the largest load that Liberty allows a pass output. "
        f"The data inputs are ideal sources in one run and the outputs of {driver['cell']} cells in the other. "
        f"{holding(driver)} The routed dp8 drives every data input of a pass cell with a cell no weaker than this "
        f"one, which `python -m onpitch.bench.select drivers` checks after routing. Delay runs from 50% of the moving "
        f"input to 50% of the output, and the edge in the table below is the output's. We run {conditions}. Each "
        f"run is one ngspice process in its own folder, under the row's folder below.",
        "",
        "## Results",
        "",
    ]
    rows = [[item["cell"], item["arc"], item["edge"], item["corner"], picoseconds(item["ideal_ps"]),
             picoseconds(item["driven_ps"]), f"{item['ratio']:.3f}", item["run"]]
            for item in report["measurements"]]
    lines += table(["cell", "arc", "edge", "corner", "ideal (ps)", "driven (ps)", "ratio", "run"], rows)
    ratios = [item["ratio"] for item in report["measurements"]]
    lines += [
        f"The ratios run from {min(ratios):.3f} to {max(ratios):.3f}. The worst is {worst_case['ratio']:.3f}, for "
        f"{worst_case['cell']} {worst_case['arc']} with the output {MOVING[worst_case['edge']]} at "
        f"{worst_case['corner']}. build/select/derate.tcl sets a late cell-delay derate of "
        f"{derate_of(worst_case['ratio']):.4f} on every instance of each pass cell, and the block's SDC sources it.",
        "",
    ]
    hand = report.get("hand")
    if hand:
        verdict = "agrees" if hand["agrees"] else "does not agree"
        direction = "sources" if hand["edge"] == RISE else "sinks"
        lines += [
            "## Hand calculation",
            "",
            f"A driver that holds a data input adds its own resistance to the pass device's path. We take the "
            f"resistance as the slope of {hand['driver']}'s cell_{hand['edge']} over load in the kit's typical "
            f"Liberty, at the middle input transition, since the driver {direction} the output's charge through "
            f"the device that makes that edge. The added delay is that resistance "
            f"times the load the driver sees, which is the charge it delivers from the start of the ramp until the "
            f"output crosses 50%, over the output's change in that time.",
            "",
            f"We compare it with the largest difference at {hand['corner']} among the edges charged through one "
            f"data input with no standing current at the end, {hand['cell']} {hand['arc']} with the output "
            f"{MOVING[hand['edge']]}, through {hand['source']}.",
            "",
        ]
        lines += table(["figure", "value", "unit", "source"], [
            [f"{hand['driver']} cell_{hand['edge']} slope", f"{hand['resistance_kohm']:.3f}", "kOhm",
             driver["liberty"]],
            [f"charge through {hand['source']} until the output crosses 50%", f"{hand['charge_fc']:.2f}", "fC",
             hand["run"] + "/driven"],
            ["output's change until it crosses 50%", f"{hand['swing_v']:.3f}", "V", hand["run"] + "/driven"],
            ["load seen by the driver", f"{hand['capacitance_ff']:.2f}", "fF", "charge over change"],
            ["added delay, hand calculation", picoseconds(hand["calculated_ps"]), "ps", "slope times load"],
            ["added delay, measured", picoseconds(hand["measured_ps"]), "ps", hand["run"]],
        ])
        lines += [
            f"The measured difference is {hand['measured_ps'] / hand['calculated_ps']:.2f} times the hand "
            f"calculation, so the bench {verdict} with it within a factor of {AGREEMENT:g}."
            + (" The Liberty slope averages the driver's resistance over a full swing of its own output, while here "
               "the driver stays near its rail, where its device conducts harder, so the calculation comes out high."
               if hand["measured_ps"] < hand["calculated_ps"] else ""),
            "",
        ]
    return "\n".join(lines).rstrip("\n") + "\n"


def write_outputs(report: dict, json_path: Path = REPORT, markdown_path: Path = DOCUMENT,
                  derate_path: Path = DERATE) -> list[Path]:
    """The reports, and the derate only where the hand calculation agrees with the bench."""
    for path in (json_path, markdown_path, derate_path):
        path.parent.mkdir(parents=True, exist_ok=True)
    json_path.write_text(json.dumps(report, indent=1) + "\n")
    markdown_path.write_text(document(report))
    derate_path.unlink(missing_ok=True)
    if not report.get("hand", {}).get("agrees", True):
        return [json_path, markdown_path]
    derate_path.write_text(derate_tcl(report))
    return [json_path, markdown_path, derate_path]


# Drivers of the data inputs in the routed block

@dataclass(frozen=True)
class Finding:
    instance: str
    cell: str
    pin: str
    net: str
    driver: str
    driver_cell: str
    drive: Drive | None
    weaker: tuple[str, ...]
    problem: str = ""


def directions(libraries: list[libparse.Group], cell: str) -> dict[str, str] | None:
    for library in libraries:
        try:
            group = library.child("cell", cell)
        except libparse.LibertyError:
            continue
        return {pin.name: pin.attributes.get("direction") for pin in group.children("pin")}
    return None


def library_of(libraries: list[libparse.Group], cell: str) -> libparse.Group:
    for library in libraries:
        if any(group.name == cell for group in library.children("cell")):
            return library
    raise SelectError(f"no Liberty holds cell {cell}")


def check_drivers(design: crossing.Block, report: dict, libraries: list[libparse.Group], reference: Drive,
                  transition: float, library_pass_cells: tuple[str, ...] = ()) -> list[Finding]:
    """Every cell driving a data input of a pass cell, against the bench's driver."""
    nets = design.nets()

    def root(net: str) -> str:
        return nets.get(net, net)

    pass_data = {name: entry["data_inputs"] for name, entry in report["cells"].items()}
    outputs_on: dict[str, list[tuple[Instance, str]]] = {}
    known: dict[str, dict[str, str] | None] = {}
    for instance in design.instances:
        if instance.cell not in known:
            known[instance.cell] = directions(libraries, instance.cell)
        pins = known[instance.cell]
        for pin, net in instance.pins.items():
            if net is not None and pins is not None and pins.get(pin) == "output":
                outputs_on.setdefault(root(net), []).append((instance, pin))
    joined_inputs = {root(net) for net in design.inputs}
    findings = []
    for instance in design.instances:
        if instance.cell not in pass_data:
            continue
        for pin in pass_data[instance.cell]:
            net = instance.pins.get(pin)
            if net is None:
                findings.append(Finding(instance.name, instance.cell, pin, "", "", "", None, (),
                                        "is not connected"))
                continue
            drivers = outputs_on.get(root(net), [])
            if root(net) in joined_inputs:
                findings.append(Finding(instance.name, instance.cell, pin, net, "", "", None, (),
                                        "is driven from a port of the block, whose drive is unknown"))
            if not drivers:
                strangers = sorted({other.cell for other in design.instances if known.get(other.cell) is None
                                    and any(value is not None and root(value) == root(net)
                                            for value in other.pins.values())})
                reason = f"has no driver in any Liberty (cells without Liberty on it: {', '.join(strangers)})" \
                    if strangers else "has no driver"
                findings.append(Finding(instance.name, instance.cell, pin, net, "", "", None, (), reason))
                continue
            for driver, output in drivers:
                try:
                    found = drive(library_of(libraries, driver.cell), driver.cell, output, transition)
                except SelectError as error:
                    findings.append(Finding(instance.name, instance.cell, pin, net, driver.name, driver.cell, None,
                                            (), f"has a driver whose drive is unknown: {error}"))
                    continue
                findings.append(Finding(instance.name, instance.cell, pin, net, driver.name, driver.cell, found,
                                        tuple(weaker_edges(found, reference))))
    unmeasured = sorted({instance.cell for instance in design.instances
                         if instance.cell in library_pass_cells and instance.cell not in pass_data})
    if unmeasured:
        findings.append(Finding("", "", "", "", "", "", None, (),
                                f"{design.name} holds {', '.join(unmeasured)}, which the bench did not measure"))
    if not any(instance.cell in pass_data for instance in design.instances):
        findings.append(Finding("", "", "", "", "", "", None, (),
                                f"no instance of {', '.join(sorted(pass_data))} in {design.name}"))
    return findings


def our_liberty(corner: corners.Corner) -> Path:
    return cells.BUILD / "lib" / f"{corner.library}.lib"


def drivers_main(netlist: Path, report_path: Path, ours: Path | None = None, kit_path: Path | None = None) -> int:
    try:
        typical = corners.typical()
        report = read_report(report_path)
        if not netlist.is_file():
            raise SelectError(f"netlist {shown(netlist)} is missing (make block)")
        design = crossing.read_verilog(netlist)
        kit_library = read_liberty(kit_path or corners.kit_liberty(typical))
        libraries = [kit_library, read_liberty(ours or our_liberty(typical))]
        reference_cell = read_driver(report["driver"]["cell"], kit_library)
        transition = middle_transition(kit_library, reference_cell.name)
        reference = drive(kit_library, reference_cell.name, reference_cell.output, transition)
        findings = check_drivers(design, report, libraries, reference, transition, tuple(pass_cells()))
    except (SelectError, erc.ErcError, corners.CornerError, kit.KitError, libparse.LibertyError, OSError) as error:
        print(f"onpitch select drivers: {error}", file=sys.stderr)
        return 2
    failed = 0
    print(f"reference {reference.cell} {reference.pin}: rise {reference.rise:.3f} kOhm, "
          f"fall {reference.fall:.3f} kOhm at {transition:g} ns")
    for finding in findings:
        where = f"{finding.instance}.{finding.pin} ({finding.cell}) on {finding.net}"
        if finding.problem:
            failed += 1
            print(f"{where} {finding.problem}" if finding.instance else finding.problem, file=sys.stderr)
            continue
        strength = f"{finding.drive.rise:.3f} kOhm rise, {finding.drive.fall:.3f} kOhm fall"
        if finding.weaker:
            failed += 1
            print(f"{where}: {finding.driver} ({finding.driver_cell}) is weaker than {reference.cell} on "
                  f"{' and '.join(finding.weaker)}, {strength}", file=sys.stderr)
        else:
            print(f"{where}: {finding.driver} ({finding.driver_cell}), {strength}")
    if failed:
        print(f"{failed} data input(s) of pass cells fail", file=sys.stderr)
        return 1
    print(f"every data input of a pass cell in {shown(netlist)} is driven no weaker than {reference.cell}")
    return 0


# Command line

def parse_netlists(items: list[str]) -> dict[str, Path]:
    found = {}
    for item in items:
        name, separator, path = item.partition("=")
        if not separator or not name or not path:
            raise SelectError(f"--netlist {item!r} is not CELL=PATH")
        found[name] = Path(path)
    return found


def prepared(name: str, path: Path, work: Path) -> Path:
    """A schematic's MOS lines as kit subcircuit instances, in the work folder."""
    if not path.is_file():
        raise SelectError(f"{name}: netlist {shown(path)} is missing")
    copy = work / "netlists" / f"{name}.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    try:
        copy.write_text(schematic.convert(path.read_text(), name))
    except schematic.SchematicError as error:
        raise SelectError(str(error)) from None
    return copy


def run_main(arguments) -> int:
    try:
        names = arguments.cells or pass_cells()
        given = parse_netlists(arguments.netlist)
        unknown = sorted(set(given) - set(names))
        if unknown:
            raise SelectError(f"--netlist names {', '.join(unknown)}, which is not benched")
        report = bench(names, arguments.driver, {name: prepared(name, path, WORK) for name, path in given.items()})
        for name, path in given.items():
            report["cells"][name]["netlist"] = shown(path)
        paths = write_outputs(report, markdown_path=Path(arguments.out))
    except (SelectError, corners.CornerError, kit.KitError, spec.SpecError, OSError) as error:
        print(f"onpitch select: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {shown(path)}")
    worst_case = report["worst"]
    print(f"worst ratio = {worst_case['ratio']:.4f} ({worst_case['cell']} {worst_case['arc']}, "
          f"{worst_case['edge']} at {worst_case['corner']})")
    hand = report.get("hand")
    if hand and not hand["agrees"]:
        print(f"the hand calculation ({hand['calculated_ps']:.1f} ps) and the measured difference "
              f"({hand['measured_ps']:.1f} ps) differ by more than a factor of {AGREEMENT:g}", file=sys.stderr)
        return 1
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m onpitch.bench.select")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="measure the select arcs and write the reports and derate.tcl")
    run_parser.add_argument("cells", nargs="*", help="pass cells (default: every pass row cell of the library)")
    run_parser.add_argument("--driver", default=DRIVER, help=f"kit cell driving the data inputs ({DRIVER})")
    run_parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                            help="simulate CELL from PATH in place of its extracted netlist")
    run_parser.add_argument("--out", default=str(DOCUMENT), help="the Markdown report")
    check_parser = commands.add_parser("drivers", help="check the drivers of pass-cell data inputs in a block")
    check_parser.add_argument("netlist", nargs="?", default=str(BLOCK_NETLIST))
    check_parser.add_argument("--report", default=str(REPORT))
    check_parser.add_argument("--liberty", help="our typical Liberty (default: build/lib)")
    arguments = parser.parse_args(argv)
    if arguments.command == "run":
        return run_main(arguments)
    return drivers_main(Path(arguments.netlist), Path(arguments.report),
                        Path(arguments.liberty) if arguments.liberty else None)


if __name__ == "__main__":
    sys.exit(main())
