"""Degraded-level ERC: a switch-level rule over every input vector of a cell."""

import itertools
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from onpitch import cells, spec

SUPPLIES = {"VDD": 1, "VSS": 0}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$")

STRONG0, STRONG1, WEAK0, WEAK1, FIGHT, FLOATING, UNKNOWN = "0", "1", "W0", "W1", "F", "Z", "X"
LOGIC = {STRONG0: 0, WEAK0: 0, STRONG1: 1, WEAK1: 1}
FLAG_OF = {WEAK0: "weak", WEAK1: "weak", FIGHT: "fight", FLOATING: "floating"}


class ErcError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float

    @property
    def model(self) -> str:
        return next(model for model, kind in KINDS.items() if kind == self.kind)


@dataclass
class Netlist:
    name: str
    ports: tuple[str, ...]
    devices: list[Device]

    def channel_groups(self) -> list[set[str]]:
        """Nets joined by device channels, with the supplies cut out."""
        parent: dict[str, str] = {}

        def root(net: str) -> str:
            while parent.setdefault(net, net) != net:
                net = parent[net]
            return net

        for device in self.devices:
            for net in (device.drain, device.source):
                root(net)
            if device.drain not in SUPPLIES and device.source not in SUPPLIES:
                parent[root(device.drain)] = root(device.source)
        groups: dict[str, set[str]] = {}
        for net in parent:
            if net not in SUPPLIES:
                groups.setdefault(root(net), set()).add(net)
        return list(groups.values())

    def pass_groups(self, inputs) -> list[set[str]]:
        """Channel groups that an input reaches through a channel rather than a gate."""
        return [group for group in self.channel_groups() if group & set(inputs)]

    def pass_outputs(self, inputs, outputs) -> tuple[str, ...]:
        """Outputs that an input drives through a channel, with no gate of the cell's own between them."""
        joined = set().union(*self.pass_groups(inputs))
        return tuple(output for output in outputs if output in joined)

    def pass_inputs(self, inputs) -> tuple[str, ...]:
        """Inputs on a device's channel, which drive the cell's load through it."""
        channels = {net for device in self.devices for net in (device.drain, device.source)}
        return tuple(pin for pin in inputs if pin in channels)

    def full_swing_inputs(self, inputs) -> tuple[str, ...]:
        """Inputs on a pass device's gate or channel, where a degraded level passes on or half opens a device."""
        joined = set().union(*self.pass_groups(inputs))
        reached = {net for device in self.devices if device.drain in joined or device.source in joined
                   for net in (device.gate, device.drain, device.source)}
        return tuple(pin for pin in inputs if pin in reached)


@dataclass
class Flag:
    node: str
    by_kind: dict[str, list[tuple[int, ...]]] = field(default_factory=dict)

    @property
    def kinds(self) -> set[str]:
        return set(self.by_kind)

    @property
    def vectors(self) -> list[tuple[int, ...]]:
        return sorted({vector for vectors in self.by_kind.values() for vector in vectors})


@dataclass
class Report:
    cell: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    gate_nodes: tuple[str, ...]
    states: dict[tuple[int, ...], dict[str, str]]
    flags: dict[str, Flag]

    def expected(self, node: str, vector: tuple[int, ...], functions=()) -> int | None:
        """The level a node should settle to: the cell's logic at an output, else its switch-level value."""
        for function in functions:
            if function.output == node:
                return function.value(dict(zip(self.inputs, vector)))
        return LOGIC.get(self.states[vector][node])

    def to_json(self) -> dict:
        return {
            "cell": self.cell,
            "inputs": list(self.inputs),
            "vectors": len(self.states),
            "gate_nodes": list(self.gate_nodes),
            "findings": [
                {"rule": f"erc.{kind}", "cell": self.cell, "place": None, "node": flag.node,
                 "vectors": ["".join(map(str, vector)) for vector in vectors],
                 "message": f"{flag.node} is {kind} in {len(vectors)} of {len(self.states)} vectors"}
                for flag in self.flags.values() for kind, vectors in sorted(flag.by_kind.items())],
        }


