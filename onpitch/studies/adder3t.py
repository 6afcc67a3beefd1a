"""The 8T adders of 3T gates and their restored forms, swept from their schematics before any is drawn."""

import argparse
import os
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from onpitch import cells, corners, kit, logic, spec
from onpitch.bench import schematic, sweep
from onpitch.decks import erc
from onpitch.progress import Progress
from onpitch.report import shown, table
from onpitch.spice.netlist import (DIRECTIONS, SUPPLIES, NetlistError, Schematic, read_netlist, read_schematic,
                                   subcircuit)
from onpitch.studies import adders
from onpitch.studies.compare import listing
from onpitch.studies.held import volts

WORK = cells.BUILD / "fa8study"
OUT = WORK / "adder3t_study.md"
TARGET = "make fa8-study"
INPUTS = Path(__file__).with_name("adder3t_forms")
CASES = spec.ROOT / "tests" / "cases" / "erc"

CORNERS = ("tt", "ss")
ENERGY_CORNER = "tt"
# A chain runs at its first corner, and at the next only where it holds the bound there
CHAIN_CORNERS = ("ss", "tt")
LEVELS, ENERGY, CHAIN = "levels", "energy", "chain"
# A chain takes as long as several other sweeps, so it starts as soon as its form allows
ORDER = {CHAIN: 0, LEVELS: 1, ENERGY: 2}
GATES = {"onp_fa8": "XOR", "onp_fa8n": "XNOR"}
SWAPPED = "_swapped"

FULL, STATED, OUT_OF_BOUND = "full", "stated", "out"
PARTS = ("total", "cell", "drivers", "loads")
RANK = {FULL: 0, STATED: 1, OUT_OF_BOUND: 2}


class StudyError(Exception):
    pass


# Forms

@dataclass(frozen=True)
class Listed:
    adder: str
    path: Path
    circuit: str


FORMS = (
    Listed("onp_fa8", CASES / "fa8_plain.sp",
           "the 8T adder of section IV, H = A ^ B and S = CI ^ H from 3T XORs and CO from a 2T mux that H selects"),
    Listed("onp_fa8", INPUTS / "fa8_plain_swapped.cdl",
           "fa8_plain with H on the sum XOR's A pin and CI on its B pin"),
    Listed("onp_fa8", INPUTS / "fa8_h_restored.cdl",
           "an inverter restores H to HN, which selects the 2T mux"),
    Listed("onp_fa8", INPUTS / "fa8_h_restored_swapped.cdl",
           "fa8_h_restored with H on the sum XOR's A pin and CI on its B pin"),
    Listed("onp_fa8", INPUTS / "fa8_s_restored.cdl",
           "HN selects the 2T mux and feeds the sum XOR, and an inverter restores the XOR's output to S"),
    Listed("onp_fa8", INPUTS / "fa8_s_restored_swapped.cdl",
           "fa8_s_restored with HN on the sum XOR's A pin and CI on its B pin"),
    Listed("onp_fa8", INPUTS / "fa8_tg_carry.cdl",
           "HN and its inverse HR, a transmission-gate mux on H and HN for CO, and a 3T XOR of CI and HR for S"),
    Listed("onp_fa8", INPUTS / "fa8_co_restored.cdl",
           "fa8_s_restored with two inverters that restore the mux's output CM through CN to CO"),
    Listed("onp_fa8n", CASES / "fa8n_plain.sp",
           "the dual adder, H and S from 3T XNORs and CO from a 2T mux that H selects"),
    Listed("onp_fa8n", INPUTS / "fa8n_plain_swapped.cdl",
           "fa8n_plain with H on the sum XNOR's A pin and CI on its B pin"),
    Listed("onp_fa8n", INPUTS / "fa8n_h_restored.cdl",
           "an inverter restores H to HN, which selects the 2T mux"),
    Listed("onp_fa8n", INPUTS / "fa8n_h_restored_swapped.cdl",
           "fa8n_h_restored with H on the sum XNOR's A pin and CI on its B pin"),
    Listed("onp_fa8n", INPUTS / "fa8n_s_restored.cdl",
           "HN selects the 2T mux and feeds the sum XNOR, and an inverter restores the XNOR's output to S"),
    Listed("onp_fa8n", INPUTS / "fa8n_s_restored_swapped.cdl",
           "fa8n_s_restored with HN on the sum XNOR's A pin and CI on its B pin"),
    Listed("onp_fa8n", INPUTS / "fa8n_co_restored.cdl",
           "fa8n_s_restored with two inverters that restore the mux's output CM through CN to CO"),
)


@dataclass(frozen=True)
class Form:
    """A form's schematic, the logic of each of its gate-feeding nodes, the ERC's report on it and its pass
    outputs, which an input drives through a channel with no gate between."""

    name: str
    adder: str
    path: Path
    circuit: str
    text: str
    schematic: Schematic
    logic: dict[str, str]
    transistors: int
    report: erc.Report
    pass_outputs: tuple[str, ...]


