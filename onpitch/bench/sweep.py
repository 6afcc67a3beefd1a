"""The sweep bench: every ordered pair of a cell's input vectors in one ngspice transient."""

import bisect
import itertools
import json
import os
import random
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from onpitch import cells, corners, kit, spec
from onpitch.decks import erc
from onpitch.progress import simulated
from onpitch.spice import measure, ngspice
from onpitch.spice.measure import FALL, RISE
from onpitch.spice.netlist import NetlistError, Schematic, read_netlist
from onpitch.spice.ngspice import node

WORK = cells.BUILD / "sweep"
EXTRACTED = cells.BUILD / "extracted"
DATA = "sweep.data"
REPORT = "sweep.json"
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
SUPPLIES = ("cell", "drivers", "loads")
FIGURES = ("flagged", "confirmed", "missed", "out_of_band", "wrong_levels", "energy_fj", "energy_worst_fj",
           "energy_cell_fj", "delay_ps")

# A 10 ps largest step keeps the 50% crossings well resolved between edges
LARGEST_STEP = 10e-12


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Conditions:
    """Where one run reads its models and netlist, and where it works."""

    corner: str
    vdd: float
    temp: float | None
    header: Path
    netlist: Path
    folder: Path


@dataclass(frozen=True)
class Period:
    index: int
    previous: tuple[int, ...]
    vector: tuple[int, ...]
    start: float
    end: float
    counted: bool


@dataclass(frozen=True)
class Reading:
    """A gate-feeding node at the end of a period."""

    node: str
    previous: tuple[int, ...]
    vector: tuple[int, ...]
    volts: float
    expected: int | None
    state: str = ""


@dataclass
class Counts:
    flagged: list[str]
    confirmed: list[str]
    missed: list[str]

    @property
    def out_of_band(self) -> list[str]:
        return sorted(self.confirmed + self.missed)


@dataclass
class Result:
    name: str
    conditions: Conditions
    inputs: tuple[str, ...]
    periods: list[Period]
    pins: list[dict[str, float]]
    readings: list[Reading]
    energies: list[dict[str, float]]
    delays: list[dict[str, float]]
    counts: Counts
    flags: dict
    wires_ff: dict[str, float] = field(default_factory=dict)
    report: Path | None = None
    figures: dict[str, float] = field(default_factory=dict)
    # Each supply's current at the end of each counted period, once the circuit has settled
    held: list[dict[str, float]] = field(default_factory=list)
    stated: list[str] = field(default_factory=list)


# Walk through the input vectors

def vectors(count: int) -> list[tuple[int, ...]]:
    return list(itertools.product((0, 1), repeat=count))


def eulerian_circuit(count: int, allowed: list[tuple[int, ...]] | None = None) -> list[tuple[int, ...]]:
    """Vectors in visiting order, first and last alike, so that each ordered pair of distinct vectors follows once."""
    every = allowed or vectors(count)
    unused = {vector: [other for other in every if other != vector] for vector in every}
    stack, circuit = [every[0]], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def sampled_walk(count: int, transitions: int, seed: int,
                 allowed: list[tuple[int, ...]] | None = None) -> list[tuple[int, ...]]:
    """A random walk of distinct ordered pairs where it can, and any other vector where it can't."""
    every = allowed or vectors(count)
    draw = random.Random(seed)
    used = set()
    walk = [every[0]]
    for _ in range(transitions):
        here = walk[-1]
        fresh = [other for other in every if other != here and (here, other) not in used]
        step = draw.choice(fresh or [other for other in every if other != here])
        used.add((here, step))
        walk.append(step)
    return walk


def walk_for(count: int, allowed: list[tuple[int, ...]] | None = None) -> list[tuple[int, ...]]:
    """Every ordered pair of the vectors, or of the legal ones where allowed lists them, or a fixed-seed sample."""
    energy = spec.current()["energy"]
    size = len(allowed) if allowed else 2 ** count
    if size < 2:
        raise SweepError("fewer than two input vectors to move between")
    pairs = size * (size - 1)
    if count <= energy["all_pairs_max_inputs"] or pairs <= energy["sample_transitions"]:
        return eulerian_circuit(count, allowed)
    return sampled_walk(count, energy["sample_transitions"], energy["sample_seed"], allowed)


