"""The current of a fight between two devices, from each device's own I-V curve, against the sweep's held current."""

from dataclasses import dataclass
from pathlib import Path

from onpitch import corners
from onpitch.bench import sweep
from onpitch.decks import erc
from onpitch.report import shown, table
from onpitch.spice import ngspice
from onpitch.spice.netlist import SUPPLIES, VDD, VSS, Netlist, NetlistError, Schematic, subcircuit
from onpitch.spice.ngspice import node

DECK = "fight_devices.sp"
DATA = "fight_devices.data"
STEP = 1e-3
# Far inside a factor of 2 either way, which would mean the wrong devices, biases or supply
TOLERANCE = 0.10
SUPPLY_NAMES = {"cell": "the cell's supply", "drivers": "the drivers' supply"}


class FightError(Exception):
    pass


@dataclass(frozen=True)
class Fighter:
    """A device that conducts onto the fought node, with its gate and the far end of its channel."""

    name: str
    model: str
    width: float
    length: float
    gate: str
    end: str
    body: str
    drain_on_node: bool


@dataclass(frozen=True)
class Fight:
    """A node that devices pull up and down at once in one vector, and those devices."""

    cell: str
    inputs: tuple[str, ...]
    vector: tuple[int, ...]
    node: str
    up: tuple[Fighter, ...]
    down: tuple[Fighter, ...]

    @property
    def supply(self) -> str:
        """The bench's supply that delivers the fight current: the cell's where VDD pulls up, the drivers' where an
        input does."""
        return "cell" if self.up[0].end == VDD else "drivers"

    @property
    def nets(self) -> list[str]:
        """The pins and rails that bias the devices, in the order of the cell's inputs."""
        used = {net for device in self.up + self.down for net in (device.gate, device.end)}
        return [net for net in (*self.inputs, VDD, VSS) if net in used]


@dataclass(frozen=True)
class Calculation:
    """The fight's current by hand and the node's level where the currents meet, beside the sweep's pin voltages
    and held currents in the periods into the vector, in A and V."""

    fight: Fight
    corner: corners.Corner
    bias: dict[str, float]
    level: float
    current: float
    held: tuple[float, ...]
    reading: float | None
    deck: Path
    run: Path

    @property
    def held_mean(self) -> float:
        return sum(self.held) / len(self.held)

    @property
    def difference(self) -> float:
        """The hand calculation's current relative to the sweep's held current."""
        return self.current / self.held_mean - 1

    @property
    def agrees(self) -> bool:
        """Within TOLERANCE either way, a difference at it included."""
        return abs(self.difference) <= TOLERANCE + 1e-12


# Devices of the fight

def bodies(text: str, name: str) -> dict[str, str]:
    """Each MOS device's body net, which the netlist reader does not keep."""
    try:
        found = subcircuit(text, name, name)
    except NetlistError as error:
        raise FightError(str(error)) from None
    devices = {}
    for words in found.lines:
        if words[0][0].lower() in "xm":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 5:
                raise FightError(f"{name}: a device without drain, gate, source and body: {' '.join(words)}")
            devices[words[0]] = positional[3]
    return devices


def find(netlist: Netlist, schematic: Schematic, vector: tuple[int, ...], body_of: dict[str, str]) -> Fight:
    """The one node that the ERC finds fought in the vector, and the devices that conduct onto it, each of whose gate
    and far end must be a pin or a rail."""
    try:
        report = erc.analyse(netlist, schematic)
    except erc.ErcError as error:
        raise FightError(str(error)) from None
    where = f"{netlist.name} at {erc.bits(vector)}"
    if vector not in report.states:
        raise FightError(f"{netlist.name} has no vector {erc.bits(vector)} of its inputs {' '.join(report.inputs)}")
    states = report.states[vector]
    fought = sorted(net for net, state in states.items() if state == erc.FIGHT)
    if len(fought) != 1:
        raise FightError(f"{where}: the ERC finds {len(fought)} fought nodes ({' '.join(fought) or 'none'}), "
                         f"not one")
    fought_node = fought[0]
    levels = {**erc.SUPPLY_LEVELS, **dict(zip(report.inputs, vector))}
    up, down = [], []
    for device in netlist.devices:
        if fought_node not in (device.drain, device.source) or device.drain == device.source:
            continue
        if erc.conducts(device, states[device.gate]) is False:
            continue
        end = device.source if device.drain == fought_node else device.drain
        if device.gate not in levels or end not in levels:
            raise FightError(f"{where}: {device.name} joins {fought_node} to {end} under a gate on {device.gate}, "
                             f"and the hand calculation takes only devices whose gate and far end are pins or rails")
        body = body_of.get(device.name)
        if body not in SUPPLIES:
            raise FightError(f"{where}: {device.name} has its body on {body}, not on a rail")
        fighter = Fighter(device.name, device.model, device.width, device.length, device.gate, end, body,
                          device.drain == fought_node)
        (up if levels[end] else down).append(fighter)
    if not up or not down:
        raise FightError(f"{where}: no device pulls {fought_node} {'up' if not up else 'down'}")
    if len({device.end == VDD for device in up}) > 1:
        raise FightError(f"{where}: both VDD and an input pull {fought_node} up")
    return Fight(netlist.name, report.inputs, vector, fought_node, tuple(up), tuple(down))


# Hand calculation

def bench_net(net: str) -> str:
    return {VDD: "rail_vdd", VSS: "0"}.get(net, f"pin_{node(net)}")


