"""Degraded-level ERC: a switch-level rule over every input vector of a cell."""

import itertools
import json
from dataclasses import dataclass, field
from pathlib import Path

from onpitch import cells, libparse, logic, spec
from onpitch.spice.netlist import (SUPPLIES, VDD, VSS, Device, Netlist, NetlistError, Schematic, logical_lines,
                                   read_netlist, read_pininfo)

SUPPLY_LEVELS = {VDD: 1, VSS: 0}

STRONG0, STRONG1, WEAK0, WEAK1, FIGHT, FLOATING, UNKNOWN, HELD = "0", "1", "W0", "W1", "F", "Z", "X", "H"
LOGIC = {STRONG0: 0, WEAK0: 0, STRONG1: 1, WEAK1: 1}
FLAG_OF = {WEAK0: "weak", WEAK1: "weak", FIGHT: "fight", FLOATING: "floating", UNKNOWN: "unknown"}
SHORT = "short"
KINDS_OF_FINDING = (*dict.fromkeys(FLAG_OF.values()), SHORT)


class ErcError(Exception):
    pass


@dataclass
class Flag:
    """A node's findings by kind, with the state of the storage loops that leaves it so where one does."""

    node: str
    by_kind: dict[str, list[tuple[int, ...]]] = field(default_factory=dict)
    loop_states: dict[tuple[int, ...], str] = field(default_factory=dict)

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
    held: dict[str, list[tuple[int, ...]]] = field(default_factory=dict)
    three_state: dict[str, str] = field(default_factory=dict)
    disabled: dict[str, list[tuple[int, ...]]] = field(default_factory=dict)
    notes: tuple[str, ...] = ()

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
             "vectors": [bits(vector) for vector in vectors],
             "loop_states": {bits(vector): flag.loop_states[vector] for vector in vectors
                             if vector in flag.loop_states},
             "message": f"{flag.node} is {kind} in {len(vectors)} of {len(self.states)} vectors"
                        + "".join(f"; in {bits(vector)} with {flag.loop_states[vector]}"
                                  for vector in vectors if vector in flag.loop_states)}
            for flag in self.flags.values() for kind, vectors in sorted(flag.by_kind.items())]
        if self.shorts:
            findings.append({"rule": f"erc.{SHORT}", "cell": self.cell, "place": None, "node": "VDD",
                             "vectors": ["".join(map(str, vector)) for vector in self.shorts],
                             "message": f"VDD joins VSS through conducting channels in {len(self.shorts)} of "
                                        f"{len(self.states)} vectors"})
        return {"cell": self.cell, "inputs": list(self.inputs), "legal": self.legal, "vectors": len(self.states),
                "gate_nodes": list(self.gate_nodes), "findings": findings,
                "held": {node: [bits(vector) for vector in vectors] for node, vectors in sorted(self.held.items())},
                "three_state": {pin: {"enable": enable, "disabled": [bits(vector) for vector in
                                                                     self.disabled.get(pin, [])]}
                                for pin, enable in sorted(self.three_state.items())},
                "notes": list(self.notes)}


def bits(vector: tuple[int, ...]) -> str:
    return "".join(map(str, vector))


def vector_text(vectors) -> str:
    return " ".join(bits(vector) for vector in vectors)


def conducts(device: Device, gate: str) -> bool | None:
    """On, off, or None where the gate's level is not known."""
    level = LOGIC.get(gate)
    if level is None:
        return None
    return level == (1 if device.kind == "nmos" else 0)


def passes_well(device: Device, level: int) -> bool:
    """NMOS passes a 0 and PMOS a 1 at full swing."""
    return (device.kind == "nmos") == (level == 0)


def diode_end(device: Device, fixed) -> str | None:
    """The other end of a device whose gate joins one end of its channel at a node that no input or rail fixes."""
    if device.gate in fixed:
        return None
    if device.gate == device.drain:
        return device.source
    if device.gate == device.source:
        return device.drain
    return None