def timeline(walk: list[tuple[int, ...]], period: float) -> list[Period]:
    """A settling period from the complement of the first vector, then one counted period a transition."""
    first = walk[0]
    periods = [Period(0, tuple(1 - bit for bit in first), first, 0.0, period, False)]
    for index, (previous, vector) in enumerate(zip(walk, walk[1:]), 1):
        periods.append(Period(index, previous, vector, index * period, (index + 1) * period, True))
    return periods


# Levels and counts

def out_of_band(volts: float, expected: int, vdd: float, levels: dict | None = None) -> bool:
    """An expected 0 above vol_max * vdd, or an expected 1 below voh_min * vdd. A level at the bound is good."""
    levels = levels or spec.current()["levels"]
    if expected == 0:
        return volts > levels["vol_max"] * vdd
    if expected == 1:
        return volts < levels["voh_min"] * vdd
    raise SweepError(f"expected level {expected!r} is neither 0 nor 1")


def between_bands(volts: float, vdd: float, levels: dict | None = None) -> bool:
    """A level in neither band, which a held node must never read, whichever state its loop holds."""
    return out_of_band(volts, 0, vdd, levels) and out_of_band(volts, 1, vdd, levels)


def reads_out_of_band(reading: Reading, vdd: float, levels: dict | None = None) -> bool:
    if reading.state == erc.HELD:
        return between_bands(reading.volts, vdd, levels)
    return reading.expected is not None and out_of_band(reading.volts, reading.expected, vdd, levels)


def wrong_level(volts: float, expected: int, vdd: float, stated: bool, levels: dict | None = None) -> bool:
    """A full-swing output outside the full-swing band, or a stated-swing output not on its side of half vdd.

    A stated swing is held at the sign-off corners alone, so away from them a stated-swing output is judged
    by the side on which its receiver reads it. A level at exactly half vdd reads as neither."""
    if not stated:
        return out_of_band(volts, expected, vdd, levels)
    if expected == 0:
        return volts >= vdd / 2
    if expected == 1:
        return volts <= vdd / 2
    raise SweepError(f"expected level {expected!r} is neither 0 nor 1")


def wrong_levels(readings: list[Reading], outputs: tuple[str, ...], stated: set[str], vdd: float,
                 levels: dict | None = None) -> list[Reading]:
    """Every reading of an output pin that wrong_level judges wrong."""
    return [reading for reading in readings
            if reading.node in outputs and reading.expected is not None
            and wrong_level(reading.volts, reading.expected, vdd, reading.node in stated, levels)]


def count(flags: dict, readings: list[Reading], vdd: float, levels: dict | None = None) -> Counts:
    """A flagged node counts as confirmed when it reads out of band, or when it floats in some vector."""
    bad = {reading.node for reading in readings if reads_out_of_band(reading, vdd, levels)}
    floating = {node for node, flag in flags.items() if "floating" in flag.kinds}
    return Counts(sorted(flags), sorted((bad & set(flags)) | floating), sorted(bad - set(flags)))


# Deck

def probe(gate_node: str, ports: tuple[str, ...]) -> str:
    """A port is a net of the bench, any other node lies inside the cell's instance, under its own name."""
    return f"v({node(gate_node)})" if gate_node in ports else f"v(xdut.{gate_node.lower()})"


def brings_inverter(text: str, driver: str) -> bool:
    return bool(re.search(rf"(?im)^\s*\.subckt\s+{re.escape(driver)}\s|sg13g2_stdcell\.spice", text))


def kit_cells(text: str) -> Path | None:
    """The kit's cell netlists, unless the header or netlist already brings the driver."""
    if brings_inverter(text, spec.current()["stimulus"]["driver"]):
        return None
    path = kit.stdcell_spice()
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    return path


def stimulus_points(periods: list[Period], position: int, vdd: float, ramp: float) -> list[tuple[float, float]]:
    """Corners of the ramp that feeds one driver, the complement of the bit at the cell's pin."""
    level = (1 - periods[0].previous[position]) * vdd
    points = [(0.0, level)]
    for period in periods:
        target = (1 - period.vector[position]) * vdd
        if target != level:
            if period.start > points[-1][0]:
                points.append((period.start, level))
            points.append((period.start + ramp, target))
            level = target
    points.append((periods[-1].end, level))
    return points


def pwl(points: list[tuple[float, float]]) -> str:
    pairs = [f"{time:.12g} {volts:.6g}" for time, volts in points]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def wire_ff(pin: str, pass_outputs: tuple[str, ...]) -> float:
    """An unbuffered pass output carries the largest load that Liberty allows it, any other the wire's."""
    if pin in pass_outputs:
        return spec.current()["liberty"]["pass_max_capacitance_ff"]
    return spec.current()["stimulus"]["load_wire_ff"]


