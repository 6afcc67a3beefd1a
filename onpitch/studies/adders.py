"""Our full-adder slices beside a full adder of the kit's standard cells, swept by the same bench."""

import argparse
import functools
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from onpitch import cells, corners, kit, libparse, logic, spec
from onpitch.bench import schematic, sweep
from onpitch.decks import erc
from onpitch.progress import Progress
from onpitch.report import shown, table
from onpitch.spice import measure, ngspice
from onpitch.spice.netlist import SUPPLIES, NetlistError, Schematic, read_netlist, read_schematic, subcircuit
from onpitch.studies import fight
from onpitch.studies.compare import count, listing, significant, spelled
from onpitch.views import lef

KIT_ADDER = "kit_fa"
PORTS = ("A", "B", "CI", "S", "CO", "VDD", "VSS")
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "CI": "INPUT", "S": "OUTPUT", "CO": "OUTPUT",
              "VDD": "INOUT", "VSS": "INOUT"}
FUNCTIONS = {"S": "A^B^CI", "CO": "A&B|A&CI|B&CI"}
CORNERS = ("tt", "ss")
# The corner of the kit comparison and of the fight's hand calculation
COMPARED = "tt"
PARTS = ("cell", "drivers", "loads", "total")

# The forms that results/adder3t_study.md picks for slices not drawn yet, swept until each slice is in the library
FORMS = Path(__file__).with_name("adder3t_forms")
STAND_INS = {"onp_fa8": FORMS / "fa8_s_restored.cdl", "onp_fa8n": FORMS / "fa8n_s_restored.cdl"}

# The 3T XOR's fight at A = 1 and B = 0, in onp_fa8's first XOR once the slice is drawn, in the row cell until then
FIGHT_SLICE = ("onp_fa8", (1, 0, 0))
FIGHT_CELL = ("onp_xor2pt3_1", (1, 0))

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
    # The slice that a schematic form stands in for, and the form's schematic
    stands_for: str = ""
    origin: Path | None = None


@dataclass(frozen=True)
class Row:
    """An adder's figures at one corner, in fJ and ps, with the load beside the kit inverter on each output in fF
    and the mean energy per add that the held current gives."""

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
    corner: str = COMPARED
    loads_ff: dict[str, float] = field(default_factory=dict)
    held: float = 0.0
    stands_for: str = ""
    origin: str = ""

    @property
    def delay(self) -> float:
        return max(self.delays.values())

    @property
    def held_share(self) -> float:
        if self.mean["total"] <= 0:
            raise AddersError(f"{self.name} at {self.corner}: a mean energy of {self.mean['total']:g} fJ has no "
                              f"share")
        return self.held / self.mean["total"]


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


def is_full_adder(name: str) -> bool:
    """Whether a cell's generator declares a full adder's S and CO, compared on every input vector."""
    declared = getattr(cells.load_generator(name), "FUNCTIONS", None)
    if not isinstance(declared, dict) or set(declared) != set(FUNCTIONS):
        return False
    found = cells.functions(name)
    inputs = found[0].inputs
    if sorted(inputs) != sorted(pin for pin, direction in DIRECTIONS.items() if direction == "INPUT"):
        return False
    reference = {output: logic.parse(output, text, inputs) for output, text in FUNCTIONS.items()}
    return all(function.value(values) == reference[function.output].value(values)
               for function in found for values in logic.vectors(inputs))


def adder_slices(config: Path = cells.CONFIG) -> list[str]:
    """The [[cell]] entries with row = false whose generators declare a full adder's S and CO, in their order."""
    if not config.is_file():
        raise AddersError(f"{shown(config)} is missing")
    try:
        entries = tomllib.loads(config.read_text()).get("cell", [])
    except tomllib.TOMLDecodeError as error:
        raise AddersError(f"{config.name}: not readable as TOML: {error}") from None
    found = []
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise AddersError(f"{config.name}: a [[cell]] entry without a name")
        row_cell = entry.get("row", True)
        if not isinstance(row_cell, bool):
            raise AddersError(f"{config.name}: row of {entry['name']} is neither true nor false")
        if row_cell:
            continue
        try:
            if is_full_adder(entry["name"]):
                found.append(entry["name"])
        except (cells.CellError, logic.LogicError) as error:
            raise AddersError(str(error)) from None
    return found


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
                     "schematic", area, f"{name}_schematic", origin=cells.schematic_path(name))
    return Adder(name, netlist, schematic, functions, "extracted", lef_area(lef, name), name)


