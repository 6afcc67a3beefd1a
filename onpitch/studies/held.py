"""Levels of the nodes that the kit's latch holds in its storage loop, read by the sweep bench."""

import argparse
import dataclasses
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from onpitch import cells, corners, kit, spec
from onpitch.bench import sweep
from onpitch.decks import erc
from onpitch.report import shown, table
from onpitch.spice import measure, ngspice
from onpitch.spice.netlist import NetlistError, Schematic, read_netlist, read_pininfo
from onpitch.studies.compare import count, listing, spelled

LATCH = "sg13g2_dlhq_1"
CORNERS = ("tt", "ss")
WORK = cells.BUILD / "held"
OUT = WORK / "held_states.md"
TARGET = "make held"
EXTRACT = f"signoff extract signoff/slices.toml {LATCH}"


class HeldError(Exception):
    pass


@dataclass(frozen=True)
class Held:
    """A held node's readings at one corner, at the end of each period that ends in a vector that holds it."""

    corner: str
    node: str
    vectors: tuple[tuple[int, ...], ...]
    volts: tuple[float, ...]
    out_of_band: int

    @property
    def lowest(self) -> float:
        return min(self.volts)

    @property
    def highest(self) -> float:
        return max(self.volts)


@dataclass(frozen=True)
class Outcome:
    corner: corners.Corner
    folder: Path
    rows: list[Held]
    others: list[str]
    transitions: int
    seconds: float


# Inputs

def kit_schematic(name: str = LATCH, path: Path | None = None) -> Schematic:
    """A kit cell's pins and their directions, from the *.PININFO line of the kit's CDL."""
    path = path or kit.stdcell_cdl()
    if not path.is_file():
        raise HeldError(f"kit CDL {shown(path)} is missing")
    try:
        found = read_pininfo(path.read_text(errors="replace"), shown(path))
    except NetlistError as error:
        raise HeldError(str(error)) from None
    if name not in found:
        raise HeldError(f"{shown(path)} has no {name} with a *.PININFO line")
    return found[name]


def read_report(netlist: Path, schematic: Schematic) -> erc.Report:
    if not netlist.is_file():
        raise HeldError(f"extracted netlist {shown(netlist)} is missing ({EXTRACT})")
    try:
        return erc.analyse(read_netlist(netlist.read_text(errors="replace"), schematic.name), schematic)
    except (NetlistError, erc.ErcError) as error:
        raise HeldError(str(error)) from None


# Levels

def held_readings(corner: str, held: dict[str, list[tuple[int, ...]]], readings: list[sweep.Reading],
                  vdd: float, levels: dict | None = None) -> list[Held]:
    rows = []
    for node, vectors in held.items():
        volts = []
        for vector in vectors:
            found = [reading.volts for reading in readings if reading.node == node and reading.vector == vector]
            if not found:
                raise HeldError(f"the sweep at {corner} read no level of {node} in vector {sweep.describe(vector)}")
            volts += found
        outside = sum(sweep.between_bands(value, vdd, levels) for value in volts)
        rows.append(Held(corner, node, tuple(vectors), tuple(volts), outside))
    return rows


def others_out_of_band(counts: sweep.Counts, rows: list[Held]) -> list[str]:
    """The sweep's out-of-band nodes, less the held nodes whose held readings already show out of band."""
    shown_already = {row.node for row in rows if row.out_of_band}
    return [node for node in counts.out_of_band if node not in shown_already]


# Sweep

def check_definition(deck: Path, netlist: Path) -> None:
    """Stop unless the deck includes the netlist before the kit's cell netlists.

    The kit's cell netlists, which bring the drivers and loads, define the latch too, and ngspice
    simulates the first definition of a subcircuit without a warning."""
    includes = [line for line in deck.read_text().splitlines() if line.lower().startswith(".include")]
    ours = next((index for index, line in enumerate(includes) if str(netlist) in line), None)
    theirs = next((index for index, line in enumerate(includes) if kit.stdcell_spice().name in line), None)
    if ours is None:
        raise HeldError(f"{shown(deck)} does not include {shown(netlist)}")
    if theirs is not None and theirs < ours:
        raise HeldError(f"{shown(deck)} includes the kit's cell netlists before {shown(netlist)}, so the kit's "
                        f"{LATCH} comes first and is the one simulated")


def run_corner(corner: corners.Corner, netlist: Path, schematic: Schematic,
               held: dict[str, list[tuple[int, ...]]], work: Path = WORK) -> Outcome:
    folder = work / f"{schematic.name}_{corner.name}"
    start = time.monotonic()
    try:
        conditions = sweep.conditions_for(schematic.name, corner.name, environment={}, folder=folder)
        conditions = dataclasses.replace(conditions, netlist=netlist.resolve())
        result = sweep.simulate(schematic.name, conditions, schematic, functions=[], timed=False)
        sweep.write_report(result)
    except (sweep.SweepError, erc.ErcError, NetlistError, ngspice.NgspiceError, measure.MeasureError,
            kit.KitError, spec.SpecError) as error:
        raise HeldError(f"{schematic.name} at {corner.name}: {error}") from None
    seconds = time.monotonic() - start
    check_definition(folder / f"{schematic.name}_sweep.sp", conditions.netlist)
    rows = held_readings(corner.name, held, result.readings, conditions.vdd)
    transitions = sum(period.counted for period in result.periods)
    return Outcome(corner, folder, rows, others_out_of_band(result.counts, rows), transitions, seconds)


# Report

def volts(value: float) -> str:
    # Round first, so that a level a few microvolts under ground reads 0.000 and not -0.000
    return f"{round(value, 3) + 0.0:.3f}"