def deck(name: str, ports: tuple[str, ...], inputs: tuple[str, ...], outputs: tuple[str, ...],
         periods: list[Period], probes: list[str], conditions: Conditions, inverter: Path | None,
         pass_outputs: tuple[str, ...] = (), largest_step: float = LARGEST_STEP, title: str = "sweep") -> str:
    stimulus = spec.current()["stimulus"]
    low, high = stimulus["slew_pct"]
    ramp = stimulus["edge_ps"] * 1e-12 * 100 / (high - low)
    vdd = conditions.vdd
    supplies = {"VDD": "vdd_cell", "VSS": "vss"}
    lines = [
        f"{name} {title}: {sum(period.counted for period in periods)} transitions at {conditions.corner}, {vdd:g} V",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
    ]
    if inverter:
        lines.append(f'.include "{inverter}"')
    lines += [ngspice.OPTIONS, ""]
    lines += [f"vsupply_{supply} vdd_{supply} 0 {vdd:g}" for supply in SUPPLIES]
    lines += ["vsupply_vss vss 0 0", ""]
    for position, pin in enumerate(inputs):
        lines.append(f"vramp_{node(pin)} ramp_{node(pin)} 0 {pwl(stimulus_points(periods, position, vdd, ramp))}")
        lines.append(f"xdriver_{node(pin)} {node(pin)} ramp_{node(pin)} vdd_drivers vss {stimulus['driver']}")
    lines.append(f"xdut {' '.join(supplies.get(port, node(port)) for port in ports)} {name}")
    for pin in outputs:
        lines.append(f"xload_{node(pin)} load_{node(pin)} {node(pin)} vdd_loads vss {stimulus['load']}")
        lines.append(f"cwire_{node(pin)} {node(pin)} vss {wire_ff(pin, pass_outputs):g}f")
    lines += [
        "",
        ".control",
        *ngspice.WRDATA_SETTINGS,
        f"tran {largest_step:g} {periods[-1].end:.12g} 0 {largest_step:g}",
        f"wrdata {DATA} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Waveforms

def window(time: list[float], start: float, end: float) -> slice:
    return slice(max(bisect.bisect_left(time, start) - 1, 0), bisect.bisect_right(time, end) + 1)


def value_at(time: list[float], values: list[float], moment: float) -> float:
    if not time[0] <= moment <= time[-1] * (1 + 1e-9):
        raise SweepError(f"no sample at {moment * 1e9:.4g} ns")
    index = min(max(bisect.bisect_left(time, moment), 1), len(time) - 1)
    before, after = time[index - 1], time[index]
    share = (moment - before) / (after - before) if after > before else 1.0
    return values[index - 1] + share * (values[index] - values[index - 1])


def integral(time: list[float], values: list[float], start: float, end: float) -> float:
    """Trapezoids over [start, end], with the ends interpolated."""
    part = window(time, start, end)
    inside = [(moment, value) for moment, value in zip(time[part], values[part]) if start < moment < end]
    points = [(start, value_at(time, values, start)), *inside, (end, value_at(time, values, end))]
    return sum((later - earlier) * (first + second) / 2
               for (earlier, first), (later, second) in zip(points, points[1:]))


def last_crossing(time, volts, level: float, edge: str, period: Period) -> float | None:
    part = window(time, period.start, period.end)
    found = [moment for moment in measure.crossings(time[part], volts[part], level, edge)
             if period.start <= moment <= period.end]
    return found[-1] if found else None


# Run

def describe(vector: tuple[int, ...]) -> str:
    return "".join(map(str, vector))


def period_delays(period: Period, inputs, outputs, expected, columns, vdd: float,
                  edges_required: bool = True) -> dict[str, float]:
    """From the earliest input that moves to each output's last 50% crossing, at the cell's pins.

    Without edges_required, an output that should move and never crosses 50% has no delay in the period,
    where it would otherwise stop the run."""
    level = vdd * spec.current()["stimulus"]["delay_pct"] / 100
    time = columns["time"]
    starts = []
    for position, pin in enumerate(inputs):
        if period.previous[position] == period.vector[position]:
            continue
        edge = RISE if period.vector[position] else FALL
        moment = last_crossing(time, columns[f"v({node(pin)})"], level, edge, period)
        if moment is None:
            raise SweepError(f"input {pin} never {edge}s through {level:.3g} V from {describe(period.previous)} "
                             f"to {describe(period.vector)}")
        starts.append(moment)
    delays = {}
    for pin in outputs:
        before, after = expected(pin, period.previous), expected(pin, period.vector)
        edge = RISE if after else FALL
        moment = last_crossing(time, columns[f"v({node(pin)})"], level, edge, period)
        if moment is None and before != after and edges_required:
            raise SweepError(f"output {pin} never {edge}s through {level:.3g} V from {describe(period.previous)} "
                             f"to {describe(period.vector)}")
        # An output that keeps its level is measured only where a glitch takes it through 50%
        if moment is not None:
            delays[pin] = moment - min(starts)
    return delays


def simulate(name: str, conditions: Conditions, schematic: Schematic | None = None,
             functions: list | None = None, timed: bool = True, legal: str | None = None,
             shown: bool = False, pass_load: bool = True, edges_required: bool = True,
             stated: set[str] | None = None) -> Result:
    """Sweep the subcircuit `name`, with the pins and logic of its cell folder unless they are given.

    Untimed, it measures levels and energy alone, so an output that never moves is read out of band
    rather than stopping the run for want of a delay. A cell's legal statement, from its [[cell]] entry
    unless given, keeps the walk to legal vectors. Without pass_load, an unbuffered pass output carries
    the stimulus load as any other output does, which is how adders are compared on energy and delay.
    The outputs of stated swing come from the cell's [[cell]] levels unless given."""
    stimulus = spec.current()["stimulus"]
    levels = spec.current()["levels"]
    vdd = conditions.vdd

    # Static rule on the netlist that is simulated
    if not conditions.netlist.is_file():
        raise SweepError(f"netlist {conditions.netlist} is missing (make extract)")
    text = conditions.netlist.read_text(errors="replace")
    try:
        if schematic is None:
            schematic = cells.read_schematic(cells.schematic_path(name), name)
        if functions is None:
            functions = cells.functions(name)
        if legal is None and cells.schematic_path(name).is_file():
            legal = cells.legal_statement(name)
        if stated is None:
            stated = set(cells.stated_levels(name))
    except cells.CellError as error:
        raise SweepError(str(error)) from None
    netlist = read_netlist(text, name)
    report = erc.analyse(netlist, schematic, legal)
    inputs, outputs, ports = report.inputs, report.outputs, netlist.ports
    if not inputs:
        raise SweepError("no input to sweep")

    def expected(gate_node, vector):
        return report.expected(gate_node, vector, functions)

    # Deck and run
    periods = timeline(walk_for(len(inputs), list(report.states)), stimulus["period_ns"] * 1e-9)
    pin_probes = {pin: f"v({node(pin)})" for pin in inputs + outputs}
    node_probes = {gate_node: probe(gate_node, ports) for gate_node in report.gate_nodes}
    supply_probes = {supply: f"i(vsupply_{supply})" for supply in SUPPLIES}
    probes = list(dict.fromkeys([*pin_probes.values(), *node_probes.values(), *supply_probes.values()]))
    header_text = conditions.header.read_text(errors="replace") if conditions.header.is_file() else ""
    if not header_text:
        raise SweepError(f"header {conditions.header} is missing or empty")
    inverter = kit_cells(header_text + text)
    folder = conditions.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA).unlink(missing_ok=True)
    path = folder / f"{name}_sweep.sp"
    pass_outputs = netlist.pass_outputs(inputs, outputs) if pass_load else ()
    path.write_text(deck(name, ports, inputs, outputs, periods, probes, conditions, inverter, pass_outputs))
    with simulated(f"sweep {name} at {conditions.corner}", periods[-1].end, shown) as progress:
        ngspice.run(path, folder, progress=progress)
    columns = ngspice.read_columns(folder / DATA)
    missing = [column for column in ["time", *probes] if column not in columns]
    if missing:
        raise SweepError(f"{DATA} lacks {', '.join(missing)}")
    time = columns["time"]
    if time[-1] < periods[-1].end * (1 - 1e-9):
        raise SweepError(f"the transient stopped at {time[-1] * 1e9:.4g} ns, short of {periods[-1].end * 1e9:.4g} ns")

    # Vectors at the cell's pins
    # A pass device may load its driver into the band's edge, so only the wrong side of 50% stops the run
    pins = []
    for period in periods:
        at_end = {pin: value_at(time, columns[pin_probes[pin]], period.end) for pin in inputs}
        for position, pin in enumerate(inputs):
            if (at_end[pin] > vdd / 2) != bool(period.vector[position]):
                raise SweepError(f"input pin {pin} reads {at_end[pin]:.3f} V at the end of vector "
                                 f"{describe(period.vector)}, so the drivers did not apply it")
        pins.append(at_end)

    # Levels, energies and delays of the counted periods
    counted = [period for period in periods if period.counted]
    readings, energies, delays, held = [], [], [], []
    for period in counted:
        for gate_node, column in node_probes.items():
            readings.append(Reading(gate_node, period.previous, period.vector,
                                    value_at(time, columns[column], period.end), expected(gate_node, period.vector),
                                    report.states[period.vector][gate_node]))
        energy = {supply: -vdd * integral(time, columns[column], period.start, period.end)
                  for supply, column in supply_probes.items()}
        energies.append({**energy, "total": sum(energy.values())})
        held.append({supply: -value_at(time, columns[column], period.end)
                     for supply, column in supply_probes.items()})
        delays.append(period_delays(period, inputs, outputs, expected, columns, vdd, edges_required) if timed else {})
    every_delay = [value for found in delays for value in found.values()]
    if timed and not every_delay:
        raise SweepError("no output crossed 50% in any transition, so there is no delay")

    counts = count(report.flags, readings, vdd, levels)
    totals = [energy["total"] for energy in energies]
    figures = {
        "flagged": len(counts.flagged),
        "confirmed": len(counts.confirmed),
        "missed": len(counts.missed),
        "out_of_band": len(counts.out_of_band),
        "wrong_levels": len(wrong_levels(readings, outputs, stated, vdd, levels)),
        "energy_fj": sum(totals) / len(totals) * 1e15,
        "energy_worst_fj": max(totals) * 1e15,
        "energy_cell_fj": sum(energy["cell"] for energy in energies) / len(energies) * 1e15,
    }
    if timed:
        figures["delay_ps"] = max(every_delay) * 1e12
    return Result(name, conditions, inputs, periods, pins, readings, energies, delays, counts, report.flags,
                  {pin: wire_ff(pin, pass_outputs) for pin in outputs}, figures=figures, held=held,
                  stated=sorted(stated))