def logic_lines(text: str, where: str) -> dict[str, str]:
    """The `* logic NODE FUNCTION` lines of a schematic."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] != ["*", "logic"]:
            continue
        if len(words) < 4:
            raise StudyError(f"{where}: a logic line names a node and its function: {line}")
        if words[2] in found:
            raise StudyError(f"{where}: node {words[2]} has two logic lines")
        found[words[2]] = line.split(None, 3)[3]
    return found


def read_form(listed: Listed) -> Form:
    """A form's schematic, which must be a full adder's and name the logic of every internal gate-feeding node."""
    path = listed.path
    name = path.stem
    where = shown(path)
    if not path.is_file():
        raise StudyError(f"schematic {where} is missing")
    text = path.read_text(errors="replace")
    try:
        found = read_schematic(text, name, where)
        subcircuit(text, name, where)
        netlist = read_netlist(text, name)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    if found.ports != adders.PORTS or found.directions != adders.DIRECTIONS:
        raise StudyError(f"{where}: {name} has the ports {' '.join(found.ports)}, not a full adder's "
                         f"{' '.join(adders.PORTS)} with A, B and CI in and S and CO out")
    if not netlist.devices:
        raise StudyError(f"{where}: {name} holds no device")
    try:
        report = erc.analyse(netlist, found)
    except erc.ErcError as error:
        raise StudyError(str(error)) from None
    declared = logic_lines(text, where)
    internal = [node for node in report.gate_nodes if node not in found.outputs]
    missing = [node for node in internal if node not in declared]
    if missing:
        raise StudyError(f"{where}: no logic line for the gate-feeding {listing(missing)}")
    strangers = [node for node in declared if node not in internal]
    if strangers:
        raise StudyError(f"{where}: logic lines for {listing(strangers)}, which feed no gate inside {name}")
    functions = {**adders.FUNCTIONS, **declared}
    for node, function in functions.items():
        try:
            logic.parse(node, function, tuple(found.inputs))
        except logic.LogicError as error:
            raise StudyError(f"{where}: {error}") from None
    return Form(name, listed.adder, path, listed.circuit, text, found, functions, len(netlist.devices), report,
                netlist.pass_outputs(report.inputs, report.outputs))


def parsed(functions: dict[str, str], inputs) -> tuple[logic.Function, ...]:
    return tuple(logic.parse(node, function, tuple(inputs)) for node, function in functions.items())


# Chain of two

CHAIN_INPUTS = ("A0", "B0", "A1", "B1", "CI")
CHAIN_OUTPUTS = ("S0", "S1", "CO")
CARRY = "C1"
LETTERS = {direction: letter for letter, direction in DIRECTIONS.items()}


def renamed(function: str, names: dict[str, str]) -> str:
    """A function with its pins renamed, each new name a pin or a parenthesised function."""
    return " ".join(names.get(token, token) for token in logic.tokens(function))


def chain(form: Form) -> tuple[str, Schematic, dict[str, str]]:
    """Two copies of a form with the first's CO on the second's CI, as CDL, with the logic of every node.

    Bit 0 takes A0, B0 and CI and gives S0 and C1, and bit 1 takes A1, B1 and C1 and gives S1 and CO. The
    copies' inner nodes and devices take their bit after an underscore."""
    name = f"{form.name}_chain"
    try:
        devices = subcircuit(form.text, form.name, shown(form.path)).lines
    except NetlistError as error:
        raise StudyError(str(error)) from None
    carry = f"({renamed(adders.FUNCTIONS['CO'], {'A': 'A0', 'B': 'B0'})})"
    pins = ({"A": "A0", "B": "B0", "CI": "CI", "S": "S0", "CO": CARRY},
            {"A": "A1", "B": "B1", "CI": CARRY, "S": "S1", "CO": "CO"})
    ports = CHAIN_INPUTS + CHAIN_OUTPUTS + SUPPLIES
    directions = {**{pin: "INPUT" for pin in CHAIN_INPUTS}, **{pin: "OUTPUT" for pin in CHAIN_OUTPUTS},
                  **{supply: "INOUT" for supply in SUPPLIES}}
    lines = [f"* {name}: two {form.name} joined CO to CI", f".SUBCKT {name} {' '.join(ports)}",
             "*.PININFO " + " ".join(f"{port}:{LETTERS[directions[port]]}" for port in ports)]
    functions = {}
    for bit, names in enumerate(pins):

        def net(node: str) -> str:
            return node if node in SUPPLIES else names.get(node, f"{node}_{bit}")

        for words in devices:
            lines.append(" ".join([f"{words[0]}_{bit}", *map(net, words[1:5]), *words[5:]]))
        values = {"A": names["A"], "B": names["B"], "CI": "CI" if bit == 0 else carry}
        for node, function in form.logic.items():
            functions[net(node)] = renamed(function, values)
    lines.append(".ENDS")
    return "\n".join(lines) + "\n", Schematic(name, ports, directions), functions


# Figures

@dataclass(frozen=True)
class Level:
    """A node's highest reading where 0 is expected and lowest where 1 is, each with its transition."""

    node: str
    zero: float
    one: float
    zero_at: str = ""
    one_at: str = ""


@dataclass(frozen=True)
class Run:
    """The levels of one sweep at one corner, the load beside the kit inverter on each output, and its folder."""

    corner: str
    vdd: float
    levels: dict[str, Level]
    loads_ff: dict[str, float]
    folder: str


