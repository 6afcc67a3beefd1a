"""The operand bench: the ripple-carry array adds directed and random operands, judged against Icarus."""

import dataclasses
import json
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from onpitch import cells, kit, spec
from onpitch.bench import sweep
from onpitch.progress import simulated
from onpitch.spice import measure, ngspice
from onpitch.spice.measure import FALL, RISE
from onpitch.spice.netlist import SUPPLIES, NetlistError, subcircuit
from onpitch.spice.ngspice import node

WORK = cells.BUILD / "operands"
RTL = spec.ROOT / "rtl"
REFERENCE = RTL / "rca8_ref.v"
TESTBENCH = RTL / "rca8_tb.v"
TOP = "rca8_tb"
WORDS = "operands.hex"
REPORT = "operands.json"
FIGURES = ("operands", "mismatches", "ripple_ps")

# Cap the step at 50 ps, not the sweep's 10 ps, which took two and a half times as long. At tt
# the ripple then reads 2087 ps against 2062 ps with 10 ps steps, 1.2% more.
LARGEST_STEP = 50e-12

WIDTH = 8
MASK = (1 << WIDTH) - 1
INPUTS = (*(f"A[{bit}]" for bit in range(WIDTH)), *(f"B[{bit}]" for bit in range(WIDTH)), "CI")
OUTPUTS = (*(f"S[{bit}]" for bit in range(WIDTH)), "CO")


class OperandsError(Exception):
    pass


@dataclass(frozen=True)
class Operand:
    a: int
    b: int
    carry_in: int

    def vector(self) -> tuple[int, ...]:
        """Bits in the order of INPUTS."""
        return (*((self.a >> bit) & 1 for bit in range(WIDTH)), *((self.b >> bit) & 1 for bit in range(WIDTH)),
                self.carry_in)

    def word(self) -> int:
        return self.carry_in << 2 * WIDTH | self.b << WIDTH | self.a

    def describe(self) -> str:
        return f"A 0x{self.a:02x} B 0x{self.b:02x} CI {self.carry_in}"


@dataclass(frozen=True)
class Sum:
    """S[0] first. None marks a bit read between the bands."""

    bits: tuple[int | None, ...]
    carry_out: int | None

    @classmethod
    def of(cls, value: int, carry_out: int) -> "Sum":
        return cls(tuple((value >> bit) & 1 for bit in range(WIDTH)), carry_out)

    def describe(self) -> str:
        def shown(bit):
            return "x" if bit is None else str(bit)
        return f"S {''.join(shown(bit) for bit in reversed(self.bits))} CO {shown(self.carry_out)}"


@dataclass(frozen=True)
class Mismatch:
    index: int
    operand: Operand
    read: Sum
    reference: Sum

    def describe(self) -> str:
        return (f"mismatch in operand {self.index}, {self.operand.describe()}: the array reads "
                f"{self.read.describe()}, Icarus gives {self.reference.describe()}")


@dataclass(frozen=True)
class Ripple:
    index: int
    edge: str
    delay: float


@dataclass
class Result:
    name: str
    conditions: sweep.Conditions
    seed: int
    operands: list[Operand]
    periods: list[sweep.Period]
    volts: list[dict[str, float]]
    reads: list[Sum]
    references: list[Sum]
    mismatches: list[Mismatch]
    ripples: list[Ripple]
    figures: dict[str, float] = field(default_factory=dict)
    report: Path | None = None


# Operands

def directed() -> list[Operand]:
    """A carry through all eight slices, from CI up and down with A ^ B = 0xFF, then generated in slice 0."""
    return [
        Operand(MASK, 0, 0), Operand(MASK, 0, 1), Operand(MASK, 0, 0),
        Operand(0, MASK, 0), Operand(0, MASK, 1), Operand(0, MASK, 0),
        Operand(MASK, 0, 0), Operand(MASK, 1, 0), Operand(MASK, 0, 0), Operand(MASK, 1, 1),
    ]