def stand_in(slice_name: str, path: Path, folder: Path) -> Adder:
    """A schematic form in place of a slice that is not drawn yet, with its MOS devices as kit instances."""
    where = shown(path)
    if not path.is_file():
        raise AddersError(f"schematic {where}, which stands in for {slice_name}, is missing")
    name = path.stem
    text = path.read_text(errors="replace")
    try:
        found = read_schematic(text, name, where)
        converted = schematic.convert(text, name)
    except NetlistError as error:
        raise AddersError(str(error)) from None
    except schematic.SchematicError as error:
        raise AddersError(f"{where}: {error}") from None
    if found.ports != PORTS or found.directions != DIRECTIONS:
        raise AddersError(f"{where}: {name} has the ports {' '.join(found.ports)}, not a full adder's "
                          f"{' '.join(PORTS)} with A, B and CI in and S and CO out")
    netlist = folder / f"{name}.spice"
    netlist.write_text(converted)
    inputs = tuple(found.inputs)
    functions = tuple(logic.parse(output, FUNCTIONS[output], inputs) for output in found.outputs)
    return Adder(name, netlist, found, functions, "schematic", None, name, slice_name, path)


def kit_adder(folder: Path) -> tuple[Adder, Structure]:
    path, structure = write_kit_adder(folder)
    schematic = Schematic(KIT_ADDER, PORTS, dict(DIRECTIONS))
    inputs = tuple(schematic.inputs)
    functions = tuple(logic.parse(output, FUNCTIONS[output], inputs) for output in schematic.outputs)
    area = sum(kit_areas(structure).values())
    return Adder(KIT_ADDER, path, schematic, functions, "kit cells, extracted", area, KIT_ADDER), structure


# Sweep

def transistors(path: Path, name: str) -> int:
    """MOS devices of a netlist, with the fingers of one device, in parallel on the same gate, counted once."""
    devices = read_netlist(path.read_text(errors="replace"), name).devices
    return len({(device.kind, device.gate, frozenset((device.drain, device.source))) for device in devices})


def row(adder: Adder, result: sweep.Result) -> Row:
    if not result.energies:
        raise AddersError(f"{adder.name}: the sweep counted no transition")
    if len(result.held) != len(result.energies):
        raise AddersError(f"{adder.name}: the sweep gives no held current for each transition")
    counted = [period for period in result.periods if period.counted]
    mean = {part: sum(energy[part] for energy in result.energies) / len(result.energies) * 1e15 for part in PARTS}
    worst_index = max(range(len(result.energies)), key=lambda index: result.energies[index]["total"])
    worst = {part: result.energies[worst_index][part] * 1e15 for part in PARTS}
    period = counted[worst_index]
    vdd = result.conditions.vdd
    held = sum(sum(current.values()) * vdd * (span.end - span.start)
               for current, span in zip(result.held, counted)) / len(counted) * 1e15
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
               {pin: delays[pin] for pin in outputs}, counts, shown(result.conditions.folder),
               result.conditions.corner, dict(result.wires_ff), held, adder.stands_for,
               shown(adder.origin) if adder.origin else "")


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