# Report

def verdict(reading: Reading, vdd: float, levels: dict) -> str:
    if reading.state == erc.HELD:
        return f"held, {'out of band' if between_bands(reading.volts, vdd, levels) else 'good'}"
    if reading.expected is None:
        return f"not judged, {erc.FLAG_OF.get(reading.state, 'unknown')} at switch level"
    return "out of band" if out_of_band(reading.volts, reading.expected, vdd, levels) else "good"


def report_json(result: Result) -> dict:
    conditions = result.conditions
    stimulus = spec.current()["stimulus"]
    levels = spec.current()["levels"]
    vdd = conditions.vdd
    counted = [period for period in result.periods if period.counted]
    return {
        "cell": result.name,
        "corner": conditions.corner,
        "vdd": vdd,
        "temp": conditions.temp,
        "netlist": str(conditions.netlist),
        "inputs": list(result.inputs),
        "period_ns": stimulus["period_ns"],
        "edge_ps": stimulus["edge_ps"],
        "wire_ff": result.wires_ff,
        "bounds_v": {"low_max": levels["vol_max"] * vdd, "high_min": levels["voh_min"] * vdd},
        "settling": {"from": describe(result.periods[0].previous), "to": describe(result.periods[0].vector),
                     "pins_v": result.pins[0]},
        "figures": result.figures,
        "stated_outputs": result.stated,
        "flagged": result.counts.flagged,
        "confirmed": result.counts.confirmed,
        "missed": result.counts.missed,
        "flags": {name: {"kinds": sorted(flag.kinds), "vectors": [describe(vector) for vector in flag.vectors]}
                  for name, flag in result.flags.items()},
        "transitions": [
            {"from": describe(period.previous), "to": describe(period.vector),
             "start_ns": period.start * 1e9, "end_ns": period.end * 1e9,
             "energy_fj": {key: value * 1e15 for key, value in energy.items()},
             "held_ua": {key: value * 1e6 for key, value in held.items()},
             "delay_ps": {key: value * 1e12 for key, value in delays.items()},
             "pins_v": pins}
            for period, energy, held, delays, pins in zip(counted, result.energies, result.held, result.delays,
                                                          result.pins[1:])],
        "levels": [
            {"node": reading.node, "vector": describe(reading.vector), "from": describe(reading.previous),
             "volts": reading.volts, "expected": reading.expected,
             "verdict": verdict(reading, vdd, levels)}
            for reading in result.readings],
    }


