import argparse
import sys
from pathlib import Path

from onpitch import cells, corners, kit, spec
from onpitch.pcells.draw import DrawError
from onpitch.spice.ngspice import NgspiceError
from onpitch.views.char import CharError
from onpitch.views.lef import LefError
from onpitch.views.verilog import VerilogError

FAILURES = (cells.CellError, CharError, corners.CornerError, DrawError, kit.KitError, LefError, NgspiceError,
            spec.SpecError, VerilogError, OSError)


def command_gds(arguments) -> int:
    for name in arguments.cells or cells.cell_names():
        print(f"wrote {cells.write_gds(name).relative_to(cells.ROOT)}")
    return 0


def command_lef(arguments) -> int:
    from onpitch.views import lef

    folder = Path(arguments.out)
    for name in arguments.cells or cells.cell_names():
        path = lef.write_cell_lef(name, folder / f"{name}.lef")
        print(f"wrote {path}")
    return 0


def command_char(arguments) -> int:
    from onpitch.views import char

    paths, points = char.characterise(arguments.cells or cells.cell_names(), Path(arguments.out), arguments.jobs)
    for path in paths:
        print(f"wrote {path}")
    print(f"{points} transients")
    return 0


def command_verilog(arguments) -> int:
    from onpitch.views import verilog

    liberty = Path(arguments.lib_folder) / f"{corners.typical().library}.lib"
    for name in arguments.cells or cells.cell_names():
        print(f"wrote {verilog.write_cell_verilog(name, liberty, Path(arguments.out))}")
    return 0


def command_review(arguments) -> int:
    from onpitch import review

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
    lef.set_defaults(handler=command_lef)

    char = commands.add_parser("char", help="characterise each cell's extracted netlist into Liberty at every corner")
    char.add_argument("cells", nargs="*", help="cells (default: all of signoff/slices.toml)")
    char.add_argument("--out", default="build/lib", help="folder for the Liberty files (default: build/lib)")
    char.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    char.set_defaults(handler=command_char)

    model = commands.add_parser("verilog", help="write each cell's Verilog model, delays from the typical Liberty")
    model.add_argument("cells", nargs="*", help="cells (default: all of signoff/slices.toml)")
    model.add_argument("--lib-folder", default="build/lib", help="folder of the Liberty files (default: build/lib)")
    model.add_argument("--out", default="build/verilog", help="folder for the models (default: build/verilog)")
    model.set_defaults(handler=command_verilog)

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