def sweep_all(jobs: dict[tuple[str, str], tuple[Adder, corners.Corner]], folder: Path,
              workers: int) -> dict[tuple[str, str], sweep.Result]:
    """Every adder's sweep at every corner with the stimulus load on every output, as many at once as there are
    cores to run on."""
    calls = {key: functools.partial(sweep_result, adder, corner, folder, pass_load=False)
             for key, (adder, corner) in jobs.items()}
    with Progress("adders", len(calls), "sweeps") as progress:
        return ngspice.run_all(calls, workers, lambda key: progress.advance(note=f"{key[0]} at {key[1]}"))


def hand_calculation(adder: Adder, vector: tuple[int, ...], result: sweep.Result, corner: corners.Corner,
                     folder: Path) -> fight.Calculation:
    text = adder.netlist.read_text(errors="replace")
    try:
        found = fight.find(read_netlist(text, adder.name), adder.schematic, vector, fight.bodies(text, adder.name))
        return fight.calculate(found, result, corner, folder / f"fight_{adder.name}_{corner.name}")
    except (fight.FightError, NetlistError) as error:
        raise AddersError(str(error)) from None


# Report

def ratio(ours: float | None, theirs: float | None) -> str | None:
    if ours is None or theirs is None:
        return None
    if theirs <= 0:
        raise AddersError(f"a figure of {theirs:g} cannot be the base of a ratio")
    return significant(ours / theirs)


def figure(value: float | None) -> str:
    return "none" if value is None else significant(value)


def share(value: float) -> str:
    return significant(value * 100)


def least(rows: list[Row], key) -> Row:
    return min(rows, key=key)


def greatest(rows: list[Row], key) -> Row:
    return max(rows, key=key)


def netlist_text(entry: Row) -> str:
    return f"{entry.source}, for {entry.stands_for}" if entry.stands_for else entry.source


def loads_text(entry: Row) -> str:
    return ", ".join(f"{pin} {value:g}" for pin, value in entry.loads_ff.items())


def adders_of(rows: list[Row]) -> list[Row]:
    """Each adder's first row, in the order of the rows."""
    first = {}
    for entry in rows:
        first.setdefault(entry.name, entry)
    return list(first.values())


def size_table(rows: list[Row]) -> list[str]:
    header = ["adder", "netlist", "transistors", "area (um^2)"]
    body = [[entry.name, netlist_text(entry), str(entry.transistors), figure(entry.area_um2)]
            for entry in adders_of(rows)]
    return table(header, body)


def delay_table(rows: list[Row]) -> list[str]:
    outputs = list(dict.fromkeys(pin for entry in rows for pin in entry.delays))
    header = ["adder", "corner", "output loads (fF)", *(f"worst delay to {pin} (ps)" for pin in outputs),
              "flagged", "confirmed", "missed", "run"]
    body = [[entry.name, entry.corner, loads_text(entry), *(figure(entry.delays.get(pin)) for pin in outputs),
             *(str(entry.counts[kind]) for kind in ("flagged", "confirmed", "missed")), entry.run]
            for entry in rows]
    return table(header, body)


def energy_table(rows: list[Row]) -> list[str]:
    header = ["adder", "corner", "output loads (fF)", *(f"mean {part} (fJ)" for part in PARTS), "held share (%)",
              "worst transition", *(f"worst {part} (fJ)" for part in PARTS), "run"]
    body = [[entry.name, entry.corner, loads_text(entry), *(figure(entry.mean[part]) for part in PARTS),
             share(entry.held_share), entry.worst_transition, *(figure(entry.worst[part]) for part in PARTS),
             entry.run] for entry in rows]
    return table(header, body)


def comparison(rows: list[Row], reference: str = KIT_ADDER, corner: str = COMPARED) -> list[str]:
    compared = [entry for entry in rows if entry.corner == corner]
    base = next((entry for entry in compared if entry.name == reference), None)
    if base is None:
        raise AddersError(f"no row for the reference adder {reference} at {corner}")
    sentences = []
    for entry in compared:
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
    if sentences:
        sentences[0] = f"At {corner}, {sentences[0]}"
    fastest = least(compared, lambda entry: entry.delay)
    frugal = least(compared, lambda entry: entry.mean["total"])
    holding = greatest(compared, lambda entry: entry.held_share)
    steady = least(compared, lambda entry: entry.held_share)
    sentences.append(f"The shortest worst delay is {fastest.name}'s, {significant(fastest.delay)} ps, and the "
                     f"least mean energy per add is {frugal.name}'s, {significant(frugal.mean['total'])} fJ.")
    sentences.append(f"The largest held share is {holding.name}'s, {share(holding.held_share)}%, and the smallest "
                     f"{steady.name}'s, {share(steady.held_share)}%.")
    return [" ".join(sentences), ""]


