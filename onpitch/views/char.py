"""Characterisation of the library's cells on the netlists that signoff extracts."""

import bisect
import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from onpitch import cells, corners, libparse, logic, spec
from onpitch.decks import erc
from onpitch.spice import measure, ngspice
from onpitch.spice.measure import FALL, RISE
from onpitch.spice.netlist import SUPPLIES, Device, Netlist, NetlistError, read_netlist
from onpitch.spice.ngspice import node
from onpitch.views import lef, liberty

EXTRACTED = cells.BUILD / "extracted"
WORK = cells.BUILD / "char"
OUT = cells.BUILD / "lib"
LEF_DIR = spec.ROOT / "lef"
COMMITTED = spec.ROOT / "lib"
KIT_PREFIX = "sg13g2_"

MIDDLE = 3

# Each transient holds its inputs for LEAD, then ramps one or more, each followed by a wait for
# the outputs to settle.
# SETTLE_OHMS is seven time constants of a 14 kOhm pull, as weak as a _1 output at ss, so the
# window grows with the load and an output ends well within SETTLED_SHARE of its rail.
LEAD = 10e-12
SETTLE_TIME = 1e-9
SETTLE_OHMS = 100e3
STEPS = 400
SETTLED_SHARE = 0.02
CHARGE_TOLERANCE = 1e-16
OPTIONS = f"{ngspice.OPTIONS} klu chgtol={CHARGE_TOLERANCE:g} trtol=0.15"


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    """Input transitions (ns) and loads (pF) of a cell's tables at one corner, and the names of their templates."""

    transitions: tuple[float, ...]
    loads: tuple[float, ...]
    delay_template: str = liberty.DELAY_TEMPLATE
    power_template: str = liberty.POWER_TEMPLATE

    @property
    def middle(self) -> tuple[float, float]:
        return self.transitions[MIDDLE], self.loads[MIDDLE]

    def points(self) -> list[tuple[float, float]]:
        return [(transition, load) for transition in self.transitions for load in self.loads]

    @property
    def template(self) -> liberty.Template:
        return liberty.Template(self.delay_template, self.power_template, self.transitions, self.loads)


@dataclass(frozen=True)
class Plan:
    """One cell as the characteriser sees it."""

    name: str
    netlist: Path
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: tuple[logic.Function, ...]
    area: float
    stated: dict
    hold: float | None
    channels: Netlist

    def levels(self, inputs: tuple[int, ...]) -> dict[str, int]:
        values = dict(zip(self.inputs, inputs))
        return {**values, **{function.output: function.value(values) for function in self.functions}}

    @property
    def pass_outputs(self) -> tuple[str, ...]:
        return self.channels.pass_outputs(self.inputs, self.outputs)

    @property
    def pass_inputs(self) -> tuple[str, ...]:
        """Inputs that a channel joins to a pass output, so that they drive its load."""
        outputs = set(self.pass_outputs)
        joined = set().union(*[group for group in self.channels.pass_groups(self.inputs) if group & outputs])
        return tuple(pin for pin in self.channels.pass_inputs(self.inputs) if pin in joined)


@dataclass(frozen=True)
class Case:
    """One transient: every input from one level to another and on through any further levels, each
    held for a segment, with one transition (ns) and load (pF)."""

    before: tuple[int, ...]
    after: tuple[int, ...]
    transition: float
    load: float
    then: tuple[tuple[int, ...], ...] = ()

    @property
    def path(self) -> tuple[tuple[int, ...], ...]:
        return (self.before, self.after, *self.then)


@dataclass(frozen=True)
class Result:
    """What one transient measured, in SI units: delays and slews by output, charges by input."""

    delays: dict[str, float]
    slews: dict[str, float]
    energy: float
    charges: dict[str, float]


# Corners, grids and cells

def read_corners() -> list[corners.Corner]:
    try:
        return list(corners.read().values())
    except corners.CornerError as error:
        raise CharError(str(error)) from None


def read_grid(corner: corners.Corner) -> Grid:
    """index_1 and index_2 of the kit's delay and power templates, which must agree."""
    try:
        path = corners.kit_liberty(corner)
        library = libparse.read(path)
        if library.attributes.get("time_unit") != "1ns" or library.attributes.get("capacitive_load_unit") != ["1", "pf"]:
            raise CharError(f"{path.name}: units are not ns and pF")
        indices = []
        for kind, name in (("lu_table_template", liberty.DELAY_TEMPLATE), ("power_lut_template", liberty.POWER_TEMPLATE)):
            template = library.child(kind, name)
            indices.append((tuple(template.floats("index_1")), tuple(template.floats("index_2"))))
    except corners.CornerError as error:
        raise CharError(str(error)) from None
    except libparse.LibertyError as error:
        raise CharError(f"corner {corner.name}: {error}") from None
    if indices[0] != indices[1]:
        raise CharError(f"{path.name}: {liberty.DELAY_TEMPLATE} and {liberty.POWER_TEMPLATE} have other indices")
    transitions, loads = indices[0]
    if len(transitions) <= MIDDLE or len(loads) <= MIDDLE:
        raise CharError(f"{path.name}: {liberty.DELAY_TEMPLATE} has too few points")
    return Grid(transitions, loads)


