import argparse
import sys
from pathlib import Path

from onpitch import cells, corners, kit, spec
from onpitch.decks.erc import ErcError
from onpitch.decks.layout import DeckError
from onpitch.pcells.draw import DrawError
from onpitch.spice.ngspice import NgspiceError
from onpitch.views.lef import LefError
from onpitch.views.plans import CharError
from onpitch.views.verilog import VerilogError

FAILURES = (cells.CellError, CharError, corners.CornerError, DeckError, DrawError, ErcError, kit.KitError, LefError,
            NgspiceError, spec.SpecError, VerilogError, OSError)


def command_gds(arguments) -> int:
    from onpitch import generator

    for name in arguments.cells or cells.cell_names():
        print(f"wrote {generator.write_gds(name).relative_to(cells.ROOT)}")
    return 0


def command_lef(arguments) -> int:
    from onpitch.views import lef

    folder = Path(arguments.out)
    config = Path(arguments.config)
    for name in arguments.cells or cells.cell_names(config):
        path = lef.write_cell_lef(name, folder / f"{name}.lef", lef.is_row_cell(name, config))
        print(f"wrote {path}")
    return 0


def command_char(arguments) -> int:
    from onpitch.views import char

    paths, points = char.characterise(arguments.cells or cells.logic_cell_names(), Path(arguments.out),
                                      arguments.jobs)
    for path in paths:
        print(f"wrote {path}")
    print(f"{points} transients")
    return 0


def command_verilog(arguments) -> int:
    from onpitch.views import verilog

    liberty = Path(arguments.lib_folder) / f"{corners.typical().library}.lib"
    for name in arguments.cells or cells.logic_cell_names():
        print(f"wrote {verilog.write_cell_verilog(name, liberty, Path(arguments.out))}")
    return 0


def command_erc(arguments) -> int:
    from onpitch.decks import erc

    if arguments.block:
        return command_erc_block(arguments)
    if not arguments.cell:
        raise ErcError("give a cell, or a block's netlist with --block")
    netlist = Path(arguments.netlist) if arguments.netlist else None
    schematic = Path(arguments.schematic) if arguments.schematic else None
    liberty = erc.read_liberty(Path(arguments.liberty)) if arguments.liberty else None
    report = erc.check_cell(arguments.cell, netlist, schematic, liberty)
    path = erc.write_report(report, Path(arguments.out))
    for finding in report.to_json()["findings"]:
        print(f"{finding['rule']} {finding['node']}: {finding['message']} ({' '.join(finding['vectors'])})")
    for node, vectors in sorted(report.held.items()):
        print(f"held {node}: full swing in every consistent state of its loop ({erc.vector_text(vectors)})")
    for pin, vectors in sorted(report.disabled.items()):
        print(f"three-state {pin}: undriven while {report.three_state[pin]} is off ({erc.vector_text(vectors)})")
    for note in report.notes:
        print(f"note: {note}")
    print(f"{report.cell}: {len(report.flags)} of {len(report.gate_nodes)} gate-feeding nodes flagged, "
          f"{len(report.held)} held, report {path}")
    return 1 if report.findings else 0


def command_erc_block(arguments) -> int:
    from onpitch.decks import crossing

    if arguments.cell or arguments.netlist or arguments.schematic or arguments.liberty:
        raise ErcError("--block reads a block's netlist alone, without a cell, --netlist, --schematic or --liberty")
    report = crossing.check_block(Path(arguments.block))
    path = crossing.write_report(report, Path(arguments.out))
    for finding in report.findings:
        print(f"{crossing.RULE} {finding.driver.net}: {finding.message}")
    joins = len(report.findings)
    print(f"{report.block.name}: {joins} {'join' if joins == 1 else 'joins'} of a stated-swing output to a full-swing "
          f"input, over {report.stated_outputs} stated-swing outputs, {report.full_swing_inputs} full-swing inputs and "
          f"{report.nets} nets, report {path}")
    return 1 if report.findings else 0