def out_of_band(entry: Row) -> int:
    return entry.counts["confirmed"] + entry.counts["missed"]


def notes(rows: list[Row]) -> list[str]:
    lines = []
    for entry in adders_of(rows):
        if entry.source == "schematic":
            reason = "" if entry.stands_for else ", since its layout is not extracted yet"
            lines += [f"{entry.name}'s figures come from its schematic, {entry.origin}, with no parasitics{reason}. "
                      f"They do not compare one to one with an extracted adder's."
                      + ("" if entry.area_um2 is not None else " It has no LEF yet, so it has no area."), ""]
        faulty = [other for other in rows if other.name == entry.name and out_of_band(other)]
        if faulty:
            lines += [f"{entry.name} has gate nodes out of band in some transition, "
                      f"{listing([f'{out_of_band(other)} at {other.corner}' for other in faulty])}. The readings are "
                      f"in {listing([f'{other.run}/sweep.json' for other in faulty])}.", ""]
    returning = [f"{entry.name}'s at {entry.corner} ({entry.worst_transition})" for entry in rows
                 if entry.worst["loads"] < 0]
    if returning:
        lines += [f"The loads return energy to their supply in the worst transition of {listing(returning)}. "
                  f"There an output's edge couples charge through its load's gate to drain capacitance into the "
                  f"load's supply.", ""]
    return lines


def corner_text(corner: corners.Corner) -> str:
    return f"{corner.name} (mos_{corner.process} at {corner.vdd:g} V and {corner.temp:g} C)"