def netlist_ports(name: str, path: Path) -> tuple[str, ...]:
    """Ports of the extracted subcircuit, in its order."""
    if not path.is_file():
        raise CharError(f"{name}: extracted netlist {path} is missing (make extract)")
    lines = path.read_text(errors="replace").splitlines()
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    heads = [words for words in heads if len(words) > 1 and words[1] == name]
    if len(heads) != 1:
        raise CharError(f"{name}: extracted netlist {path.name} has {len(heads)} .subckt {name} lines, not one")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise CharError(f"{name}: extracted netlist {path.name} has no .ends")
    if not any(re.match(r"[xXmM]\S*\s", line) for line in lines):
        raise CharError(f"{name}: extracted netlist {path.name} holds no device")
    return tuple(heads[0][2:])


def read_channels(name: str, path: Path) -> Netlist:
    try:
        return read_netlist(path.read_text(errors="replace"), name)
    except NetlistError as error:
        raise CharError(f"{name}: extracted netlist {path.name}: {error}") from None


def lef_area(name: str, folder: Path = LEF_DIR) -> float:
    try:
        return lef.macro_area(folder / f"{name}.lef", name)
    except lef.LefError as error:
        raise CharError(f"{name}: {error}, so the area is unknown") from None


def is_kit_cell(name: str) -> bool:
    return name.startswith(KIT_PREFIX)


def kit_plan(name: str, extracted: Path | None = None) -> Plan:
    """A kit cell, with its pin directions, logic and area from the kit's typical Liberty."""
    try:
        path = corners.kit_liberty(corners.typical())
    except corners.CornerError as error:
        raise CharError(str(error)) from None
    try:
        found = libparse.read(path).child("cell", name)
        area = float(found.attributes["area"])
    except libparse.LibertyError as error:
        raise CharError(f"{name}: {error}") from None
    except (KeyError, ValueError):
        raise CharError(f"{name}: {path.name} gives no numeric area") from None
    directions = {pin.name: pin.attributes.get("direction") for pin in found.children("pin")}

    netlist = (extracted or EXTRACTED) / f"{name}.spice"
    ports = netlist_ports(name, netlist)
    signals = [port for port in ports if port not in SUPPLIES]
    if sorted(signals) != sorted(directions):
        raise CharError(f"{name}: extracted netlist ports {' '.join(signals)} are not the pins "
                        f"{' '.join(directions)} of {path.name}")
    inputs = tuple(port for port in signals if directions[port] == "input")
    outputs = tuple(port for port in signals if directions[port] == "output")
    others = set(signals) - set(inputs) - set(outputs)
    if others:
        raise CharError(f"{name}: pins {', '.join(sorted(others))} of {path.name} are no input or output")

    functions = []
    for output in outputs:
        text = found.child("pin", output).attributes.get("function")
        if not isinstance(text, str):
            raise CharError(f"{name}: {path.name} gives pin {output} no function")
        try:
            functions.append(logic.parse(output, text, inputs))
        except logic.LogicError as error:
            raise CharError(f"{name}: {error}") from None
    return Plan(name, netlist, ports, inputs, outputs, tuple(functions), area, {}, None, read_channels(name, netlist))


def plan(name: str, extracted: Path | None = None) -> Plan:
    if is_kit_cell(name):
        return kit_plan(name, extracted)
    try:
        schematic = cells.read_schematic(cells.schematic_path(name), name)
        functions = tuple(cells.functions(name))
        stated = cells.stated_levels(name)
        hold = cells.step_ns(name)
    except cells.CellError as error:
        raise CharError(f"{name}: {error}") from None
    path = (extracted or EXTRACTED) / f"{name}.spice"
    ports = netlist_ports(name, path)
    if sorted(ports) != sorted(schematic.ports):
        raise CharError(f"{name}: extracted netlist ports {' '.join(ports)} are not the schematic's "
                        f"{' '.join(schematic.ports)}")
    others = set(ports) - set(schematic.inputs) - set(schematic.outputs) - set(SUPPLIES)
    if others:
        raise CharError(f"{name}: ports {', '.join(sorted(others))} are no input, output or supply")
    unknown = set(stated) - set(schematic.outputs)
    if unknown:
        raise CharError(f"{name}: levels are stated for {', '.join(sorted(unknown))}, which are not outputs")
    if stated and hold is None:
        raise CharError(f"{name}: a cell with stated levels needs step_ns in its [[cell]] entry")
    return Plan(name, path, ports, tuple(schematic.inputs), tuple(schematic.outputs), functions, lef_area(name),
                stated, hold and hold * 1e-9, read_channels(name, path))


# Arcs and side states

def state_levels(plan: Plan, pin: str, state, level: int) -> tuple[int, ...]:
    values = {**dict(state), pin: level}
    return tuple(values[name] for name in plan.inputs)


def input_edge(sense: str, output_edge: str) -> str:
    if sense == "positive_unate":
        return output_edge
    return FALL if output_edge == RISE else RISE