def command_abut(arguments) -> int:
    from onpitch.decks import abut

    gds = Path(arguments.gds) if arguments.gds else None
    return abut.run(arguments.cells, gds, arguments.sides, Path(arguments.out))


def command_taps(arguments) -> int:
    from onpitch.decks import taps

    gds = Path(arguments.gds) if arguments.gds else None
    return taps.run(arguments.cells, gds, arguments.slice, Path(arguments.out))


def command_cases(arguments) -> int:
    from onpitch import cases

    return cases.main(Path(arguments.out))


def command_mutate(arguments) -> int:
    from onpitch import mutate

    return mutate.main(arguments.seed, arguments.count, Path(arguments.out))


def command_plots(arguments) -> int:
    from onpitch import plots

    return plots.main(arguments.cells, Path(arguments.out))


def command_sweep(arguments) -> int:
    from onpitch.bench import sweep

    return sweep.main(arguments.cell, arguments.corner, timed=not arguments.untimed)


def command_decap(arguments) -> int:
    from onpitch.bench import decap

    return decap.main(arguments.cell, arguments.corner)


def command_operands(arguments) -> int:
    from onpitch.bench import operands

    return operands.main(arguments.cell, arguments.corner, arguments.seed)


def command_review(arguments) -> int:
    from onpitch.studies import review

    return review.main(Path(arguments.out))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="onpitch")
    commands = parser.add_subparsers(dest="command", required=True)

    gds = commands.add_parser("gds", help="write build/gds/NAME.gds from each cell's generator")
    gds.add_argument("cells", nargs="*", help="cells (default: all of signoff/slices.toml)")
    gds.set_defaults(handler=command_gds)

    lef = commands.add_parser("lef", help="write NAME.lef from each cell's GDS and schematic")
    lef.add_argument("cells", nargs="*", help="cells (default: all of signoff/slices.toml)")
    lef.add_argument("--out", default="build/lef", help="folder for the LEF files (default: build/lef)")
    lef.add_argument("--config", default=str(cells.CONFIG.relative_to(cells.ROOT)),
                     help="signoff configuration whose [[cell]] row = false makes a cell a block (default: "
                     "signoff/slices.toml)")
    lef.set_defaults(handler=command_lef)

    char = commands.add_parser("char", help="characterise each cell's extracted netlist into Liberty at every corner")
    char.add_argument("cells", nargs="*", help="cells, ours or the kit's sg13g2_ ones (default: all of "
                      "signoff/slices.toml)")
    char.add_argument("--out", default="build/lib", help="folder for the Liberty files (default: build/lib; kit "
                      "cells need another, such as build/kitlib)")
    char.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    char.set_defaults(handler=command_char)

    model = commands.add_parser("verilog", help="write each cell's Verilog model, delays from the typical Liberty")
    model.add_argument("cells", nargs="*", help="cells (default: all of signoff/slices.toml)")
    model.add_argument("--lib-folder", default="build/lib", help="folder of the Liberty files (default: build/lib)")
    model.add_argument("--out", default="build/verilog", help="folder for the models (default: build/verilog)")
    model.set_defaults(handler=command_verilog)

    check = commands.add_parser("erc", help="degraded-level ERC of one cell's extracted netlist, or across the "
                                "cells of a block")
    check.add_argument("cell", nargs="?")
    check.add_argument("--block", metavar="NETLIST", help="a block's Verilog (.v) or an array's CDL (.cdl, .sp, "
                       ".spice), whose nets must not join a stated-swing output to a full-swing input")
    check.add_argument("--netlist", help="netlist to read (default: build/extracted/CELL.spice)")
    check.add_argument("--schematic", help="schematic with *.PININFO (default: cells/CELL/CELL.cdl)")
    check.add_argument("--liberty", help="Liberty whose three_state attributes declare the cell's three-state outputs")
    check.add_argument("--out", default="build/reports/erc", help="folder for the JSON report")
    check.set_defaults(handler=command_erc)

    abutment = commands.add_parser("abut", help="hold each slice to the template, and each array of slices to "
                                   "their pitch and joins")
    abutment.add_argument("cells", nargs="*", help="slices (default: every cell of signoff/slices.toml with "
                          "row = false); one with two open sides is also checked in an array")
    abutment.add_argument("--gds", help="one GDS file to check instead, a slice or an array of slices")
    abutment.add_argument("--sides", help="side profiles LEFT,RIGHT of a slice read with --gds, each open or "
                          "closed (default: those its generator declares)")
    abutment.add_argument("--out", default="build/reports/abut", help="folder for the JSON and .lyrdb reports")
    abutment.set_defaults(handler=command_abut)

    tap = commands.add_parser("taps", help="check each cell's and each array's ntap1 and ptap1: wells, nets and "
                              "reach")
    tap.add_argument("cells", nargs="*", help="cells (default: every cell of signoff/slices.toml); a slice with "
                     "two open sides is also checked in an array")
    tap.add_argument("--gds", help="one GDS file to check instead, a cell or an array")
    tap.add_argument("--slice", action="store_true", help="hold a cell read with --gds to the taps of one slice")
    tap.add_argument("--out", default="build/reports/taps", help="folder for the JSON and .lyrdb reports")
    tap.set_defaults(handler=command_taps)

    corpus = commands.add_parser("cases", help="run every case of tests/cases through its deck, print every miss "
                                 "and the share caught")
    corpus.add_argument("--out", default="build/cases", help="folder for the cases' files and the score's report")
    corpus.set_defaults(handler=command_cases)

    mutation = commands.add_parser("mutate", help="mutate the library's cells at random and count the mutations "
                                   "that the decks catch; a score, never a gate")
    mutation.add_argument("--seed", type=int, required=True, help="the same seed gives the same mutations")
    mutation.add_argument("--count", type=int, default=40, help="mutations to make (default: 40)")
    mutation.add_argument("--out", default="build/mutate", help="folder for the mutated files and the report")
    mutation.set_defaults(handler=command_mutate)

    plot = commands.add_parser("plots", help="draw each cell's sweep at every corner: levels against their bands, "
                               "and energy a transition")
    plot.add_argument("cells", nargs="*", help="cells (default: every cell with logic of signoff/slices.toml)")
    plot.add_argument("--out", default="build/plots", help="folder for the plots")
    plot.set_defaults(handler=command_plots)

    bench = commands.add_parser("sweep", help="simulate every input transition of a cell for its levels, energy "
                                "and delay")
    bench.add_argument("cell")
    bench.add_argument("--corner", help="corner of signoff/slices.limits.toml, when run outside signoff")
    bench.add_argument("--untimed", action="store_true",
                       help="levels and energy alone, with an output that never reaches its level read as wrong")
    bench.set_defaults(handler=command_sweep)

    decoupling = commands.add_parser("decap", help="simulate the capacitance and DC current between a cell's rails")
    decoupling.add_argument("cell")
    decoupling.add_argument("--corner", help="corner of signoff/slices.limits.toml, when run outside signoff")
    decoupling.set_defaults(handler=command_decap)

    adder = commands.add_parser("operands", help="simulate the ripple-carry array on directed and random operands "
                                "against Icarus")
    adder.add_argument("cell")
    adder.add_argument("--corner", help="corner of signoff/slices.limits.toml, when run outside signoff")
    adder.add_argument("--seed", type=int, help="seed of the random operands (default: the specification's; "
                       "another seed gives a score, not a gate)")
    adder.set_defaults(handler=command_operands)

    review = commands.add_parser("review", help="simulate the second review's cases into results/")
    review.add_argument("--out", default="results/review_cases.md", help="report to write")
    review.set_defaults(handler=command_review)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except FAILURES as error:
        print(f"onpitch {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