def random_operands(count: int, seed: int) -> list[Operand]:
    draw = random.Random(seed)
    return [Operand(draw.randrange(MASK + 1), draw.randrange(MASK + 1), draw.randrange(2)) for _ in range(count)]


def operands_for(seed: int | None = None, count: int | None = None) -> list[Operand]:
    array = spec.current()["array"]
    return directed() + random_operands(array["operands"] if count is None else count,
                                        array["seed"] if seed is None else seed)


def ripples(operands: list[Operand]) -> list[int]:
    """Operands reached by CI alone toggling while every slice propagates, so that the carry crosses all of them."""
    return [index for index, (before, after) in enumerate(zip(operands, operands[1:]), 1)
            if (before.a, before.b) == (after.a, after.b) and before.a ^ before.b == MASK
            and before.carry_in != after.carry_in]


# Levels

def bit(volts: float, vdd: float, levels: dict | None = None) -> int | None:
    """0 at or below vol_max * vdd, 1 at or above voh_min * vdd, None between."""
    levels = levels or spec.current()["levels"]
    if volts <= levels["vol_max"] * vdd:
        return 0
    if volts >= levels["voh_min"] * vdd:
        return 1
    return None


def read_sum(volts: dict[str, float], vdd: float, levels: dict | None = None) -> Sum:
    return Sum(tuple(bit(volts[f"S[{index}]"], vdd, levels) for index in range(WIDTH)), bit(volts["CO"], vdd, levels))


def compare(operands: list[Operand], reads: list[Sum], references: list[Sum]) -> list[Mismatch]:
    if not len(operands) == len(reads) == len(references):
        raise OperandsError(f"{len(operands)} operands, {len(reads)} sums read and {len(references)} references")
    return [Mismatch(index, operand, read, reference)
            for index, (operand, read, reference) in enumerate(zip(operands, reads, references))
            if read != reference]


# Reference