def value(text: str, line: str) -> float:
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ErcError(f"unreadable number {text!r} in: {line}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_netlist(text: str, name: str) -> Netlist:
    """The subcircuit `name`: its MOS devices, with parasitic resistors joining the pieces of a net."""
    length = spec.current()["template"]["l_um"] * 1e-6
    ports = None
    devices = []
    joins = []
    inside = False
    for line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) > 1 and words[1] == name:
                ports, inside = tuple(words[2:]), True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c"):
            continue
        if head.startswith("r") and len(words) >= 4:
            joins.append((words[1], words[2]))
            continue
        if head[0] in "xm":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) != 5 or positional[4] not in KINDS:
                raise ErcError(f"{name}: a device that is not a kit low-voltage MOS: {line}")
            if "w" not in parameters or "l" not in parameters:
                raise ErcError(f"{name}: a device without w or l: {line}")
            width, channel = value(parameters["w"], line), value(parameters["l"], line)
            if abs(channel - length) > 1e-12:
                raise ErcError(f"{name}: L = {channel * 1e6:g} um, not {length * 1e6:g} um: {line}")
            drain, gate, source, _, model = positional
            devices.append(Device(words[0], KINDS[model], drain, gate, source, width, channel))
            continue
        raise ErcError(f"{name}: unreadable line: {line}")
    if ports is None:
        raise ErcError(f"{name}: no .subckt {name} in the netlist")
    if not devices:
        raise ErcError(f"{name}: the netlist holds no device")

    # Join the pieces of each net that parasitic resistors split
    parent: dict[str, str] = {}

    def root(net: str) -> str:
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for first, second in joins:
        a, b = root(first), root(second)
        if a != b:
            keep, drop = (a, b) if a in ports or b not in ports else (b, a)
            parent[drop] = keep
    devices = [Device(device.name, device.kind, root(device.drain), root(device.gate), root(device.source),
                      device.width, device.length) for device in devices]
    return Netlist(name, ports, devices)


def conducts(device: Device, gate: str) -> bool | None:
    """On, off, or None where the gate's level is not known."""
    level = LOGIC.get(gate)
    if level is None:
        return None
    return level == (1 if device.kind == "nmos" else 0)


def passes_well(device: Device, level: int) -> bool:
    """NMOS passes a 0 and PMOS a 1 at full swing."""
    return (device.kind == "nmos") == (level == 0)


def reach(sources: list[str], level: int, edges: dict[str, list], stops: set[str], strong: bool) -> set[str]:
    found = set(sources)
    frontier = list(sources)
    while frontier:
        node = frontier.pop()
        if node in stops and node not in sources:
            continue
        for device, other in edges.get(node, ()):
            if strong and not passes_well(device, level):
                continue
            if other not in found:
                found.add(other)
                frontier.append(other)
    return found


def evaluate(netlist: Netlist, fixed: dict[str, int]) -> dict[str, str]:
    """Settle every node for one vector, repeating until no gate changes state."""
    nodes = {net for device in netlist.devices for net in (device.drain, device.gate, device.source)}
    nodes |= set(netlist.ports)
    free = sorted(nodes - set(fixed))
    states = {node: FLOATING for node in free}
    states.update({node: STRONG1 if level else STRONG0 for node, level in fixed.items()})
    for _ in range(len(free) + 2):
        edges: dict[str, list] = {}
        maybe: dict[str, list] = {}
        for device in netlist.devices:
            state = conducts(device, states[device.gate])
            for table in ((edges, maybe) if state else (maybe,) if state is None else ()):
                table.setdefault(device.drain, []).append((device, device.source))
                table.setdefault(device.source, []).append((device, device.drain))
        stops = set(fixed)
        reached = {}
        for level in (0, 1):
            sources = [node for node, fixed_level in fixed.items() if fixed_level == level]
            reached[level] = (reach(sources, level, edges, stops, strong=True),
                              reach(sources, level, edges, stops, strong=False))
        # A node that only a device of unknown state could reach is unknown, not floating
        possible = reach(list(fixed), 0, maybe, stops, strong=False)
        settled = dict(states)
        for node in free:
            strong0, any0 = node in reached[0][0], node in reached[0][1]
            strong1, any1 = node in reached[1][0], node in reached[1][1]
            if any0 and any1:
                settled[node] = FIGHT
            elif any1:
                settled[node] = STRONG1 if strong1 else WEAK1
            elif any0:
                settled[node] = STRONG0 if strong0 else WEAK0
            else:
                settled[node] = UNKNOWN if node in possible else FLOATING
        if settled == states:
            return states
        states = settled
    raise ErcError(f"{netlist.name}: the switch-level evaluation does not settle at {fixed}")


