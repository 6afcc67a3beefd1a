"""Degraded-level ERC: a switch-level rule over every input vector of a cell."""

import itertools
import json
from dataclasses import dataclass, field
from pathlib import Path

from onpitch import cells, logic, spec
from onpitch.spice.netlist import SUPPLIES, VDD, VSS, Device, Netlist, NetlistError, Schematic, read_netlist

SUPPLY_LEVELS = {VDD: 1, VSS: 0}

STRONG0, STRONG1, WEAK0, WEAK1, FIGHT, FLOATING, UNKNOWN = "0", "1", "W0", "W1", "F", "Z", "X"
LOGIC = {STRONG0: 0, WEAK0: 0, STRONG1: 1, WEAK1: 1}
FLAG_OF = {WEAK0: "weak", WEAK1: "weak", FIGHT: "fight", FLOATING: "floating", UNKNOWN: "unknown"}
SHORT = "short"
KINDS_OF_FINDING = (*dict.fromkeys(FLAG_OF.values()), SHORT)


class ErcError(Exception):
    pass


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
    shorts: tuple[tuple[int, ...], ...] = ()
    legal: str | None = None

    @property
    def findings(self) -> bool:
        return bool(self.flags or self.shorts)

    def expected(self, node: str, vector: tuple[int, ...], functions=()) -> int | None:
        """The level a node should settle to: the cell's logic at an output, else its switch-level value."""
        for function in functions:
            if function.output == node:
                return function.value(dict(zip(self.inputs, vector)))
        return LOGIC.get(self.states[vector][node])

    def to_json(self) -> dict:
        findings = [
            {"rule": f"erc.{kind}", "cell": self.cell, "place": None, "node": flag.node,
             "vectors": ["".join(map(str, vector)) for vector in vectors],
             "message": f"{flag.node} is {kind} in {len(vectors)} of {len(self.states)} vectors"}
            for flag in self.flags.values() for kind, vectors in sorted(flag.by_kind.items())]
        if self.shorts:
            findings.append({"rule": f"erc.{SHORT}", "cell": self.cell, "place": None, "node": "VDD",
                             "vectors": ["".join(map(str, vector)) for vector in self.shorts],
                             "message": f"VDD joins VSS through conducting channels in {len(self.shorts)} of "
                                        f"{len(self.states)} vectors"})
        return {"cell": self.cell, "inputs": list(self.inputs), "legal": self.legal, "vectors": len(self.states),
                "gate_nodes": list(self.gate_nodes), "findings": findings}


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


def conduction(devices: list[Device], states: dict[str, str],
               forced: dict[str, bool] | None = None) -> tuple[dict[str, list], dict[str, list]]:
    """Channels that conduct, and channels that may, as edges between their nets.

    forced settles the devices gated by the nodes it names, on or off, whatever their state."""
    on: dict[str, list] = {}
    maybe: dict[str, list] = {}
    for device in devices:
        if forced and device.gate in forced:
            state = forced[device.gate]
        else:
            state = conducts(device, states[device.gate])
        if state is False:
            continue
        table = on if state else maybe
        table.setdefault(device.drain, []).append((device, device.source))
        table.setdefault(device.source, []).append((device, device.drain))
    return on, maybe


def step(netlist: Netlist, fixed: dict[str, int], states: dict[str, str], free,
         forced: dict[str, bool] | None = None) -> dict[str, str]:
    """Each free node's state from the channels that its neighbours' states open."""
    on, maybe = conduction(netlist.devices, states, forced)
    stops = set(fixed)
    reached = {}
    for level in (0, 1):
        sources = [node for node, fixed_level in fixed.items() if fixed_level == level]
        reached[level] = (reach(sources, level, on, stops, strong=True),
                          reach(sources, level, on, stops, strong=False))
    # A node that only a path through a device of unknown state could reach is unknown, not floating
    joined = {node: list(pairs) for node, pairs in on.items()}
    for node, pairs in maybe.items():
        joined.setdefault(node, []).extend(pairs)
    possible = reach(list(fixed), 0, joined, stops, strong=False) if maybe else set()
    found = {}
    for node in free:
        strong0, any0 = node in reached[0][0], node in reached[0][1]
        strong1, any1 = node in reached[1][0], node in reached[1][1]
        if any0 and any1:
            found[node] = FIGHT
        elif any1:
            found[node] = STRONG1 if strong1 else WEAK1
        elif any0:
            found[node] = STRONG0 if strong0 else WEAK0
        else:
            found[node] = UNKNOWN if node in possible else FLOATING
    return found


def evaluate(netlist: Netlist, fixed: dict[str, int], forced: dict[str, bool] | None = None) -> dict[str, str]:
    """Settle every node for one vector, repeating until no node changes state.

    Where the states come round again without settling, as a cross-coupled pair's do when both of its
    pull-down trees conduct, each node that changes within that round is unknown from then on, and the
    devices it gates conduct or not as unknown. Every round found makes one node unknown at least, and a
    node once unknown stays so, so the evaluation always ends."""
    nodes = {net for device in netlist.devices for net in (device.drain, device.gate, device.source)}
    nodes |= set(netlist.ports)
    free = sorted(nodes - set(fixed))
    states = {node: FLOATING for node in free}
    states.update({node: STRONG1 if level else STRONG0 for node, level in fixed.items()})
    unknown: set[str] = set()
    history: list[tuple[str, ...]] = []
    seen: dict[tuple[str, ...], int] = {}
    while True:
        settled = step(netlist, fixed, states, free, forced)
        settled.update({node: UNKNOWN for node in unknown})
        if all(settled[node] == states[node] for node in free):
            return states
        states.update(settled)
        key = tuple(states[node] for node in free)
        if key in seen:
            round_trip = history[seen[key]:]
            changing = {node for position, node in enumerate(free) if len({key[position] for key in round_trip}) > 1}
            unknown |= changing
            states.update({node: UNKNOWN for node in changing})
            history, seen = [], {}
            continue
        seen[key] = len(history)
        history.append(key)


