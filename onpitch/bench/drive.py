"""The drive of a cell's output, read from Liberty as the slope of its delay over load, for the kit cell that
drives the select bench's data inputs and for the cells that drive them in the routed block."""

import re
from dataclasses import dataclass
from pathlib import Path

from onpitch import kit, libparse, logic
from onpitch.decks import crossing
from onpitch.report import shown
from onpitch.spice.measure import FALL, RISE


class DriveError(Exception):
    pass


# Drive from Liberty

@dataclass(frozen=True)
class Drive:
    """Slopes of cell_rise and cell_fall over load at one input transition, in ns/pF (kOhm)."""

    cell: str
    pin: str
    rise: float
    fall: float

    def slope(self, edge: str) -> float:
        return self.rise if edge == RISE else self.fall


def load_slope(group: libparse.Group, transition: float, where: str) -> float:
    """Least-squares slope over load of one delay table, interpolated at the transition."""
    try:
        transitions, loads, values = group.grid()
        if len(loads) < 2:
            raise DriveError(f"{where}: fewer than two loads")
        rows = range(len(transitions))
        column = [libparse.interpolate(transitions, [values[row * len(loads) + index] for row in rows], transition,
                                       "transitions", "ns") for index in range(len(loads))]
    except libparse.LibertyError as error:
        raise DriveError(f"{where}: {error}") from None
    mean_load, mean_delay = sum(loads) / len(loads), sum(column) / len(column)
    covariance = sum((load - mean_load) * (delay - mean_delay) for load, delay in zip(loads, column))
    spread = sum((load - mean_load) ** 2 for load in loads)
    return covariance / spread