def arc_case(plan: Plan, arc: logic.Arc, state, output_edge: str, transition: float, load: float) -> Case:
    rising = input_edge(arc.sense, output_edge) == RISE
    before = state_levels(plan, arc.pin, state, 0 if rising else 1)
    after = state_levels(plan, arc.pin, state, 1 if rising else 0)
    return Case(before, after, transition, load)


def state_tag(state) -> str:
    return "".join(f"{name}{value}" for name, value in state) or "alone"


def job_name(kind: str, arc: logic.Arc, state, output_edge: str) -> str:
    return f"{kind}_{arc.pin}_{arc.output}_{state_tag(state)}_{output_edge}"


def slowest(delays: list[tuple[tuple, float]]) -> tuple:
    """The side state of the longest delay; the first listed of equals."""
    if not delays:
        raise CharError("no side state to choose from")
    best = delays[0]
    for state, value in delays[1:]:
        if value > best[1]:
            best = (state, value)
    return best[0]


def sdf_condition(arc: logic.Arc) -> str:
    terms = [" && ".join(f"{name} == 1'b{value}" for name, value in state) or "1'b1"
             for state in arc.side_states]
    return " || ".join(f"({term})" for term in terms)


# Channels

def pass_load() -> float:
    """The largest load of a pass output, in pF."""
    return spec.current()["liberty"]["pass_max_capacitance_ff"] * 1e-3


def pass_grid(grid: Grid) -> Grid:
    """The kit's transitions, and as many loads as the kit's in equal ratios from its first up to pass_load.

    Inner loads take three significant figures, as the kit's own index does."""
    first, last = grid.loads[0], pass_load()
    steps = len(grid.loads) - 1
    inner = [float(f"{first * (last / first) ** (step / steps):.3g}") for step in range(1, steps)]
    loads = (first, *inner, last)
    if steps < 1 or any(low >= high for low, high in zip(loads, loads[1:])):
        raise CharError(f"no rising index of {len(grid.loads)} loads runs from the kit's first load "
                        f"{first * 1e3:g} fF to pass_max_capacitance_ff {last * 1e3:g} fF")
    return Grid(grid.transitions, loads, liberty.PASS_DELAY_TEMPLATE, liberty.PASS_POWER_TEMPLATE)


def cell_grid(plan: Plan, grid: Grid) -> Grid:
    """The kit's grid, or the pass grid for a cell whose outputs all pass a channel from an input.

    A cell's tables share one grid, which can't end at both limits of a cell with pass and driven outputs."""
    passed = set(plan.pass_outputs)
    if not passed:
        return grid
    driven = [output for output in plan.outputs if output not in passed]
    if driven:
        raise CharError(f"{plan.name}: pass outputs {' '.join(sorted(passed))} and driven outputs {' '.join(driven)} "
                        f"need tables on two load indices, and a cell's tables share one")
    return pass_grid(grid)


def conducting(plan: Plan, vector: tuple[int, ...]) -> set[Device]:
    """Devices whose gates the switch-level rule finds on at one input vector."""
    try:
        states = erc.evaluate(plan.channels, {**erc.SUPPLY_LEVELS, **dict(zip(plan.inputs, vector))})
    except erc.ErcError as error:
        raise CharError(str(error)) from None
    return {device for device in plan.channels.devices if erc.conducts(device, states[device.gate])}


def joined(devices, start: str, stops: set[str]) -> set[str]:
    """Nets that the channels of devices join to start, going on through no net of stops."""
    found, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        if net in stops and net != start:
            continue
        for device in devices:
            for one, other in ((device.drain, device.source), (device.source, device.drain)):
                if one == net and other not in found:
                    found.add(other)
                    frontier.append(other)
    return found


def held_outputs(plan: Plan, pin: str, state) -> tuple[str, ...]:
    """Pass outputs that pin reaches through channels that the side state holds on at either level of pin."""
    held = conducting(plan, state_levels(plan, pin, state, 0)) & conducting(plan, state_levels(plan, pin, state, 1))
    reached = joined(held, pin, set(SUPPLIES) | set(plan.inputs))
    return tuple(output for output in plan.pass_outputs if output in reached)


def feeding_inputs(plan: Plan, output: str, vector: tuple[int, ...]) -> tuple[str, ...]:
    """Inputs at the output's level that conducting channels join to it, so that they and not a supply charge it."""
    if output not in plan.pass_outputs:
        return ()
    levels = plan.levels(vector)
    reached = joined(conducting(plan, vector), output, set(SUPPLIES) | set(plan.inputs))
    return tuple(pin for pin in plan.inputs if pin in reached and levels[pin] == levels[output])


# Decks and runs

def window(case: Case, ramp_share: float, hold: float | None = None) -> tuple[float, float, float]:
    """(ramp, segment, largest step) in seconds. Each edge of a case ramps and holds for the rest of its segment.

    A reduced-swing output creeps towards its level for nanoseconds after the edge, and its
    end level sets its thresholds, so it is held for the cell's step_ns after the ramp, as long
    as the sign-off's own runs hold it."""
    ramp = case.transition * 1e-9 / ramp_share
    segment = ramp + max(SETTLE_TIME + SETTLE_OHMS * case.load * 1e-12, hold or 0)
    return ramp, segment, (LEAD + segment) / STEPS


