"""The characteriser's ngspice decks, a transient of many cases and the leakage at each input state, and what
it measures of them."""

import bisect
from pathlib import Path

from onpitch import corners, logic, spec
from onpitch.spice import measure, ngspice
from onpitch.spice.measure import FALL, RISE
from onpitch.spice.ngspice import node
from onpitch.views.plans import Case, CharError, Plan, Result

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