@dataclass(frozen=True)
class Energy:
    """Means per add in fJ by supply, worst delays in ps by output, and the transitions in which an output that
    should move never crosses 50%, by output."""

    corner: str
    mean: dict[str, float]
    delays: dict[str, float]
    stuck: dict[str, int]
    transitions: int
    loads_ff: dict[str, float]
    folder: str


@dataclass
class Outcome:
    name: str
    adder: str
    circuit: str
    path: Path
    transistors: int
    flags: dict[tuple[str, str], tuple]
    levels: dict[str, Run]
    energy: Energy | None = None
    chains: dict[str, Run] = field(default_factory=dict)


def transition(reading: sweep.Reading) -> str:
    return f"{sweep.describe(reading.previous)} to {sweep.describe(reading.vector)}"


def run_of(result: sweep.Result) -> Run:
    levels = {}
    for node in sorted({reading.node for reading in result.readings}):
        try:
            zero, one = schematic.worst_levels(result, node)
        except schematic.SchematicError as error:
            raise StudyError(str(error)) from None
        levels[node] = Level(node, zero.volts, one.volts, transition(zero), transition(one))
    conditions = result.conditions
    return Run(conditions.corner, conditions.vdd, levels, dict(result.wires_ff), shown(conditions.folder))


def energy_of(adder: adders.Adder, result: sweep.Result) -> Energy:
    try:
        found = adders.row(adder, result)
    except adders.AddersError as error:
        raise StudyError(str(error)) from None
    functions = {function.output: function for function in adder.functions}
    counted = [period for period in result.periods if period.counted]
    stuck = {}
    for period, delays in zip(counted, result.delays):
        for pin in adder.schematic.outputs:
            before, after = (functions[pin].value(dict(zip(result.inputs, vector)))
                             for vector in (period.previous, period.vector))
            if before != after and pin not in delays:
                stuck[pin] = stuck.get(pin, 0) + 1
    return Energy(result.conditions.corner, found.mean, found.delays, stuck, len(counted), dict(result.wires_ff),
                  found.run)


# Verdicts

def swing(level: Level, vdd: float, levels: dict | None = None) -> str:
    """Full swing, inside the stated bound, or out of it. A level exactly at a bound is inside."""
    levels = levels or spec.current()["levels"]
    stated = {"vol_max": levels["stated_vol_max"], "voh_min": levels["stated_voh_min"]}
    for name, bounds in ((FULL, levels), (STATED, stated)):
        if not (sweep.out_of_band(level.zero, 0, vdd, bounds) or sweep.out_of_band(level.one, 1, vdd, bounds)):
            return name
    return OUT_OF_BOUND


def node_swing(runs: dict[str, Run], node: str) -> dict[str, str]:
    return {corner: swing(run.levels[node], run.vdd) for corner, run in runs.items() if node in run.levels}


def outputs_hold(run: Run, outputs=tuple(adders.FUNCTIONS)) -> bool:
    return all(swing(run.levels[pin], run.vdd) != OUT_OF_BOUND for pin in outputs)


def holds(outcome: Outcome, corner: str) -> bool:
    run = outcome.levels.get(corner)
    return run is not None and outputs_hold(run)


def inside_bound(outcome: Outcome) -> bool:
    return all(holds(outcome, corner) for corner in CORNERS)


def full_swing(outcome: Outcome) -> bool:
    runs = [outcome.levels.get(corner) for corner in CORNERS]
    return all(run is not None and all(swing(run.levels[pin], run.vdd) == FULL for pin in adders.FUNCTIONS)
               for run in runs)


SECOND = ("S1", "CO")


def chain_holds(run: Run) -> bool:
    return outputs_hold(run, SECOND)


def chained(outcome: Outcome) -> bool | None:
    """Whether two of a form chained CO to CI hold the bound at every corner, or None where no chain ran."""
    if not outcome.chains:
        return None
    return all(chain_holds(run) for run in outcome.chains.values())


def fewest(outcomes: list[Outcome], adder: str, test) -> Outcome | None:
    """The form of an adder with the fewest devices among those that pass a test."""
    candidates = [outcome for outcome in outcomes if outcome.adder == adder and test(outcome)]
    return min(candidates, key=lambda outcome: (outcome.transistors, outcome.name), default=None)


def pick(outcomes: list[Outcome], adder: str) -> Outcome | None:
    """The form of the fewest devices that keeps S and CO inside the stated bound at every corner."""
    return fewest(outcomes, adder, inside_bound)


# Runs

@dataclass(frozen=True)
class Job:
    form: str
    kind: str
    corner: str


