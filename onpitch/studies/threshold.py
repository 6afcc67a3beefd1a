"""Threshold drop and fight of the 3T XOR onp_xor2pt3_1 and the 3T XNOR onp_xnor2pt3_1, beside the levels that
the sweep bench measures."""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from onpitch import cells, corners, kit, spec
from onpitch.bench import sweep
from onpitch.report import shown, table
from onpitch.spice import ngspice
from onpitch.spice.measure import FALL, RISE
from onpitch.spice.netlist import NetlistError, read_netlist
from onpitch.spice.ngspice import node

OUTPUT = "Y"
CORNERS = ("tt", "ss")

WORK = cells.BUILD / "xor3t"
RESULT = spec.ROOT / "results" / "xor3t.md"
TITLE = "Threshold drops of the 3T XOR and XNOR"
THRESHOLD_DECK = "pass_{kind}.sp"
THRESHOLD_DATA = "pass_{kind}.data"
FIGHT_DECK = "fight.sp"

# Constant-current threshold, 100 nA per square of the pass device
CURRENT_PER_SQUARE = 100e-9
BODY_BIASES = (0.0, 0.4, 0.8)
SWEEP_STEP = 1e-3
# Twice the Fermi potential of the well, a customary value that the model does not expose
PHI = 0.9

# Slope of Y over the last 100 ps of a period
SLOPE_WINDOW = 100e-12

TOLERANCE = 1e-4
ITERATIONS = 20
AGREEMENT = 0.050


class ThresholdError(Exception):
    pass


@dataclass(frozen=True)
class Subject:
    """A 3T cell whose pass device leaves one level a threshold from its rail, and whose devices fight at another."""

    cell: str
    pass_device: str
    # The vector at which the pass device sets the level, and the level that Y should have there
    degraded: str
    expected: int
    fight: str
    paper: str
    roles: tuple[tuple[str, str], ...]

    @property
    def kind(self) -> str:
        return "pmos" if self.expected == 0 else "nmos"

    @property
    def fight_expected(self) -> int:
        return 1 - self.expected

    @property
    def low_vector(self) -> str:
        return self.degraded if self.expected == 0 else self.fight

    @property
    def high_vector(self) -> str:
        return self.fight if self.expected == 0 else self.degraded

    @property
    def level_name(self) -> str:
        return "low" if self.expected == 0 else "high"


XOR = Subject("onp_xor2pt3_1", "MP_PASS", "00", 0, "10",
              "A High Speed 8 Transistor Full Adder Design using Novel 3 Transistor XOR Gates",
              (("MN_INV", "pulls Y to VSS while A is high"), ("MP_INV", "pulls Y to B while A is low"),
               ("MP_PASS", "passes A to Y while B is low")))
XNOR = Subject("onp_xnor2pt3_1", "MN_PASS", "11", 1, "01",
               "Comparative Performance Analysis of XOR-XNOR Function Based High-Speed CMOS Full Adder Circuits",
               (("MP_INV", "pulls Y to VDD while A is low"), ("MN_INV", "pulls Y to B while A is high"),
                ("MN_PASS", "passes A to Y while B is high")))
SUBJECTS = (XOR, XNOR)
CELLS = tuple(subject.cell for subject in SUBJECTS)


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
    """One iteration: the level it starts from, the body bias and threshold there, and the level it gives."""

    index: int
    level: float
    vsb: float
    root: float
    vt: float
    following: float


@dataclass(frozen=True)
class Levels:
    """The output's readings at the degraded and the fighting vector, from one sweep report."""

    path: Path
    corner: str
    vdd: float
    degraded: float
    degraded_from: str
    coupled: float
    coupled_from: str
    fought: float
    fought_from: str
    energy_mean: float
    energy_into_fight: list[float]
    energy_others: list[float]
    wire_ff: float


@dataclass(frozen=True)
class Outcome:
    subject: Subject
    corner: corners.Corner
    levels: Levels
    fit: Fit
    steps: list[Step]
    pass_current: float
    crossed: float | None
    slope: float
    fight_current: float
    fight_level: float
    fight_pin: float
    threshold_deck: Path
    fight_deck: Path

    @property
    def computed(self) -> float:
        return self.steps[-1].following

    @property
    def fight_energy(self) -> float:
        return self.corner.vdd * self.fight_current * spec.current()["stimulus"]["period_ns"] * 1e-9

    @property
    def low(self) -> float:
        return self.levels.degraded if self.subject.expected == 0 else self.levels.fought

    @property
    def high(self) -> float:
        return self.levels.fought if self.subject.expected == 0 else self.levels.degraded