def reference(operands: list[Operand], folder: Path) -> list[Sum]:
    """What Icarus running the behavioural reference gives for each operand."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise OperandsError(f"{tool} is not on PATH")
    for path in (REFERENCE, TESTBENCH):
        if not path.is_file():
            raise OperandsError(f"{path} is missing")
    if not operands:
        raise OperandsError("no operands to compare")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WORDS).write_text("".join(f"{operand.word():05x}\n" for operand in operands))
    binary = folder / f"{TOP}.vvp"
    log = folder / "icarus.log"

    compiled = subprocess.run(["iverilog", "-s", TOP, "-o", str(binary), str(REFERENCE), str(TESTBENCH)],
                              capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise OperandsError(f"iverilog exit {compiled.returncode}, see {log}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+count={len(operands)}"], cwd=folder, capture_output=True,
                         text=True)
    log.write_text(compiled.stdout + compiled.stderr + ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise OperandsError(f"vvp exit {ran.returncode}, see {log}")

    lines = [line for line in ran.stdout.splitlines() if line.strip()]
    if len(lines) != len(operands):
        raise OperandsError(f"Icarus printed {len(lines)} lines for {len(operands)} operands, see {log}")
    sums = []
    for operand, line in zip(operands, lines):
        words = line.split()
        if len(words) != 5 or not all(re.fullmatch(r"[0-9a-f]+", word) for word in words):
            raise OperandsError(f"unreadable Icarus line: {line}")
        a, b, carry_in, value, carry_out = (int(word, 16) for word in words)
        if Operand(a, b, carry_in) != operand:
            raise OperandsError(f"Icarus added {Operand(a, b, carry_in).describe()} in place of {operand.describe()}")
        sums.append(Sum.of(value, carry_out))
    return sums


# Deck

def bench_pin(port: str) -> str:
    """Bus pins lose their brackets on the bench, since ngspice reads v(a[0]) as an index.

    The cell's instance joins its ports by position, so the bench's nets may be named apart from them.
    """
    return re.sub(r"\[(\d+)\]", r"\1", port)


def netlist_ports(text: str, name: str) -> tuple[str, ...]:
    try:
        ports = subcircuit(text, name, "netlist").ports
    except NetlistError as error:
        raise OperandsError(str(error)) from None
    wanted = (*INPUTS, *OUTPUTS, *SUPPLIES)
    missing = [port for port in wanted if port not in ports]
    extra = [port for port in ports if port not in wanted]
    if missing or extra or len(set(ports)) != len(ports):
        raise OperandsError(f"the ports of {name} are not those of an {WIDTH}-bit adder"
                            + (f", {' '.join(missing)} missing" if missing else "")
                            + (f", {' '.join(extra)} extra" if extra else ""))
    return ports


# Run

def measure_ripple(index: int, operand: Operand, period: sweep.Period, columns, vdd: float) -> Ripple:
    level = vdd * spec.current()["stimulus"]["delay_pct"] / 100
    edge = RISE if operand.carry_in else FALL
    time = columns["time"]
    moments = {}
    for pin in ("CI", "CO"):
        moment = sweep.last_crossing(time, columns[f"v({node(pin)})"], level, edge, period)
        if moment is None:
            raise OperandsError(f"{pin} never {edge}s through {level:.3g} V in operand {index}, {operand.describe()}")
        moments[pin] = moment
    return Ripple(index, edge, moments["CO"] - moments["CI"])


def slowest(found: list[Ripple]) -> Ripple:
    if not found:
        raise OperandsError("no operand ripples a carry from CI through every slice")
    return max(found, key=lambda ripple: ripple.delay)


def simulate(name: str, conditions: sweep.Conditions, operands: list[Operand], seed: int,
             shown: bool = False) -> Result:
    vdd = conditions.vdd
    levels = spec.current()["levels"]
    if not conditions.netlist.is_file():
        raise OperandsError(f"netlist {conditions.netlist} is missing")
    text = conditions.netlist.read_text(errors="replace")
    ports = netlist_ports(text, name)
    header_text = conditions.header.read_text(errors="replace") if conditions.header.is_file() else ""
    if not header_text:
        raise OperandsError(f"header {conditions.header} is missing or empty")
    folder = conditions.folder
    folder.mkdir(parents=True, exist_ok=True)
    references = reference(operands, folder)

    # Deck and run
    # ngspice runs in the folder, so every path it includes is absolute
    bench = dataclasses.replace(conditions, header=conditions.header.resolve(), netlist=conditions.netlist.resolve())
    periods = sweep.timeline([operand.vector() for operand in operands],
                             spec.current()["array"]["period_ns"] * 1e-9)
    probes = {pin: f"v({node(bench_pin(pin))})" for pin in INPUTS + OUTPUTS}
    deck = folder / f"{name}_operands.sp"
    (folder / sweep.DATA).unlink(missing_ok=True)
    deck.write_text(sweep.deck(name, tuple(bench_pin(port) for port in ports),
                               tuple(bench_pin(pin) for pin in INPUTS), tuple(bench_pin(pin) for pin in OUTPUTS),
                               periods, list(probes.values()), bench, sweep.kit_cells(header_text + text),
                               largest_step=LARGEST_STEP, title="operands"))
    with simulated(f"operands {name} at {conditions.corner}", periods[-1].end, shown) as progress:
        ngspice.run(deck, folder, progress=progress)
    columns = ngspice.read_columns(folder / sweep.DATA)
    missing = [column for column in ["time", *probes.values()] if column not in columns]
    if missing:
        raise OperandsError(f"{sweep.DATA} lacks {', '.join(missing)}")
    time = columns["time"]
    if time[-1] < periods[-1].end * (1 - 1e-9):
        raise OperandsError(f"the transient stopped at {time[-1] * 1e9:.4g} ns, short of "
                            f"{periods[-1].end * 1e9:.4g} ns")

    # Pins at the end of each period
    volts = []
    for index, period in enumerate(periods):
        at_end = {pin: sweep.value_at(time, columns[probe], period.end) for pin, probe in probes.items()}
        for position, pin in enumerate(INPUTS):
            if (at_end[pin] > vdd / 2) != bool(period.vector[position]):
                raise OperandsError(f"input pin {pin} reads {at_end[pin]:.3f} V at the end of operand {index}, "
                                    f"{operands[index].describe()}, so the drivers did not apply it")
        volts.append(at_end)
    reads = [read_sum(at_end, vdd, levels) for at_end in volts]
    mismatches = compare(operands, reads, references)

    # Carry through every slice
    delays = [measure_ripple(index, operands[index], periods[index], columns, vdd) for index in ripples(operands)]

    figures = {
        "operands": len(operands),
        "mismatches": len(mismatches),
        "ripple_ps": slowest(delays).delay * 1e12,
    }
    return Result(name, conditions, seed, operands, periods, volts, reads, references, mismatches, delays, figures)


def report_json(result: Result) -> dict:
    conditions = result.conditions
    levels = spec.current()["levels"]
    return {
        "cell": result.name,
        "corner": conditions.corner,
        "vdd": conditions.vdd,
        "temp": conditions.temp,
        "netlist": str(conditions.netlist),
        "period_ns": spec.current()["array"]["period_ns"],
        "seed": result.seed,
        "bounds_v": {"low_max": levels["vol_max"] * conditions.vdd, "high_min": levels["voh_min"] * conditions.vdd},
        "figures": result.figures,
        "ripples": [{"operand": ripple.index, "edge": ripple.edge, "delay_ps": ripple.delay * 1e12}
                    for ripple in result.ripples],
        "mismatches": [mismatch.describe() for mismatch in result.mismatches],
        "operands": [
            {"a": operand.a, "b": operand.b, "ci": operand.carry_in, "end_ns": period.end * 1e9,
             "read": read.describe(), "reference": expected.describe(), "pins_v": volts}
            for operand, period, read, expected, volts in zip(result.operands, result.periods, result.reads,
                                                              result.references, result.volts)],
    }


def run(name: str, corner: str | None = None, environment=None, folder: Path | None = None,
        seed: int | None = None, count: int | None = None) -> Result:
    """Simulate, write the report and return the result. Every failure is an OperandsError naming the cell."""
    where = name if corner is None else f"{name} at {corner}"
    try:
        chosen = spec.current()["array"]["seed"] if seed is None else seed
        own = f"{name}_{corner}" if chosen == spec.current()["array"]["seed"] else f"{name}_{corner}_seed{chosen}"
        conditions = sweep.conditions_for(name, corner, environment, folder or WORK / own)
        where = f"{name} at {conditions.corner}"
        result = simulate(name, conditions, operands_for(chosen, count), chosen, shown=True)
        result.report = conditions.folder / REPORT
        result.report.write_text(json.dumps(report_json(result), indent=1) + "\n")
        return result
    except (OperandsError, sweep.SweepError, ngspice.NgspiceError, measure.MeasureError, kit.KitError,
            spec.SpecError, OSError) as error:
        message = str(error)
        if message.startswith(f"{name}: "):
            message = message[len(name) + 2:]
        raise OperandsError(f"{where}: {message}") from None


def main(name: str, corner: str | None = None, seed: int | None = None, environment=None) -> int:
    """Print each mismatch, then the figures as signoff reads them."""
    try:
        result = run(name, corner, environment, seed=seed)
    except OperandsError as error:
        print(f"onpitch operands: {error}", file=sys.stderr)
        return 2
    for mismatch in result.mismatches:
        print(mismatch.describe())
    for ripple in result.ripples:
        print(f"CI to CO, {ripple.edge} in operand {ripple.index}: {ripple.delay * 1e12:.1f} ps", file=sys.stderr)
    if result.seed != spec.current()["array"]["seed"]:
        print(f"seed {result.seed} is not the specification's, so these figures are a score", file=sys.stderr)
    print(f"report: {result.report}", file=sys.stderr)
    for figure in FIGURES:
        value = result.figures[figure]
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    return 0