def sweep_job(job: Job, form: Form, corner: corners.Corner, work: Path) -> tuple[adders.Adder, sweep.Result]:
    """One sweep in its own folder: the levels with the largest pass load, the energy and delays with the
    stimulus load on every output, or the levels of a chain of two."""
    if job.kind == CHAIN:
        text, found, functions = chain(form)
    else:
        text, found, functions = form.text, form.schematic, form.logic
    run = f"{form.name}_{job.kind}"
    folder = work / f"{run}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{found.name}.cdl").write_text(text)
    netlist = folder / f"{found.name}.spice"
    try:
        netlist.write_text(schematic.convert(text, found.name))
    except schematic.SchematicError as error:
        raise StudyError(str(error)) from None
    adder = adders.Adder(found.name, netlist, found, parsed(functions, found.inputs), "schematic", None, run)
    options = {"pass_load": False, "edges_required": False} if job.kind == ENERGY else {"timed": False}
    try:
        return adder, adders.sweep_result(adder, corner, work, **options)
    except adders.AddersError as error:
        raise StudyError(str(error)) from None


def shares_energy_run(form: Form) -> bool:
    """Whether the levels bench at the energy corner is the energy bench, as it is without a pass output."""
    return not form.pass_outputs


def jobs(form: Form) -> list[Job]:
    """The levels runs and the energy run of a form, the levels at the energy corner coming from the energy run
    where the two benches are the same."""
    skipped = ENERGY_CORNER if shares_energy_run(form) else None
    return [*(Job(form.name, LEVELS, corner) for corner in CORNERS if corner != skipped),
            Job(form.name, ENERGY, ENERGY_CORNER)]


def rank(job: Job, form: Form) -> tuple:
    # An energy run that gives levels may decide a chain, so it goes with the levels runs
    kind = LEVELS if job.kind == ENERGY and shares_energy_run(form) else job.kind
    return ORDER[kind], -form.transistors, job.form, job.corner


def figures_of(job: Job, form: Form, adder: adders.Adder, result: sweep.Result) -> dict[Job, object]:
    """The Run or Energy that a sweep gives, and the levels at the energy corner where its energy run gives them."""
    if job.kind != ENERGY:
        return {job: run_of(result)}
    given = {job: energy_of(adder, result)}
    if shares_energy_run(form):
        given[Job(job.form, LEVELS, job.corner)] = run_of(result)
    return given


def follow_ups(job: Job, runs: dict[Job, Run]) -> list[Job]:
    """A chain's first run once its form holds the bound alone, and its next once it holds at the one before."""
    if job.kind == LEVELS:
        found = [runs.get(Job(job.form, LEVELS, corner)) for corner in CORNERS]
        if all(found) and all(outputs_hold(run) for run in found):
            return [Job(job.form, CHAIN, CHAIN_CORNERS[0])]
    if job.kind == CHAIN and chain_holds(runs[job]):
        following = CHAIN_CORNERS[CHAIN_CORNERS.index(job.corner) + 1:]
        return [Job(job.form, CHAIN, following[0])] if following else []
    return []


def run_all(forms: list[Form], known: dict[str, corners.Corner], work: Path, workers: int) -> dict[Job, object]:
    """Every sweep of every form, as many at once as there are cores to run on, each giving its Run or Energy.

    Chains wait for the runs that decide them and go ahead of the rest when they may start."""
    by_name = {form.name: form for form in forms}
    queue = [job for form in forms for job in jobs(form)]
    figures: dict[Job, object] = {}
    with Progress("adder3t", len(queue), "sweeps") as progress, ThreadPoolExecutor(max_workers=workers) as pool:
        running = {}
        try:
            while queue or running:
                # Larger forms first, as they are likelier to hold the bound and go on to a chain
                queue.sort(key=lambda job: rank(job, by_name[job.form]))
                while queue and len(running) < workers:
                    job = queue.pop(0)
                    running[pool.submit(sweep_job, job, by_name[job.form], known[job.corner], work)] = job
                finished, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in finished:
                    job = running.pop(future)
                    given = figures_of(job, by_name[job.form], *future.result())
                    figures.update(given)
                    runs = {key: value for key, value in figures.items() if isinstance(value, Run)}
                    following = [after for done in given for after in follow_ups(done, runs)]
                    queue += following
                    progress.extend(len(following))
                    progress.advance(note=f"{job.form} {job.kind} at {job.corner}")
        except BaseException:
            for future in running:
                future.cancel()
            raise
    return figures


def outcomes_of(forms: list[Form], figures: dict[Job, object]) -> list[Outcome]:
    found = []
    for form in forms:
        levels = {corner: figures[Job(form.name, LEVELS, corner)] for corner in CORNERS}
        chains = {corner: figures[Job(form.name, CHAIN, corner)] for corner in CHAIN_CORNERS
                  if Job(form.name, CHAIN, corner) in figures}
        found.append(Outcome(form.name, form.adder, form.circuit, form.path, form.transistors,
                             erc.found_flags(form.report), levels, figures[Job(form.name, ENERGY, ENERGY_CORNER)],
                             chains))
    return found


# Report

def reading(value: float, at: str) -> str:
    return f"{volts(value)} ({at})" if at else volts(value)


def load(run: Run, node: str) -> str:
    return f"{run.loads_ff[node]:g}" if node in run.loads_ff else "none"


def swing_text(found: dict[str, str]) -> str:
    """The worst swing over the corners, with the corners where a node leaves the stated bound."""
    outside = [corner for corner in CORNERS if found.get(corner) == OUT_OF_BOUND]
    if outside:
        return f"out at {listing(outside)}"
    return max(found.values(), key=RANK.get)