def write_report(result: Result) -> Path:
    path = result.conditions.folder / REPORT
    path.write_text(json.dumps(report_json(result), indent=1) + "\n")
    result.report = path
    return path


# Conditions inside and outside signoff

def own_header(corner: corners.Corner, folder: Path) -> Path:
    path = folder / "header.spice"
    lines = [f"* {corner.describe()}", *corner.model_lines(), f".param vdd={corner.vdd:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def conditions_for(name: str, corner: str | None, environment=None, folder: Path | None = None) -> Conditions:
    environment = os.environ if environment is None else environment
    given = [key for key in SIGNOFF if environment.get(key)]
    if given:
        missing = [key for key in SIGNOFF if key not in given]
        if missing:
            raise SweepError(f"{', '.join(given)} set but {', '.join(missing)} not")
        if corner and corner != environment["SIGNOFF_CORNER"]:
            raise SweepError(f"--corner {corner} differs from signoff's corner {environment['SIGNOFF_CORNER']}")
        try:
            vdd = float(environment["SIGNOFF_VDD"])
            temp = float(environment["SIGNOFF_TEMP"]) if environment.get("SIGNOFF_TEMP") else None
        except ValueError as error:
            raise SweepError(f"signoff's conditions are not numbers: {error}") from None
        return Conditions(environment["SIGNOFF_CORNER"], vdd, temp, Path(environment["SIGNOFF_HEADER"]),
                          Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]))
    if not corner:
        raise SweepError("give --corner outside signoff")
    try:
        found = corners.read()
    except corners.CornerError as error:
        raise SweepError(str(error)) from None
    if corner not in found:
        raise SweepError(f"corner {corner} is not one of {', '.join(found)}")
    folder = folder or WORK / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    chosen = found[corner]
    return Conditions(corner, chosen.vdd, chosen.temp, own_header(chosen, folder), EXTRACTED / f"{name}.spice", folder)


