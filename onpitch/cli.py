import argparse
import sys
from pathlib import Path

from onpitch import cells, kit, spec
from onpitch.pcells.draw import DrawError
from onpitch.spice.ngspice import NgspiceError
from onpitch.views.lef import LefError

FAILURES = (cells.CellError, DrawError, kit.KitError, LefError, NgspiceError, spec.SpecError, OSError)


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
