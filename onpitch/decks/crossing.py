"""Degraded-level ERC across cells: no net may join a stated-swing output to an input that needs full swing."""

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from onpitch import cells, kit
from onpitch.decks.erc import ErcError
from onpitch.report import shown
from onpitch.spice import netlist

RULE = "erc.full_swing_input"
VERILOG_SUFFIXES = (".v",)
CDL_SUFFIXES = (".cdl", ".sp", ".spice")


class CrossingError(ErcError):
    pass


@dataclass(frozen=True)
class CellPins:
    """What the rule needs of a cell: its pins in order, their directions, and its swings."""

    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    full_swing_inputs: tuple[str, ...] = ()
    stated: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict[str, str | None]


@dataclass
class Block:
    """A block's or an array's instances and the pairs of net names that assign statements join."""

    name: str
    path: Path
    instances: list[Instance]
    joins: list[tuple[str, str]] = field(default_factory=list)
    inputs: frozenset[str] = frozenset()

    def nets(self) -> dict[str, str]:
        """Each net name to the name of the net it belongs to once every join is made."""
        parent: dict[str, str] = {}

        def root(net: str) -> str:
            while parent.setdefault(net, net) != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for instance in self.instances:
            for net in instance.pins.values():
                if net is not None:
                    root(net)
        for first, second in self.joins:
            a, b = root(first), root(second)
            if a != b:
                parent[max(a, b)] = min(a, b)
        return {net: root(net) for net in list(parent)}


@dataclass(frozen=True)
class End:
    instance: str
    cell: str
    pin: str
    net: str

    def to_json(self) -> dict:
        return {"instance": self.instance, "cell": self.cell, "pin": self.pin}


@dataclass(frozen=True)
class Finding:
    block: str
    driver: End
    receiver: End
    levels: tuple

    @property
    def message(self) -> str:
        low, high = self.levels
        through = f" (joined to {self.receiver.net})" if self.receiver.net != self.driver.net else ""
        return (f"{self.driver.net}{through} joins {self.driver.instance} ({self.driver.cell}) {self.driver.pin}, "
                f"stated swing {low} V to {high} V, to {self.receiver.instance} ({self.receiver.cell}) "
                f"{self.receiver.pin}, which needs full swing")

    def to_json(self) -> dict:
        return {"rule": RULE, "cell": self.block, "place": None, "net": self.driver.net,
                "driver": self.driver.to_json(), "receiver": self.receiver.to_json(), "message": self.message}


@dataclass
class Report:
    block: Block
    nets: int
    stated_outputs: int
    full_swing_inputs: int
    findings: list[Finding]

    def to_json(self) -> dict:
        return {
            "cell": self.block.name,
            "netlist": shown(self.block.path),
            "instances": len(self.block.instances),
            "nets": self.nets,
            "stated_outputs": self.stated_outputs,
            "full_swing_inputs": self.full_swing_inputs,
            "findings": [finding.to_json() for finding in self.findings],
        }


# Cells

def read_kit_cells(path: Path) -> dict[str, CellPins]:
    """Every subcircuit of the kit's CDL with the directions of its *.PININFO line."""
    if not path.is_file():
        raise CrossingError(f"kit netlist {shown(path)} is missing")
    try:
        found = netlist.read_pininfo(path.read_text(errors="replace"), shown(path))
    except netlist.NetlistError as error:
        raise CrossingError(str(error)) from None
    if not found:
        raise CrossingError(f"kit netlist {shown(path)} holds no subcircuit with a *.PININFO line")
    return {name: CellPins(name, pins.ports, tuple(pins.inputs), tuple(pins.outputs))
            for name, pins in found.items()}