def reach(sources: list[str], level: int, edges: dict[str, list], stops: set[str], strong: bool) -> set[str]:
    found = set(sources)
    frontier = list(sources)
    while frontier:
        node = frontier.pop()
        if node in stops and node not in sources:
            continue
        for device, other, only in edges.get(node, ()):
            if only is not None and (only != level or strong):
                continue
            if strong and not passes_well(device, level):
                continue
            if other not in found:
                found.add(other)
                frontier.append(other)
    return found


def gate_state(device: Device, states: dict[str, str], assumed: dict[str, int] | None) -> str:
    if assumed and device.gate in assumed:
        return STRONG1 if assumed[device.gate] else STRONG0
    return states[device.gate]


def conduction(devices: list[Device], states: dict[str, str], forced: dict[str, bool] | None = None,
               assumed: dict[str, int] | None = None, fixed=()) -> tuple[dict[str, list], dict[str, list]]:
    """Channels that conduct, and channels that may, as edges between their nets, each with the one level
    it alone carries or None.

    forced settles the devices gated by the nodes it names, on or off, whatever their state. assumed gives
    the level that the devices gated by a node of a storage loop see, while the node itself settles freely.

    A diode-connected device conducts whatever its own node's state, but only while the gate end lies a
    threshold past the other end: an NMOS pulls its gate node down towards a low other end and pulls the
    other end up from a high gate node, a PMOS the reverse, and neither at full swing. A tie cell holds a
    node weak this way."""
    on: dict[str, list] = {}
    maybe: dict[str, list] = {}
    for device in devices:
        other = diode_end(device, fixed)
        if other is not None:
            into_gate = 0 if device.kind == "nmos" else 1
            on.setdefault(other, []).append((device, device.gate, into_gate))
            on.setdefault(device.gate, []).append((device, other, 1 - into_gate))
            continue
        if forced and device.gate in forced:
            state = forced[device.gate]
        else:
            state = conducts(device, gate_state(device, states, assumed))
        if state is False:
            continue
        table = on if state else maybe
        table.setdefault(device.drain, []).append((device, device.source, None))
        table.setdefault(device.source, []).append((device, device.drain, None))
    return on, maybe


def step(netlist: Netlist, fixed: dict[str, int], states: dict[str, str], free,
         forced: dict[str, bool] | None = None, assumed: dict[str, int] | None = None) -> dict[str, str]:
    """Each free node's state from the channels that its neighbours' states open."""
    on, maybe = conduction(netlist.devices, states, forced, assumed, fixed)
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
    possible = set()
    if maybe:
        possible = set().union(*(reach(list(fixed), level, joined, stops, strong=False) for level in (0, 1)))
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


def nodes_of(netlist: Netlist) -> set[str]:
    nodes = {net for device in netlist.devices for net in (device.drain, device.gate, device.source)}
    return nodes | set(netlist.ports)


def evaluate(netlist: Netlist, fixed: dict[str, int], forced: dict[str, bool] | None = None,
             assumed: dict[str, int] | None = None) -> dict[str, str]:
    """Settle every node for one vector, repeating until no node changes state.

    Where the states come round again without settling, as a cross-coupled pair's do when both of its
    pull-down trees conduct, each node that changes within that round is unknown from then on, and the
    devices it gates conduct or not as unknown. Every round found makes one node unknown at least, and a
    node once unknown stays so, so the evaluation always ends."""
    free = sorted(nodes_of(netlist) - set(fixed))
    states = {node: FLOATING for node in free}
    states.update({node: STRONG1 if level else STRONG0 for node, level in fixed.items()})
    unknown: set[str] = set()
    history: list[tuple[str, ...]] = []
    seen: dict[tuple[str, ...], int] = {}
    while True:
        settled = step(netlist, fixed, states, free, forced, assumed)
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


def shorted(netlist: Netlist, fixed: dict[str, int], states: dict[str, str],
            assumed: dict[str, int] | None = None) -> bool:
    """Whether channels that surely conduct join VDD to VSS."""
    on, _ = conduction(netlist.devices, states, assumed=assumed, fixed=fixed)
    return "VSS" in reach(["VDD"], 1, on, {"VDD", "VSS"}, strong=False)


