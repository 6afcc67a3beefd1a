"""Threshold drop and fight of the 3T XOR onp_xor2pt3_1, beside the levels that the sweep bench measures."""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from onpitch import cells, corners, kit, spec
from onpitch.bench import sweep
from onpitch.report import shown, table
from onpitch.spice import ngspice
from onpitch.spice.measure import FALL
from onpitch.spice.netlist import NetlistError, read_netlist
from onpitch.spice.ngspice import node

CELL = "onp_xor2pt3_1"
OUTPUT = "Y"
PASS_DEVICE = "MP_PASS"
CORNERS = ("tt", "ss")
LOW_VECTOR = "00"
HIGH_VECTOR = "10"

WORK = cells.BUILD / "xor3t"
RESULT = spec.ROOT / "results" / "xor3t.md"
THRESHOLD_DECK = "pass_pmos.sp"
THRESHOLD_DATA = "pass_pmos.data"
FIGHT_DECK = "fight.sp"

# Constant-current threshold, 100 nA per square of the pass device
CURRENT_PER_SQUARE = 100e-9
BODY_BIASES = (0.0, 0.4, 0.8)
SWEEP_STEP = 1e-3
# Twice the Fermi potential of the n-well, a customary value that the model does not expose
PHI = 0.9

# Slope of Y over the last 100 ps of a period
SLOPE_WINDOW = 100e-12

TOLERANCE = 1e-4
ITERATIONS = 20
AGREEMENT = 0.050


class ThresholdError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float
    length: float


@dataclass(frozen=True)
class Fit:
    vt0: float
    gamma: float
    phi: float
    points: tuple[tuple[float, float], ...]

    def body(self, vsb: float) -> float:
        return math.sqrt(self.phi + vsb) - math.sqrt(self.phi)

    def vt(self, vsb: float) -> float:
        return self.vt0 + self.gamma * self.body(vsb)


@dataclass(frozen=True)
class Step:
    index: int
    level: float
    vsb: float
    root: float
    vt: float


@dataclass(frozen=True)
class Levels:
    """The output's readings at the two degraded vectors, from one sweep report."""

    path: Path
    corner: str
    vdd: float
    low: float
    low_from: str
    coupled: float
    coupled_from: str
    high: float
    high_from: str
    energy_mean: float
    energy_into_high: list[float]
    energy_others: list[float]
    wire_ff: float


@dataclass(frozen=True)
class Outcome:
    corner: corners.Corner
    levels: Levels
    fit: Fit
    steps: list[Step]
    pass_current: float
    crossed: float | None
    slope: float
    fight_current: float
    fight_high: float
    fight_pin: float
    threshold_deck: Path
    fight_deck: Path

    @property
    def computed(self) -> float:
        return self.steps[-1].vt

    @property
    def fight_energy(self) -> float:
        return self.corner.vdd * self.fight_current * spec.current()["stimulus"]["period_ns"] * 1e-9


# Schematic

def devices(path: Path | None = None) -> dict[str, Device]:
    """The cell's transistors as its schematic draws them, widths and lengths in um."""
    path = path or cells.schematic_path(CELL)
    if not path.is_file():
        raise ThresholdError(f"schematic {path} is missing")
    try:
        netlist = read_netlist(path.read_text(), CELL)
    except NetlistError as error:
        raise ThresholdError(str(error)) from None
    found = {device.name.upper(): Device(device.name.upper(), device.model, round(device.width * 1e6, 6),
                                         round(device.length * 1e6, 6))
             for device in netlist.devices}
    if PASS_DEVICE not in found:
        raise ThresholdError(f"{path.name} has no {PASS_DEVICE}")
    return found


# Hand calculation

def crossing(volts: list[float], currents: list[float], target: float) -> float:
    """The first voltage where the current magnitude reaches target, interpolated on the logarithm of the current."""
    magnitudes = [abs(current) for current in currents]
    for index in range(1, len(magnitudes)):
        if magnitudes[index] >= target:
            before, after = magnitudes[index - 1], magnitudes[index]
            if before <= 0:
                raise ThresholdError(f"no current below {target:.3g} A to interpolate from")
            share = math.log(target / before) / math.log(after / before)
            return abs(volts[index - 1] + share * (volts[index] - volts[index - 1]))
    raise ThresholdError(f"the current never reaches {target:.3g} A")