def design_text(rows: list[Row], structure: Structure, swept: list[corners.Corner]) -> list[str]:
    counted = {}
    for instance in structure.instances:
        counted[instance.cell] = counted.get(instance.cell, 0) + 1
    placed = listing([f"{spelled(number)} {cell}" for cell, number in counted.items()])
    stimulus = spec.current()["stimulus"]
    low, high = stimulus["slew_pct"]
    transitions = 2 ** 3 * (2 ** 3 - 1)
    named = adders_of(rows)
    slices = [entry.name for entry in named if entry.name != KIT_ADDER and not entry.stands_for]
    stand_ins = [entry for entry in named if entry.stands_for]
    lines = [
        "## Design",
        "",
        f"We set the adder slice{'s' if len(slices) > 1 else ''} of our library, {listing(slices)}, beside "
        f"{KIT_ADDER}, a full adder of the kit's standard cells, and sweep each with the same bench at "
        f"{listing([corner_text(corner) for corner in swept])}. An adder slice is a [[cell]] entry of "
        f"{shown(cells.CONFIG)} with row = false whose generator declares a full adder's S and CO in FUNCTIONS, "
        "and we sweep its extracted netlist, build/extracted/NAME.spice, as `signoff extract` writes it.",
        "",
    ]
    if stand_ins:
        several = len(stand_ins) > 1
        lines += [
            f"{listing([entry.stands_for for entry in stand_ins])} {'are' if several else 'is'} not drawn yet, so "
            f"we sweep {listing([entry.name for entry in stand_ins])} in {'their' if several else 'its'} place, "
            f"the form{'s' if several else ''} that results/adder3t_study.md picks for {'them' if several else 'it'}, "
            "from "
            f"{'their schematics' if several else 'its schematic'} with each MOS device as an instance of the "
            "kit's model (onpitch/bench/schematic.py). A slice's own row takes the place of its stand-in once the "
            f"slice is in {shown(cells.CONFIG)}.",
            "",
        ]
    lines += [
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
        f"drives a kit {stimulus['load']} and {stimulus['load_wire_ff']:g} fF, the stimulus load. An output that "
        "a pass device drives takes the same load, so that the adders are ranked on equal loads, and the tables "
        "give the wire capacitance beside the kit inverter on each output. The sign-off's levels sweep loads "
        f"such an output with {spec.current()['liberty']['pass_max_capacitance_ff']:g} fF, the largest load that "
        "our Liberty allows it, and no figure of this report comes from that sweep.",
        "",
        "The adder, its drivers and its loads each have their own supply, so the energy of a transition splits "
        f"between them. The energy per add is the mean over the {transitions} transitions, leakage included, and "
        "the worst transition is the one of the largest total. A delay runs from the earliest moving input to "
        f"the output's last {stimulus['delay_pct']}% crossing, at the adder's pins, and each adder's worst is "
        "over every transition.",
        "",
        "A 3T gate holds a static fight current in some vectors, and a gate whose input sits at a degraded level "
        "conducts from VDD to VSS, each for as long as the vector holds. The held current is the current that the "
        "three supplies still deliver at the end of a period, once the circuit has settled. The held share is "
        "the held current times VDD times the period, summed over the transitions and divided by their energy. "
        "A full-swing adder holds only leakage and the tail of its last edges, whose nodes still creep towards "
        "their rails through subthreshold current, so its held share is a fraction of a percent. The held energy "
        "grows with the period and the switching energy does not, so a 3T adder's energy per add and its held "
        "share grow with the period.",
        "",
        "The ERC flags the gate nodes that are weak, fight or float at switch level in some vector. A flagged "
        "node is confirmed when the sweep reads it out of band or it floats, and a node out of band that the ERC "
        "did not flag is missed. The transistors are the MOS devices of the netlist that is swept, with the fingers "
        "of one device counted once. The area of "
        "our adders is the SIZE of their LEF, and that of the kit adder the sum of its cells' areas in the kit's "
        "typical Liberty.",
        "",
    ]
    return lines


def vector_text(inputs, vector) -> str:
    return listing([f"{pin} = {bit}" for pin, bit in zip(inputs, vector)])


def fight_text(calculation: fight.Calculation) -> list[str]:
    found = calculation.fight
    here = vector_text(found.inputs, found.vector)
    slice_name, slice_vector = FIGHT_SLICE
    inputs = tuple(pin for pin, direction in DIRECTIONS.items() if direction == "INPUT")
    lines = [
        "## Fight current",
        "",
        "A 3T XOR fights at A = 1 and B = 0. Its pass PMOS passes A's 1 onto its output against the NMOS of its "
        "inverter, whose gate A holds on, and a current runs from A's driver through both devices to VSS for as "
        "long as the vector holds. The held share of a 3T adder rests on such currents, so we compute one from "
        "its two devices by hand and set it beside the sweep's held current.",
        "",
    ]
    if found.cell == slice_name:
        lines += [f"We take the fight in {slice_name}'s first XOR at {vector_text(inputs, slice_vector)}, from its "
                  f"sweep at {calculation.corner.name}.", ""]
    else:
        lines += [f"{slice_name} is not drawn yet, so we take the fight in {found.cell}, the row cell whose fight it "
                  f"is, swept at {calculation.corner.name} on the same bench and loads as the adders. Once "
                  f"{slice_name} is in the library, the study takes the same fight in its first XOR, at "
                  f"{vector_text(inputs, slice_vector)}, from the slice's own sweep.", ""]
    up = found.up[0]
    through = (f"through the driver of {up.end}" if found.supply == "drivers" else f"from VDD through {up.name}")
    lines += [
        f"The ERC settles {found.cell} at switch level at {here} and finds one fought node, {found.node}. These "
        "devices conduct onto it.",
        "",
        *fight.devices_table(found),
        f"We sweep each device alone with ngspice, its gate and far end at the voltages that the sweep reads on "
        f"those pins at the end of the {count(len(calculation.held), 'period')} into the vector, its body on its "
        f"rail, and its end on {found.node} from 0 V to {calculation.corner.vdd:g} V in "
        f"{fight.STEP * 1e3:g} mV steps. The fight settles where the current that the pull-up side sends into "
        f"{found.node} equals the current that the pull-down side takes out of it, which we interpolate linearly "
        f"between steps. We set that current beside the held current of {fight.SUPPLY_NAMES[found.supply]}, "
        f"which delivers the fight current {through}, at the end of the same periods. The two must lie within "
        f"{fight.TOLERANCE * 100:g}% of each other, and a factor of 2 either way lies far outside that.",
        "",
        *fight.figures_table(calculation),
    ]
    verdict = "so they agree" if calculation.agrees else "so they do not agree"
    lines += [f"The hand calculation gives {calculation.current * 1e6:.2f} uA and the sweep "
              f"{calculation.held_mean * 1e6:.2f} uA, {calculation.difference * 100:+.2f}% apart, {verdict} within "
              f"{fight.TOLERANCE * 100:g}%.", ""]
    return lines