def excused(netlist: Netlist, fixed: dict[str, int], states: dict[str, str], node: str,
            assumed: dict[str, int] | None = None) -> bool:
    """A node left unknown only because flagged nodes gate devices, which settles once those devices are."""
    flagged = {gate: True for gate, state in states.items() if state in (FIGHT, FLOATING) and gate not in fixed}
    if not flagged:
        return False
    for conducting in (True, False):
        trial = evaluate(netlist, fixed, {gate: conducting for gate in flagged}, assumed)
        if trial[node] == UNKNOWN:
            return False
    return True


# Storage loops

def loop_nodes(netlist: Netlist, fixed: set[str]) -> set[str]:
    """Nodes on a cycle through a gate: a node gates a device whose channel leads back to the node.

    A channel carries a level either way, and a fixed node, an input or a rail, breaks every path through it."""
    following: dict[str, set[str]] = {}
    through_gates = set()
    for device in netlist.devices:
        ends = [net for net in (device.drain, device.source) if net not in fixed]
        for net in ends:
            following.setdefault(net, set()).update(end for end in ends if end != net)
            if device.gate not in fixed:
                following.setdefault(device.gate, set()).add(net)
                through_gates.add((device.gate, net))

    def reached(start: str) -> set[str]:
        found, frontier = {start}, [start]
        while frontier:
            for other in following.get(frontier.pop(), ()):
                if other not in found:
                    found.add(other)
                    frontier.append(other)
        return found

    reaches = {node: reached(node) for node in following}
    found = set()
    for gate, net in through_gates:
        if gate in reaches.get(net, ()):
            found |= {node for node in reaches[gate] if gate in reaches.get(node, ())}
    return found


@dataclass(frozen=True)
class LoopState:
    """One consistent state of a vector's storage loops: the levels assumed at the cut nodes and what follows."""

    assumed: tuple[tuple[str, int], ...]
    states: dict[str, str]

    @property
    def text(self) -> str:
        return ", ".join(f"{node} = {level}" for node, level in self.assumed)


def loop_states(netlist: Netlist, fixed: dict[str, int], loops: set[str], states: dict[str, str],
                assumed: dict[str, int] | None = None) -> list[LoopState]:
    """Every consistent state of the loops that the plain evaluation leaves undecided.

    Each step cuts the first undecided loop node, assumes it at 0 and at 1 for the devices it gates, and
    settles the rest. A state where a cut node settles to the other level is not consistent and is dropped.
    A loop with no consistent state, such as a ring of an odd count of inverters, gives none."""
    assumed = assumed or {}
    gates = {device.gate for device in netlist.devices}
    undecided = sorted(node for node in loops & gates if states.get(node) == UNKNOWN and node not in assumed)
    if not undecided:
        return [LoopState(tuple(assumed.items()), states)]
    cut = undecided[0]
    found = []
    for level in (0, 1):
        trial = {**assumed, cut: level}
        settled = evaluate(netlist, fixed, assumed=trial)
        if any(LOGIC.get(settled[node]) == 1 - value for node, value in trial.items()):
            continue
        found += loop_states(netlist, fixed, loops, settled, trial)
    return found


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


def enables(three_state: dict[str, str] | None, schematic: Schematic, name: str) -> dict[str, logic.Function]:
    """Each declared three-state output with the condition, over the inputs, that drives it."""
    found = {}
    for pin, enable in (three_state or {}).items():
        if pin not in schematic.outputs:
            raise ErcError(f"{name}: three-state pin {pin} is not an output ({' '.join(schematic.outputs)})")
        try:
            found[pin] = logic.parse(pin, enable, tuple(schematic.inputs))
        except logic.LogicError as error:
            raise ErcError(f"{name}: enable of three-state pin {pin} can't be read: {error}") from None
    return found


def netlist_notes(netlist: Netlist) -> tuple[str, ...]:
    notes = []
    if not netlist.devices:
        notes.append("the netlist holds no MOS device, so no node feeds a gate")
    for kind, names in sorted(netlist.ignored.items()):
        listed = " ".join(names) if kind == "diode" else f"{len(names)} in all"
        notes.append(f"{kind}s conduct nothing at switch level and are read and ignored: {listed}")
    return tuple(notes)