def swing_prose(found: dict[str, str]) -> str:
    outside = [corner for corner in CORNERS if found.get(corner) == OUT_OF_BOUND]
    if outside:
        return f"out of the stated bound at {listing(outside)}"
    if max(found.values(), key=RANK.get) == FULL:
        return "at full swing"
    return "inside the stated bound but short of full swing"


def chain_text(outcome: Outcome) -> str:
    verdict = chained(outcome)
    if verdict is None:
        return "not run, out of the bound alone"
    failing = [corner for corner, run in outcome.chains.items() if not chain_holds(run)]
    if failing:
        return f"out at {listing(failing)}"
    return f"holds at {listing(list(outcome.chains))}"


def flag_text(flags: dict[tuple[str, str], tuple], node: str) -> str:
    return ", ".join(f"{kind} in {erc.vector_text(vectors)}" for (name, kind), vectors in sorted(flags.items())
                     if name == node)


def swapped_text(outcomes: list[Outcome]) -> list[str]:
    swapped = [outcome for outcome in outcomes if outcome.name.endswith(SWAPPED)]
    if not swapped:
        return []
    holding = [outcome.name for outcome in swapped if inside_bound(outcome)]
    if holding:
        verdict = (f"Of the swapped forms, {listing(holding)} {'keeps' if len(holding) == 1 else 'keep'} S and CO "
                   f"inside the stated bound at {listing(list(CORNERS))}.")
    else:
        verdict = ("No swapped form keeps S and CO inside the stated bound at "
                   f"{listing(list(CORNERS))}, so the study keeps CI on the A pin.")
    return [
        f"The swapped forms, named with {SWAPPED}, put H, or HN where H is restored, on the sum gate's A pin and "
        "CI on its B pin. The sum gate then draws its fight current through the gate that drives its A pin rather "
        "than from CI's driver. In the plain and 10-transistor forms that is the first 3T gate, whose output is "
        "already weak or fought, and in the 12-transistor forms it is the restoring inverter, where the ERC finds "
        "VDD shorted to VSS through the inverter and the sum gate. HN sags in those vectors, and CO follows it "
        f"through the mux that HN selects. {verdict}",
        "",
    ]


def design_text(outcomes: list[Outcome]) -> list[str]:
    body = [[outcome.name, outcome.adder, str(outcome.transistors), outcome.circuit, shown(outcome.path)]
            for outcome in outcomes]
    return [
        "## Design",
        "",
        '"A High Speed 8 Transistor Full Adder Design using Novel 3 Transistor XOR Gates" builds '
        "its adder in section IV from two of the 3T XORs of its section II and a 2T mux. One XOR gives H = A ^ B, "
        "the other S = H ^ CI, and the mux passes CI to CO while H is high and A while H is low. A 3T XOR is an "
        "inverter on A whose PMOS source is B and a PMOS that passes A while B is low. The 3T XNOR of "
        '"Comparative Performance Analysis of XOR-XNOR Function Based High-Speed CMOS Full Adder Circuits" '
        "(section II, parts D and E) is its dual, an inverter on A whose NMOS source is B and an NMOS that passes "
        "A while B is high, and the same adder built from two of them gives the same sum. Each 3T gate leaves its "
        "output weak in one vector and fought in another, and the plain adders pass that level on to the sum "
        "gate and to the gates of the mux.",
        "",
        "Before onp_fa8 and onp_fa8n are drawn, we sweep each plain adder and every other form of it that we "
        "tried from its schematic, at tt and ss. onp_fa8 is built on 3T XORs and onp_fa8n on 3T XNORs. Each "
        "form keeps its adder's two 3T gates and adds restoring inverters or a transmission-gate mux where the "
        "levels need them, and a swapped form changes only the order of its sum gate's inputs. H is the first "
        "gate's output, HN its inverse from an inverter, HR the inverse of HN, SN the sum gate's output where an "
        "inverter restores it to S, CM the mux's output where two inverters restore it to CO, and CN the node "
        "between those inverters.",
        "",
        *table(["form", "adder", "transistors", "circuit", "schematic"], body),
        "In the forms we keep, CI drives the sum gate's A pin, which is the inverter's gates and the pass "
        "device's channel, and H or its restored form drives the B pin, which is the inverter's source and the "
        "pass device's gate. A restored H then only charges the sum node and gates the pass device, and the sum "
        "gate's fight current comes from CI's driver rather than through the restoring inverter.",
        "",
        *swapped_text(outcomes),
        "Every device is sized for SG13G2 at 1.2 V with L = 0.13 um, and each schematic gives its widths. The 3T "
        "XORs start from the sizes of onp_xor2pt3_1, the 3T XNORs from the same widths in the dual places, and "
        "the 2T muxes from those of onp_mux2pt2_1. In fa8_tg_carry the sum XOR drives S straight into the "
        "largest pass load, so its two PMOS devices are widened to hold its weak 0 inside the stated bound at ss. "
        "A swapped form keeps the widths of the form it swaps, and the two inverters on CO take those of the "
        "other restoring inverters.",
        "",
        f"The plain adders are faulty cases of the ERC's corpus in {shown(CASES)}, which the ERC must flag and "
        "the sweep must read out of band, and the study reads them there. The other forms are inputs of "
        f"this study alone, with no verdict for a deck to reach, so they live beside it in {shown(INPUTS)}. "
        "Each schematic gives the logic of its internal gate-feeding nodes on `* logic NODE FUNCTION` lines, "
        "against which the sweep judges their levels, and S and CO are judged against a full adder's logic.",
        "",
    ]


