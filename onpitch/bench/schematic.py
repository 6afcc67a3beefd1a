"""The sweep bench on a cell's CDL schematic, so that its levels and energy are known before it is drawn."""

import dataclasses
import sys
from pathlib import Path

from onpitch import cells, corners, kit, spec
from onpitch.bench import sweep
from onpitch.decks import erc
from onpitch.spice import measure, ngspice
from onpitch.spice.netlist import KINDS, NetlistError, read_netlist, subcircuit, value

WORK = cells.BUILD / "schematic"
COMMAND = "python -m onpitch.bench.schematic"


class SchematicError(Exception):
    pass


@dataclasses.dataclass
class Proof:
    name: str
    schematic: Path
    flags: dict
    results: list[sweep.Result]

    @property
    def findings(self) -> list[str]:
        found = [f"the static rule flags {node} on the schematic" for node in sorted(self.flags)]
        for result in self.results:
            for figure in ("flagged", "out_of_band"):
                if result.figures[figure]:
                    found.append(f"{figure} is {result.figures[figure]} at {result.conditions.corner}")
        return found


# Conversion

def convert(text: str, name: str) -> str:
    """The subcircuit `name` with each M device written as an X instance of the kit's model.

    The kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits in ngspice, so a CDL's M lines, which LVS
    reads, must become X lines for a simulation."""
    try:
        found = subcircuit(text, name, name)
    except NetlistError as error:
        raise SchematicError(str(error)) from None
    devices = []
    names = set()
    for words in found.lines:
        line = " ".join(words)
        head = words[0].lower()
        if not head.startswith("m") or len(head) < 2:
            raise SchematicError(f"{name}: a line that is not a MOS device: {line}")
        positional = [word for word in words[1:] if "=" not in word]
        parameters = [word.split("=", 1) for word in words[1:] if "=" in word]
        if len(positional) != 5 or positional[4] not in KINDS:
            raise SchematicError(f"{name}: a device that is not a kit low-voltage MOS: {line}")
        keys = [key.lower() for key, _ in parameters]
        if "w" not in keys or "l" not in keys:
            raise SchematicError(f"{name}: a device without W or L: {line}")
        for key, text_value in parameters:
            if key.lower() in ("w", "l"):
                try:
                    value(text_value, line)
                except NetlistError as error:
                    raise SchematicError(f"{name}: {error}") from None
        instance = "x" + head[1:]
        if instance in names:
            raise SchematicError(f"{name}: device {words[0]} appears twice")
        names.add(instance)
        devices.append(" ".join([f"X{words[0][1:]}", *positional,
                                 *(f"{key.lower()}={text_value}" for key, text_value in parameters)]))
    if not devices:
        raise SchematicError(f"{name}: the schematic holds no device")
    lines = [f"* {name}: schematic with kit MOS subcircuit instances", f".subckt {name} {' '.join(found.ports)}",
             *devices, ".ends"]
    return "\n".join(lines) + "\n"


# Runs

def static_flags(name: str, path: Path) -> dict:
    """The ERC's static rule on the schematic itself."""
    schematic = cells.read_schematic(path, name)
    return erc.analyse(read_netlist(path.read_text(), name), schematic).flags


def sweep_corner(name: str, path: Path, corner: str, work: Path) -> sweep.Result:
    folder = work / f"{name}_{corner}"
    conditions = sweep.conditions_for(name, corner, environment={}, folder=folder)
    netlist = folder / f"{name}.spice"
    netlist.write_text(convert(path.read_text(), name))
    result = sweep.simulate(name, dataclasses.replace(conditions, netlist=netlist))
    sweep.write_report(result)
    return result


def prove(name: str, path: Path | None = None, work: Path = WORK) -> Proof:
    """The static rule on the schematic and the sweep at every sign-off corner. Every failure is a SchematicError."""
    path = path or cells.schematic_path(name)
    try:
        flags = static_flags(name, path)
        results = [sweep_corner(name, path, corner, work) for corner in corners.read()]
    except (cells.CellError, corners.CornerError, sweep.SweepError, erc.ErcError, NetlistError, ngspice.NgspiceError,
            measure.MeasureError, kit.KitError, spec.SpecError, OSError) as error:
        message = str(error)
        raise SchematicError(message if message.startswith(name) else f"{name}: {message}") from None
    return Proof(name, path, flags, results)


# Report

def worst_levels(result: sweep.Result, pin: str) -> tuple[sweep.Reading, sweep.Reading]:
    """The highest reading where 0 is expected and the lowest where 1 is."""
    readings = [reading for reading in result.readings if reading.node == pin]
    zeros = [reading for reading in readings if reading.expected == 0]
    ones = [reading for reading in readings if reading.expected == 1]
    if not zeros or not ones:
        raise SchematicError(f"{result.name}: {pin} never reads both a 0 and a 1")
    return max(zeros, key=lambda reading: reading.volts), min(ones, key=lambda reading: reading.volts)


def worst_delay(result: sweep.Result) -> tuple[float, str, sweep.Period]:
    """The longest delay in seconds, its output and its transition."""
    counted = [period for period in result.periods if period.counted]
    found = [(delay, pin, period) for period, delays in zip(counted, result.delays) for pin, delay in delays.items()]
    if not found:
        raise SchematicError(f"{result.name}: no delay was measured")
    return max(found, key=lambda item: item[0])