def judge(netlist: Netlist, fixed: dict[str, int], node: str, loop_state: LoopState) -> str | None:
    kind = FLAG_OF.get(loop_state.states[node])
    if kind == "unknown" and excused(netlist, fixed, loop_state.states, node, dict(loop_state.assumed)):
        return None
    return kind


def analyse(netlist: Netlist, schematic: Schematic, legal: str | None = None,
            three_state: dict[str, str] | None = None) -> Report:
    """Every legal vector settled at switch level, with each consistent state of the storage loops tried.

    A node that every consistent state drives full swing, to levels that differ between them, is held and
    not flagged. A node that some consistent state leaves weak, fought or floating is flagged with it.
    A declared three-state output may float in the vectors whose enable is off."""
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
    driven_when = enables(three_state, schematic, netlist.name)

    gates = {device.gate for device in netlist.devices}
    gate_nodes = tuple(sorted((gates - set(SUPPLIES) - set(inputs)) | set(schematic.outputs)))
    loops = loop_nodes(netlist, set(SUPPLIES) | set(inputs))
    states = {}
    flags: dict[str, Flag] = {}
    held: dict[str, list[tuple[int, ...]]] = {}
    disabled: dict[str, list[tuple[int, ...]]] = {}
    shorts = []
    for vector in legal_vectors(inputs, legal, netlist.name):
        fixed = {**SUPPLY_LEVELS, **dict(zip(inputs, vector))}
        plain = evaluate(netlist, fixed)
        found = [LoopState((), plain)]
        if any(plain[node] == UNKNOWN for node in loops):
            found = loop_states(netlist, fixed, loops, plain) or found
        off = {pin for pin, enable in driven_when.items() if not enable.value(dict(zip(inputs, vector)))}
        states[vector] = {}
        for node in nodes_of(netlist):
            seen = {loop_state.states[node] for loop_state in found}
            if len(seen) == 1:
                states[vector][node] = seen.pop()
            elif seen <= {STRONG0, STRONG1}:
                states[vector][node] = HELD
            else:
                states[vector][node] = next(state for state in (loop_state.states[node] for loop_state in found)
                                            if state not in (STRONG0, STRONG1))
        for node in gate_nodes:
            if states[vector][node] == HELD:
                held.setdefault(node, []).append(vector)
            for loop_state in found:
                kind = judge(netlist, fixed, node, loop_state)
                if kind == "floating" and node in off:
                    disabled.setdefault(node, []).append(vector)
                    kind = None
                if kind is None:
                    continue
                flag = flags.setdefault(node, Flag(node))
                if vector in flag.by_kind.get(kind, []):
                    continue
                flag.by_kind.setdefault(kind, []).append(vector)
                if loop_state.assumed:
                    flag.loop_states.setdefault(vector, loop_state.text)
        if any(shorted(netlist, fixed, loop_state.states, dict(loop_state.assumed)) for loop_state in found):
            shorts.append(vector)
    for node, vectors in disabled.items():
        disabled[node] = sorted(set(vectors))
    return Report(netlist.name, inputs, tuple(schematic.outputs), gate_nodes, states, flags, tuple(shorts), legal,
                  held, dict(three_state or {}), disabled, netlist_notes(netlist))


def read_erc_netlist(text: str, name: str) -> Netlist:
    try:
        return read_netlist(text, name)
    except NetlistError as error:
        raise ErcError(str(error)) from None


# Three-state outputs

def declared_three_state(text: str, name: str, where: str) -> dict[str, str]:
    """The `* three_state PIN ENABLE` lines of a netlist that belong to the subcircuit `name`: those inside
    it, and those between the subcircuit before it and its .SUBCKT line."""
    found: dict[str, str] = {}
    waiting: dict[str, str] = {}
    inside = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1] if len(words) > 1 else ""
            if inside == name:
                found.update(waiting)
            waiting = {}
        elif head == ".ends":
            inside = None
        elif words[:2] == ["*", "three_state"]:
            if len(words) < 4:
                raise ErcError(f"{where}: a three_state line names a pin and the condition that drives it: {line}")
            into = waiting if inside is None else found if inside == name else {}
            if words[2] in into:
                raise ErcError(f"{where}: three-state pin {words[2]} is declared twice")
            into[words[2]] = line.split(None, 3)[3]
    return found