def deck(fight: Fight, corner: corners.Corner, header: Path, bias: dict[str, float]) -> str:
    lines = [
        f"{fight.cell} fight on {fight.node} at {erc.bits(fight.vector)}: each device alone at its bias, "
        f"{fight.node} swept, at {corner.name}",
        f'.include "{header}"',
        "",
        "vfought fought 0 0",
        f"vrail_vdd rail_vdd 0 {corner.vdd:g}",
        *(f"vpin_{node(pin)} pin_{node(pin)} 0 {bias[pin]:.6g}" for pin in fight.nets if pin not in SUPPLIES),
    ]
    probes = []
    for side, devices in (("up", fight.up), ("down", fight.down)):
        for index, device in enumerate(devices):
            sense = f"{side}{index}"
            channel = [f"at_{sense}", bench_net(device.end)]
            drain, source = channel if device.drain_on_node else channel[::-1]
            lines += [
                f"* {device.name} pulls {side} from {device.end}, its gate on {device.gate}",
                f"vsense_{sense} fought at_{sense} 0",
                f"x{sense} {drain} {bench_net(device.gate)} {source} {bench_net(device.body)} {device.model} "
                f"w={device.width * 1e6:g}u l={device.length * 1e6:g}u",
            ]
            probes.append(f"i(vsense_{sense})")
    lines += [
        "",
        ".control",
        *ngspice.WRDATA_SETTINGS,
        f"dc vfought 0 {corner.vdd:g} {STEP:g}",
        f"wrdata {DATA} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def meet(volts: list[float], pushed: list[float], pulled: list[float]) -> tuple[float, float]:
    """The node voltage where the current pushed into the node first equals the current pulled out of it, and that
    current, each interpolated linearly between steps."""
    for index in range(1, len(volts)):
        before = pushed[index - 1] - pulled[index - 1]
        after = pushed[index] - pulled[index]
        if before > 0 >= after:
            share = before / (before - after)
            level = volts[index - 1] + share * (volts[index] - volts[index - 1])
            current = pulled[index - 1] + share * (pulled[index] - pulled[index - 1])
            return level, current
    raise FightError("the currents never meet between the rails")


def calculate(fight: Fight, result: sweep.Result, corner: corners.Corner, folder: Path) -> Calculation:
    """The fight's current from its devices at the pin voltages that the sweep reads at the end of the vector, beside
    the sweep's held current of the supply that delivers it."""
    into = [index for index, period in enumerate(result.periods) if period.counted and period.vector == fight.vector]
    if not into:
        raise FightError(f"{fight.cell}: the sweep has no period into {erc.bits(fight.vector)}")
    if len(result.held) != len(result.periods) - 1:
        raise FightError(f"{fight.cell}: the sweep gives no held current for each period")
    bias = {pin: sum(result.pins[index][pin] for index in into) / len(into)
            for pin in fight.nets if pin not in SUPPLIES}
    # Held currents leave out the settling period, which comes first
    held = tuple(result.held[index - 1][fight.supply] for index in into)
    readings = [reading.volts for reading in result.readings
                if reading.node == fight.node and reading.vector == fight.vector]

    # Each device alone
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / DECK
    path.write_text(deck(fight, corner, sweep.own_header(corner, folder), bias))
    (folder / DATA).unlink(missing_ok=True)
    try:
        ngspice.run(path, folder)
        columns = ngspice.read_columns(folder / DATA)
    except ngspice.NgspiceError as error:
        raise FightError(str(error)) from None
    up = [f"i(vsense_up{index})" for index in range(len(fight.up))]
    down = [f"i(vsense_down{index})" for index in range(len(fight.down))]
    missing = [column for column in ("v-sweep", *up, *down) if column not in columns]
    if missing:
        raise FightError(f"{DATA} lacks {', '.join(missing)}")

    # Where the currents meet, a sense source's current running from the fought node into its device
    steps = range(len(columns["v-sweep"]))
    pushed = [-sum(columns[column][step] for column in up) for step in steps]
    pulled = [sum(columns[column][step] for column in down) for step in steps]
    try:
        level, current = meet(columns["v-sweep"], pushed, pulled)
    except FightError as error:
        raise FightError(f"{fight.cell} at {erc.bits(fight.vector)}: {error}") from None
    return Calculation(fight, corner, bias, level, current, held,
                       sum(readings) / len(readings) if readings else None, path, result.conditions.folder)


# Report

def pair(fight: Fight) -> str:
    return ", ".join(f"{pin} = {bit}" for pin, bit in zip(fight.inputs, fight.vector))


def devices_table(fight: Fight) -> list[str]:
    rows = [[device.name, "up" if device in fight.up else "down", device.model, f"{device.width * 1e6:g}",
             f"{device.length * 1e6:g}", device.gate, device.end, device.body]
            for device in fight.up + fight.down]
    return table(["device", "pulls", "model", "W (um)", "L (um)", "gate", "far end", "body"], rows)


def figures_table(calculation: Calculation) -> list[str]:
    fight = calculation.fight
    deck_run, sweep_run = shown(calculation.deck), shown(calculation.run / sweep.REPORT)
    rows = [[f"{pin} at the end of the vector", f"{volts:.3f}", "V", sweep_run]
            for pin, volts in calculation.bias.items()]
    rows.append([f"{fight.node} where the currents meet", f"{calculation.level:.3f}", "V", deck_run])
    if calculation.reading is not None:
        rows.append([f"{fight.node} at the end of the vector", f"{calculation.reading:.3f}", "V", sweep_run])
    rows += [
        ["fight current, hand calculation", f"{calculation.current * 1e6:.2f}", "uA", deck_run],
        [f"held current of {SUPPLY_NAMES[fight.supply]}, sweep", f"{calculation.held_mean * 1e6:.2f}", "uA",
         sweep_run],
        ["difference", f"{calculation.difference * 100:+.2f}", "%", ""],
    ]
    return table(["figure", "value", "unit", "run"], rows)
