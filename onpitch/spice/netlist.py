"""SPICE and CDL netlists: subcircuits, their pins and directions, and their MOS devices."""

import re
from dataclasses import dataclass, field


VDD, VSS = "VDD", "VSS"
SUPPLIES = (VDD, VSS)
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
IGNORED = {"c": "capacitor", "d": "diode"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$")
PININFO_ENTRY = re.compile(r"([^:\s]+):([IOB])")


class NetlistError(Exception):
    pass


# Lines and numbers

def value(text: str, line: str) -> float:
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable number {text!r} in: {line}")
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


# Pins and their directions

@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple[str, ...]
    directions: dict[str, str]

    @property
    def inputs(self) -> list[str]:
        return [port for port in self.ports if self.directions[port] == "INPUT"]

    @property
    def outputs(self) -> list[str]:
        return [port for port in self.ports if self.directions[port] == "OUTPUT"]


def pin_directions(entries: list[str], where: str) -> dict[str, str]:
    """The entries of a *.PININFO line, each PIN:I, PIN:O or PIN:B."""
    found = {}
    for entry in entries:
        match = PININFO_ENTRY.fullmatch(entry)
        if not match:
            raise NetlistError(f"{where}: garbled PININFO entry {entry!r}")
        found[match.group(1)] = DIRECTIONS[match.group(2)]
    return found


def read_schematic(text: str, name: str | None, where: str) -> Schematic:
    """Ports of the first subcircuit and their directions from its *.PININFO line."""
    subckt = None
    directions: dict[str, str] = {}
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT" and subckt is None:
            if len(words) < 2 or (name and words[1] != name):
                raise NetlistError(f"{where}: first .SUBCKT is not {name}")
            subckt = (words[1], tuple(words[2:]))
        elif words[0].upper() == "*.PININFO" and subckt is not None:
            directions.update(pin_directions(words[1:], where))
    if subckt is None:
        raise NetlistError(f"{where}: no .SUBCKT line")
    ports = subckt[1]
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"{where}: PININFO gives no direction for {', '.join(missing)}")
    extra = [port for port in directions if port not in ports]
    if extra:
        raise NetlistError(f"{where}: PININFO names {', '.join(extra)}, which are not ports")
    return Schematic(subckt[0], ports, directions)


def read_pininfo(text: str, where: str) -> dict[str, Schematic]:
    """Every subcircuit that has a *.PININFO line, with the directions that its first one gives.

    A port that the line leaves out has no direction."""
    found = {}
    name, ports = None, ()
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].upper() == ".SUBCKT" and len(words) > 1:
            name, ports = words[1], tuple(words[2:])
        elif words and words[0].upper() == "*.PININFO" and name:
            directions = pin_directions(words[1:], where)
            found[name] = Schematic(name, ports, {port: directions.get(port) for port in ports})
            name = None
    return found


# Subcircuits

@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    lines: tuple[tuple[str, ...], ...]


def read_subcircuits(text: str, where: str) -> dict[str, Subcircuit]:
    """Every subcircuit of a CDL, with its ports and the words of each line inside it.

    Comments, .GLOBAL and .END are passed over, and any other line must lie inside a subcircuit."""
    ports: dict[str, tuple[str, ...]] = {}
    bodies: dict[str, list[tuple[str, ...]]] = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith(("*", "$")):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT {current} has no .ENDS")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            current = words[1]
            if current in ports:
                raise NetlistError(f"{where}: .SUBCKT {current} is defined twice")
            ports[current] = tuple(word for word in words[2:] if "=" not in word
                                   and word.lower() not in ("params:", "/"))
            bodies[current] = []
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            current = None
        elif head in (".global", ".end"):
            continue
        elif current is None:
            raise NetlistError(f"{where}: line outside any subcircuit: {line}")
        else:
            bodies[current].append(tuple(words))
    if current is not None:
        raise NetlistError(f"{where}: .SUBCKT {current} has no .ENDS")
    return {name: Subcircuit(name, ports[name], tuple(bodies[name])) for name in ports}


def subcircuit(text: str, name: str, where: str) -> Subcircuit:
    """The subcircuit `name` of a netlist, which every subcircuit of the text must close with its .ENDS."""
    found = read_subcircuits(text, where)
    if name not in found:
        raise NetlistError(f"{where}: no .SUBCKT {name}")
    return found[name]


# MOS devices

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
    ignored: dict[str, tuple[str, ...]] = field(default_factory=dict)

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


def read_netlist(text: str, name: str) -> Netlist:
    """The subcircuit `name`: its MOS devices, with parasitic resistors joining the pieces of a net.

    Capacitors and diodes conduct nothing at switch level, so they are read and kept by name only."""
    ports = None
    devices = []
    joins = []
    ignored: dict[str, list[str]] = {}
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
        if head[0] in IGNORED and len(words) >= 3:
            ignored.setdefault(IGNORED[head[0]], []).append(words[0])
            continue
        if head.startswith("r") and len(words) >= 4:
            joins.append((words[1], words[2]))
            continue
        if head[0] in "xm":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) != 5 or positional[4] not in KINDS:
                raise NetlistError(f"{name}: a device that is not a kit low-voltage MOS: {line}")
            if "w" not in parameters or "l" not in parameters:
                raise NetlistError(f"{name}: a device without w or l: {line}")
            width, channel = value(parameters["w"], line), value(parameters["l"], line)
            drain, gate, source, _, model = positional
            devices.append(Device(words[0], KINDS[model], drain, gate, source, width, channel))
            continue
        raise NetlistError(f"{name}: unreadable line: {line}")
    if ports is None:
        raise NetlistError(f"{name}: no .subckt {name} in the netlist")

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
    return Netlist(name, ports, devices, {kind: tuple(names) for kind, names in ignored.items()})