def bench_text(known: dict[str, corners.Corner]) -> list[str]:
    stimulus = spec.current()["stimulus"]
    energy = spec.current()["energy"]
    levels = spec.current()["levels"]
    pass_ff = spec.current()["liberty"]["pass_max_capacitance_ff"]
    low, high = stimulus["slew_pct"]
    transitions = 2 ** 3 * (2 ** 3 - 1)
    runs = [
        [LEVELS, listing(list(CORNERS)), f"{pass_ff:g} fF, the largest that our Liberty allows", str(transitions),
         "the worst level of every gate-feeding node"],
        [ENERGY, ENERGY_CORNER, f"{stimulus['load_wire_ff']:g} fF, as on every other output", str(transitions),
         "energy per add and worst delays"],
        [CHAIN, f"{CHAIN_CORNERS[0]}, then {listing(list(CHAIN_CORNERS[1:]))} where it holds there",
         f"{pass_ff:g} fF", f"{energy['sample_transitions']} sampled with seed {energy['sample_seed']}",
         "the levels of the second adder"],
    ]
    bounds = [[name, f"mos_{known[name].process}", f"{known[name].vdd:g}", f"{known[name].temp:g}",
               *(volts(levels[key] * known[name].vdd)
                 for key in ("vol_max", "voh_min", "stated_vol_max", "stated_voh_min"))] for name in CORNERS]
    return [
        "## Bench",
        "",
        "We run the sweep bench, onpitch/bench/sweep.py, on each schematic with the bench's own fixture. The "
        "schematic's M devices become X instances of the kit's sg13_lv_nmos and sg13_lv_pmos "
        "(onpitch/bench/schematic.py), and no wiring inside the adder is modelled. A kit "
        f"{stimulus['driver']} drives each input from a ramp of {stimulus['edge_ps']:g} ps between {low}% and "
        f"{high}%, and each output drives a kit {stimulus['load']} and {stimulus['load_wire_ff']:g} fF. The bench "
        f"walks every ordered pair of the eight input vectors, {transitions} transitions of "
        f"{stimulus['period_ns']:g} ns each, after one settling period, and reads every gate-feeding node at the "
        "end of each period. Vectors are written A B CI, and A0 B0 A1 B1 CI in a chain. Each form has three kinds "
        f"of run, each sweep in a folder of its own under {shown(WORK)}, and the sweeps run side by side on the "
        "cores that the study may use.",
        "",
        *table(["run", "corners", "load on an unbuffered pass output", "transitions", "gives"], runs),
        "A form whose outputs are all driven by inverters has no unbuffered pass output, so its levels bench at "
        f"{ENERGY_CORNER} is its energy bench. One run gives both, and its levels rows name the energy run.",
        "",
        "A level is judged against the logic of its node. It has full swing when the highest reading where 0 is "
        f"expected is at most {levels['vol_max']:g} vdd and the lowest where 1 is expected at least "
        f"{levels['voh_min']:g} vdd, and it lies inside the stated bound when they are at most "
        f"{levels['stated_vol_max']:g} vdd and at least {levels['stated_voh_min']:g} vdd. A reading exactly at a "
        "bound is inside it.",
        "",
        *table(["corner", "process", "vdd (V)", "temperature (C)", "full swing, highest 0 (V)",
                "full swing, lowest 1 (V)", "stated, highest 0 (V)", "stated, lowest 1 (V)"], bounds),
    ]


def level_rows(name: str, runs: dict[str, Run], nodes=None) -> list[list[str]]:
    rows = []
    for corner, run in runs.items():
        for node in nodes or sorted(run.levels, key=lambda node: (node not in adders.FUNCTIONS, node)):
            level = run.levels[node]
            rows.append([name, corner, node, load(run, node), reading(level.zero, level.zero_at),
                         reading(level.one, level.one_at), swing(level, run.vdd), run.folder])
    return rows


LEVEL_HEADER = ["form", "corner", "node", "load (fF)", "highest 0 (V)", "lowest 1 (V)", "swing", "run"]


def levels_text(outcomes: list[Outcome]) -> list[str]:
    body = [row for outcome in outcomes for row in level_rows(outcome.name, outcome.levels)]
    return [
        "## Levels",
        "",
        "Each row gives a node's worst levels in one levels run, the highest reading where 0 is expected and the "
        "lowest where 1 is, each with the transition that gives it. The load is the capacitance beside the kit "
        "inverter on an output, and an internal node carries only the gates it feeds.",
        "",
        *table(LEVEL_HEADER, body),
    ]