def read_liberty(path: Path) -> libparse.Group:
    try:
        return libparse.read(path)
    except libparse.LibertyError as error:
        raise ErcError(str(error)) from None


def liberty_three_state(library: libparse.Group, name: str) -> dict[str, str]:
    """The three-state pins of a Liberty cell, each with the negation of its three_state attribute, which
    gives the condition that leaves the pin undriven."""
    try:
        cell = library.child("cell", name)
    except libparse.LibertyError as error:
        raise ErcError(f"{name}: {error}") from None
    return {pin.name: f"!({pin.attributes['three_state']})" for pin in cell.children("pin")
            if "three_state" in pin.attributes}


def generator_three_state(name: str) -> dict[str, str]:
    """Our cell's THREE_STATE, where its generator declares one."""
    if not (cells.CELLS / name / "layout.py").is_file():
        return {}
    try:
        declared = getattr(cells.load_generator(name), "THREE_STATE", {})
    except cells.CellError as error:
        raise ErcError(f"{name}: {error}") from None
    if not isinstance(declared, dict) or not all(isinstance(item, str) for pair in declared.items() for item in pair):
        raise ErcError(f"cells/{name}/layout.py: THREE_STATE is not a table of pins and their enables")
    return declared


def merged_three_state(name: str, inputs: tuple[str, ...], *sources: tuple[str, dict[str, str]]) -> dict[str, str]:
    """One enable for each three-state pin, which every source that declares the pin must agree on."""
    merged: dict[str, tuple[str, str]] = {}
    for where, declared in sources:
        for pin, enable in declared.items():
            if pin not in merged:
                merged[pin] = (where, enable)
                continue
            first_where, first = merged[pin]
            try:
                same = logic.equivalent(first, enable, inputs)
            except logic.LogicError as error:
                raise ErcError(f"{name}: enable of three-state pin {pin} can't be read: {error}") from None
            if not same:
                raise ErcError(f"{name}: {first_where} drives {pin} while {first}, {where} while {enable}")
    return {pin: enable for pin, (_, enable) in merged.items()}


def check_cell(name: str, netlist_path: Path | None = None, schematic_path: Path | None = None,
               liberty: libparse.Group | None = None) -> Report:
    path = netlist_path or cells.BUILD / "extracted" / f"{name}.spice"
    if not path.is_file():
        raise ErcError(f"{name}: netlist {path} is missing")
    try:
        schematic = cells.read_schematic(schematic_path or cells.schematic_path(name), name)
        legal = cells.legal_statement(name)
    except cells.CellError as error:
        raise ErcError(f"{name}: {error}") from None
    text = path.read_text(errors="replace")
    sources = [("the generator", generator_three_state(name)), (path.name, declared_three_state(text, name, path.name))]
    if liberty is not None:
        sources.append(("the Liberty", liberty_three_state(liberty, name)))
    three_state = merged_three_state(name, tuple(schematic.inputs), *sources)
    return analyse(read_erc_netlist(text, name), schematic, legal, three_state)


def check_library(cdl: Path, liberty: Path | None = None) -> dict[str, Report | ErcError]:
    """Every subcircuit of a library's CDL that has a *.PININFO line, each judged alone, or the error that
    stopped it."""
    if not cdl.is_file():
        raise ErcError(f"library netlist {cdl} is missing")
    text = cdl.read_text(errors="replace")
    library = read_liberty(liberty) if liberty is not None else None
    try:
        schematics = read_pininfo(text, cdl.name)
    except NetlistError as error:
        raise ErcError(str(error)) from None
    verdicts: dict[str, Report | ErcError] = {}
    for name, schematic in schematics.items():
        try:
            undeclared = [port for port, direction in schematic.directions.items() if direction is None]
            if undeclared:
                raise ErcError(f"{name}: PININFO gives no direction for {', '.join(undeclared)}")
            sources = [(cdl.name, declared_three_state(text, name, cdl.name))]
            if library is not None:
                sources.append((liberty.name, liberty_three_state(library, name)))
            three_state = merged_three_state(name, tuple(schematic.inputs), *sources)
            verdicts[name] = analyse(read_erc_netlist(text, name), schematic, None, three_state)
        except ErcError as error:
            verdicts[name] = error
    return verdicts


