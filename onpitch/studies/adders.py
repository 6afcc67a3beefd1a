"""Our full adders beside a full adder of the kit's standard cells, swept by the same bench."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from onpitch import cells, corners, kit, libparse, logic, spec
from onpitch.bench import schematic, sweep
from onpitch.decks import erc
from onpitch.report import shown, table
from onpitch.spice import measure, ngspice
from onpitch.spice.netlist import SUPPLIES, NetlistError, Schematic, read_netlist, subcircuit
from onpitch.studies.compare import count, listing, significant, spelled
from onpitch.views import lef

OURS = ("onp_fa28",)
KIT_ADDER = "kit_fa"
PORTS = ("A", "B", "CI", "S", "CO", "VDD", "VSS")
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "CI": "INPUT", "S": "OUTPUT", "CO": "OUTPUT",
              "VDD": "INOUT", "VSS": "INOUT"}
FUNCTIONS = {"S": "A^B^CI", "CO": "A&B|A&CI|B&CI"}
CORNER = "tt"
PARTS = ("cell", "drivers", "loads", "total")

SOURCE = spec.ROOT / "rtl" / "kit_adder.v"
SCRIPT = spec.ROOT / "rtl" / "kit_adder.tcl"
WORK = cells.BUILD / "adders"
STRUCTURAL = WORK / f"{KIT_ADDER}.v"
LEF = spec.ROOT / "lef"
OUT = WORK / "adders.md"
SCHEMATIC_OUT = WORK / "adders_schematic.md"
RESULT = spec.ROOT / "results" / "adders.md"
TARGET = "make adders"
SCHEMATIC_COMMAND = "python -m onpitch.studies.adders --schematic"

IDENTIFIER = r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*"
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)")


class AddersError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict[str, str]


@dataclass(frozen=True)
class Structure:
    """A structural netlist: its ports with their directions, and its cell instances."""

    module: str
    directions: dict[str, str]
    instances: tuple[Instance, ...]
    aliases: dict[str, str]

    @property
    def cells(self) -> list[str]:
        return sorted({instance.cell for instance in self.instances})


@dataclass(frozen=True)
class Adder:
    """One adder as the sweep sees it, with where its figures come from."""

    name: str
    netlist: Path
    schematic: Schematic
    functions: tuple
    source: str
    area_um2: float | None
    run: str


@dataclass(frozen=True)
class Row:
    """An adder's figures, in fJ and ps."""

    name: str
    source: str
    transistors: int
    area_um2: float | None
    mean: dict[str, float]
    worst: dict[str, float]
    worst_transition: str
    delays: dict[str, float]
    counts: dict[str, int]
    run: str

    @property
    def delay(self) -> float:
        return max(self.delays.values())


# Kit adder

def map_kit_adder(out: Path = STRUCTURAL, script: Path = SCRIPT) -> Path:
    """Map rtl/kit_adder.v onto the kit's cells with Yosys and ABC, and return the structural netlist."""
    if not script.is_file():
        raise AddersError(f"Yosys script {script} is missing")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    log = out.with_suffix(".log")
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(log), "-p", f"tcl {script} {out}"],
                              capture_output=True, text=True, check=False)
    except OSError as error:
        raise AddersError(f"yosys does not start: {error}") from None
    if done.returncode != 0 or not out.is_file():
        last = (done.stderr or done.stdout).strip().splitlines()[-1:] or ["no message"]
        raise AddersError(f"yosys on {shown(script)} failed ({last[0]}), see {shown(log)}")
    return out