def verdicts_text(outcomes: list[Outcome]) -> list[str]:
    body = []
    for outcome in outcomes:
        flagged = sorted({node for node, _ in outcome.flags})
        body.append([outcome.name, str(outcome.transistors),
                     *(swing_text(node_swing(outcome.levels, pin)) for pin in adders.FUNCTIONS),
                     ", ".join(flagged) or "none", chain_text(outcome)])
    full = [outcome.name for outcome in outcomes if full_swing(outcome)]
    return [
        "## Verdicts",
        "",
        "A form holds the stated bound when S and CO stay inside it at both corners, and it has full swing when "
        "both stay inside the full-swing band. The swing of S and CO is the worst over the corners, and a chain "
        "is judged by the second adder's S1 and CO.",
        "",
        *table(["form", "transistors", "S", "CO", "nodes the ERC flags", "chain of two"], body),
        (f"{listing(full)} {'reaches' if len(full) == 1 else 'reach'} full swing on S and CO." if full
         else "No form reaches full swing on both S and CO."),
        "",
    ]


def flags_text(outcomes: list[Outcome]) -> list[str]:
    body = [[outcome.name, node, flag_text(outcome.flags, node)]
            for outcome in outcomes for node in sorted({node for node, _ in outcome.flags})]
    return [
        "## ERC",
        "",
        "The ERC's static rule, onpitch.decks.erc.analyse, flags these nodes of each schematic, each with the "
        "vectors in which it is weak, fought or left unknown at switch level.",
        "",
        *table(["form", "node", "flags"], body),
    ]


def energy_text(outcomes: list[Outcome], known: dict[str, corners.Corner]) -> list[str]:
    stimulus = spec.current()["stimulus"]
    body, notes = [], []
    for outcome in outcomes:
        energy = outcome.energy
        if energy is None:
            continue
        body.append([outcome.name, *(f"{energy.mean[part]:.1f}" for part in PARTS),
                     *(f"{energy.delays[pin]:.0f}" if pin in energy.delays else "none" for pin in adders.FUNCTIONS),
                     ", ".join(f"{pin} {value:g}" for pin, value in energy.loads_ff.items()), energy.folder])
        stuck = [pin for pin in adders.FUNCTIONS if pin in energy.stuck]
        if stuck:
            first, *others = stuck
            notes.append(f"In {outcome.name}, {first} fails to cross {stimulus['delay_pct']}% in "
                         f"{energy.stuck[first]} of the {energy.transitions} transitions in which it should move"
                         + "".join(f" and {pin} in {energy.stuck[pin]}" for pin in others)
                         + (", so the worst delay of each is" if others else ", so its worst delay is")
                         + " taken over the others.")
    return [
        "## Energy and delay",
        "",
        f"The energy runs load every output with one kit {stimulus['load']} and {stimulus['load_wire_ff']:g} fF, "
        "the stimulus load, so that the forms are ranked on equal loads, and the table gives each output's "
        f"capacitance. The figures are at {ENERGY_CORNER} and {known[ENERGY_CORNER].vdd:g} V. Each energy is the "
        "mean over the transitions of the energy drawn from VDD by the adder (cell), its input drivers and its "
        "output loads. A 3T XOR takes its fight current and much of its charge through its inputs, so the cell's "
        "share hides most of its energy, while a 3T XNOR's fight draws from VDD through its own PMOS. A fight "
        "draws static current for the whole period, so these energies grow with the period. A delay runs from "
        "50% of the earliest input that moves to 50% of the output.",
        "",
        *table(["form", *(f"{part} (fJ)" for part in PARTS),
                *(f"worst delay to {pin} (ps)" for pin in adders.FUNCTIONS),
                "output loads (fF)", "run"], body),
        *([" ".join(notes), ""] if notes else []),
    ]


def chains_text(outcomes: list[Outcome]) -> list[str]:
    body = [row for outcome in outcomes for row in level_rows(outcome.name, outcome.chains, (*SECOND, CARRY))]
    text = [
        "## Chains of two",
        "",
        "For each form that holds the stated bound alone, we join two copies, the first's CO to the second's CI, "
        "and sweep the pair as one circuit of five inputs, so the sweep takes its fixed-seed sample of "
        "transitions. The second adder is judged by its S1 and CO, and C1, the first adder's CO on the second's "
        f"CI, is shown beside them. A chain runs at {CHAIN_CORNERS[0]} first and at "
        f"{listing(list(CHAIN_CORNERS[1:]))} only where it holds at {CHAIN_CORNERS[0]}.",
        "",
    ]
    return text + (table(LEVEL_HEADER, body) if body else ["No form holds the stated bound alone.", ""])


def stronger_text(outcomes: list[Outcome], adder: str, gate: str) -> str:
    """The fewest-device forms that hold the bound in a chain of two and that reach full swing alone."""
    chaining = fewest(outcomes, adder, chained)
    swinging = fewest(outcomes, adder, full_swing)
    if chaining is not None and chaining is swinging:
        return (f"Of the forms on 3T {gate}s, {chaining.name}, with {chaining.transistors} transistors, has the "
                "fewest devices both of those that hold the bound in a chain of two and of those that reach full "
                "swing on S and CO.")
    chain_part = (f"{chaining.name}, with {chaining.transistors} transistors, has the fewest devices that hold the "
                  "bound in a chain of two" if chaining else "no form holds the bound in a chain of two")
    swing_part = (f"{swinging.name}, with {swinging.transistors}, the fewest that reach full swing on S and CO"
                  if swinging else "no form reaches full swing on S and CO")
    return f"Of the forms on 3T {gate}s, {chain_part}, and {swing_part}."


