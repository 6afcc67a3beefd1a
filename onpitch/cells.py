"""The library's cells: their generators, schematics and built files."""

import importlib.util
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from onpitch import logic, spec
from onpitch.spec import ROOT
from onpitch.spice import netlist
from onpitch.spice.netlist import Schematic

CONFIG = ROOT / "signoff" / "slices.toml"
CELLS = ROOT / "cells"
BUILD = ROOT / "build"


class CellError(Exception):
    pass


def cell_names(config: Path = CONFIG) -> list[str]:
    if not config.is_file():
        raise CellError(f"{config} is missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{config.name}: not readable as TOML: {error}") from None
    names = list(data.get("library", {}).get("cells", []))
    names += [cell["name"] for cell in data.get("cell", []) if cell["name"] not in names]
    if not names:
        raise CellError(f"{config.name} lists no cells")
    return names


RELATIVE = re.compile(r"^\s*vdd\s*-\s*(\d+(?:\.\d*)?|\.\d+)\s*$")


@dataclass(frozen=True)
class Level:
    """A stated level in volts, or below the corner's vdd by that much where it is relative."""

    volts: float
    relative: bool = False

    def at(self, vdd: float) -> float:
        return vdd - self.volts if self.relative else self.volts

    def __str__(self) -> str:
        return f"vdd - {self.volts:g}" if self.relative else f"{self.volts:g}"

    def outward(self, readings: list[tuple[float, float]], zero: bool, step: float = 0.01) -> "Level":
        """The level of this form that holds every (vdd, volts) reading, rounded outward to step.

        A highest 0 rounds up and a lowest 1 down, so a relative one's drop below vdd rounds the other way."""
        if not readings:
            raise CellError("no reading to state a level from")
        # A guard of a millionth of a step keeps a value already on the grid where it is
        if self.relative:
            drops = [vdd - volts for vdd, volts in readings]
            drop = math.floor(min(drops) / step + 1e-6) if zero else math.ceil(max(drops) / step - 1e-6)
            return Level(round(drop * step, 6), True)
        values = [volts for _, volts in readings]
        level = math.ceil(max(values) / step - 1e-6) if zero else math.floor(min(values) / step + 1e-6)
        return Level(round(level * step, 6))


def read_level(value) -> Level | None:
    if isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0:
        return Level(float(value))
    if isinstance(value, str):
        match = RELATIVE.match(value)
        if match:
            return Level(float(match.group(1)), True)
    return None


def logic_cell_names(config: Path = CONFIG) -> list[str]:
    """Cells with logic to characterise, leaving out those whose stated bench stands in for logic and arcs."""
    benched = {cell["name"] for cell in tomllib.loads(config.read_text()).get("cell", []) if "bench" in cell}
    return [name for name in cell_names(config) if name not in benched]


def stated_levels(name: str, config: Path = CONFIG) -> dict[str, tuple[Level, Level]]:
    """Each reduced-swing output's highest 0 and lowest 1, from its [[cell]] levels."""
    data = tomllib.loads(config.read_text())
    found = {}
    for entry in data.get("cell", []):
        if entry.get("name") != name:
            continue
        for pin, pair in entry.get("levels", {}).items():
            levels = [read_level(value) for value in pair] if isinstance(pair, list) and len(pair) == 2 else [None]
            if None in levels:
                raise CellError(f"{config.name}: levels of {name} pin {pin} must be [highest 0, lowest 1], "
                                f"each in volts or as \"vdd - volts\"")
            found[pin] = tuple(levels)
    return found


def stated_bound_problems(pin: str, pair: tuple[Level, Level], vdd: float) -> list[str]:
    """Where a stated swing leaves the bound in which a kit inverter still reads it."""
    levels = spec.current()["levels"]
    highest_zero, lowest_one = levels["stated_vol_max"] * vdd, levels["stated_voh_min"] * vdd
    low, high = (level if isinstance(level, Level) else Level(level) for level in pair)
    problems = []
    if not 0 < low.at(vdd) < high.at(vdd):
        problems.append(f"{pin}: highest 0 of {low} and lowest 1 of {high} are not in order at {vdd:g} V")
    if low.at(vdd) > highest_zero + 1e-12:
        problems.append(f"{pin}: highest 0 of {low} V is above {highest_zero:.4g} V at {vdd:g} V")
    if high.at(vdd) < lowest_one - 1e-12:
        problems.append(f"{pin}: lowest 1 of {high} V is below {lowest_one:.4g} V at {vdd:g} V")
    return problems


def legal_statement(name: str, config: Path = CONFIG) -> str | None:
    """The input vectors a cell allows, where its [[cell]] entry states them as an expression of its inputs."""
    for entry in tomllib.loads(config.read_text()).get("cell", []):
        if entry.get("name") == name and "legal" in entry:
            if not isinstance(entry["legal"], str) or not entry["legal"].strip():
                raise CellError(f"{config.name}: legal of {name} is not an expression")
            return entry["legal"]
    return None