def edge_times(case: Case, ramp: float, segment: float) -> list[tuple[float, float]]:
    """Start and end of each ramp, in seconds."""
    return [(LEAD + index * segment, LEAD + index * segment + ramp) for index in range(len(case.path) - 1)]


def values(numbers) -> str:
    numbers = list(numbers)
    # Repeat a lone value, because ngspice will not index a vector of length one.
    if len(numbers) == 1:
        numbers *= 2
    return " ".join(f"{number:.9g}" for number in numbers)


def deck_head(plan: Plan, corner: corners.Corner, title: str) -> list[str]:
    return [
        title,
        *corner.model_lines(),
        f'.include "{plan.netlist.resolve()}"',
        OPTIONS,
        f"vsupply_vdd {node('VDD')} 0 {corner.vdd:g}",
        f"vsupply_vss {node('VSS')} 0 0",
    ]


def sources(plan: Plan) -> list[str]:
    return [f"vin_{node(pin)}" for pin in plan.inputs] + ["vsupply_vdd"]


def transient_deck(plan: Plan, corner: corners.Corner, title: str, cases: tuple[Case, ...]) -> str:
    low, high = spec.current()["stimulus"]["slew_pct"]
    share = (high - low) / 100
    vdd = corner.vdd
    windows = [window(case, share, plan.hold) for case in cases]
    lengths = {len(case.path) for case in cases}
    if len(lengths) != 1:
        raise CharError(f"{plan.name}: {title}: cases of {sorted(lengths)} levels in one deck")
    length = lengths.pop()
    probes = [f"v({node(pin)})" for pin in plan.inputs + plan.outputs]
    probes += [f"i({source})" for source in sources(plan)]
    lines = deck_head(plan, corner, title)
    lines += [f"vin_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in plan.inputs]
    lines += [f"xdut {' '.join(node(port) for port in plan.ports)} {plan.name}"]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in plan.outputs]
    lines += [".control", *ngspice.WRDATA_SETTINGS]
    for index, pin in enumerate(plan.inputs):
        for position in range(length):
            levels = (case.path[position][index] * vdd for case in cases)
            lines.append(f"compose level{index}_{position} values {values(levels)}")
    lines += [
        f"compose ramps values {values(ramp for ramp, _, _ in windows)}",
        f"compose segments values {values(segment for _, segment, _ in windows)}",
        f"compose steps values {values(step for _, _, step in windows)}",
        f"compose loads values {values(case.load * 1e-12 for case in cases)}",
        "let point = 0",
        f"while point < {len(cases)}",
    ]
    for edge in range(1, length):
        lines += [f"  let begin{edge} = {LEAD:g} + {edge - 1} * segments[point]",
                  f"  let finish{edge} = begin{edge} + ramps[point]"]
    lines += [
        f"  let stop = {LEAD:g} + {length - 1} * segments[point]",
        "  let largest = steps[point]",
        "  let load = loads[point]",
    ]
    for index, pin in enumerate(plan.inputs):
        lines += [f"  let level{position} = level{index}_{position}[point]" for position in range(length)]
        points = " ".join(f"$&begin{edge} $&level{edge - 1} $&finish{edge} $&level{edge}" for edge in range(1, length))
        lines.append(f"  alter @vin_{node(pin)}[pwl] = [ 0 $&level0 {points} $&stop $&level{length - 1} ]")
    lines += [f"  alter cload_{node(pin)} $&load" for pin in plan.outputs]
    lines += [
        "  tran $&largest $&stop 0 $&largest",
        f"  wrdata point$&point {' '.join(probes)}",
        "  destroy all",
    ]

    # Standing currents of the final state, at its DC point
    for index, pin in enumerate(plan.inputs):
        lines += [f"  let level = level{index}_{length - 1}[point]",
                  f"  alter @vin_{node(pin)}[pwl] = [ 0 $&level 1 $&level ]"]
    lines.append("  op")
    for source in sources(plan):
        lines += [f"  let standing = i({source})", f'  echo "{source}_$&point = $&standing"']
    lines += [
        "  destroy all",
        "  let point = point + 1",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sample_at(time: list[float], values: list[float], moment: float) -> float:
    index = bisect.bisect_left(time, moment)
    if index == 0:
        return values[0]
    if index == len(time):
        return values[-1]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def held_charge(time: list[float], amperes: list[float], edges: list[tuple[float, float]],
                standing: list[float], start: float = 0.0) -> float:
    """What a source delivered from start on, less the standing current of each level that it holds.

    A level holds until the middle of the next edge's ramp. Standing currents are DC figures,
    because a reduced-swing level still creeps at the end of its hold and the current that
    moves it is no leakage. A cell whose inputs fight in one state draws a large standing
    current there, which must not count before the edge."""
    if len(time) < 2 or len(time) != len(amperes):
        raise measure.MeasureError("a charge needs two samples or more of time and current")
    if len(standing) != len(edges) + 1:
        raise measure.MeasureError(f"{len(standing)} standing currents for {len(edges)} edges")
    if not edges or not time[0] <= start <= edges[0][0]:
        raise measure.MeasureError(f"a charge from {start:.4g} s needs an edge after it")
    total = 0.0
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        left = max(time[index - 1], start)
        total += (sample_at(time, amperes, left) + amperes[index]) / 2 * (time[index] - left)
    bounds = [start, *((begin + finish) / 2 for begin, finish in edges), time[-1]]
    return total - sum(current * (end - begin) for current, begin, end in zip(standing, bounds, bounds[1:]))


def measure_case(plan: Plan, corner: corners.Corner, case: Case, columns: dict, final: dict[str, float]) -> Result:
    """Delays and slews of a single edge; energy and charges of each edge, less standing currents.

    final holds each source's current at the DC point of the last level, by column name. A case
    of more edges is a cycle whose first edge only sets the level it starts from: its energy and
    charges are those of the later edges, which leave that level and come back to it."""
    stimulus = spec.current()["stimulus"]
    low, high = stimulus["slew_pct"]
    vdd = corner.vdd
    time = columns["time"]
    ramp, segment, _ = window(case, (high - low) / 100, plan.hold)
    edges = edge_times(case, ramp, segment)
    first, last = plan.levels(case.path[0]), plan.levels(case.path[-1])
    before, after = plan.levels(case.before), plan.levels(case.after)
    moved = [pin for pin in plan.inputs if before[pin] != after[pin]]
    delays, slews = {}, {}
    for pin in plan.outputs:
        volts = columns[f"v({node(pin)})"]
        reached(pin, volts[0], first[pin], plan.stated.get(pin), vdd, "starts")
        reached(pin, volts[-1], last[pin], plan.stated.get(pin), vdd, f"ends at {time[-1] * 1e9:.3g} ns")
        if not measure.settled(volts[-STEPS // 20:], SETTLED_SHARE * vdd):
            raise measure.MeasureError(f"{pin} still moves at {time[-1] * 1e9:.3g} ns")
        if before[pin] == after[pin] or len(moved) != 1 or case.then:
            continue
        output_edge = RISE if after[pin] else FALL
        trigger = columns[f"v({node(moved[0])})"]
        # A reduced-swing output's slew runs between its own start and end levels, which creep, so
        # its delay takes the supply's threshold wherever the output crosses it
        span = (min(volts[0], volts[-1]), max(volts[0], volts[-1])) if pin in plan.stated else None
        threshold = measure.level((0.0, vdd), stimulus["delay_pct"])
        delay_span = span if span and not span[0] < threshold < span[1] else None
        delays[pin] = measure.delay(time, trigger, volts, vdd, RISE if after[moved[0]] else FALL, output_edge,
                                    stimulus["delay_pct"], delay_span)
        slews[pin] = measure.slew(time, volts, vdd, output_edge, low, high, span)
    skipped = 1 if case.then else 0
    counted = edges[skipped:]
    start = counted[0][0] if skipped else 0.0
    held = case.path[skipped:]
    if not set(held) <= {case.path[0], case.path[-1]}:
        raise measure.MeasureError("a cycle holds a level other than its first and last, whose DC point is unknown")

    def delivered(column: str) -> float:
        amperes = [-current for current in columns[column]]
        standing = [amperes[0] if levels == case.path[0] else -final[column] for levels in held]
        return held_charge(time, amperes, counted, standing, start)

    charges = {pin: delivered(f"i(vin_{node(pin)})") for pin in plan.inputs}
    return Result(delays, slews, vdd * delivered("i(vsupply_vdd)"), charges)


def reached(pin: str, volts: float, level: int, stated: tuple[float, float] | None, vdd: float,
            when: str) -> None:
    """A full-swing output within SETTLED_SHARE of its rail, a reduced-swing one on its side of the middle.

    A reduced-swing level creeps towards its stated value long after the edge, so the stated
    value itself is held to by the sweep bench, not here."""
    if stated is None:
        good = abs(volts - level * vdd) <= SETTLED_SHARE * vdd
    else:
        good = volts < vdd / 2 if level == 0 else volts > vdd / 2
    if not good:
        raise measure.MeasureError(f"{pin} {when} at {volts:.3f} V, short of its level {level}")


def run_cases(plan: Plan, corner: corners.Corner, name: str, cases: tuple[Case, ...], folder: Path) -> list[Result]:
    """Every case in one ngspice process, each measured from its own waveform file."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("point*"):
        stale.unlink()
    deck = folder / f"{plan.name}_{name}.sp"
    title = f"{plan.name} {name}: {len(cases)} transients at {corner.describe()}"
    deck.write_text(transient_deck(plan, corner, title, cases))
    where = f"{plan.name} at {corner.name}, {name}"
    try:
        figures = ngspice.run(deck, folder, expected=[f"{source}_{index}" for source in sources(plan)
                                                      for index in range(len(cases))])
        results = []
        for index, case in enumerate(cases):
            columns = ngspice.read_columns(folder / f"point{index}")
            final = {f"i({source})": figures[f"{source}_{index}"] for source in sources(plan)}
            try:
                results.append(measure_case(plan, corner, case, columns, final))
            except measure.MeasureError as error:
                raise CharError(f"{where}, point {index}: {error}") from None
        return results
    except ngspice.NgspiceError as error:
        raise CharError(f"{where}: {error}") from None


def leakage_deck(plan: Plan, corner: corners.Corner, title: str, states: list[tuple[int, ...]]) -> str:
    vdd = corner.vdd
    lines = deck_head(plan, corner, title)
    lines += [f"vin_{node(pin)} {node(pin)} 0 0" for pin in plan.inputs]
    lines += [f"xdut {' '.join(node(port) for port in plan.ports)} {plan.name}", ".control"]
    for index, state in enumerate(states):
        lines += [f"alter vin_{node(pin)} {level * vdd:g}" for pin, level in zip(plan.inputs, state)]
        drawn = [f"{vdd:g} * i(vsupply_vdd)"]
        drawn += [f"{level * vdd:g} * i(vin_{node(pin)})" for pin, level in zip(plan.inputs, state) if level]
        lines += ["op", f"let drawn = -({' + '.join(drawn)})", f'echo "leakage{index} = $&drawn"', "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_leakage(plan: Plan, corner: corners.Corner, folder: Path) -> dict[tuple[int, ...], float]:
    """Power from every source at the DC point of each input state, in W."""
    states = [tuple(vector.values()) for vector in logic.vectors(plan.inputs)]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{plan.name}_leakage.sp"
    deck.write_text(leakage_deck(plan, corner, f"{plan.name} leakage at {corner.describe()}", states))
    try:
        figures = ngspice.run(deck, folder, expected=[f"leakage{index}" for index in range(len(states))])
    except ngspice.NgspiceError as error:
        raise CharError(f"{plan.name} at {corner.name}, leakage: {error}") from None
    return {state: figures[f"leakage{index}"] for index, state in enumerate(states)}


# Planning and running

@dataclass(frozen=True)
class Task:
    """One ngspice run, in a folder of its own under the work folder."""

    key: tuple
    plan: Plan
    corner: corners.Corner
    name: str
    cases: tuple[Case, ...] = ()

    def run(self, work: Path):
        folder = work / self.corner.name / self.plan.name / self.name
        if self.name == "leakage":
            return run_leakage(self.plan, self.corner, folder)
        return run_cases(self.plan, self.corner, self.name, self.cases, folder)

    @property
    def size(self) -> int:
        return len(self.cases) or 1


def run_all(tasks: list[Task], work: Path, workers: int) -> dict[tuple, object]:
    """Results by task key, the largest tasks first."""
    ordered = sorted(tasks, key=lambda task: -task.size)
    return ngspice.run_all({task.key: functools.partial(task.run, work) for task in ordered}, workers)


def capacitance_cases(plan: Plan, grid: Grid) -> tuple[Case, ...]:
    """Each input rising and falling in every state of the others, at the first grid point.

    Where the others hold a channel from a pass input to a pass output on, the input charges the
    output's load, so the outputs carry the largest load that Liberty allows a pass output."""
    cases = []
    for pin in plan.inputs:
        others = tuple(name for name in plan.inputs if name != pin)
        held = 0
        for side in logic.vectors(others):
            state = tuple(side.items())
            load = grid.loads[0]
            if pin in plan.pass_inputs and held_outputs(plan, pin, state):
                load, held = pass_load(), held + 1
            for level in (0, 1):
                cases.append(Case(state_levels(plan, pin, state, level), state_levels(plan, pin, state, 1 - level),
                                  grid.transitions[0], load))
        if pin in plan.pass_inputs and not held:
            raise CharError(f"{plan.name}: no state of the other inputs holds a channel from pass input {pin} "
                            f"to a pass output on")
    return tuple(cases)


def cycle_case(plan: Plan, arc: logic.Arc, state, transition: float, load: float) -> Case:
    """From the output's high level down, up and down again, the last two edges being the arc's pair."""
    rise = arc_case(plan, arc, state, RISE, transition, load)
    return Case(rise.after, rise.before, transition, load, (rise.after, rise.before))


def probe_tasks(plan: Plan, corner: corners.Corner, grid: Grid) -> list[Task]:
    tasks = []
    transition, load = grid.middle
    for function in plan.functions:
        for arc in logic.arcs(function):
            if len(arc.side_states) < 2:
                continue
            for state in arc.side_states:
                for edge in (RISE, FALL):
                    case = arc_case(plan, arc, state, edge, transition, load)
                    tasks.append(Task(("probe", plan.name, corner.name, arc, state, edge), plan, corner,
                                      job_name("probe", arc, state, edge), (case,)))
    return tasks


def chosen_states(plan: Plan, corner: corners.Corner, probes: dict) -> dict:
    """(arc, output edge) to the slowest side state."""
    chosen = {}
    for function in plan.functions:
        for arc in logic.arcs(function):
            for edge in (RISE, FALL):
                if len(arc.side_states) == 1:
                    chosen[arc, edge] = arc.side_states[0]
                    continue
                delays = [(state, probes["probe", plan.name, corner.name, arc, state, edge][0].delays[arc.output])
                          for state in arc.side_states]
                chosen[arc, edge] = slowest(delays)
    return chosen


def grid_tasks(plan: Plan, corner: corners.Corner, grid: Grid, chosen: dict) -> list[Task]:
    tasks = []
    for (arc, edge), state in chosen.items():
        cases = tuple(arc_case(plan, arc, state, edge, transition, load) for transition, load in grid.points())
        tasks.append(Task(("grid", plan.name, corner.name, arc, edge), plan, corner,
                          job_name("grid", arc, state, edge), cases))
    # A reduced-swing level creeps for long after its hold, so a rise from the DC level does not
    # start where the fall ends. Its pair of edges runs as one cycle that ends where it starts.
    if plan.stated:
        for arc, state in sorted({(arc, state) for (arc, _), state in chosen.items()}, key=repr):
            cases = tuple(cycle_case(plan, arc, state, transition, load) for transition, load in grid.points())
            tasks.append(Task(("cycle", plan.name, corner.name, arc, state), plan, corner,
                              f"cycle_{arc.pin}_{arc.output}_{state_tag(state)}", cases))
    tasks.append(Task(("capacitance", plan.name, corner.name), plan, corner, "capacitance",
                      capacitance_cases(plan, grid)))
    tasks.append(Task(("leakage", plan.name, corner.name), plan, corner, "leakage"))
    return tasks


# Tables and Liberty

def table(grid: Grid, values: list[float]) -> liberty.Table:
    width = len(grid.loads)
    rows = tuple(tuple(values[row * width:(row + 1) * width]) for row in range(len(grid.transitions)))
    return liberty.Table(grid.transitions, grid.loads, rows)


def when_of(state) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state) or "1"


def pin_capacitances(plan: Plan, grid: Grid, vdd: float, results: list[Result]) -> dict[str, tuple[float, float]]:
    """Each input's largest charge over swing, rising and falling, in pF."""
    charges: dict[tuple[str, int], list[float]] = {}
    cases = capacitance_cases(plan, grid)
    if len(results) != len(cases):
        raise CharError(f"{plan.name}: {len(results)} capacitance results for {len(cases)} cases")
    for case, result in zip(cases, results):
        pin = next(name for name, old, new in zip(plan.inputs, case.before, case.after) if old != new)
        rising = case.after[plan.inputs.index(pin)]
        charges.setdefault((pin, rising), []).append(abs(result.charges[pin]) / vdd * 1e12)
    return {pin: (max(charges[pin, 1]), max(charges[pin, 0])) for pin in plan.inputs}


def supplied_outputs(plan: Plan, case: Case) -> int:
    """Outputs that a case and its reverse move, whose load the supply and not an input charges."""
    before, after = plan.levels(case.before), plan.levels(case.after)
    count = 0
    for output in plan.outputs:
        if before[output] == after[output]:
            continue
        high = case.after if after[output] else case.before
        count += not feeding_inputs(plan, output, high)
    return count


def pair_energy(plan: Plan, corner: corners.Corner, grid: Grid, arc: logic.Arc, edge: str, chosen: dict,
                results: dict) -> list[float]:
    """Internal energy of a rise and a fall of the arc together at each grid point, in pJ.

    The load's C V^2 is no internal energy where the supply charges the load. Where an input
    charges it through a channel, the supply gives only what the nodes' capacitance to it
    exchanges, which the rise returns and the fall draws again. Every output carries the same
    load, so each output that the arc's edges move takes its own load's C V^2 off, as the sum
    of a full adder's carry-in arc moves its carry too. A cell with reduced-swing outputs takes
    the pair from the cycle in the edge's own side state, others from the rise and the fall that
    the delays come from."""
    key = (plan.name, corner.name)
    vdd = corner.vdd
    state = chosen[arc, edge] if plan.stated else chosen[arc, RISE]
    rise = arc_case(plan, arc, state, RISE, *grid.middle)
    charged = supplied_outputs(plan, rise)
    loads = [charged * load * vdd * vdd for _, load in grid.points()]
    if plan.stated:
        totals = [result.energy * 1e12 for result in results[("cycle", *key, arc, state)]]
    else:
        totals = [(rising.energy + falling.energy) * 1e12 for rising, falling
                  in zip(results[("grid", *key, arc, RISE)], results[("grid", *key, arc, FALL)])]
    return [total - load for total, load in zip(totals, loads)]


def cell_model(plan: Plan, corner: corners.Corner, grid: Grid, results: dict, chosen: dict) -> liberty.Cell:
    key = (plan.name, corner.name)
    vdd = corner.vdd

    # Input pins
    pins = []
    for pin, (rise, fall) in pin_capacitances(plan, grid, vdd, results[("capacitance", *key)]).items():
        pins.append(liberty.Pin(pin, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise,
                                fall_capacitance=fall, max_transition=grid.transitions[-1]))

    # Output pins
    for function in plan.functions:
        timings, powers = [], []
        for arc in logic.arcs(function):
            runs = {edge: results[("grid", *key, arc, edge)] for edge in (RISE, FALL)}
            delay = {edge: [result.delays[arc.output] * 1e9 for result in runs[edge]] for edge in runs}
            slew = {edge: [result.slews[arc.output] * 1e9 for result in runs[edge]] for edge in runs}
            timings.append(liberty.Timing(
                arc.pin, arc.sense, arc.when(), sdf_condition(arc),
                table(grid, delay[RISE]), table(grid, slew[RISE]),
                table(grid, delay[FALL]), table(grid, slew[FALL])))

            # Readers add up the energy of an output's edges, which alternate, so each edge carries
            # half of its pair. A pair that only exchanges charge with the supply comes to zero within
            # the simulator's charge tolerance, and is zero.
            energy = {}
            for edge in (RISE, FALL):
                pair = pair_energy(plan, corner, grid, arc, edge, chosen, results)
                if min(pair) < -CHARGE_TOLERANCE * vdd * 1e12:
                    raise CharError(f"{plan.name} at {corner.name}: the {edge} of {arc.pin} to {arc.output} "
                                    f"when {arc.when()} and its other edge give back {-min(pair) * 1e3:.3g} fJ "
                                    f"more than they draw")
                energy[edge] = [max(value, 0.0) / 2 for value in pair]
            powers.append(liberty.Power(arc.pin, arc.when(), table(grid, energy[RISE]), table(grid, energy[FALL])))
        limit = pass_load() if function.output in plan.pass_outputs else grid.loads[-1]
        pins.append(liberty.Pin(function.output, "output", function=function.text,
                                max_capacitance=limit, timings=tuple(timings), powers=tuple(powers)))

    leakage = results[("leakage", *key)]
    states = tuple((when_of(tuple(zip(plan.inputs, state))), watts * 1e12) for state, watts in leakage.items())
    return liberty.Cell(plan.name, plan.area, states, tuple(pins), grid.template, dont_use=bool(plan.stated))


def library_model(corner: corners.Corner, grid: Grid, models: list[liberty.Cell]) -> liberty.Library:
    """The kit's grid gives the library's defaults, and each other grid of a cell adds its templates."""
    stimulus = spec.current()["stimulus"]
    low, high = stimulus["slew_pct"]
    templates = tuple(dict.fromkeys([grid.template, *(model.template for model in models)]))
    return liberty.Library(corner.library, corner.vdd, corner.temp, templates,
                           stimulus["delay_pct"], (low, high), tuple(models))


def write_all(texts: dict[str, str], out: Path) -> list[Path]:
    """Every file under a temporary name first, so a failure leaves out as it was."""
    out.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, text in texts.items():
            temporary = out / f".{name}.partial"
            staged.append((temporary, out / name))
            temporary.write_text(text)
        for temporary, final in staged:
            os.replace(temporary, final)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
    return [final for _, final in staged]


def characterise(names: list[str], out: Path | None = None, workers: int | None = None,
                 extracted: Path | None = None, work: Path | None = None) -> tuple[list[Path], int]:
    """Write one Liberty file a corner; return the files and the number of transients run."""
    out, extracted, work = out or OUT, extracted or EXTRACTED, work or WORK
    if workers is not None and workers < 1:
        raise CharError(f"{workers} workers: give 1 or more")
    kit_cells = [name for name in names if is_kit_cell(name)]
    if kit_cells and out.resolve() in (OUT.resolve(), COMMITTED.resolve()):
        raise CharError(f"{', '.join(kit_cells)}: kit cells go to a folder of their own, such as build/kitlib, "
                        f"not {out}")
    workers = workers or len(os.sched_getaffinity(0))
    corner_list = read_corners()
    plans = [plan(name, extracted) for name in names]
    grids = {corner.name: read_grid(corner) for corner in corner_list}
    cell_grids = {(corner.name, one.name): cell_grid(one, grids[corner.name]) for corner in corner_list
                  for one in plans}

    probes = [task for corner in corner_list for one in plans
              for task in probe_tasks(one, corner, cell_grids[corner.name, one.name])]
    found = run_all(probes, work, workers)
    tasks = []
    for corner in corner_list:
        for one in plans:
            chosen = chosen_states(one, corner, found)
            tasks += grid_tasks(one, corner, cell_grids[corner.name, one.name], chosen)
    found |= run_all(tasks, work, workers)
    points = sum(len(task.cases) for task in probes + tasks)

    texts = {}
    for corner in corner_list:
        models = [cell_model(one, corner, cell_grids[corner.name, one.name], found, chosen_states(one, corner, found))
                  for one in plans]
        library = library_model(corner, grids[corner.name], models)
        try:
            texts[f"{library.name}.lib"] = liberty.text(library)
        except liberty.ModelError as error:
            raise CharError(str(error)) from None
    return write_all(texts, out), points