def middle_transition(library: libparse.Group, cell: str) -> float:
    """The middle input transition of the cell's first delay table."""
    for pin in library.child("cell", cell).children("pin"):
        for timing in pin.children("timing"):
            for group in timing.children("cell_rise") + timing.children("cell_fall"):
                transitions, _, _ = group.grid()
                return transitions[len(transitions) // 2]
    raise DriveError(f"cell {cell} has no delay table")


KINDS = {RISE: "cell_rise", FALL: "cell_fall"}


def slopes(library: libparse.Group, cell: str, pin: str, edge: str, transition: float,
           related: str | None = None) -> list[float]:
    """Slopes of every delay table of the output's edge, or of the arcs from one input."""
    try:
        group = library.child("cell", cell).child("pin", pin)
    except libparse.LibertyError as error:
        raise DriveError(str(error)) from None
    kind = KINDS[edge]
    return [load_slope(table, transition, f"{cell} {pin} {kind} of {timing.attributes.get('related_pin')}")
            for timing in group.children("timing") if related in (None, timing.attributes.get("related_pin"))
            for table in timing.children(kind)]


def input_slope(library: libparse.Group, cell: str, pin: str, related: str, edge: str, transition: float) -> float:
    found = slopes(library, cell, pin, edge, transition, related)
    if not found:
        raise DriveError(f"{cell} pin {pin} has no {KINDS[edge]} table from {related}")
    return max(found)


def drive(library: libparse.Group, cell: str, pin: str, transition: float) -> Drive:
    """The output's weakest slope over every arc, for each edge."""
    weakest = {}
    for edge in (RISE, FALL):
        found = slopes(library, cell, pin, edge, transition)
        if not found:
            raise DriveError(f"{cell} pin {pin} has no {KINDS[edge]} table")
        weakest[edge] = max(found)
    return Drive(cell, pin, weakest[RISE], weakest[FALL])


def weaker_edges(candidate: Drive, reference: Drive) -> list[str]:
    """Edges on which the candidate's delay grows faster with load than the reference's."""
    return [edge for edge in (RISE, FALL) if candidate.slope(edge) > reference.slope(edge)]


# Kit cells

def read_liberty(path: Path) -> libparse.Group:
    if not path.is_file():
        raise DriveError(f"Liberty {shown(path)} is missing")
    try:
        library = libparse.read(path)
    except libparse.LibertyError as error:
        raise DriveError(f"{shown(path)}: {error}") from None
    units = (library.attributes.get("time_unit"), library.attributes.get("capacitive_load_unit"))
    if units != ("1ns", ["1", "pf"]):
        raise DriveError(f"{shown(path)}: units are {units[0]} and {units[1]}, not 1ns and 1 pf")
    return library


@dataclass(frozen=True)
class Driver:
    """A kit cell with one output, and the input levels that hold its output at each level."""

    name: str
    output: str
    ports: tuple[str, ...]
    holds: dict[int, dict[str, int]]


def kit_spice() -> Path:
    path = kit.stdcell_spice()
    if not path.is_file():
        raise DriveError(f"{shown(path)} is missing")
    return path


def read_driver(name: str, library: libparse.Group) -> Driver:
    """The driver holds each level through the input whose arc is slowest with load for that edge, with the
    other inputs at the first values that let it through, which leaves one conducting path."""
    try:
        group = library.child("cell", name)
    except libparse.LibertyError:
        raise DriveError(f"the kit's Liberty has no cell {name}") from None
    pins = {pin.name: pin.attributes.get("direction") for pin in group.children("pin")}
    inputs = tuple(pin for pin, direction in pins.items() if direction == "input")
    outputs = [pin for pin, direction in pins.items() if direction == "output"]
    if not inputs or len(outputs) != 1:
        raise DriveError(f"driver {name} has {len(inputs)} inputs and {len(outputs)} outputs, not one output")
    output = outputs[0]
    # The kit writes AND and OR as * and +
    text = str(group.child("pin", output).attributes.get("function")).strip('"').replace("*", "&").replace("+", "|")
    try:
        function = logic.parse(output, text, inputs)
    except logic.LogicError as error:
        raise DriveError(f"driver {name}: {error}") from None
    transition = middle_transition(library, name)
    holds = {}
    for level, edge in ((1, RISE), (0, FALL)):
        slopes = {pin: input_slope(library, name, output, pin, edge, transition) for pin in inputs}
        pin = max(inputs, key=lambda candidate: slopes[candidate])
        others = tuple(other for other in inputs if other != pin)
        for side in logic.vectors(others):
            values = {bit: function.value({**side, pin: bit}) for bit in (0, 1)}
            if values[0] != values[1]:
                holds[level] = {**side, pin: next(bit for bit in (0, 1) if values[bit] == level)}
                break
        else:
            raise DriveError(f"driver {name}: no input moves {output}")
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", kit_spice().read_text())
    if not match:
        raise DriveError(f"{shown(kit_spice())} has no subcircuit {name}")
    ports = tuple(match.group(1).split())
    if set(ports) != {*inputs, output, "VDD", "VSS"}:
        raise DriveError(f"driver {name} has ports {' '.join(ports)}, not {' '.join(inputs)} {output} VDD VSS")
    return Driver(name, output, ports, holds)


# Drivers of the data inputs in the routed block

@dataclass(frozen=True)
class Finding:
    instance: str
    cell: str
    pin: str
    net: str
    driver: str
    driver_cell: str
    drive: Drive | None
    weaker: tuple[str, ...]
    problem: str = ""


def directions(libraries: list[libparse.Group], cell: str) -> dict[str, str] | None:
    for library in libraries:
        try:
            group = library.child("cell", cell)
        except libparse.LibertyError:
            continue
        return {pin.name: pin.attributes.get("direction") for pin in group.children("pin")}
    return None


def library_of(libraries: list[libparse.Group], cell: str) -> libparse.Group:
    for library in libraries:
        if any(group.name == cell for group in library.children("cell")):
            return library
    raise DriveError(f"no Liberty holds cell {cell}")


def check_drivers(design: crossing.Block, report: dict, libraries: list[libparse.Group], reference: Drive,
                  transition: float, library_pass_cells: tuple[str, ...] = ()) -> list[Finding]:
    """Every cell driving a data input of a pass cell, against the bench's driver."""
    nets = design.nets()

    def root(net: str) -> str:
        return nets.get(net, net)

    pass_data = {name: entry["data_inputs"] for name, entry in report["cells"].items()}
    outputs_on: dict[str, list[tuple[crossing.Instance, str]]] = {}
    known: dict[str, dict[str, str] | None] = {}
    for instance in design.instances:
        if instance.cell not in known:
            known[instance.cell] = directions(libraries, instance.cell)
        pins = known[instance.cell]
        for pin, net in instance.pins.items():
            if net is not None and pins is not None and pins.get(pin) == "output":
                outputs_on.setdefault(root(net), []).append((instance, pin))
    joined_inputs = {root(net) for net in design.inputs}
    findings = []
    for instance in design.instances:
        if instance.cell not in pass_data:
            continue
        for pin in pass_data[instance.cell]:
            net = instance.pins.get(pin)
            if net is None:
                findings.append(Finding(instance.name, instance.cell, pin, "", "", "", None, (),
                                        "is not connected"))
                continue
            drivers = outputs_on.get(root(net), [])
            if root(net) in joined_inputs:
                findings.append(Finding(instance.name, instance.cell, pin, net, "", "", None, (),
                                        "is driven from a port of the block, whose drive is unknown"))
            if not drivers:
                strangers = sorted({other.cell for other in design.instances if known.get(other.cell) is None
                                    and any(value is not None and root(value) == root(net)
                                            for value in other.pins.values())})
                reason = f"has no driver in any Liberty (cells without Liberty on it: {', '.join(strangers)})" \
                    if strangers else "has no driver"
                findings.append(Finding(instance.name, instance.cell, pin, net, "", "", None, (), reason))
                continue
            for driver, output in drivers:
                try:
                    found = drive(library_of(libraries, driver.cell), driver.cell, output, transition)
                except DriveError as error:
                    findings.append(Finding(instance.name, instance.cell, pin, net, driver.name, driver.cell, None,
                                            (), f"has a driver whose drive is unknown: {error}"))
                    continue
                findings.append(Finding(instance.name, instance.cell, pin, net, driver.name, driver.cell, found,
                                        tuple(weaker_edges(found, reference))))
    unmeasured = sorted({instance.cell for instance in design.instances
                         if instance.cell in library_pass_cells and instance.cell not in pass_data})
    if unmeasured:
        findings.append(Finding("", "", "", "", "", "", None, (),
                                f"{design.name} holds {', '.join(unmeasured)}, which the bench did not measure"))
    if not any(instance.cell in pass_data for instance in design.instances):
        findings.append(Finding("", "", "", "", "", "", None, (),
                                f"no instance of {', '.join(sorted(pass_data))} in {design.name}"))
    return findings