def fit(points: list[tuple[float, float]], phi: float = PHI) -> Fit:
    """Vt0 and gamma by least squares on (Vsb, Vt) points, for a given phi."""
    if len({vsb for vsb, _ in points}) < 2:
        raise ThresholdError("a fit needs points at two body biases at least")
    ordered = tuple(sorted(points))
    body = [math.sqrt(phi + vsb) - math.sqrt(phi) for vsb, _ in ordered]
    vt = [value for _, value in ordered]
    body_mean = sum(body) / len(body)
    vt_mean = sum(vt) / len(vt)
    sxy = sum((x - body_mean) * (y - vt_mean) for x, y in zip(body, vt))
    sxx = sum((x - body_mean) ** 2 for x in body)
    gamma = sxy / sxx
    return Fit(vt_mean - gamma * body_mean, gamma, phi, ordered)


def solve(vt, vdd: float, start: float, tolerance: float = TOLERANCE, iterations: int = ITERATIONS,
          phi: float = PHI) -> list[Step]:
    """Fixed-point iteration of V = |Vt(VDD - V)| from start, one Step per iteration."""
    steps = []
    level = start
    for index in range(iterations):
        vsb = vdd - level
        if phi + vsb < 0:
            raise ThresholdError(f"iteration {index} leaves the fit's range at {level:.4g} V")
        following = vt(vsb)
        steps.append(Step(index, level, vsb, math.sqrt(phi + vsb), following))
        if abs(following - level) < tolerance:
            return steps
        level = following
    raise ThresholdError(f"no self-consistent level within {iterations} iterations, last {level:.4g} V")


# Runs