def analyse(netlist: Netlist, schematic: cells.Schematic) -> Report:
    if tuple(netlist.ports) != tuple(schematic.ports):
        raise ErcError(f"{netlist.name}: netlist ports {' '.join(netlist.ports)} differ from the "
                       f"schematic's {' '.join(schematic.ports)}")
    for supply in SUPPLIES:
        if supply not in netlist.ports:
            raise ErcError(f"{netlist.name}: no {supply} port")
    inputs = tuple(schematic.inputs)
    limit = spec.current()["erc"]["exhaustive_inputs"]
    if len(inputs) > limit:
        raise ErcError(f"{netlist.name}: {len(inputs)} inputs, more than the {limit} the rule covers")

    gates = {device.gate for device in netlist.devices}
    gate_nodes = tuple(sorted((gates - set(SUPPLIES) - set(inputs)) | set(schematic.outputs)))
    states = {}
    flags: dict[str, Flag] = {}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        fixed = {**SUPPLIES, **dict(zip(inputs, vector))}
        states[vector] = evaluate(netlist, fixed)
        for node in gate_nodes:
            kind = FLAG_OF.get(states[vector][node])
            if kind:
                flags.setdefault(node, Flag(node)).by_kind.setdefault(kind, []).append(vector)
    return Report(netlist.name, inputs, tuple(schematic.outputs), gate_nodes, states, flags)


def check_cell(name: str, netlist_path: Path | None = None, schematic_path: Path | None = None) -> Report:
    path = netlist_path or cells.BUILD / "extracted" / f"{name}.spice"
    if not path.is_file():
        raise ErcError(f"{name}: netlist {path} is missing")
    try:
        schematic = cells.read_schematic(schematic_path or cells.schematic_path(name), name)
    except cells.CellError as error:
        raise ErcError(f"{name}: {error}") from None
    return analyse(read_netlist(path.read_text(errors="replace"), name), schematic)


def write_report(report: Report, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{report.cell}.json"
    path.write_text(json.dumps(report.to_json(), indent=1) + "\n")
    return path


@dataclass(frozen=True)
class Case:
    """A netlist of tests/cases/erc with the flags it must raise, none for a clean case.

    Nodes in out_of_band are the ones that the schematic sweep must read out of band at one sign-off corner at
    least, where the static rule sees a good level. A case with sweep set, or with such nodes, is also simulated."""

    path: Path
    name: str
    expected: dict[tuple[str, str], tuple[tuple[int, ...], ...]]
    out_of_band: tuple[str, ...] = ()
    sweep: bool = False

    @property
    def clean(self) -> bool:
        return not self.expected and not self.out_of_band

    @property
    def simulated(self) -> bool:
        return self.sweep or bool(self.out_of_band)


def read_case(path: Path) -> Case:
    """A case's expectations: `* expect clean`, `* expect NODE KIND VECTORS`, `* expect out_of_band NODES`
    and `* sweep`, with the vectors in the order of the inputs of its *.PININFO line."""
    expected = {}
    out_of_band = []
    name = None
    clean = sweep = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["*", "expect"] and words[2:] == ["clean"]:
            clean = True
        elif words[:3] == ["*", "expect", "out_of_band"]:
            if len(words) < 4:
                raise ErcError(f"{path.name}: garbled expectation: {line}")
            out_of_band += words[3:]
        elif words[:2] == ["*", "expect"]:
            if len(words) < 5:
                raise ErcError(f"{path.name}: garbled expectation: {line}")
            node, kind = words[2], words[3]
            if kind not in FLAG_OF.values():
                kinds = ", ".join(sorted(set(FLAG_OF.values())))
                raise ErcError(f"{path.name}: {kind} is not a kind of flag ({kinds}): {line}")
            if not all(set(vector) <= {"0", "1"} for vector in words[4:]):
                raise ErcError(f"{path.name}: a vector that is not of 0 and 1: {line}")
            expected[(node, kind)] = tuple(tuple(int(bit) for bit in vector) for vector in words[4:])
        elif words == ["*", "sweep"]:
            sweep = True
        elif words and words[0].upper() == ".SUBCKT" and name is None:
            name = words[1] if len(words) > 1 else None
    if name is None:
        raise ErcError(f"{path.name}: no .SUBCKT")
    if clean == bool(expected or out_of_band):
        raise ErcError(f"{path.name}: states {'both clean and a finding' if clean else 'no verdict'}")
    try:
        inputs = cells.read_schematic(path, name).inputs
    except cells.CellError as error:
        raise ErcError(str(error)) from None
    lengths = {len(vector) for vectors in expected.values() for vector in vectors}
    if lengths - {len(inputs)}:
        raise ErcError(f"{path.name}: a vector whose length is not that of the inputs {' '.join(inputs)}")
    return Case(path, name, expected, tuple(out_of_band), sweep)


def run_case(case: Case) -> Report:
    schematic = cells.read_schematic(case.path, case.name)
    return analyse(read_netlist(case.path.read_text(), case.name), schematic)


def found_flags(report: Report) -> dict[tuple[str, str], tuple[tuple[int, ...], ...]]:
    return {(flag.node, kind): tuple(vectors) for flag in report.flags.values()
            for kind, vectors in flag.by_kind.items()}