def report(rows: list[Row], structure: Structure, swept: list[corners.Corner],
           calculation: fight.Calculation | None = None, command: str = TARGET) -> str:
    lines = [
        f"Generated by `{command}` from onpitch/studies/adders.py. Do not edit.",
        "",
        "# Full adders",
        "",
        *design_text(rows, structure, swept),
        "## Adders",
        "",
        "Each row's figures come from the sweep in its run folder, which holds the deck and sweep.json. The output "
        "loads are the wire capacitance beside the kit inverter on each output.",
        "",
        *size_table(rows),
        *delay_table(rows),
        *energy_table(rows),
        *comparison(rows),
        *notes(rows),
        *(fight_text(calculation) if calculation else []),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


def build(folder: Path = WORK, from_schematic: bool = False, workers: int | None = None) -> str:
    known = corners.read()
    missing = [name for name in CORNERS if name not in known]
    if missing:
        raise AddersError(f"corner {', '.join(missing)} is not in {corners.LIMITS.name}")
    folder.mkdir(parents=True, exist_ok=True)
    slices = adder_slices()
    if not slices:
        raise AddersError(f"{shown(cells.CONFIG)} lists no adder slice")
    ours = [our_adder(name, folder, from_schematic) for name in slices]
    stand_ins = [stand_in(name, path, folder) for name, path in STAND_INS.items() if name not in slices]
    kit_fa, structure = kit_adder(folder)
    swept = [*ours, *stand_ins, kit_fa]

    # The fight's subject, swept beside the adders where it is not one of them
    name, vector = FIGHT_SLICE if FIGHT_SLICE[0] in slices else FIGHT_CELL
    subject = next((adder for adder in ours if adder.name == name), None) or our_adder(name, folder, from_schematic)
    jobs = {(adder.name, corner): (adder, known[corner]) for adder in swept for corner in CORNERS}
    jobs.setdefault((subject.name, COMPARED), (subject, known[COMPARED]))

    results = sweep_all(jobs, folder, workers or len(os.sched_getaffinity(0)))
    rows = [row(adder, results[(adder.name, corner)]) for adder in swept for corner in CORNERS]
    calculation = hand_calculation(subject, vector, results[(subject.name, COMPARED)], known[COMPARED], folder)
    return report(rows, structure, [known[corner] for corner in CORNERS], calculation,
                  SCHEMATIC_COMMAND if from_schematic else TARGET)


def committed(path: Path) -> bool:
    resolved = path.resolve()
    return resolved in (RESULT.resolve(), OUT.resolve()) or resolved.is_relative_to(RESULT.parent.resolve())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m onpitch.studies.adders",
                                     description="sweep our full-adder slices beside one of the kit's cells")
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