def run(name: str, corner: str | None = None, environment=None, folder: Path | None = None,
        timed: bool = True) -> Result:
    """Simulate, write the report and return the result. Every failure is a SweepError naming the cell."""
    where = name if corner is None else f"{name} at {corner}"
    try:
        conditions = conditions_for(name, corner, environment, folder)
        where = f"{name} at {conditions.corner}"
        result = simulate(name, conditions, timed=timed, shown=True)
        write_report(result)
        return result
    except (SweepError, erc.ErcError, NetlistError, ngspice.NgspiceError, measure.MeasureError, kit.KitError,
            spec.SpecError, OSError) as error:
        message = str(error)
        if message.startswith(f"{name}: "):
            message = message[len(name) + 2:]
        raise SweepError(f"{where}: {message}") from None


def main(name: str, corner: str | None = None, environment=None, timed: bool = True) -> int:
    """Print the figures as signoff reads them, and the nodes behind the counts.

    Untimed, an output that never reaches its level is a wrong level rather than a missing delay."""
    try:
        result = run(name, corner, environment, timed=timed)
    except SweepError as error:
        print(f"onpitch sweep: {error}", file=sys.stderr)
        return 2
    levels = spec.current()["levels"]
    vdd = result.conditions.vdd
    for period, pins in zip(result.periods, result.pins):
        for pin, bit in zip(result.inputs, period.vector):
            if out_of_band(pins[pin], bit, vdd, levels):
                print(f"input pin {pin} at {describe(period.vector)} from {describe(period.previous)}: "
                      f"{pins[pin]:.3f} V, outside the band", file=sys.stderr)
    for reading in result.readings:
        if reading.expected is None:
            print(f"{reading.node} at {describe(reading.vector)} from {describe(reading.previous)}: "
                  f"{verdict(reading, vdd, levels)}", file=sys.stderr)
    for kind in ("confirmed", "missed"):
        for gate_node in getattr(result.counts, kind):
            print(f"{kind}: {gate_node}", file=sys.stderr)
    for reading in wrong_levels(result.readings, tuple(result.wires_ff), set(result.stated), vdd, levels):
        print(f"wrong level: {reading.node} at {describe(reading.vector)} from {describe(reading.previous)}: "
              f"{reading.volts:.3f} V", file=sys.stderr)
    print(f"report: {result.report}", file=sys.stderr)
    for figure in (figure for figure in FIGURES if timed or figure != "delay_ps"):
        value = result.figures[figure]
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    return 0
