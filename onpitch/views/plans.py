"""The characteriser's view of a cell: its pins, logic, area and channels, and the grid of its tables."""

from dataclasses import dataclass
from pathlib import Path

from onpitch import cells, corners, kit, libparse, logic
from onpitch.spice.netlist import SUPPLIES, Netlist, NetlistError, read_netlist, subcircuit
from onpitch.views import lef, liberty

EXTRACTED = cells.BUILD / "extracted"
LEF_DIR = cells.BUILD / "lef"

# The kit's middle grid point, index_1[3] and index_2[3] of its seven
MIDDLE = 3

# Points along each index of a slice's tables
SLICE_POINTS = 4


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
        return self.transitions[middle_index(len(self.transitions))], self.loads[middle_index(len(self.loads))]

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
    row: bool = True

    def levels(self, inputs: tuple[int, ...]) -> dict[str, int]:
        values = dict(zip(self.inputs, inputs))
        return {**values, **{function.output: function.value(values) for function in self.functions}}

    @property
    def pass_outputs(self) -> tuple[str, ...]:
        return self.channels.pass_outputs(self.inputs, self.outputs)

    @property
    def pass_inputs(self) -> tuple[str, ...]:
        """Inputs that channels join to a pass output with no other input between, so that they drive its load."""
        outputs = set(self.pass_outputs)
        stops = set(SUPPLIES) | set(self.inputs)
        return tuple(pin for pin in self.channels.pass_inputs(self.inputs)
                     if joined(self.channels.devices, pin, stops) & outputs)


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


# Corners, grids and cells

def middle_index(count: int) -> int:
    """The middle of count points, the upper of the two middles of an even count."""
    return count // 2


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
        units = (library.attributes.get("time_unit"), library.attributes.get("capacitive_load_unit"))
        if units != ("1ns", ["1", "pf"]):
            raise CharError(f"{path.name}: units are not ns and pF")
        indices = []
        templates = (("lu_table_template", liberty.DELAY_TEMPLATE), ("power_lut_template", liberty.POWER_TEMPLATE))
        for kind, name in templates:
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
    for name, values in (("index_1", transitions), ("index_2", loads)):
        if any(low >= high for low, high in zip(values, values[1:])):
            raise CharError(f"{path.name}: {name} {liberty.index(values)} of {liberty.DELAY_TEMPLATE} does not "
                            f"rise point by point")
    return Grid(transitions, loads)


def slice_grid(kit: Grid) -> Grid:
    """SLICE_POINTS input transitions and loads, each from the kit's first to its last in equal ratios."""
    return Grid(geometric(kit.transitions, "input transitions"), geometric(kit.loads, "loads"),
                liberty.SLICE_DELAY_TEMPLATE, liberty.SLICE_POWER_TEMPLATE)


def geometric(values: tuple[float, ...], name: str) -> tuple[float, ...]:
    first, last = values[0], values[-1]
    if not 0 < first < last:
        raise CharError(f"the kit's {name} run from {first:g} to {last:g}, which no constant ratio spans")
    steps = SLICE_POINTS - 1

    # Round inner points to four decimals in ns and pF, not to significant figures, as every
    # point of the kit's indices is written
    inner = [round(first * (last / first) ** (step / steps), 4) for step in range(1, steps)]
    found = (first, *inner, last)
    if any(low >= high for low, high in zip(found, found[1:])):
        raise CharError(f"the kit's {name} from {first:g} to {last:g} are too close for {SLICE_POINTS} rising "
                        f"points of four decimals")
    return found


def netlist_ports(name: str, path: Path) -> tuple[str, ...]:
    """Ports of the extracted subcircuit, in its order."""
    if not path.is_file():
        raise CharError(f"{name}: extracted netlist {path} is missing (make extract)")
    try:
        found = subcircuit(path.read_text(errors="replace"), name, path.name)
    except NetlistError as error:
        raise CharError(f"{name}: extracted netlist {error}") from None
    if not any(words[0][0].lower() in "xm" for words in found.lines):
        raise CharError(f"{name}: extracted netlist {path.name} holds no device")
    return found.ports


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
    return name.startswith(kit.CELL_PREFIX)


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
    try:
        row = lef.is_row_cell(name)
    except lef.LefError as error:
        raise CharError(f"{name}: {error}") from None
    return Plan(name, path, ports, tuple(schematic.inputs), tuple(schematic.outputs), functions, lef_area(name),
                stated, hold and hold * 1e-9, read_channels(name, path), row)