def level(reading: sweep.Reading) -> str:
    return f"{reading.volts:.3f} ({sweep.describe(reading.previous)} to {sweep.describe(reading.vector)})"


def relative(path: Path) -> str:
    path = Path(path)
    return str(path.relative_to(spec.ROOT)) if path.is_relative_to(spec.ROOT) else str(path)


def markdown(proof: Proof) -> str:
    stimulus = spec.current()["stimulus"]
    levels = spec.current()["levels"]
    results = proof.results
    outputs = cells.read_schematic(proof.schematic, proof.name).outputs
    transitions = len(results[0].energies)
    lines = [
        f"Generated by `{COMMAND} {proof.name}` from onpitch/bench/schematic.py. Do not edit.",
        "",
        f"# {proof.name} at schematic level",
        "",
        "## Design",
        "",
        f"We run the sweep bench on the schematic {relative(proof.schematic)} before the cell is drawn. Its M "
        "devices become X instances of the kit's sg13_lv_nmos and sg13_lv_pmos, which ngspice needs, with every "
        "W and L kept. The kit's model estimates the junction areas from W where a schematic gives none, and no "
        "wiring capacitance inside the cell is modelled.",
        "",
        f"Each input is driven by a kit {stimulus['driver']} and each output drives a kit {stimulus['load']} and "
        f"{stimulus['load_wire_ff']:g} fF. The bench walks all {transitions} ordered transitions between distinct "
        f"input vectors, one {stimulus['period_ns']:g} ns period each, after one settling period. A level is read "
        f"at the end of each period and is good at or below {levels['vol_max']:g} vdd for a 0 and at or above "
        f"{levels['voh_min']:g} vdd for a 1.",
        "",
        "## Levels",
        "",
        f"The ERC's static rule flags {len(proof.flags)} nodes of the schematic. Each level below is the worst "
        f"over all transitions, with the transition that gives it. Vectors are written in the order "
        f"{' '.join(results[0].inputs)}.",
        "",
        "| corner | vdd (V) | flagged | out_of_band | " + " | ".join(
            f"{pin} highest 0 (V) | {pin} lowest 1 (V)" for pin in outputs) + " |",
        "|---|---|---|---|" + "---|---|" * len(outputs),
    ]
    for result in results:
        cells_text = []
        for pin in outputs:
            zero, one = worst_levels(result, pin)
            cells_text += [level(zero), level(one)]
        lines.append(f"| {result.conditions.corner} | {result.conditions.vdd:g} | {result.figures['flagged']} | "
                     f"{result.figures['out_of_band']} | " + " | ".join(cells_text) + " |")
    lines += [
        "",
        "## Energy and delay",
        "",
        "Energy per transition is the charge drawn from VDD over one period times vdd. The total adds the "
        "cell, its drivers and its loads, and the cell column holds the cell's own supply alone. The delay is the "
        "worst from 50% of the first input that moves to 50% of an output, over all transitions and outputs.",
        "",
        "| corner | mean total (fJ) | worst total (fJ) | mean cell (fJ) | worst cell (fJ) | worst delay (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        worst_cell = max(energy["cell"] for energy in result.energies) * 1e15
        figures = result.figures
        delay, pin, period = worst_delay(result)
        lines.append(f"| {result.conditions.corner} | {figures['energy_fj']:.2f} | {figures['energy_worst_fj']:.2f} | "
                     f"{figures['energy_cell_fj']:.2f} | {worst_cell:.2f} | {delay * 1e12:.0f} ({pin}, "
                     f"{sweep.describe(period.previous)} to {sweep.describe(period.vector)}) |")
    lines += [
        "",
        "## Runs",
        "",
        "| corner | conditions | netlist | sweep report |",
        "|---|---|---|---|",
    ]
    for result in results:
        conditions = result.conditions
        lines.append(f"| {conditions.corner} | {conditions.vdd:g} V, {conditions.temp:g} C | "
                     f"{relative(conditions.netlist)} | {relative(result.report)} |")
    findings = proof.findings
    lines += ["", "## Verdict", ""]
    if findings:
        lines += [f"The schematic fails: {', '.join(findings)}."]
    else:
        lines += ["No node is flagged and every level is in band at every corner."]
    return "\n".join(lines) + "\n"


def write(proof: Proof, work: Path = WORK) -> Path:
    path = work / f"{proof.name}.md"
    path.write_text(markdown(proof))
    return path


def main(arguments: list[str]) -> int:
    """Exit 0 when the schematic is clean, 1 with findings, 2 when it can't be run."""
    if len(arguments) != 1:
        print(f"usage: {COMMAND} CELL", file=sys.stderr)
        return 2
    name = arguments[0]
    try:
        proof = prove(name)
        WORK.mkdir(parents=True, exist_ok=True)
        path = write(proof)
    except (SchematicError, OSError) as error:
        print(f"onpitch schematic: {error}", file=sys.stderr)
        return 2
    print(f"report: {relative(path)}")
    for finding in proof.findings:
        print(finding)
    return 1 if proof.findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