def uncommented(text: str) -> str:
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def read_structure(path: Path, module: str = KIT_ADDER) -> Structure:
    """The cell instances of a flat structural Verilog module as Yosys writes it."""
    if not path.is_file():
        raise AddersError(f"structural netlist {path} is missing")
    text = uncommented(path.read_text(errors="replace"))
    found = re.search(rf"\bmodule\s+{re.escape(module)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not found:
        raise AddersError(f"{path.name}: no module {module}")
    listed = [word.strip() for word in found.group(1).split(",") if word.strip()]
    directions, instances, aliases, wires = {}, [], {}, set()
    for statement in (part.strip() for part in found.group(2).split(";")):
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            if len(words) != 2 or not re.fullmatch(IDENTIFIER, words[1]):
                raise AddersError(f"{path.name}: garbled declaration: {statement}")
            if words[0] == "wire":
                wires.add(words[1])
            else:
                directions[words[1]] = words[0].upper()
            continue
        if words[0] == "assign":
            alias = re.fullmatch(rf"assign\s+({IDENTIFIER})\s*=\s*({IDENTIFIER})", statement)
            if not alias:
                raise AddersError(f"{path.name}: an assignment that is not one net to another: {statement}")
            aliases[alias.group(1)] = alias.group(2)
            continue
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if not instance:
            raise AddersError(f"{path.name}: garbled statement: {statement}")
        body = instance.group(3)
        pins = {pin: net or "" for pin, net in CONNECTION.findall(body)}
        if CONNECTION.sub("", body).replace(",", "").strip():
            raise AddersError(f"{path.name}: garbled connections of {instance.group(2)}: {body.strip()}")
        instances.append(Instance(instance.group(1), instance.group(2), pins))
    if sorted(listed) != sorted(directions):
        raise AddersError(f"{path.name}: module ports {' '.join(listed)} differ from the declared "
                          f"{' '.join(directions)}")
    if not instances:
        raise AddersError(f"{path.name}: module {module} holds no cell")
    known = set(directions) | wires
    for instance in instances:
        strangers = [net for net in instance.pins.values() if net and net not in known]
        if strangers:
            raise AddersError(f"{path.name}: {instance.name} connects undeclared {', '.join(strangers)}")
    return Structure(module, {name: directions[name] for name in listed}, tuple(instances), aliases)


@dataclass(frozen=True)
class Subcircuit:
    path: Path
    ports: tuple[str, ...]
    lines: tuple[str, ...]


def read_subcircuit(path: Path, name: str) -> Subcircuit:
    """The ports and element lines of one subcircuit of an extracted netlist."""
    if not path.is_file():
        raise AddersError(f"extracted netlist {shown(path)} is missing (signoff extract signoff/slices.toml {name})")
    try:
        found = subcircuit(path.read_text(errors="replace"), name, path.name)
    except NetlistError as error:
        raise AddersError(str(error)) from None
    lines = tuple(" ".join(words) for words in found.lines)
    for words, line in zip(found.lines, lines):
        if words[0][0].lower() not in "xmcr" or len(words) < 4:
            raise AddersError(f"{path.name}: unreadable line in {name}: {line}")
    if not any(line[0].lower() in "xm" for line in lines):
        raise AddersError(f"{path.name}: {name} holds no device")
    return Subcircuit(path, found.ports, lines)


def clean(net: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\"))


def flatten(structure: Structure, subcircuits: dict[str, Subcircuit], name: str = KIT_ADDER) -> str:
    """One flat subcircuit of the instances' extracted devices, with no wiring between them."""
    ports = {port: port.upper() for port in structure.directions}
    expected = {port for port in PORTS if port not in SUPPLIES}
    if set(ports.values()) != expected:
        raise AddersError(f"{structure.module}: ports {' '.join(structure.directions)}, "
                          f"not {' '.join(sorted(expected))}")
    for port, direction in structure.directions.items():
        if direction != DIRECTIONS[ports[port]]:
            raise AddersError(f"{structure.module}: port {port} is {direction.lower()}, not "
                              f"{DIRECTIONS[ports[port]].lower()}")

    def resolved(net: str) -> str:
        seen = set()
        while net in structure.aliases and net not in seen:
            seen.add(net)
            net = structure.aliases[net]
        return net

    wires: dict[str, str] = {}

    def top(net: str) -> str:
        net = resolved(net)
        if net in ports:
            return ports[net]
        return wires.setdefault(net, f"w{len(wires) + 1}")

    lines = [f"* {name}: kit cells as extracted, joined at their pins with no wiring between them",
             f".subckt {name} {' '.join(PORTS)}"]
    for number, instance in enumerate(structure.instances, 1):
        if instance.cell not in subcircuits:
            raise AddersError(f"{structure.module}: no extracted netlist for {instance.cell}")
        cell = subcircuits[instance.cell]
        strangers = [pin for pin in instance.pins if pin not in cell.ports]
        if strangers:
            raise AddersError(f"{instance.cell} has no pin {', '.join(strangers)}, which {instance.name} connects")
        prefix = f"u{number}"
        nets = {port: top(instance.pins[port]) for port in cell.ports if instance.pins.get(port)}
        nets.update({supply: supply for supply in SUPPLIES if supply in cell.ports})
        missing = [supply for supply in SUPPLIES if supply not in cell.ports]
        if missing:
            raise AddersError(f"{shown(cell.path)}: {instance.cell} has no {' or '.join(missing)} port")

        def inside(net: str) -> str:
            return nets.get(net) or f"{prefix}_{clean(net)}"

        connected = " ".join(f"{pin}={instance.pins[pin] or 'open'}" for pin in instance.pins)
        lines.append(f"* {prefix} is {instance.cell} {instance.name} ({connected})")
        for line in cell.lines:
            words = line.split()
            element = words[0][0] + prefix + "_" + words[0][1:]
            terminals = 4 if words[0][0].lower() in "xm" else 2
            lines.append(" ".join([element, *map(inside, words[1:1 + terminals]), *words[1 + terminals:]]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_kit_adder(folder: Path = WORK, extracted: Path = sweep.EXTRACTED) -> tuple[Path, Structure]:
    structure = read_structure(map_kit_adder(folder / f"{KIT_ADDER}.v"))
    subcircuits = {cell: read_subcircuit(extracted / f"{cell}.spice", cell) for cell in structure.cells}
    path = folder / f"{KIT_ADDER}.spice"
    path.write_text(flatten(structure, subcircuits))
    return path, structure


def kit_areas(structure: Structure, liberty: Path | None = None) -> dict[str, float]:
    """Each instance's area from the kit's Liberty."""
    liberty = liberty or corners.kit_liberty(corners.typical())
    if not liberty.is_file():
        raise AddersError(f"kit Liberty {liberty} is missing")
    try:
        library = libparse.read(liberty)
    except libparse.LibertyError as error:
        raise AddersError(f"{liberty.name}: {error}") from None
    areas = {}
    for instance in structure.instances:
        try:
            areas[instance.name] = float(library.child("cell", instance.cell).attributes["area"])
        except libparse.LibertyError:
            raise AddersError(f"{liberty.name} has no cell {instance.cell}") from None
        except (KeyError, ValueError):
            raise AddersError(f"{liberty.name}: cell {instance.cell} has no numeric area") from None
    return areas


# Our adders

def lef_area(path: Path, macro: str) -> float:
    try:
        return lef.macro_area(path, macro)
    except lef.LefError as error:
        raise AddersError(str(error)) from None


def schematic_netlist(name: str, out: Path) -> Path:
    """A cell's CDL with its MOS devices as instances of the kit's model subcircuits."""
    path = cells.schematic_path(name)
    if not path.is_file():
        raise AddersError(f"schematic {path} is missing")
    try:
        out.write_text(schematic.convert(path.read_text(), name))
    except schematic.SchematicError as error:
        raise AddersError(str(error)) from None
    return out


def our_adder(name: str, folder: Path, from_schematic: bool = False) -> Adder:
    netlist = sweep.EXTRACTED / f"{name}.spice"
    if not from_schematic and not netlist.is_file():
        raise AddersError(f"extracted netlist {shown(netlist)} of {name} is missing (make extract)")
    try:
        schematic = cells.read_schematic(cells.schematic_path(name), name)
        functions = tuple(cells.functions(name))
    except cells.CellError as error:
        raise AddersError(str(error)) from None
    lef = LEF / f"{name}.lef"
    if from_schematic:
        area = lef_area(lef, name) if lef.is_file() else None
        return Adder(name, schematic_netlist(name, folder / f"{name}_schematic.spice"), schematic, functions,
                     "schematic", area, f"{name}_schematic")
    return Adder(name, netlist, schematic, functions, "extracted", lef_area(lef, name), name)


def kit_adder(folder: Path) -> tuple[Adder, Structure]:
    path, structure = write_kit_adder(folder)
    schematic = Schematic(KIT_ADDER, PORTS, dict(DIRECTIONS))
    inputs = tuple(schematic.inputs)
    functions = tuple(logic.parse(output, FUNCTIONS[output], inputs) for output in schematic.outputs)
    area = sum(kit_areas(structure).values())
    return Adder(KIT_ADDER, path, schematic, functions, "kit cells, extracted", area, KIT_ADDER), structure


# Sweep

def transistors(path: Path, name: str) -> int:
    return len(read_netlist(path.read_text(errors="replace"), name).devices)


def row(adder: Adder, result: sweep.Result) -> Row:
    if not result.energies:
        raise AddersError(f"{adder.name}: the sweep counted no transition")
    counted = [period for period in result.periods if period.counted]
    mean = {part: sum(energy[part] for energy in result.energies) / len(result.energies) * 1e15 for part in PARTS}
    worst_index = max(range(len(result.energies)), key=lambda index: result.energies[index]["total"])
    worst = {part: result.energies[worst_index][part] * 1e15 for part in PARTS}
    period = counted[worst_index]
    delays = {}
    for found in result.delays:
        for pin, value in found.items():
            delays[pin] = max(delays.get(pin, value * 1e12), value * 1e12)
    outputs = tuple(adder.schematic.outputs)
    missing = [pin for pin in outputs if pin not in delays]
    if missing:
        raise AddersError(f"{adder.name}: {', '.join(missing)} never crossed 50%, so it has no delay")
    counts = {kind: len(getattr(result.counts, kind)) for kind in ("flagged", "confirmed", "missed")}
    return Row(adder.name, adder.source, transistors(adder.netlist, adder.name), adder.area_um2, mean, worst,
               f"{sweep.describe(period.previous)} to {sweep.describe(period.vector)}",
               {pin: delays[pin] for pin in outputs}, counts, shown(result.conditions.folder))


def sweep_result(adder: Adder, corner: corners.Corner, folder: Path, **options) -> sweep.Result:
    """The sweep of one adder at one corner in its own run folder, with the options that sweep.simulate takes."""
    run_folder = folder / f"{adder.run}_{corner.name}"
    run_folder.mkdir(parents=True, exist_ok=True)
    conditions = sweep.Conditions(corner.name, corner.vdd, corner.temp, sweep.own_header(corner, run_folder),
                                  adder.netlist, run_folder)
    try:
        result = sweep.simulate(adder.name, conditions, adder.schematic, list(adder.functions), **options)
        sweep.write_report(result)
    except (sweep.SweepError, erc.ErcError, NetlistError, ngspice.NgspiceError, measure.MeasureError, kit.KitError,
            spec.SpecError) as error:
        raise AddersError(f"{adder.name} at {corner.name}: {error}") from None
    return result


def sweep_adder(adder: Adder, corner: corners.Corner, folder: Path) -> Row:
    return row(adder, sweep_result(adder, corner, folder))


# Report

def ratio(ours: float | None, theirs: float | None) -> str | None:
    if ours is None or theirs is None:
        return None
    if theirs <= 0:
        raise AddersError(f"a figure of {theirs:g} cannot be the base of a ratio")
    return significant(ours / theirs)


def figure(value: float | None) -> str:
    return "none" if value is None else significant(value)


def least(rows: list[Row], key) -> Row:
    return min(rows, key=key)


def size_table(rows: list[Row]) -> list[str]:
    outputs = list(dict.fromkeys(pin for entry in rows for pin in entry.delays))
    header = ["adder", "netlist", "transistors", "area (um^2)", *(f"worst delay to {pin} (ps)" for pin in outputs),
              "flagged", "confirmed", "missed", "run"]
    body = [[entry.name, entry.source, str(entry.transistors), figure(entry.area_um2),
             *(figure(entry.delays.get(pin)) for pin in outputs),
             *(str(entry.counts[kind]) for kind in ("flagged", "confirmed", "missed")), entry.run]
            for entry in rows]
    return table(header, body)


def energy_table(rows: list[Row]) -> list[str]:
    header = [*("adder", *(f"mean {part} (fJ)" for part in PARTS)), "worst transition",
              *(f"worst {part} (fJ)" for part in PARTS), "run"]
    body = [[entry.name, *(figure(entry.mean[part]) for part in PARTS), entry.worst_transition,
             *(figure(entry.worst[part]) for part in PARTS), entry.run] for entry in rows]
    return table(header, body)


def comparison(rows: list[Row], reference: str = KIT_ADDER) -> list[str]:
    base = next((entry for entry in rows if entry.name == reference), None)
    if base is None:
        raise AddersError(f"no row for the reference adder {reference}")
    sentences = []
    for entry in rows:
        if entry is base:
            continue
        parts = [f"{ratio(entry.transistors, base.transistors)} times the transistors of {base.name}"]
        area = ratio(entry.area_um2, base.area_um2)
        if area is not None:
            parts.append(f"{area} times its area")
        parts += [f"{ratio(entry.delay, base.delay)} times its worst delay",
                  f"{ratio(entry.mean['total'], base.mean['total'])} times its mean energy per add with drivers "
                  f"and loads",
                  f"{ratio(entry.mean['cell'], base.mean['cell'])} times the part drawn by the adder alone"]
        sentences.append(f"{entry.name} has {listing(parts)}.")
    fastest = least(rows, lambda entry: entry.delay)
    frugal = least(rows, lambda entry: entry.mean["total"])
    sentences.append(f"The shortest worst delay is {fastest.name}'s, {significant(fastest.delay)} ps, and the "
                     f"least mean energy per add is {frugal.name}'s, {significant(frugal.mean['total'])} fJ.")
    return [" ".join(sentences), ""]


def notes(rows: list[Row]) -> list[str]:
    lines = []
    for entry in rows:
        if entry.source == "schematic":
            lines += [f"{entry.name}'s figures come from its schematic, cells/{entry.name}/{entry.name}.cdl, "
                      f"with no parasitics, since its layout is not extracted yet. They do not compare one to one "
                      f"with an extracted adder's."
                      + ("" if entry.area_um2 is not None else " It has no LEF yet, so it has no area."), ""]
        misses = entry.counts["confirmed"] + entry.counts["missed"]
        if misses:
            lines += [f"{entry.name} has {count(misses, 'gate node')} out of band in some transition. The "
                      f"readings are in {entry.run}/sweep.json.", ""]
    returning = [f"{entry.name}'s ({entry.worst_transition})" for entry in rows if entry.worst["loads"] < 0]
    if returning:
        lines += [f"The loads return energy to their supply in the worst transition of {listing(returning)}. "
                  f"There an output's edge couples charge through its load's gate to drain capacitance into the "
                  f"load's supply.", ""]
    return lines


def design_text(structure: Structure, corner: corners.Corner) -> list[str]:
    counted = {}
    for instance in structure.instances:
        counted[instance.cell] = counted.get(instance.cell, 0) + 1
    placed = listing([f"{spelled(number)} {cell}" for cell, number in counted.items()])
    stimulus = spec.current()["stimulus"]
    low, high = stimulus["slew_pct"]
    transitions = 2 ** 3 * (2 ** 3 - 1)
    return [
        "## Design",
        "",
        f"We set our full adder{'s' if len(OURS) > 1 else ''} {listing(list(OURS))} beside {KIT_ADDER}, a full "
        f"adder of the kit's standard cells, and sweep each with the same bench at {corner.name} "
        f"(mos_{corner.process} at {corner.vdd:g} V and {corner.temp:g} C).",
        "",
        f"{KIT_ADDER} is {shown(SOURCE)} mapped by Yosys and ABC onto the kit's typical Liberty, "
        f"{corners.kit_liberty(corners.typical()).name}, with {shown(SCRIPT)}. "
        "The kit has no full-adder cell, and ABC builds the adder from "
        f"{placed}. We join the kit cells' netlists, each extracted by `signoff extract` with Magic as our "
        f"cells are, into one flat subcircuit. The kit cells' layouts are not placed or wired together, so "
        f"{KIT_ADDER} carries no wiring between its cells, which favours it in delay and energy.",
        "",
        f"The sweep bench, onpitch/bench/sweep.py, takes each adder through every ordered pair of its eight "
        f"input vectors, {transitions} transitions of {stimulus['period_ns']:g} ns each. A kit {stimulus['driver']} "
        f"drives each input from a ramp of {stimulus['edge_ps']:g} ps between {low}% and {high}%, and each output "
        f"drives a kit {stimulus['load']} and {stimulus['load_wire_ff']:g} fF. The adder, its drivers and its "
        f"loads each have their own supply, so the energy of a transition splits between them. The energy per "
        f"add is the mean over the {transitions} transitions, leakage included, and the worst transition is the "
        f"one of the largest total. A delay runs from the earliest moving input to the output's last "
        f"{stimulus['delay_pct']}% crossing, at the adder's pins, and each adder's worst is over every transition.",
        "",
        "The ERC flags the gate nodes that are weak, fight or float at switch level in some vector. A flagged "
        "node is confirmed when the sweep reads it out of band or it floats, and a node out of band that the ERC "
        "did not flag is missed. The transistors are the MOS devices of the netlist that is swept. The area of "
        "our adders is the SIZE of their LEF, and that of the kit adder the sum of its cells' areas in the kit's "
        "typical Liberty.",
        "",
    ]


def report(rows: list[Row], structure: Structure, corner: corners.Corner, command: str = TARGET) -> str:
    lines = [
        f"Generated by `{command}` from onpitch/studies/adders.py. Do not edit.",
        "",
        "# Full adders",
        "",
        *design_text(structure, corner),
        "## Adders",
        "",
        "Each row's figures come from the sweep in its run folder, which holds the deck and sweep.json.",
        "",
        *size_table(rows),
        *energy_table(rows),
        *comparison(rows),
        *notes(rows),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


def build(folder: Path = WORK, from_schematic: bool = False) -> str:
    try:
        corner = corners.read()[CORNER]
    except KeyError:
        raise AddersError(f"corner {CORNER} is not in {corners.LIMITS.name}") from None
    folder.mkdir(parents=True, exist_ok=True)
    adders = [our_adder(name, folder, from_schematic) for name in OURS]
    kit_fa, structure = kit_adder(folder)
    rows = [sweep_adder(adder, corner, folder) for adder in [*adders, kit_fa]]
    return report(rows, structure, corner, SCHEMATIC_COMMAND if from_schematic else TARGET)


def committed(path: Path) -> bool:
    resolved = path.resolve()
    return resolved in (RESULT.resolve(), OUT.resolve()) or resolved.is_relative_to(RESULT.parent.resolve())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m onpitch.studies.adders",
                                     description="sweep our full adders beside one of the kit's cells")
    parser.add_argument("--out", help=f"report to write (default: {shown(OUT)}, or {shown(SCHEMATIC_OUT)} "
                                      f"with --schematic)")
    parser.add_argument("--schematic", action="store_true",
                        help="sweep our adders' schematics, before their layouts are extracted")
    parser.add_argument("--kit-cells", action="store_true", help="map the kit adder, print its cells and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kit_cells:
            print(*read_structure(map_kit_adder()).cells)
            return 0
        path = Path(arguments.out) if arguments.out else SCHEMATIC_OUT if arguments.schematic else OUT
        # A schematic report must never reach the committed one, nor the file that update-views copies there
        if arguments.schematic and committed(path):
            raise AddersError(f"--schematic does not write {shown(path)}, the report that results/ takes")
        text = build(WORK, arguments.schematic)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except (AddersError, corners.CornerError, kit.KitError, spec.SpecError, cells.CellError, OSError) as error:
        print(f"adders: {error}", file=sys.stderr)
        return 2
    print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