def vector_list(vectors) -> str:
    return " ".join(sweep.describe(vector) for vector in vectors)


def verdict(row: Held) -> str:
    return "in band" if not row.out_of_band else f"{row.out_of_band} of {len(row.volts)} out of band"


def conditions_table(outcomes: list[Outcome]) -> list[str]:
    levels = spec.current()["levels"]
    header = ["corner", "process", "VDD (V)", "temperature (C)", "highest 0 (V)", "lowest 1 (V)", "run"]
    body = [[outcome.corner.name, f"mos_{outcome.corner.process}", f"{outcome.corner.vdd:g}",
             f"{outcome.corner.temp:g}", volts(levels["vol_max"] * outcome.corner.vdd),
             volts(levels["voh_min"] * outcome.corner.vdd), shown(outcome.folder)] for outcome in outcomes]
    return table(header, body)


def held_table(outcomes: list[Outcome]) -> list[str]:
    header = ["corner", "node", "vectors held", "readings", "lowest (V)", "highest (V)", "verdict"]
    body = [[row.corner, row.node, vector_list(row.vectors), str(len(row.volts)), volts(row.lowest),
             volts(row.highest), verdict(row)] for outcome in outcomes for row in outcome.rows]
    return table(header, body)


def others_text(outcomes: list[Outcome]) -> str:
    parts = [f"{len(outcome.others)} at {outcome.corner.name} ({listing(outcome.others)})" if outcome.others
             else f"none at {outcome.corner.name}" for outcome in outcomes]
    return ("Apart from the held readings, the sweep judges each gate-feeding node against the level that drives "
            f"it and counts the nodes out of band. It finds {listing(parts)}.")


def summary(outcomes: list[Outcome]) -> str:
    names = listing([outcome.corner.name for outcome in outcomes])
    outside = sum(row.out_of_band for outcome in outcomes for row in outcome.rows)
    if outside:
        return f"{count(outside, 'held reading')} at {names} lie out of band, so a held node does not reach full swing."
    return f"Every held reading at {names} lies in band, so the nodes that the ERC calls held reach full swing."


def report(outcomes: list[Outcome], schematic: Schematic, netlist: Path, command: str = TARGET) -> str:
    stimulus = spec.current()["stimulus"]
    inputs = listing(list(schematic.inputs))
    held = listing(sorted({row.node for outcome in outcomes for row in outcome.rows}))
    lines = [
        f"Generated by `{command}` from onpitch/studies/held.py. Do not edit.",
        "",
        "# Held states of the kit latch",
        "",
        "## Design",
        "",
        f"{schematic.name} is the kit's D latch, transparent while GATE is high. Then a clocked inverter drives "
        "qint from db, the inverted D, and qint_b and Q follow, each through one more inverter. While GATE is "
        "low that inverter is off, and a second clocked inverter, driven by qint_b, closes a loop with the "
        "inverter from qint to qint_b. The loop holds qint and qint_b at the last value of D, and Q keeps it "
        "through the output inverter.",
        "",
        f"At switch level the ERC cannot tell which of the loop's two states the latch is in, so it leaves {held} "
        "undecided while GATE is low. Each state of the loop drives them full swing, so the ERC calls them held, "
        "and either level is good. We check by simulation that each reading of a held node lies in one of the "
        "two bands.",
        "",
        "## Sweep",
        "",
        f"We sweep {shown(netlist)}, the latch as `signoff extract` writes it from the kit's layout, with the "
        f"sweep bench, onpitch/bench/sweep.py. The bench takes the latch through every ordered pair of its "
        f"{spelled(2 ** len(schematic.inputs))} input vectors, {outcomes[0].transitions} transitions of "
        f"{stimulus['period_ns']:g} ns each, and reads every gate-feeding node at the end of each period. A "
        f"vector gives {inputs} in that order. A held node is read at the end of each period that ends in a "
        "vector that holds it, once for each vector it comes from.",
        "",
        "A reading is in band at or below the highest 0 or at or above the lowest 1, which are "
        f"{spec.current()['levels']['vol_max']:g} and {spec.current()['levels']['voh_min']:g} of VDD. Each "
        "corner's run folder holds the deck and the sweep's sweep.json.",
        "",
        *conditions_table(outcomes),
        "## Held nodes",
        "",
        *held_table(outcomes),
        summary(outcomes),
        "",
        others_text(outcomes),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


def build(work: Path = WORK, netlist: Path = sweep.EXTRACTED / f"{LATCH}.spice") -> tuple[str, list[Outcome]]:
    schematic = kit_schematic()
    held = read_report(netlist, schematic).held
    if not held:
        raise HeldError(f"the ERC holds no node of {schematic.name} in any vector")
    try:
        found = corners.read()
    except corners.CornerError as error:
        raise HeldError(str(error)) from None
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise HeldError(f"corner {listing(missing)} is not in {corners.LIMITS.name}")
    outcomes = [run_corner(found[name], netlist, schematic, held, work) for name in CORNERS]
    return report(outcomes, schematic, netlist), outcomes


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m onpitch.studies.held",
                                     description=f"sweep the kit latch {LATCH} and judge the nodes it holds")
    parser.add_argument("--out", help=f"report to write (default: {shown(OUT)})")
    arguments = parser.parse_args(argv)
    path = Path(arguments.out) if arguments.out else OUT
    try:
        text, outcomes = build()
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except (HeldError, kit.KitError, spec.SpecError, OSError) as error:
        print(f"held: {error}", file=sys.stderr)
        return 2
    for outcome in outcomes:
        print(f"sweep at {outcome.corner.name}: {outcome.seconds:.1f} s", file=sys.stderr)
    print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