class Library:
    """Our cells of a sign-off configuration and the kit's standard cells, each read once."""

    def __init__(self, config: Path = cells.CONFIG, kit_netlist: Path | None = None):
        self.config = config
        self.kit_netlist = kit_netlist
        try:
            self.ours = cells.cell_names(config)
        except cells.CellError as error:
            raise CrossingError(str(error)) from None
        self.known: dict[str, CellPins] = {}
        self.kit: dict[str, CellPins] | None = None

    def cell(self, name: str) -> CellPins:
        if name not in self.known:
            self.known[name] = self.our_cell(name) if name in self.ours else self.kit_cell(name)
        return self.known[name]

    def our_cell(self, name: str) -> CellPins:
        try:
            schematic = cells.read_schematic(cells.schematic_path(name), name)
            full_swing = cells.full_swing_inputs(name)
            stated = cells.stated_levels(name, self.config)
        except cells.CellError as error:
            raise CrossingError(f"{name}: {error}") from None
        strangers = [pin for pin in stated if pin not in schematic.outputs]
        if strangers:
            raise CrossingError(f"{name}: {shown(self.config)} states levels for {', '.join(strangers)}, "
                                f"which is not an output")
        return CellPins(name, schematic.ports, tuple(schematic.inputs), tuple(schematic.outputs), full_swing, stated)

    def kit_cell(self, name: str) -> CellPins:
        if self.kit is None:
            self.kit = read_kit_cells(self.kit_netlist or kit.stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl")
        if not name.startswith(kit.CELL_PREFIX) or name not in self.kit:
            raise CrossingError(f"{name} is neither a cell of {shown(self.config)} nor a kit standard cell")
        return self.kit[name]


# Verilog

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<directive>`[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<symbol>[()\[\]{}:;,.=#])
""", re.X | re.S)

DIRECTIVES = ("`timescale", "`default_nettype", "`celldefine", "`endcelldefine")
DECLARATIONS = {"input", "output", "inout", "wire", "tri", "supply0", "supply1", "wand", "wor"}
DIRECTIONS = {"input", "output", "inout"}
KEYWORDS = DECLARATIONS | {"module", "endmodule", "assign", "reg", "always", "initial", "parameter", "localparam",
                           "generate", "endgenerate", "function", "task", "genvar", "integer", "specify"}
RADIX = {"b": 2, "o": 8, "d": 10, "h": 16}


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


def tokens(text: str, where: str) -> list[Token]:
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CrossingError(f"{where} line {line}: unreadable text {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "directive" and not value.startswith(DIRECTIVES):
            raise CrossingError(f"{where} line {line}: compiler directive {value.split()[0]} is not read")
        if kind == "escaped":
            found.append(Token("name", value[1:], line))
        elif kind in ("constant", "number", "name", "symbol"):
            found.append(Token(kind, re.sub(r"\s+", "", value), line))
        line += value.count("\n")
        position = match.end()
    return found


def constant_bits(text: str, where: str) -> list[str]:
    """A sized constant as one net a bit, named 1'b0, 1'b1, 1'bx or 1'bz."""
    size, _, rest = text.partition("'")
    rest = rest.lstrip("sS")
    radix, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    if not size:
        raise CrossingError(f"{where}: unsized constant {text} can't be given a width")
    width = int(size)
    if radix == "b":
        bits = digits
    elif set(digits) <= set("0123456789abcdef") and int(digits, RADIX[radix]) < 2 ** width:
        bits = format(int(digits, RADIX[radix]), "b")
    else:
        raise CrossingError(f"{where}: constant {text} is not read")
    bits = bits.rjust(width, "0")
    if len(bits) != width or not set(bits) <= set("01xz?"):
        raise CrossingError(f"{where}: constant {text} does not fit its width")
    return [f"1'b{bit.replace('?', 'z')}" for bit in bits]


class VerilogReader:
    """One structural module, as OpenROAD writes it, into instances and assign joins."""

    def __init__(self, path: Path):
        self.path = path
        self.where = path.name
        self.ranges: dict[str, tuple[int, int]] = {}
        self.scalars: set[str] = set()
        self.inputs: set[str] = set()

    def fail(self, token: Token, message: str):
        raise CrossingError(f"{self.where} line {token.line}: {message}")

    def read(self) -> Block:
        found = tokens(self.path.read_text(errors="replace"), self.where)
        modules = [token for token in found if token.kind == "name" and token.text == "module"]
        if len(modules) != 1:
            raise CrossingError(f"{self.where}: holds {len(modules)} modules, the rule reads one")
        if found[0].text != "module" or len(found) < 3 or found[1].kind != "name":
            raise CrossingError(f"{self.where}: does not open with a module")
        name = found[1].text
        body = found[2:]
        if body and body[0].text == ";":
            statements = self.statements(body[1:])
        else:
            statements = self.statements(body)
            if not statements:
                raise CrossingError(f"{self.where}: module {name} has no port list")
            self.header(statements.pop(0))
        instances, joins = [], []
        for statement in statements:
            head = statement[0]
            if head.kind == "name" and head.text in DECLARATIONS:
                joins += self.declaration(statement)
            elif head.kind == "name" and head.text == "assign":
                joins += self.assignments(statement[1:])
            elif head.kind == "name" and head.text not in KEYWORDS:
                instances.append(self.instance(statement))
            else:
                self.fail(head, f"{head.text!r} opens a statement that is not structural")
        names = [instance.name for instance in instances]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise CrossingError(f"{self.where}: instance {', '.join(twice)} is named twice")
        return Block(name, self.path, instances, joins, frozenset(self.inputs))

    def statements(self, found: list[Token]) -> list[list[Token]]:
        statements, current = [], []
        for token in found:
            if token.kind == "name" and token.text == "endmodule" and not current:
                return statements
            if token.kind == "symbol" and token.text == ";":
                if not current:
                    self.fail(token, "empty statement")
                statements.append(current)
                current = []
            else:
                current.append(token)
        raise CrossingError(f"{self.where}: no endmodule after its last statement")

    def header(self, statement: list[Token]):
        """The port list, plain names or ANSI declarations."""
        if not statement:
            return
        if statement[0].text != "(" or statement[-1].text != ")":
            self.fail(statement[0], "garbled module header")
        inner = statement[1:-1]
        if not inner:
            return
        context = None
        for item in self.split(inner, ","):
            if item and item[0].text in DIRECTIONS:
                context = item[:-1]
                self.declaration(item)
            elif len(item) == 1 and item[0].kind == "name":
                if context:
                    self.declaration([*context, item[0]])
            else:
                self.fail(item[0] if item else statement[0], "garbled port in the module header")

    def split(self, found: list[Token], separator: str) -> list[list[Token]]:
        """Split at separators outside brackets, braces and parentheses."""
        parts, current, depth = [], [], 0
        for token in found:
            if token.kind == "symbol" and token.text in "([{":
                depth += 1
            elif token.kind == "symbol" and token.text in ")]}":
                depth -= 1
                if depth < 0:
                    self.fail(token, f"unmatched {token.text!r}")
            if depth == 0 and token.kind == "symbol" and token.text == separator:
                parts.append(current)
                current = []
            else:
                current.append(token)
        if depth:
            self.fail(found[-1], "unclosed bracket")
        parts.append(current)
        return parts

    def number(self, token: Token) -> int:
        if token.kind != "number":
            self.fail(token, f"{token.text!r} is not an index")
        return int(token.text)

    def declaration(self, statement: list[Token]) -> list[tuple[str, str]]:
        rest = [token for token in statement[1:] if token.text not in ("wire", "signed", "reg")]
        if statement[0].text in DIRECTIONS and any(token.text == "reg" for token in statement):
            self.fail(statement[0], "a reg port is not structural")
        bounds = None
        if rest and rest[0].text == "[":
            if len(rest) < 5 or rest[2].text != ":" or rest[4].text != "]":
                self.fail(rest[0], "garbled range")
            bounds = (self.number(rest[1]), self.number(rest[3]))
            rest = rest[5:]
        joins = []
        for item in self.split(rest, ","):
            if not item or item[0].kind != "name":
                self.fail(statement[0], f"garbled {statement[0].text} declaration")
            name = item[0].text
            if (bounds and name in self.scalars) or (name in self.ranges and self.ranges[name] != bounds):
                self.fail(item[0], f"{name} is declared twice with different widths")
            if bounds:
                self.ranges[name] = bounds
            else:
                self.scalars.add(name)
            if statement[0].text == "input":
                self.inputs.update(self.bits(item[:1]))
            if len(item) > 1:
                if item[1].text != "=":
                    self.fail(item[1], f"garbled declaration of {name}")
                joins += self.join(item[:1], item[2:])
        return joins

    def assignments(self, statement: list[Token]) -> list[tuple[str, str]]:
        joins = []
        for item in self.split(statement, ","):
            equals = [index for index, token in enumerate(item) if token.text == "="]
            if len(equals) != 1:
                self.fail(item[0] if item else statement[0], "garbled assign")
            joins += self.join(item[:equals[0]], item[equals[0] + 1:])
        return joins

    def join(self, left: list[Token], right: list[Token]) -> list[tuple[str, str]]:
        first, second = self.bits(left), self.bits(right)
        if len(first) != len(second):
            self.fail(left[0], f"assign joins {len(first)} bits to {len(second)}")
        return list(zip(first, second))

    def bits(self, expression: list[Token]) -> list[str]:
        """The nets of an expression, most significant first."""
        if not expression:
            raise CrossingError(f"{self.where}: empty expression")
        head = expression[0]
        if head.text == "{":
            if expression[-1].text != "}":
                self.fail(head, "unclosed concatenation")
            inner = expression[1:-1]
            if inner and inner[0].kind == "number":
                self.fail(head, "replication is not read")
            return [bit for part in self.split(inner, ",") for bit in self.bits(part)]
        if head.kind == "constant" and len(expression) == 1:
            return constant_bits(head.text, f"{self.where} line {head.line}")
        if head.kind != "name" or head.text in KEYWORDS:
            self.fail(head, f"{head.text!r} is not a net")
        name = head.text
        select = expression[1:]
        if not select:
            if name in self.ranges:
                high, low = self.ranges[name]
                step = -1 if high >= low else 1
                return [f"{name}[{index}]" for index in range(high, low + step, step)]
            return [name]
        if name not in self.ranges:
            self.fail(head, f"{name} is not declared as a bus")
        high, low = self.ranges[name]
        if len(select) == 3 and select[0].text == "[" and select[2].text == "]":
            indices = [self.number(select[1])]
        elif len(select) == 5 and select[0].text == "[" and select[2].text == ":" and select[4].text == "]":
            first, last = self.number(select[1]), self.number(select[3])
            step = -1 if first >= last else 1
            indices = list(range(first, last + step, step))
        else:
            self.fail(head, f"garbled select of {name}")
        for index in indices:
            if not min(high, low) <= index <= max(high, low):
                self.fail(head, f"{name}[{index}] is outside {name}[{high}:{low}]")
        return [f"{name}[{index}]" for index in indices]

    def instance(self, statement: list[Token]) -> Instance:
        cell = statement[0].text
        rest = statement[1:]
        if rest and rest[0].text == "#":
            self.fail(rest[0], f"instance of {cell} with parameters")
        if len(rest) < 3 or rest[0].kind != "name" or rest[1].text != "(" or rest[-1].text != ")":
            self.fail(statement[0], f"garbled instance of {cell}")
        name = rest[0].text
        pins: dict[str, str | None] = {}
        for connection in self.split(rest[2:-1], ","):
            if not connection and len(rest) == 3:
                break
            if (len(connection) < 4 or connection[0].text != "." or connection[1].kind != "name"
                    or connection[2].text != "(" or connection[-1].text != ")"):
                self.fail(connection[0] if connection else rest[0],
                          f"instance {name} connects a pin by position or garbled")
            pin = connection[1].text
            if pin in pins:
                self.fail(connection[1], f"instance {name} connects pin {pin} twice")
            inner = connection[3:-1]
            if not inner:
                pins[pin] = None
                continue
            nets = self.bits(inner)
            if len(nets) != 1:
                self.fail(connection[1], f"instance {name} pin {pin} gets {len(nets)} bits")
            pins[pin] = nets[0]
        return Instance(name, cell, pins)


def read_verilog(path: Path) -> Block:
    return VerilogReader(path).read()


# CDL

def read_cdl(path: Path, library: Library) -> Block:
    """The one subcircuit that no other instantiates, whose X instances connect by position."""
    where = path.name
    try:
        subcircuits = netlist.read_subcircuits(path.read_text(errors="replace"), where)
    except netlist.NetlistError as error:
        raise CrossingError(str(error)) from None
    definitions = {name: subcircuit.ports for name, subcircuit in subcircuits.items()}
    bodies = {name: subcircuit.lines for name, subcircuit in subcircuits.items()}

    def instances_of(name: str) -> list[tuple[str, str, list[str]]]:
        found = []
        for words in bodies[name]:
            if not words[0].upper().startswith("X"):
                raise CrossingError(f"{where}: {name} holds {words[0]}, which is not an instance of a cell")
            if "/" in words:
                slash = words.index("/")
                nets, master = words[1:slash], (words[slash + 1:] or [""])[0]
            else:
                positional = [word for word in words[1:] if "=" not in word]
                nets, master = positional[:-1], (positional or [""])[-1]
            if not master or "=" in master:
                raise CrossingError(f"{where}: instance {words[0]} names no cell")
            found.append((words[0], master, nets))
        return found

    parsed = {name: instances_of(name) for name in definitions
              if name not in library.ours and not name.startswith(kit.CELL_PREFIX)}
    used = {master for found in parsed.values() for _, master, _ in found}
    tops = [name for name in parsed if name not in used]
    if len(tops) != 1:
        raise CrossingError(f"{where}: holds {len(tops)} subcircuits that no other instantiates "
                            f"({', '.join(tops) or 'none'}), the rule reads one")
    top = tops[0]
    instances = []
    for instance, master, nets in parsed[top]:
        try:
            ports = library.cell(master).ports
        except CrossingError as error:
            raise CrossingError(f"{where}: instance {instance}: {error}") from None
        if master in definitions and set(definitions[master]) != set(ports):
            raise CrossingError(f"{where}: its .SUBCKT {master} has pins {' '.join(definitions[master])}, "
                                f"the cell has {' '.join(ports)}")
        order = definitions.get(master, ports)
        if len(nets) != len(order):
            raise CrossingError(f"{where}: instance {instance} connects {len(nets)} nets, {master} has "
                                f"{len(order)} pins ({' '.join(order)})")
        instances.append(Instance(instance, master, dict(zip(order, nets))))
    names = [instance.name for instance in instances]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CrossingError(f"{where}: instance {', '.join(twice)} is named twice")
    return Block(top, path, instances)


# Rule

def read_block(path: Path, library: Library) -> Block:
    if not path.is_file():
        raise CrossingError(f"netlist {path} is missing")
    suffix = path.suffix.lower()
    if suffix in VERILOG_SUFFIXES:
        return read_verilog(path)
    if suffix in CDL_SUFFIXES:
        return read_cdl(path, library)
    raise CrossingError(f"{path.name}: suffix {path.suffix or '(none)'} is neither Verilog "
                        f"({', '.join(VERILOG_SUFFIXES)}) nor CDL ({', '.join(CDL_SUFFIXES)})")


def analyse(block: Block, library: Library) -> Report:
    nets = block.nets()
    drivers: dict[str, list[tuple[End, tuple]]] = {}
    receivers: dict[str, list[End]] = {}
    for instance in block.instances:
        try:
            cell = library.cell(instance.cell)
        except CrossingError as error:
            raise CrossingError(f"{block.path.name}: instance {instance.name}: {error}") from None
        strangers = [pin for pin in instance.pins if pin not in cell.ports]
        if strangers:
            raise CrossingError(f"{block.path.name}: instance {instance.name} connects {', '.join(strangers)}, "
                                f"which {cell.name} does not have (its pins are {' '.join(cell.ports)})")
        for pin, net in instance.pins.items():
            if net is None:
                continue
            end = End(instance.name, cell.name, pin, net)
            if pin in cell.stated:
                drivers.setdefault(nets[net], []).append((end, cell.stated[pin]))
            if pin in cell.full_swing_inputs:
                receivers.setdefault(nets[net], []).append(end)
    findings = [Finding(block.name, driver, receiver, levels)
                for root, driven in drivers.items() for driver, levels in driven
                for receiver in receivers.get(root, ())]
    findings.sort(key=lambda finding: (finding.driver.net, finding.driver.instance, finding.receiver.instance,
                                       finding.receiver.pin))
    return Report(block, len(set(nets.values())), sum(map(len, drivers.values())),
                  sum(map(len, receivers.values())), findings)


def check_block(path: Path, library: Library | None = None) -> Report:
    library = library or Library()
    return analyse(read_block(path, library), library)


def write_report(report: Report, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{report.block.name}.json"
    path.write_text(json.dumps(report.to_json(), indent=1) + "\n")
    return path