def picks_text(outcomes: list[Outcome]) -> list[str]:
    paragraphs = []
    for adder, gate in GATES.items():
        chosen = pick(outcomes, adder)
        if chosen is None:
            paragraphs.append(f"No form of {adder} keeps S and CO inside the stated bound at both corners, so we "
                              f"have no form to draw it from. {stronger_text(outcomes, adder, gate)}")
            continue
        failing = [corner for corner, run in chosen.chains.items() if not chain_holds(run)]
        chaining = (f"but two of it chained CO to CI leave the bound at {listing(failing)}, so its CO must not "
                    "drive another adder's CI directly" if failing else "and two of it chained CO to CI hold the "
                    "bound too")
        paragraphs.append(f"For {adder} we take {chosen.name}, the form of the fewest devices "
                          f"({chosen.transistors} transistors) on 3T {gate}s whose S and CO stay inside the stated "
                          f"bound at {listing(list(CORNERS))}, {chaining}. {stronger_text(outcomes, adder, gate)}")
    return ["## Picks", "", *(line for paragraph in paragraphs for line in (paragraph, ""))]


def claim(outcomes: list[Outcome], name: str) -> Outcome | None:
    return next((outcome for outcome in outcomes if outcome.name == name), None)


def probe_text(outcomes: list[Outcome]) -> list[str]:
    restored, carried = claim(outcomes, "fa8_h_restored"), claim(outcomes, "fa8_tg_carry")
    if restored is None or carried is None:
        return []
    outputs = {pin: node_swing(restored.levels, pin) for pin in adders.FUNCTIONS}
    first = all(swing_text(found) != FULL for found in outputs.values())
    described = listing([f"{pin} {swing_prose(found)}" for pin, found in outputs.items()])
    carried_outputs = listing([f"{pin} {swing_prose(node_swing(carried.levels, pin))}" for pin in adders.FUNCTIONS])
    stated_only = inside_bound(carried) and not full_swing(carried)
    verdict = chained(carried)
    failing = [corner for corner, run in carried.chains.items() if not chain_holds(run)]
    if verdict is None:
        chain_part = "no chain of it was run"
    elif failing:
        chain_part = f"two of it chained CO to CI leave the bound at {listing(failing)}"
    else:
        chain_part = f"two of it chained CO to CI hold the bound at {listing(list(carried.chains))}"
    return [
        "## The probe's claims",
        "",
        "An earlier probe of ours found that restoring H alone, with 10 transistors, still leaves S and CO out of "
        "band, and that a 14-transistor form, fa8_tg_carry here, meets only the stated bound and does not chain.",
        "",
        f"fa8_h_restored reads {described}, so the first claim {'holds' if first else 'does not hold'}. "
        f"fa8_tg_carry reads {carried_outputs}, and {chain_part}, so the claim that it meets only the "
        f"stated bound {'holds' if stated_only else 'does not hold'} and the claim that it does not chain "
        f"{'holds' if verdict is False else 'does not hold' if verdict else 'is not tested'}.",
        "",
    ]


def report(outcomes: list[Outcome], known: dict[str, corners.Corner], command: str = TARGET) -> str:
    lines = [
        f"Generated by `{command}` from onpitch/studies/adder3t.py. Do not edit.",
        "",
        "# The 3T adders and their restored forms",
        "",
        *design_text(outcomes),
        *bench_text(known),
        *levels_text(outcomes),
        *verdicts_text(outcomes),
        *flags_text(outcomes),
        *energy_text(outcomes, known),
        *chains_text(outcomes),
        *picks_text(outcomes),
        *probe_text(outcomes),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


# Study

def build(work: Path = WORK, listed=FORMS, workers: int | None = None) -> str:
    forms = [read_form(entry) for entry in listed]
    names = [form.name for form in forms]
    if len(set(names)) != len(names):
        raise StudyError("two forms share a name")
    try:
        known = corners.read()
    except corners.CornerError as error:
        raise StudyError(str(error)) from None
    missing = [name for name in (*CORNERS, *CHAIN_CORNERS) if name not in known]
    if missing:
        raise StudyError(f"corner {listing(sorted(set(missing)))} is not in {corners.LIMITS.name}")
    work.mkdir(parents=True, exist_ok=True)
    figures = run_all(forms, known, work, workers or len(os.sched_getaffinity(0)))
    return report(outcomes_of(forms, figures), known)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m onpitch.studies.adder3t",
                                     description="sweep the 8T adders of 3T gates and their restored forms")
    parser.add_argument("--out", help=f"report to write (default: {shown(OUT)})")
    arguments = parser.parse_args(argv)
    path = Path(arguments.out) if arguments.out else OUT
    try:
        text = build()
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except (StudyError, kit.KitError, spec.SpecError, OSError) as error:
        print(f"adder3t: {error}", file=sys.stderr)
        return 2
    print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