def step_ns(name: str, config: Path = CONFIG) -> float | None:
    """The least time a vector is held, where the cell's [[cell]] entry sets it."""
    for entry in tomllib.loads(config.read_text()).get("cell", []):
        if entry.get("name") == name and "step_ns" in entry:
            value = entry["step_ns"]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise CellError(f"{config.name}: step_ns of {name} is not a positive number")
            return float(value)
    return None


def schematic_path(name: str) -> Path:
    return CELLS / name / f"{name}.cdl"


def gds_path(name: str) -> Path:
    return BUILD / "gds" / f"{name}.gds"


def read_schematic(path: Path, name: str | None = None) -> Schematic:
    """Ports of a CDL subcircuit and their directions from its *.PININFO line."""
    if not path.is_file():
        raise CellError(f"schematic {path} is missing")
    try:
        return netlist.read_schematic(path.read_text(), name, path.name)
    except netlist.NetlistError as error:
        raise CellError(str(error)) from None


def load_generator(name: str):
    path = CELLS / name / "layout.py"
    if not path.is_file():
        raise CellError(f"generator {path} is missing")
    module_spec = importlib.util.spec_from_file_location(f"onpitch_cell_{name}", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


def functions(name: str):
    """The logic a cell's generator declares for each output, checked against its schematic."""
    schematic = read_schematic(schematic_path(name), name)
    declared = getattr(load_generator(name), "FUNCTIONS", None)
    if not isinstance(declared, dict):
        raise CellError(f"cells/{name}/layout.py declares no FUNCTIONS")
    if set(declared) != set(schematic.outputs):
        raise CellError(f"{name}: FUNCTIONS covers {sorted(declared)}, the outputs are {schematic.outputs}")
    try:
        return [logic.parse(output, declared[output], tuple(schematic.inputs)) for output in schematic.outputs]
    except logic.LogicError as error:
        raise CellError(f"{name}: {error}") from None


def full_swing_inputs(name: str) -> tuple[str, ...]:
    """The inputs a cell's generator declares to need full swing, checked against its schematic."""
    declared = getattr(load_generator(name), "FULL_SWING_INPUTS", None)
    if not isinstance(declared, tuple) or not all(isinstance(pin, str) for pin in declared):
        raise CellError(f"cells/{name}/layout.py declares no FULL_SWING_INPUTS tuple of pin names")
    inputs = read_schematic(schematic_path(name), name).inputs
    strangers = [pin for pin in declared if pin not in inputs]
    if strangers:
        raise CellError(f"{name}: FULL_SWING_INPUTS names {', '.join(strangers)}, the inputs are {inputs}")
    if len(set(declared)) != len(declared):
        raise CellError(f"{name}: FULL_SWING_INPUTS names a pin twice")
    return declared


def flat_schematic(name: str) -> str:
    """A cell's CDL with each instance of a library cell replaced by that cell's devices.

    An instance's inner nets take its name and a dot before their own, and so do its devices after
    their first letter, which gives a SPICE element its kind."""
    def devices(cell: str, nets: dict[str, str], prefix: str, depth: int) -> list[str]:
        if depth > 8:
            raise CellError(f"{name}: instances nest deeper than eight levels at {cell}")
        path = schematic_path(cell)
        if not path.is_file():
            raise CellError(f"{name}: schematic of {cell} ({path}) is missing")
        try:
            own = netlist.subcircuit(path.read_text(), cell, path.name)
        except netlist.NetlistError as error:
            raise CellError(f"{name}: {error}") from None
        mapped = dict(zip(own.ports, (nets.get(port, port) for port in own.ports)))

        def net(word: str) -> str:
            return mapped.get(word, f"{prefix}{word}")

        found = []
        for words in own.lines:
            positional = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            if words[0][0] in "Xx" and schematic_path(positional[-1]).is_file():
                inner = read_schematic(schematic_path(positional[-1]), positional[-1]).ports
                if len(inner) != len(positional) - 1:
                    raise CellError(f"{name}: {words[0]} joins {len(positional) - 1} nets to the "
                                    f"{len(inner)} ports of {positional[-1]}")
                found += devices(positional[-1], dict(zip(inner, map(net, positional[:-1]))),
                                 f"{prefix}{words[0]}.", depth + 1)
            else:
                element = words[0][0] + prefix + words[0][1:]
                found.append(" ".join([element, *map(net, positional[:-1]), positional[-1], *parameters]))
        return found

    schematic = read_schematic(schematic_path(name), name)
    body = devices(name, {port: port for port in schematic.ports}, "", 0)
    return "\n".join([f".SUBCKT {name} {' '.join(schematic.ports)}", *body, ".ENDS"]) + "\n"
