"""The select-delay bench: a pass cell's select arcs, each run with ideal and with driven data inputs, and the
check of the routed block's drivers of those data inputs."""

import argparse
import functools
import itertools
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from onpitch import cells, corners, kit, libparse, spec
from onpitch.bench import drive, sweep
from onpitch.bench.drive import Driver
from onpitch.decks import crossing, erc
from onpitch.report import shown
from onpitch.spice import measure, ngspice
from onpitch.spice.measure import FALL, RISE
from onpitch.spice.netlist import SUPPLIES, Netlist, NetlistError, read_netlist
from onpitch.spice.ngspice import node

WORK = cells.BUILD / "select"
EXTRACTED = cells.BUILD / "extracted"
REPORT = WORK / "select_delay.json"
BLOCK_NETLIST = cells.BUILD / "block" / "6_final.v"

CASES = ("ideal", "driven")
DATA = "select.data"
WORKERS = 2

# Each run holds its vector for LEAD from the operating point, ramps the moving input once and
# then holds it for one period of the sweep, as the characteriser starts from its operating point
LEAD = 100e-12
LARGEST_STEP = 1e-12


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
        f'.include "{drive.kit_spice()}"',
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


def run_all(runs: list[Run], driver: Driver) -> dict[tuple, Reading]:
    """Readings by run key, WORKERS ngspice runs at a time."""
    return ngspice.run_all({run.key: functools.partial(simulate, run, driver) for run in runs}, WORKERS)


# Drivers of the data inputs in the routed block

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


def our_liberty(corner: corners.Corner) -> Path:
    return cells.BUILD / "lib" / f"{corner.library}.lib"


def drivers_main(netlist: Path, report_path: Path, ours: Path | None = None, kit_path: Path | None = None) -> int:
    try:
        typical = corners.typical()
        report = read_report(report_path)
        if not netlist.is_file():
            raise SelectError(f"netlist {shown(netlist)} is missing (make block)")
        design = crossing.read_verilog(netlist)
        kit_library = drive.read_liberty(kit_path or corners.kit_liberty(typical))
        libraries = [kit_library, drive.read_liberty(ours or our_liberty(typical))]
        reference_cell = drive.read_driver(report["driver"]["cell"], kit_library)
        transition = drive.middle_transition(kit_library, reference_cell.name)
        reference = drive.drive(kit_library, reference_cell.name, reference_cell.output, transition)
        findings = drive.check_drivers(design, report, libraries, reference, transition, tuple(pass_cells()))
    except (SelectError, drive.DriveError, erc.ErcError, corners.CornerError, kit.KitError, libparse.LibertyError,
            OSError) as error:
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


# Command line, under the name that `make block` and the select report give the check

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m onpitch.bench.select")
    commands = parser.add_subparsers(dest="command", required=True)
    check_parser = commands.add_parser("drivers", help="check the drivers of pass-cell data inputs in a block")
    check_parser.add_argument("netlist", nargs="?", default=str(BLOCK_NETLIST))
    check_parser.add_argument("--report", default=str(REPORT))
    check_parser.add_argument("--liberty", help="our typical Liberty (default: build/lib)")
    arguments = parser.parse_args(argv)
    return drivers_main(Path(arguments.netlist), Path(arguments.report),
                        Path(arguments.liberty) if arguments.liberty else None)


if __name__ == "__main__":
    sys.exit(main())