# Schematic

def devices(subject: Subject = XOR, path: Path | None = None) -> dict[str, Device]:
    """The cell's transistors as its schematic draws them, widths and lengths in um."""
    path = path or cells.schematic_path(subject.cell)
    if not path.is_file():
        raise ThresholdError(f"schematic {path} is missing")
    try:
        netlist = read_netlist(path.read_text(), subject.cell)
    except NetlistError as error:
        raise ThresholdError(str(error)) from None
    found = {device.name.upper(): Device(device.name.upper(), device.model, round(device.width * 1e6, 6),
                                         round(device.length * 1e6, 6))
             for device in netlist.devices}
    if subject.pass_device not in found:
        raise ThresholdError(f"{path.name} has no {subject.pass_device}")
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
          phi: float = PHI, high: bool = False) -> list[Step]:
    """Fixed-point iteration from start, one Step per iteration.

    A PMOS passing a 0 stops at V = |Vt(VDD - V)|, with its source on the output and its body at
    VDD. An NMOS passing a 1 (high) stops at V = VDD - Vt(V), with its body at VSS."""
    steps = []
    level = start
    for index in range(iterations):
        vsb = level if high else vdd - level
        if phi + vsb < 0:
            raise ThresholdError(f"iteration {index} leaves the fit's range at {level:.4g} V")
        threshold = vt(vsb)
        following = vdd - threshold if high else threshold
        steps.append(Step(index, level, vsb, math.sqrt(phi + vsb), threshold, following))
        if abs(following - level) < tolerance:
            return steps
        level = following
    raise ThresholdError(f"no self-consistent level within {iterations} iterations, last {level:.4g} V")


# Runs