def write_report(report: Report, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{report.cell}.json"
    path.write_text(json.dumps(report.to_json(), indent=1) + "\n")
    return path


@dataclass(frozen=True)
class Case:
    """A netlist of tests/cases/erc with the flags it must raise, none for a clean case, and the nodes it holds.

    Nodes in out_of_band are the ones that the schematic sweep must read out of band at one sign-off corner at
    least, where the static rule sees a good level. A case with sweep set, or with such nodes, is also simulated."""

    path: Path
    name: str
    expected: dict[tuple[str, str], tuple[tuple[int, ...], ...]]
    out_of_band: tuple[str, ...] = ()
    sweep: bool = False
    legal: str | None = None
    held: dict[str, tuple[tuple[int, ...], ...]] = field(default_factory=dict)
    three_state: dict[str, str] = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        return not self.expected and not self.out_of_band

    @property
    def simulated(self) -> bool:
        return self.sweep or bool(self.out_of_band)


def read_vectors(words: list[str], line: str, where: str) -> tuple[tuple[int, ...], ...]:
    if not all(set(vector) <= {"0", "1"} for vector in words):
        raise ErcError(f"{where}: a vector that is not of 0 and 1: {line}")
    return tuple(tuple(int(bit) for bit in vector) for vector in words)


def read_case(path: Path) -> Case:
    """A case's expectations: `* expect clean`, `* expect NODE KIND VECTORS`, `* expect NODE held VECTORS`,
    `* expect out_of_band NODES` and `* sweep`, with the vectors in the order of the inputs of its *.PININFO
    line, the vectors it allows, `* legal EXPRESSION`, and its three-state outputs, `* three_state PIN ENABLE`."""
    expected = {}
    held = {}
    out_of_band = []
    name = legal = None
    clean = sweep = False
    text = path.read_text()
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["*", "expect"] and words[2:] == ["clean"]:
            clean = True
        elif words[:3] == ["*", "expect", "out_of_band"]:
            if len(words) < 4:
                raise ErcError(f"{path.name}: garbled expectation: {line}")
            out_of_band += words[3:]
        elif words[:2] == ["*", "expect"]:
            if len(words) < 4:
                raise ErcError(f"{path.name}: garbled expectation: {line}")
            node, kind = words[2], words[3]
            if kind != "held" and kind not in KINDS_OF_FINDING:
                kinds = ", ".join(sorted(KINDS_OF_FINDING))
                raise ErcError(f"{path.name}: {kind} is not a kind of flag ({kinds}) nor held: {line}")
            # A cell without inputs has one vector, the empty one, which the line gives by naming none
            vectors = read_vectors(words[4:], line, path.name) or ((),)
            if kind == "held":
                held[node] = vectors
            else:
                expected[(node, kind)] = vectors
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
    lengths = {len(vector) for vectors in [*expected.values(), *held.values()] for vector in vectors}
    if lengths - {len(inputs)}:
        raise ErcError(f"{path.name}: a vector whose length is not that of the inputs {' '.join(inputs)}")
    if legal is not None:
        legal_vectors(tuple(inputs), legal, path.name)
    three_state = declared_three_state(text, name, path.name)
    return Case(path, name, expected, tuple(out_of_band), sweep, legal, held, three_state)


def run_case(case: Case) -> Report:
    schematic = cells.read_schematic(case.path, case.name)
    return analyse(read_erc_netlist(case.path.read_text(), case.name), schematic, case.legal, case.three_state)


def found_held(report: Report) -> dict[str, tuple[tuple[int, ...], ...]]:
    return {node: tuple(vectors) for node, vectors in report.held.items()}


def found_flags(report: Report) -> dict[tuple[str, str], tuple[tuple[int, ...], ...]]:
    found = {(flag.node, kind): tuple(vectors) for flag in report.flags.values()
             for kind, vectors in flag.by_kind.items()}
    if report.shorts:
        found[("VDD", SHORT)] = tuple(report.shorts)
    return found