def shorted(netlist: Netlist, fixed: dict[str, int], states: dict[str, str]) -> bool:
    """Whether channels that surely conduct join VDD to VSS."""
    on, _ = conduction(netlist.devices, states)
    return "VSS" in reach(["VDD"], 1, on, {"VDD", "VSS"}, strong=False)


def excused(netlist: Netlist, fixed: dict[str, int], states: dict[str, str], node: str) -> bool:
    """A node left unknown only because flagged nodes gate devices, which settles once those devices are."""
    flagged = {gate: True for gate, state in states.items() if state in (FIGHT, FLOATING) and gate not in fixed}
    if not flagged:
        return False
    for conducting in (True, False):
        trial = evaluate(netlist, fixed, {gate: conducting for gate in flagged})
        if trial[node] == UNKNOWN:
            return False
    return True


def legal_vectors(inputs: tuple[str, ...], legal: str | None, name: str) -> list[tuple[int, ...]]:
    """Every input vector, or those that a legal statement allows, which is an expression over the inputs."""
    every = list(itertools.product((0, 1), repeat=len(inputs)))
    if legal is None:
        return every
    try:
        allows = logic.parse("legal", legal, inputs)
    except logic.LogicError as error:
        raise ErcError(f"{name}: legal statement {legal!r} can't be read: {error}") from None
    kept = [vector for vector in every if allows.value(dict(zip(inputs, vector)))]
    if not kept:
        raise ErcError(f"{name}: legal statement {legal!r} allows no input vector")
    return kept


def analyse(netlist: Netlist, schematic: Schematic, legal: str | None = None) -> Report:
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
    shorts = []
    for vector in legal_vectors(inputs, legal, netlist.name):
        fixed = {**SUPPLY_LEVELS, **dict(zip(inputs, vector))}
        states[vector] = evaluate(netlist, fixed)
        for node in gate_nodes:
            kind = FLAG_OF.get(states[vector][node])
            if kind == "unknown" and excused(netlist, fixed, states[vector], node):
                kind = None
            if kind:
                flags.setdefault(node, Flag(node)).by_kind.setdefault(kind, []).append(vector)
        if shorted(netlist, fixed, states[vector]):
            shorts.append(vector)
    return Report(netlist.name, inputs, tuple(schematic.outputs), gate_nodes, states, flags, tuple(shorts), legal)


def read_erc_netlist(text: str, name: str) -> Netlist:
    try:
        return read_netlist(text, name)
    except NetlistError as error:
        raise ErcError(str(error)) from None


def check_cell(name: str, netlist_path: Path | None = None, schematic_path: Path | None = None) -> Report:
    path = netlist_path or cells.BUILD / "extracted" / f"{name}.spice"
    if not path.is_file():
        raise ErcError(f"{name}: netlist {path} is missing")
    try:
        schematic = cells.read_schematic(schematic_path or cells.schematic_path(name), name)
        legal = cells.legal_statement(name)
    except cells.CellError as error:
        raise ErcError(f"{name}: {error}") from None
    return analyse(read_erc_netlist(path.read_text(errors="replace"), name), schematic, legal)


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
    legal: str | None = None

    @property
    def clean(self) -> bool:
        return not self.expected and not self.out_of_band

    @property
    def simulated(self) -> bool:
        return self.sweep or bool(self.out_of_band)


def read_case(path: Path) -> Case:
    """A case's expectations: `* expect clean`, `* expect NODE KIND VECTORS`, `* expect out_of_band NODES`
    and `* sweep`, with the vectors in the order of the inputs of its *.PININFO line, and the vectors
    it allows, `* legal EXPRESSION`."""
    expected = {}
    out_of_band = []
    name = legal = None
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
            if kind not in KINDS_OF_FINDING:
                kinds = ", ".join(sorted(KINDS_OF_FINDING))
                raise ErcError(f"{path.name}: {kind} is not a kind of flag ({kinds}): {line}")
            if not all(set(vector) <= {"0", "1"} for vector in words[4:]):
                raise ErcError(f"{path.name}: a vector that is not of 0 and 1: {line}")
            expected[(node, kind)] = tuple(tuple(int(bit) for bit in vector) for vector in words[4:])
        elif words == ["*", "sweep"]:
            sweep = True
        elif words[:2] == ["*", "legal"]:
            if len(words) < 3 or legal is not None:
                raise ErcError(f"{path.name}: a legal statement is one expression on one line: {line}")
            legal = line.split("legal", 1)[1].strip()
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
    if legal is not None:
        legal_vectors(tuple(inputs), legal, path.name)
    return Case(path, name, expected, tuple(out_of_band), sweep, legal)


def run_case(case: Case) -> Report:
    schematic = cells.read_schematic(case.path, case.name)
    return analyse(read_erc_netlist(case.path.read_text(), case.name), schematic, case.legal)


def found_flags(report: Report) -> dict[tuple[str, str], tuple[tuple[int, ...], ...]]:
    found = {(flag.node, kind): tuple(vectors) for flag in report.flags.values()
             for kind, vectors in flag.by_kind.items()}
    if report.shorts:
        found[("VDD", SHORT)] = tuple(report.shorts)
    return found