def threshold_deck(corner: corners.Corner, header: Path, width: float, length: float, measured: float) -> str:
    lines = [
        f"{CELL} pass PMOS with gate and drain tied, as it passes a 0 into {OUTPUT}, at {corner.name}",
        f'.include "{header}"',
        "",
        "vgate gate 0 0",
    ]
    for index, vsb in enumerate(BODY_BIASES):
        lines += [
            f"vsense{index} gate drain{index} 0",
            f"vbody{index} body{index} 0 {vsb:g}",
            f"xpmos{index} drain{index} drain{index} 0 body{index} sg13_lv_pmos w={width:g}u l={length:g}u",
        ]
    lines += [
        "",
        "* pass device at the measured low level, body at VDD",
        f"vlevel level 0 {measured:.6g}",
        f"vwell well 0 {corner.vdd:g}",
        f"xmeasured 0 0 level well sg13_lv_pmos w={width:g}u l={length:g}u",
        "",
        ".control",
        *ngspice.WRDATA_SETTINGS,
        f"dc vgate 0 {-corner.vdd:g} {-SWEEP_STEP:g}",
        f"wrdata {THRESHOLD_DATA} " + " ".join(f"i(vsense{index})" for index in range(len(BODY_BIASES))),
        "op",
        "let pass_current = -i(vlevel)",
        'echo "pass_current = $&pass_current"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fight_deck(corner: corners.Corner, header: Path, netlist: Path, inverter: Path | None, wire_ff: float) -> str:
    stimulus = spec.current()["stimulus"]
    driver, load = stimulus["driver"], stimulus["load"]
    vdd = corner.vdd
    lines = [
        f"{CELL} at A = 1 and B = 0, DC, on the sweep bench's drivers and load at {corner.name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
    ]
    if inverter:
        lines.append(f'.include "{inverter}"')
    lines += [
        "",
        *(f"vsupply_{supply} vdd_{supply} 0 {vdd:g}" for supply in sweep.SUPPLIES),
        "vramp_a ramp_a 0 0",
        f"vramp_b ramp_b 0 {vdd:g}",
        f"xdriver_a driven_a ramp_a vdd_drivers 0 {driver}",
        "vsense_a driven_a a 0",
        f"xdriver_b b ramp_b vdd_drivers 0 {driver}",
        f"xdut a b y vdd_cell 0 {CELL}",
        f"xload_y load_y y vdd_loads 0 {load}",
        f"cwire_y y 0 {wire_ff:g}f",
        "",
        ".control",
        "op",
        "let fight_current = i(vsense_a)",
        "let fight_high = v(y)",
        "let fight_pin = v(a)",
        'echo "fight_current = $&fight_current"',
        'echo "fight_high = $&fight_high"',
        'echo "fight_pin = $&fight_pin"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_levels(path: Path) -> Levels:
    if not path.is_file():
        raise ThresholdError(f"sweep report {path} is missing")
    try:
        report = json.loads(path.read_text())
        readings = [reading for reading in report["levels"] if reading["node"] == OUTPUT]
        low = [reading for reading in readings if reading["vector"] == LOW_VECTOR]
        high = [reading for reading in readings if reading["vector"] == HIGH_VECTOR]
        totals = [(transition["to"], transition["energy_fj"]["total"]) for transition in report["transitions"]]
        corner, vdd, mean = report["corner"], float(report["vdd"]), float(report["figures"]["energy_fj"])
        wire = float(report["wire_ff"][OUTPUT])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ThresholdError(f"sweep report {path} is not readable: {error}") from None
    if report.get("cell") != CELL:
        raise ThresholdError(f"sweep report {path} is for {report.get('cell')}, not {CELL}")
    if not low or not high:
        raise ThresholdError(f"sweep report {path} has no {OUTPUT} reading at {LOW_VECTOR} or {HIGH_VECTOR}")
    highest = max(low, key=lambda reading: reading["volts"])
    lowest = min(low, key=lambda reading: reading["volts"])
    weakest = min(high, key=lambda reading: reading["volts"])
    return Levels(path, corner, vdd, highest["volts"], highest["from"], lowest["volts"], lowest["from"],
                  weakest["volts"], weakest["from"], mean,
                  [total for to, total in totals if to == HIGH_VECTOR],
                  [total for to, total in totals if to != HIGH_VECTOR], wire)


def creep(result: sweep.Result, previous: str, level: float) -> tuple[float | None, float]:
    """When Y falls through level after the vector (0,0) starts, and its slope at the end of that period."""
    columns = ngspice.read_columns(result.conditions.folder / sweep.DATA)
    column = f"v({node(OUTPUT)})"
    if column not in columns:
        raise ThresholdError(f"{sweep.DATA} lacks {column}")
    time, volts = columns["time"], columns[column]
    found = [period for period in result.periods if period.counted and sweep.describe(period.previous) == previous
             and sweep.describe(period.vector) == LOW_VECTOR]
    if not found:
        raise ThresholdError(f"the sweep has no period from {previous} to {LOW_VECTOR}")
    period = found[0]
    moment = sweep.last_crossing(time, volts, level, FALL, period)
    end = sweep.value_at(time, volts, period.end)
    slope = (end - sweep.value_at(time, volts, period.end - SLOPE_WINDOW)) / SLOPE_WINDOW
    return (None if moment is None else moment - period.start), slope


def run_corner(corner: corners.Corner, width: float, length: float) -> Outcome:
    result = sweep.run(CELL, corner.name, environment={})
    levels = read_levels(result.report)
    if levels.corner != corner.name or not math.isclose(levels.vdd, corner.vdd):
        raise ThresholdError(f"sweep report {levels.path} is for {levels.corner} at {levels.vdd:g} V, "
                             f"not {corner.name} at {corner.vdd:g} V")

    # Constant-current thresholds at three body biases
    folder = WORK / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = sweep.own_header(corner, folder)
    deck = folder / THRESHOLD_DECK
    deck.write_text(threshold_deck(corner, header, width, length, levels.low))
    (folder / THRESHOLD_DATA).unlink(missing_ok=True)
    figures = ngspice.run(deck, folder, expected=["pass_current"])
    columns = ngspice.read_columns(folder / THRESHOLD_DATA)
    criterion = CURRENT_PER_SQUARE * width / length
    thresholds = {}
    for index, vsb in enumerate(BODY_BIASES):
        column = f"i(vsense{index})"
        if column not in columns:
            raise ThresholdError(f"{THRESHOLD_DATA} lacks {column}")
        thresholds[vsb] = crossing(columns["v-sweep"], columns[column], criterion)

    # Fit and self-consistent level
    found = fit(list(thresholds.items()))
    steps = solve(found.vt, corner.vdd, found.vt0)
    crossed, slope = creep(result, levels.low_from, steps[-1].vt)

    # Fight on the sweep's drivers and load
    netlist = sweep.EXTRACTED / f"{CELL}.spice"
    if not netlist.is_file():
        raise ThresholdError(f"netlist {netlist} is missing (make extract)")
    inverter = sweep.kit_cells(header.read_text() + netlist.read_text())
    fight = folder / FIGHT_DECK
    fight.write_text(fight_deck(corner, header, netlist, inverter, levels.wire_ff))
    dc = ngspice.run(fight, folder, expected=["fight_current", "fight_high", "fight_pin"])
    return Outcome(corner, levels, found, steps, figures["pass_current"], crossed, slope,
                  dc["fight_current"], dc["fight_high"], dc["fight_pin"], deck, fight)


# Report

def written(level: cells.Level) -> str:
    """A level as signoff/slices.toml writes it."""
    return f'"{level}"' if level.relative else str(level)


def pair(vector: str) -> str:
    return "(" + ",".join(vector) + ")"


def millivolts(value: float) -> str:
    return f"{value * 1000:.0f} mV"


def write(outcomes: list[Outcome], schematic: dict[str, Device], stated: tuple[cells.Level, cells.Level],
          path: Path = RESULT) -> Path:
    stimulus = spec.current()["stimulus"]
    period_ns = stimulus["period_ns"]
    passing = schematic[PASS_DEVICE]
    criterion = CURRENT_PER_SQUARE * passing.width / passing.length
    wires = {outcome.levels.wire_ff for outcome in outcomes}
    if len(wires) != 1:
        raise ThresholdError(f"the sweeps load Y with {sorted(wires)} fF at different corners")
    wire_ff = wires.pop()
    low = stated[0].outward([(outcome.corner.vdd, outcome.levels.low) for outcome in outcomes], zero=True)
    high = stated[1].outward([(outcome.corner.vdd, outcome.levels.high) for outcome in outcomes], zero=False)
    agrees = (low, high) == tuple(stated)
    roles = {
        "MN_INV": "pulls Y to VSS while A is high",
        "MP_INV": "pulls Y to B while A is low",
        PASS_DEVICE: "passes A to Y while B is low",
    }

    lines = [
        "Generated by `make xor3t` from onpitch/studies/threshold.py. Do not edit.",
        "",
        f"# Threshold drop of {CELL}",
        "",
        "## Design",
        "",
        f"{CELL} is the three-transistor XOR of \"A High Speed 8 Transistor Full Adder Design using Novel "
        "3 Transistor XOR Gates\" (section II). An inverter on A takes its PMOS source from B, and a PMOS "
        "passes A to Y while B is low. The devices are the kit's low-voltage transistors, sized as below.",
        "",
        *table(["device", "role", "model", "W (um)", "L (um)"], [
            [device.name, roles.get(device.name, ""), device.model, f"{device.width:g}", f"{device.length:g}"]
            for device in schematic.values()]),
        "## Normal operation",
        "",
        "While B is high the inverter works as a plain CMOS inverter and Y swings rail to rail. While B is "
        "low, Y loses swing at both values of A. At A = 0 and B = 0 only the two PMOS devices pull Y down, "
        "with their bodies at VDD, so Y stops near one PMOS threshold above ground. At A = 1 and B = 0 the "
        "pass PMOS fights the small NMOS of the inverter, Y settles at a ratioed level below VDD, and a "
        "static current flows from A's driver to VSS for as long as the vector holds. Section III of the "
        "paper reports a drop of 0.143 V at b = 0 in its 0.15 um process and 0.516 V in its 0.35 um "
        "process. We recompute the drop for the kit at 1.2 V.",
        "",
        "## Measured levels",
        "",
        f"The sweep bench drives A and B through kit {stimulus['driver']} cells, loads Y with a kit "
        f"{stimulus['load']} and {wire_ff:g} fF, the largest load that our Liberty allows an unbuffered pass "
        f"output, and reads Y one {period_ns:g} ns period after each vector, coming from every other vector. "
        "The low level is the highest reading at (0,0) and the high level is the lowest reading at (1,0).",
        "",
    ]
    rows = []
    for outcome in outcomes:
        levels, run = outcome.levels, shown(outcome.levels.path)
        rows += [
            [outcome.corner.name, f"Y at (0,0), highest, from {pair(levels.low_from)}", f"{levels.low:.3f}", "V", run],
            [outcome.corner.name, f"Y at (1,0), lowest, from {pair(levels.high_from)}", f"{levels.high:.3f}", "V", run],
        ]
    lines += table(["corner", "figure", "value", "unit", "run"], rows)
    verdict = "agrees with the measurement" if agrees else "does not agree with the measurement"
    lines += [
        f"Over both corners the highest 0 rounds up to {low} V and the lowest 1 rounds down to "
        f"{high} V. signoff/slices.toml states levels = {{Y = [{written(stated[0])}, {written(stated[1])}]}} "
        f"for {CELL}, so the stated swing {verdict}.",
        "",
    ]
    coupled = [outcome for outcome in outcomes if outcome.levels.coupled < 0]
    if coupled:
        readings = " and ".join(f"{outcome.levels.coupled:.3f} V at {outcome.corner.name}" for outcome in coupled)
        lines += [
            f"Entered from {pair(coupled[0].levels.coupled_from)}, the vector (0,0) reads {readings}. Y starts at "
            "0 V there, no device drives it, and the falling A and B couple it below ground, so these readings "
            "do not set the low level.",
            "",
        ]

    lines += [
        "## Hand calculation of the low level",
        "",
        f"At (0,0) {PASS_DEVICE} has its gate at 0 V, its drain on A at 0 V, its source on Y at the level V "
        "and its body at VDD, so |Vgs| = |Vds| = V and Vsb = VDD - V. MP_INV sits at the same bias. We sweep "
        f"one kit {passing.model} of W = {passing.width:g} um and L = {passing.length:g} um with gate and "
        f"drain tied, at body biases of {', '.join(f'{vsb:g}' for vsb in BODY_BIASES[:-1])} and "
        f"{BODY_BIASES[-1]:g} V, and take |Vt| where |Id| reaches {CURRENT_PER_SQUARE * 1e9:g} nA times W/L, "
        f"which is {criterion * 1e9:.1f} nA. The sweep steps by {SWEEP_STEP * 1e3:g} mV and we interpolate "
        "on the logarithm of the current. Vt stands for the magnitude of the PMOS threshold throughout.",
        "",
        f"We fit Vt(Vsb) = Vt0 + gamma * (sqrt(phi + Vsb) - sqrt(phi)) with phi = {PHI:g} V, a customary "
        "value of twice the Fermi potential, since the kit's model does not give one. With x = "
        f"sqrt(phi + Vsb) - sqrt(phi) and sqrt(phi) = {math.sqrt(PHI):.6f}, gamma is the least-squares "
        "slope Sxy / Sxx of Vt over x and Vt0 = mean(Vt) - gamma * mean(x).",
        "",
    ]
    for outcome in outcomes:
        found, corner = outcome.fit, outcome.corner
        body = [found.body(vsb) for vsb, _ in found.points]
        body_mean = sum(body) / len(body)
        vt_mean = sum(vt for _, vt in found.points) / len(body)
        sxy = sum((x - body_mean) * (vt - vt_mean) for x, (_, vt) in zip(body, found.points))
        sxx = sum((x - body_mean) ** 2 for x in body)
        lines += [
            f"### {corner.name}, {corner.vdd:g} V and {corner.temp:g} C",
            "",
            *table(["Vsb (V)", "x (V^0.5)", "swept Vt (V)", "fitted Vt (V)", "residual (mV)"], [
                [f"{vsb:g}", f"{x:.6f}", f"{vt:.4f}", f"{found.vt(vsb):.4f}", f"{(vt - found.vt(vsb)) * 1e3:+.1f}"]
                for x, (vsb, vt) in zip(body, found.points)]),
            f"mean(x) = {body_mean:.6f}, mean(Vt) = {vt_mean:.4f} V, Sxy = {sxy:.4e} and Sxx = {sxx:.4e}, so "
            f"gamma = {found.gamma:.4f} V^0.5 and Vt0 = {found.vt0:.4f} V.",
            "",
            f"We iterate V(k+1) = Vt0 + gamma * (sqrt(phi + {corner.vdd:g} - V(k)) - sqrt(phi)) from V(0) = Vt0 "
            f"until two values differ by less than {TOLERANCE * 1e3:g} mV.",
            "",
            *table(["k", "V(k) (V)", "Vsb (V)", "sqrt(phi + Vsb)", "V(k+1) (V)"], [
                [str(step.index), f"{step.level:.4f}", f"{step.vsb:.4f}", f"{step.root:.6f}", f"{step.vt:.4f}"]
                for step in outcome.steps]),
            f"The self-consistent low level at {corner.name} is {outcome.computed:.3f} V.",
            "",
        ]

    lines += ["## Calculation against measurement", ""]
    rows = []
    for outcome in outcomes:
        name, deck = outcome.corner.name, shown(outcome.threshold_deck)
        rows += [
            [name, "Vt0", f"{outcome.fit.vt0:.4f}", "V", deck],
            [name, "gamma", f"{outcome.fit.gamma:.4f}", "V^0.5", deck],
            [name, "low level, hand calculation", f"{outcome.computed:.3f}", "V", f"fit of {deck}"],
            [name, "low level, measured", f"{outcome.levels.low:.3f}", "V", shown(outcome.levels.path)],
            [name, f"{PASS_DEVICE} current at the measured low level", f"{outcome.pass_current * 1e9:.1f}", "nA",
             deck],
        ]
    lines += table(["corner", "figure", "value", "unit", "run"], rows)
    differences = [outcome.computed - outcome.levels.low for outcome in outcomes]
    sentences = [f"At {outcome.corner.name} the hand calculation gives {outcome.computed:.3f} V, "
                 f"{millivolts(abs(difference))} {'above' if difference > 0 else 'below'} the measured "
                 f"{outcome.levels.low:.3f} V."
                 for outcome, difference in zip(outcomes, differences)]
    apart = [outcome.corner.name for outcome, difference in zip(outcomes, differences) if abs(difference) > AGREEMENT]
    if apart:
        where = "either corner" if len(apart) == len(outcomes) else " or ".join(apart)
        sentences.append(f"The calculation therefore does not agree with the measurement within "
                         f"{millivolts(AGREEMENT)} at {where}.")
    else:
        sentences.append(f"Both lie within {millivolts(AGREEMENT)}, so the calculation agrees with the measurement.")
    lines += [" ".join(sentences), ""]
    falling = [outcome for outcome in outcomes
               if outcome.computed > outcome.levels.low and outcome.crossed is not None and outcome.slope < 0]
    for outcome in falling:
        lines += [
            f"At {outcome.corner.name} Y falls through the calculated level {outcome.crossed * 1e9:.2f} ns into "
            f"the period and still falls by {-outcome.slope * 1e-6:.0f} mV/ns at its end. At the measured "
            f"level {PASS_DEVICE} carries {outcome.pass_current * 1e9:.0f} nA, "
            f"{criterion / outcome.pass_current:.0f} times less than the criterion, so the sweep reads Y "
            "below the constant-current threshold while subthreshold current still discharges it.",
            "",
        ]

    lines += [
        "## Fight at (1,0)",
        "",
        "We solve the DC operating point of the sweep bench at A = 1 and B = 0, with the same drivers and "
        "load, and take the current that A's driver sends into the cell. The driver's supply delivers VDD "
        f"times that current for every {period_ns:g} ns period the vector holds.",
        "",
    ]
    rows = []
    for outcome in outcomes:
        name, run = outcome.corner.name, shown(outcome.fight_deck)
        rows += [
            [name, "current into A", f"{outcome.fight_current * 1e6:.2f}", "uA", run],
            [name, f"energy per {period_ns:g} ns period", f"{outcome.fight_energy * 1e15:.1f}", "fJ", run],
            [name, "Y at DC", f"{outcome.fight_high:.3f}", "V", run],
            [name, "A at DC", f"{outcome.fight_pin:.3f}", "V", run],
        ]
    lines += table(["corner", "figure", "value", "unit", "run"], rows)
    for outcome in outcomes:
        levels = outcome.levels
        into = levels.energy_into_high
        share = sum(into) / (sum(into) + sum(levels.energy_others))
        standing = ("matches" if abs(outcome.fight_high - levels.high) < 1e-3 else "differs from")
        lines += [
            f"At {outcome.corner.name} the fight costs {outcome.fight_energy * 1e15:.1f} fJ a period. The sweep "
            f"charges {min(into):.0f} fJ to {max(into):.0f} fJ to each transition into (1,0) and at most "
            f"{max(levels.energy_others):.0f} fJ to any other, so the transitions into (1,0) carry "
            f"{share * 100:.0f}% of the sweep's energy, whose mean is {levels.energy_mean:.1f} fJ per "
            f"transition. The DC level of Y, {outcome.fight_high:.3f} V, {standing} the sweep's "
            f"{levels.high:.3f} V.",
            "",
        ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return path


def main(path: Path = RESULT) -> int:
    try:
        known = corners.read()
        missing = [name for name in CORNERS if name not in known]
        if missing:
            raise ThresholdError(f"corner {', '.join(missing)} is not in {corners.LIMITS.name}")
        schematic = devices()
        passing = schematic[PASS_DEVICE]
        stated = cells.stated_levels(CELL).get(OUTPUT)
        if stated is None:
            raise ThresholdError(f"{cells.CONFIG.name} states no levels for {CELL} pin {OUTPUT}")
        outcomes = [run_corner(known[name], passing.width, passing.length) for name in CORNERS]
        path = write(outcomes, schematic, stated, path)
    except (ThresholdError, sweep.SweepError, ngspice.NgspiceError, corners.CornerError, cells.CellError,
            kit.KitError, spec.SpecError, OSError) as error:
        print(f"xor3t: {error}", file=sys.stderr)
        return 2
    print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else RESULT))