def threshold_deck(subject: Subject, corner: corners.Corner, header: Path, width: float, length: float,
                   measured: float) -> str:
    model = f"sg13_lv_{subject.kind}"
    # The PMOS's gate and body go negative and positive of its source, the NMOS's the other way
    sign = -1 if subject.kind == "pmos" else 1
    passed = "0" if subject.expected == 0 else "1"
    lines = [
        f"{subject.cell} pass {subject.kind.upper()} with gate and drain tied, as it passes a {passed} into "
        f"{OUTPUT}, at {corner.name}",
        f'.include "{header}"',
        "",
        "vgate gate 0 0",
    ]
    for index, vsb in enumerate(BODY_BIASES):
        lines += [
            f"vsense{index} gate drain{index} 0",
            f"vbody{index} body{index} 0 {-sign * vsb:g}",
            f"x{subject.kind}{index} drain{index} drain{index} 0 body{index} {model} w={width:g}u l={length:g}u",
        ]
    if subject.expected == 0:
        lines += [
            "",
            "* pass device at the measured low level, body at VDD",
            f"vlevel level 0 {measured:.6g}",
            f"vwell well 0 {corner.vdd:g}",
            f"xmeasured 0 0 level well {model} w={width:g}u l={length:g}u",
        ]
    else:
        lines += [
            "",
            "* pass device at the measured high level, gate and drain at VDD, body at VSS",
            f"vlevel level 0 {measured:.6g}",
            f"vrail rail 0 {corner.vdd:g}",
            f"xmeasured rail rail level 0 {model} w={width:g}u l={length:g}u",
        ]
    lines += [
        "",
        ".control",
        *ngspice.WRDATA_SETTINGS,
        f"dc vgate 0 {sign * corner.vdd:g} {sign * SWEEP_STEP:g}",
        f"wrdata {THRESHOLD_DATA.format(kind=subject.kind)} "
        + " ".join(f"i(vsense{index})" for index in range(len(BODY_BIASES))),
        "op",
        f"let pass_current = {'-' if subject.expected == 0 else ''}i(vlevel)",
        'echo "pass_current = $&pass_current"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fight_deck(subject: Subject, corner: corners.Corner, header: Path, netlist: Path, inverter: Path | None,
               wire_ff: float) -> str:
    stimulus = spec.current()["stimulus"]
    driver, load = stimulus["driver"], stimulus["load"]
    vdd = corner.vdd
    a, b = (int(bit) for bit in subject.fight)
    lines = [
        f"{subject.cell} at A = {a} and B = {b}, DC, on the sweep bench's drivers and load at {corner.name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
    ]
    if inverter:
        lines.append(f'.include "{inverter}"')
    lines += [
        "",
        *(f"vsupply_{supply} vdd_{supply} 0 {vdd:g}" for supply in sweep.SUPPLIES),
        f"vramp_a ramp_a 0 {(1 - a) * vdd:g}",
        f"vramp_b ramp_b 0 {(1 - b) * vdd:g}",
        f"xdriver_a driven_a ramp_a vdd_drivers 0 {driver}",
        "vsense_a driven_a a 0",
        f"xdriver_b b ramp_b vdd_drivers 0 {driver}",
        f"xdut a b y vdd_cell 0 {subject.cell}",
        f"xload_y load_y y vdd_loads 0 {load}",
        f"cwire_y y 0 {wire_ff:g}f",
        "",
        ".control",
        "op",
        # The current between A and its driver, whichever way the fight sends it
        "let fight_current = abs(i(vsense_a))",
        "let fight_level = v(y)",
        "let fight_pin = v(a)",
        'echo "fight_current = $&fight_current"',
        'echo "fight_level = $&fight_level"',
        'echo "fight_pin = $&fight_pin"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_levels(path: Path, subject: Subject = XOR) -> Levels:
    if not path.is_file():
        raise ThresholdError(f"sweep report {path} is missing")
    try:
        report = json.loads(path.read_text())
        readings = [reading for reading in report["levels"] if reading["node"] == OUTPUT]
        degraded = [reading for reading in readings if reading["vector"] == subject.degraded]
        fought = [reading for reading in readings if reading["vector"] == subject.fight]
        totals = [(transition["to"], transition["energy_fj"]["total"]) for transition in report["transitions"]]
        corner, vdd, mean = report["corner"], float(report["vdd"]), float(report["figures"]["energy_fj"])
        wire = float(report["wire_ff"][OUTPUT])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ThresholdError(f"sweep report {path} is not readable: {error}") from None
    if report.get("cell") != subject.cell:
        raise ThresholdError(f"sweep report {path} is for {report.get('cell')}, not {subject.cell}")
    if not degraded or not fought:
        raise ThresholdError(f"sweep report {path} has no {OUTPUT} reading at {subject.degraded} or {subject.fight}")

    # The worst reading lies furthest from the rail that Y should reach, the coupled one beyond that rail
    def volts(reading):
        return reading["volts"]

    toward_rail = min if subject.expected == 0 else max
    away_from_rail = max if subject.expected == 0 else min
    worst = away_from_rail(degraded, key=volts)
    coupled = toward_rail(degraded, key=volts)
    fight = (min if subject.fight_expected == 1 else max)(fought, key=volts)
    return Levels(path, corner, vdd, worst["volts"], worst["from"], coupled["volts"], coupled["from"],
                  fight["volts"], fight["from"], mean,
                  [total for to, total in totals if to == subject.fight],
                  [total for to, total in totals if to != subject.fight], wire)


def creep(subject: Subject, result: sweep.Result, previous: str, level: float) -> tuple[float | None, float]:
    """When Y passes level on its way to the degraded level, and its slope at the end of that period."""
    columns = ngspice.read_columns(result.conditions.folder / sweep.DATA)
    column = f"v({node(OUTPUT)})"
    if column not in columns:
        raise ThresholdError(f"{sweep.DATA} lacks {column}")
    time, volts = columns["time"], columns[column]
    found = [period for period in result.periods if period.counted and sweep.describe(period.previous) == previous
             and sweep.describe(period.vector) == subject.degraded]
    if not found:
        raise ThresholdError(f"the sweep has no period from {previous} to {subject.degraded}")
    period = found[0]
    moment = sweep.last_crossing(time, volts, level, FALL if subject.expected == 0 else RISE, period)
    end = sweep.value_at(time, volts, period.end)
    slope = (end - sweep.value_at(time, volts, period.end - SLOPE_WINDOW)) / SLOPE_WINDOW
    return (None if moment is None else moment - period.start), slope


def run_corner(subject: Subject, corner: corners.Corner, width: float, length: float,
               sweeps: Path | None = None, work: Path | None = None) -> Outcome:
    folder = None if sweeps is None else sweeps / f"{subject.cell}_{corner.name}"
    result = sweep.run(subject.cell, corner.name, environment={}, folder=folder)
    levels = read_levels(result.report, subject)
    if levels.corner != corner.name or not math.isclose(levels.vdd, corner.vdd):
        raise ThresholdError(f"sweep report {levels.path} is for {levels.corner} at {levels.vdd:g} V, "
                             f"not {corner.name} at {corner.vdd:g} V")

    # Constant-current thresholds at three body biases
    folder = (work or WORK) / subject.cell / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = sweep.own_header(corner, folder)
    deck = folder / THRESHOLD_DECK.format(kind=subject.kind)
    data = folder / THRESHOLD_DATA.format(kind=subject.kind)
    deck.write_text(threshold_deck(subject, corner, header, width, length, levels.degraded))
    data.unlink(missing_ok=True)
    figures = ngspice.run(deck, folder, expected=["pass_current"])
    columns = ngspice.read_columns(data)
    criterion = CURRENT_PER_SQUARE * width / length
    thresholds = {}
    for index, vsb in enumerate(BODY_BIASES):
        column = f"i(vsense{index})"
        if column not in columns:
            raise ThresholdError(f"{data.name} lacks {column}")
        thresholds[vsb] = crossing(columns["v-sweep"], columns[column], criterion)

    # Fit and self-consistent level
    found = fit(list(thresholds.items()))
    high = subject.expected == 1
    steps = solve(found.vt, corner.vdd, corner.vdd - found.vt0 if high else found.vt0, high=high)
    crossed, slope = creep(subject, result, levels.degraded_from, steps[-1].following)

    # Fight on the sweep's drivers and load
    netlist = sweep.EXTRACTED / f"{subject.cell}.spice"
    if not netlist.is_file():
        raise ThresholdError(f"netlist {netlist} is missing (make extract)")
    inverter = sweep.kit_cells(header.read_text() + netlist.read_text())
    fight = folder / FIGHT_DECK
    fight.write_text(fight_deck(subject, corner, header, netlist, inverter, levels.wire_ff))
    dc = ngspice.run(fight, folder, expected=["fight_current", "fight_level", "fight_pin"])
    return Outcome(subject, corner, levels, found, steps, figures["pass_current"], crossed, slope,
                   dc["fight_current"], dc["fight_level"], dc["fight_pin"], deck, fight)


def agrees(outcome: Outcome) -> bool:
    """The hand calculation lies within AGREEMENT of the measured degraded level, a difference at it included."""
    return abs(outcome.computed - outcome.levels.degraded) <= AGREEMENT + 1e-12


# Report

def written(level: cells.Level) -> str:
    """A level as signoff/slices.toml writes it."""
    return f'"{level}"' if level.relative else str(level)


def pair(vector: str) -> str:
    return "(" + ",".join(vector) + ")"


def millivolts(value: float) -> str:
    return f"{value * 1000:.0f} mV"


def design_text(subject: Subject, schematic: dict[str, Device]) -> list[str]:
    roles = dict(subject.roles)
    if subject is XOR:
        circuit = (f"{subject.cell} is the three-transistor XOR of \"{subject.paper}\" (section II). An inverter on A "
                   "takes its PMOS source from B, and a PMOS passes A to Y while B is low.")
    else:
        circuit = (f"{subject.cell} is the three-transistor XNOR of \"{subject.paper}\" (section II, D), the dual of "
                   f"{XOR.cell}. An inverter on A takes its NMOS source from B, and an NMOS passes A to Y while "
                   "B is high.")
    return [
        circuit + " The devices are the kit's low-voltage transistors, sized as below.",
        "",
        *table(["device", "role", "model", "W (um)", "L (um)"], [
            [device.name, roles.get(device.name, ""), device.model, f"{device.width:g}", f"{device.length:g}"]
            for device in schematic.values()]),
    ]


def operation_text(subject: Subject) -> list[str]:
    if subject is XOR:
        return [
            "While B is high the inverter works as a plain CMOS inverter and Y swings rail to rail. While B is "
            "low, Y loses swing at both values of A. At A = 0 and B = 0 only the two PMOS devices pull Y down, "
            "with their bodies at VDD, so Y stops near one PMOS threshold above ground. At A = 1 and B = 0 the "
            "pass PMOS fights the small NMOS of the inverter, Y settles at a ratioed level below VDD, and a "
            "static current flows from A's driver to VSS for as long as the vector holds. Section III of the "
            "paper reports a drop of 0.143 V at b = 0 in its 0.15 um process and 0.516 V in its 0.35 um "
            "process. We recompute the drop for the kit at 1.2 V.",
            "",
        ]
    return [
        "While B is low the inverter works as a plain CMOS inverter and Y swings rail to rail. While B is "
        "high, Y loses swing at both values of A. At A = 1 and B = 1 only the two NMOS devices pull Y up, "
        "with their bodies at VSS, so Y stops near one NMOS threshold below VDD. At A = 0 and B = 1 the "
        "inverter's PMOS fights the pass NMOS, Y settles at a ratioed level above ground, and a static "
        "current flows from VDD into A's driver for as long as the vector holds. The paper describes P1 as "
        "off at A = 0 and B = 1, but its gate is at 0 V there, so it conducts and the fight is real. The "
        "paper gives no levels, so we compute the drop for the kit at 1.2 V.",
        "",
    ]


def measured_text(subject: Subject, outcomes: list[Outcome], stated: tuple[cells.Level, cells.Level]) -> list[str]:
    stimulus = spec.current()["stimulus"]
    wires = {outcome.levels.wire_ff for outcome in outcomes}
    if len(wires) != 1:
        raise ThresholdError(f"the sweeps load Y with {sorted(wires)} fF at different corners")
    wire_ff = wires.pop()
    low = stated[0].outward([(outcome.corner.vdd, outcome.low) for outcome in outcomes], zero=True)
    high = stated[1].outward([(outcome.corner.vdd, outcome.high) for outcome in outcomes], zero=False)
    agrees = (low, high) == tuple(stated)
    lines = [
        f"The sweep bench drives A and B through kit {stimulus['driver']} cells, loads Y with a kit "
        f"{stimulus['load']} and {wire_ff:g} fF, the largest load that our Liberty allows an unbuffered pass "
        f"output, and reads Y one {stimulus['period_ns']:g} ns period after each vector, coming from every other "
        f"vector. The low level is the highest reading at {pair(subject.low_vector)} and the high level is the "
        f"lowest reading at {pair(subject.high_vector)}.",
        "",
    ]
    rows = []
    for outcome in outcomes:
        levels, run = outcome.levels, shown(outcome.levels.path)
        named = {subject.degraded: (levels.degraded, levels.degraded_from),
                 subject.fight: (levels.fought, levels.fought_from)}
        for vector, extreme in ((subject.low_vector, "highest"), (subject.high_vector, "lowest")):
            value, previous = named[vector]
            rows.append([outcome.corner.name, f"Y at {pair(vector)}, {extreme}, from {pair(previous)}",
                         f"{value:.3f}", "V", run])
    lines += table(["corner", "figure", "value", "unit", "run"], rows)
    verdict = "agrees with the measurement" if agrees else "does not agree with the measurement"
    lines += [
        f"Over both corners the highest 0 rounds up to {low} V and the lowest 1 rounds down to "
        f"{high} V. signoff/slices.toml states levels = {{Y = [{written(stated[0])}, {written(stated[1])}]}} "
        f"for {subject.cell}, so the stated swing {verdict}.",
        "",
    ]
    if subject.expected == 0:
        coupled = [outcome for outcome in outcomes if outcome.levels.coupled < 0]
    else:
        coupled = [outcome for outcome in outcomes if outcome.levels.coupled > outcome.corner.vdd]
    if coupled:
        readings = " and ".join(f"{outcome.levels.coupled:.3f} V at {outcome.corner.name}" for outcome in coupled)
        rail, edge, side = ("0 V", "falling", "below ground") if subject.expected == 0 else ("VDD", "rising",
                                                                                           "above VDD")
        lines += [
            f"Entered from {pair(coupled[0].levels.coupled_from)}, the vector {pair(subject.degraded)} reads "
            f"{readings}. Y starts at {rail} there, no device drives it, and the {edge} A and B couple it "
            f"{side}, so these readings do not set the {subject.level_name} level.",
            "",
        ]
    return lines


def calculation_text(subject: Subject, outcomes: list[Outcome], passing: Device) -> list[str]:
    criterion = CURRENT_PER_SQUARE * passing.width / passing.length
    biases = f"{', '.join(f'{vsb:g}' for vsb in BODY_BIASES[:-1])} and {BODY_BIASES[-1]:g} V"
    if subject.expected == 0:
        lines = [
            f"At {pair(subject.degraded)} {subject.pass_device} has its gate at 0 V, its drain on A at 0 V, its "
            "source on Y at the level V and its body at VDD, so |Vgs| = |Vds| = V and Vsb = VDD - V. MP_INV sits "
            f"at the same bias. We sweep one kit {passing.model} of W = {passing.width:g} um and "
            f"L = {passing.length:g} um with gate and drain tied, at body biases of {biases}, and take |Vt| where "
            f"|Id| reaches {CURRENT_PER_SQUARE * 1e9:g} nA times W/L, which is {criterion * 1e9:.1f} nA. The "
            f"sweep steps by {SWEEP_STEP * 1e3:g} mV and we interpolate on the logarithm of the current. Vt "
            "stands for the magnitude of the PMOS threshold throughout.",
            "",
        ]
    else:
        lines = [
            f"At {pair(subject.degraded)} {subject.pass_device} has its gate on B and its drain on A at VDD, its "
            "source on Y at the level V and its body at VSS, so Vgs = Vds = VDD - V and Vsb = V. MN_INV sits at "
            f"the same bias. We sweep one kit {passing.model} of W = {passing.width:g} um and "
            f"L = {passing.length:g} um with gate and drain tied, at body biases of {biases}, and take Vt where "
            f"Id reaches {CURRENT_PER_SQUARE * 1e9:g} nA times W/L, which is {criterion * 1e9:.1f} nA. The sweep "
            f"steps by {SWEEP_STEP * 1e3:g} mV and we interpolate on the logarithm of the current.",
            "",
        ]
    lines += [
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
            f"#### {corner.name}, {corner.vdd:g} V and {corner.temp:g} C",
            "",
            *table(["Vsb (V)", "x (V^0.5)", "swept Vt (V)", "fitted Vt (V)", "residual (mV)"], [
                [f"{vsb:g}", f"{x:.6f}", f"{vt:.4f}", f"{found.vt(vsb):.4f}", f"{(vt - found.vt(vsb)) * 1e3:+.1f}"]
                for x, (vsb, vt) in zip(body, found.points)]),
            f"mean(x) = {body_mean:.6f}, mean(Vt) = {vt_mean:.4f} V, Sxy = {sxy:.4e} and Sxx = {sxx:.4e}, so "
            f"gamma = {found.gamma:.4f} V^0.5 and Vt0 = {found.vt0:.4f} V.",
            "",
        ]
        if subject.expected == 0:
            lines += [
                f"We iterate V(k+1) = Vt0 + gamma * (sqrt(phi + {corner.vdd:g} - V(k)) - sqrt(phi)) from "
                f"V(0) = Vt0 until two values differ by less than {TOLERANCE * 1e3:g} mV.",
                "",
                *table(["k", "V(k) (V)", "Vsb (V)", "sqrt(phi + Vsb)", "V(k+1) (V)"], [
                    [str(step.index), f"{step.level:.4f}", f"{step.vsb:.4f}", f"{step.root:.6f}",
                     f"{step.following:.4f}"]
                    for step in outcome.steps]),
            ]
        else:
            lines += [
                f"We iterate V(k+1) = {corner.vdd:g} - Vt0 - gamma * (sqrt(phi + V(k)) - sqrt(phi)) from "
                f"V(0) = {corner.vdd:g} - Vt0 until two values differ by less than {TOLERANCE * 1e3:g} mV.",
                "",
                *table(["k", "V(k) (V)", "Vsb (V)", "sqrt(phi + Vsb)", "Vt (V)", "V(k+1) (V)"], [
                    [str(step.index), f"{step.level:.4f}", f"{step.vsb:.4f}", f"{step.root:.6f}",
                     f"{step.vt:.4f}", f"{step.following:.4f}"]
                    for step in outcome.steps]),
            ]
        lines += [f"The self-consistent {subject.level_name} level at {corner.name} is {outcome.computed:.3f} V.", ""]
    return lines


def comparison_text(subject: Subject, outcomes: list[Outcome], passing: Device) -> list[str]:
    criterion = CURRENT_PER_SQUARE * passing.width / passing.length
    name = subject.level_name
    rows = []
    for outcome in outcomes:
        corner, deck = outcome.corner.name, shown(outcome.threshold_deck)
        rows += [
            [corner, "Vt0", f"{outcome.fit.vt0:.4f}", "V", deck],
            [corner, "gamma", f"{outcome.fit.gamma:.4f}", "V^0.5", deck],
            [corner, f"{name} level, hand calculation", f"{outcome.computed:.3f}", "V", f"fit of {deck}"],
            [corner, f"{name} level, measured", f"{outcome.levels.degraded:.3f}", "V", shown(outcome.levels.path)],
            [corner, f"{subject.pass_device} current at the measured {name} level",
             f"{outcome.pass_current * 1e9:.1f}", "nA", deck],
        ]
    lines = table(["corner", "figure", "value", "unit", "run"], rows)
    differences = [outcome.computed - outcome.levels.degraded for outcome in outcomes]
    sentences = [f"At {outcome.corner.name} the hand calculation gives {outcome.computed:.3f} V, "
                 f"{millivolts(abs(difference))} {'above' if difference > 0 else 'below'} the measured "
                 f"{outcome.levels.degraded:.3f} V."
                 for outcome, difference in zip(outcomes, differences)]
    apart = [outcome.corner.name for outcome in outcomes if not agrees(outcome)]
    if apart:
        where = "either corner" if len(apart) == len(outcomes) else " or ".join(apart)
        sentences.append(f"The calculation therefore does not agree with the measurement within "
                         f"{millivolts(AGREEMENT)} at {where}.")
    else:
        sentences.append(f"Both lie within {millivolts(AGREEMENT)}, so the calculation agrees with the measurement.")
    lines += [" ".join(sentences), ""]

    # The sweep reads a level past the calculation while subthreshold current still moves Y
    if subject.expected == 0:
        moving = [outcome for outcome in outcomes
                  if outcome.computed > outcome.levels.degraded and outcome.crossed is not None and outcome.slope < 0]
        verb, side, current = "falls", "below", "discharges"
    else:
        moving = [outcome for outcome in outcomes
                  if outcome.computed < outcome.levels.degraded and outcome.crossed is not None and outcome.slope > 0]
        verb, side, current = "rises", "above", "charges"
    for outcome in moving:
        lines += [
            f"At {outcome.corner.name} Y {verb} through the calculated level {outcome.crossed * 1e9:.2f} ns into "
            f"the period and still {verb} by {abs(outcome.slope) * 1e-6:.0f} mV/ns at its end. At the measured "
            f"level {subject.pass_device} carries {outcome.pass_current * 1e9:.0f} nA, "
            f"{criterion / outcome.pass_current:.0f} times less than the criterion, so the sweep reads Y "
            f"{side} the constant-current threshold while subthreshold current still {current} it.",
            "",
        ]
    return lines


def fight_text(subject: Subject, outcomes: list[Outcome]) -> list[str]:
    period_ns = spec.current()["stimulus"]["period_ns"]
    a, b = subject.fight
    if subject.expected == 0:
        flow = ("take the current that A's driver sends into the cell. The driver's supply delivers VDD times "
                f"that current for every {period_ns:g} ns period the vector holds.")
        current = "current into A"
    else:
        flow = ("take the current that the cell sends from VDD into A's driver. The cell's supply delivers VDD "
                f"times that current for every {period_ns:g} ns period the vector holds.")
        current = "current out of A"
    lines = [
        f"We solve the DC operating point of the sweep bench at A = {a} and B = {b}, with the same drivers and "
        f"load, and {flow}",
        "",
    ]
    rows = []
    for outcome in outcomes:
        name, run = outcome.corner.name, shown(outcome.fight_deck)
        rows += [
            [name, current, f"{outcome.fight_current * 1e6:.2f}", "uA", run],
            [name, f"energy per {period_ns:g} ns period", f"{outcome.fight_energy * 1e15:.1f}", "fJ", run],
            [name, "Y at DC", f"{outcome.fight_level:.3f}", "V", run],
            [name, "A at DC", f"{outcome.fight_pin:.3f}", "V", run],
        ]
    lines += table(["corner", "figure", "value", "unit", "run"], rows)
    for outcome in outcomes:
        levels = outcome.levels
        into = levels.energy_into_fight
        share = sum(into) / (sum(into) + sum(levels.energy_others))
        standing = ("matches" if abs(outcome.fight_level - levels.fought) < 1e-3 else "differs from")
        lines += [
            f"At {outcome.corner.name} the fight costs {outcome.fight_energy * 1e15:.1f} fJ a period. The sweep "
            f"charges {min(into):.0f} fJ to {max(into):.0f} fJ to each transition into {pair(subject.fight)} and at "
            f"most {max(levels.energy_others):.0f} fJ to any other, so the transitions into {pair(subject.fight)} "
            f"carry {share * 100:.0f}% of the sweep's energy, whose mean is {levels.energy_mean:.1f} fJ per "
            f"transition. The DC level of Y, {outcome.fight_level:.3f} V, {standing} the sweep's "
            f"{levels.fought:.3f} V.",
            "",
        ]
    return lines


def cell_text(subject: Subject, outcomes: list[Outcome], schematic: dict[str, Device],
              stated: tuple[cells.Level, cells.Level]) -> list[str]:
    passing = schematic[subject.pass_device]
    return [
        f"## {subject.cell}",
        "",
        "### Design",
        "",
        *design_text(subject, schematic),
        "### Normal operation",
        "",
        *operation_text(subject),
        "### Measured levels",
        "",
        *measured_text(subject, outcomes, stated),
        f"### Hand calculation of the {subject.level_name} level",
        "",
        *calculation_text(subject, outcomes, passing),
        "### Calculation against measurement",
        "",
        *comparison_text(subject, outcomes, passing),
        f"### Fight at {pair(subject.fight)}",
        "",
        *fight_text(subject, outcomes),
    ]


def write(studies: list[tuple[Subject, list[Outcome], dict[str, Device], tuple[cells.Level, cells.Level]]],
          path: Path = RESULT) -> Path:
    lines = [
        "Generated by `make xor3t` from onpitch/studies/threshold.py. Do not edit.",
        "",
        f"# {TITLE}",
        "",
        "Each of our three-transistor cells passes one level through a single device, which leaves it about a "
        "threshold from its rail, and fights at another vector. We measure both on the sweep bench and compute "
        "the threshold drop by hand from the kit's own device.",
        "",
    ]
    for subject, outcomes, schematic, stated in studies:
        lines += cell_text(subject, outcomes, schematic, stated)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return path


def study(subject: Subject, known: dict[str, corners.Corner], sweeps: Path | None = None,
          work: Path | None = None) -> tuple[list[Outcome], dict[str, Device], tuple[cells.Level, cells.Level]]:
    schematic = devices(subject)
    passing = schematic[subject.pass_device]
    stated = cells.stated_levels(subject.cell).get(OUTPUT)
    if stated is None:
        raise ThresholdError(f"{cells.CONFIG.name} states no levels for {subject.cell} pin {OUTPUT}")
    outcomes = [run_corner(subject, known[name], passing.width, passing.length, sweeps, work) for name in CORNERS]
    return outcomes, schematic, stated


def main(path: Path = RESULT) -> int:
    try:
        known = corners.read()
        missing = [name for name in CORNERS if name not in known]
        if missing:
            raise ThresholdError(f"corner {', '.join(missing)} is not in {corners.LIMITS.name}")
        path = write([(subject, *study(subject, known)) for subject in SUBJECTS], path)
    except (ThresholdError, sweep.SweepError, ngspice.NgspiceError, corners.CornerError, cells.CellError,
            kit.KitError, spec.SpecError, OSError) as error:
        print(f"xor3t: {error}", file=sys.stderr)
        return 2
    print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else RESULT))
