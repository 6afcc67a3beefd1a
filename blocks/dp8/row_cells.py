"""Row cells of a sign-off configuration, and the ones that a Verilog text does not instantiate."""

import re
import sys
import tomllib
from pathlib import Path


class CellsError(Exception):
    pass


def read_config(path: Path, root: Path) -> list[dict]:
    """The configuration and every file it includes, with paths taken from the project's root."""
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellsError(f"{path}: {error}") from error
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    return [config] + [part for name in included for part in read_config(root / name, root)]


def row_cells(path: Path, root: Path) -> list[str]:
    """Cells of [library] and [[cell]] that a router places, in the order listed."""
    parts = read_config(path, root)
    library = {key: value for part in parts for key, value in part.get("library", {}).items()}
    entries = {entry["name"]: entry for part in parts for entry in part.get("cell", []) if "name" in entry}
    names = list(dict.fromkeys([*library.get("cells", []), *entries]))
    cells = [name for name in names if entries.get(name, {}).get("row", library.get("row", True))]
    if not cells:
        raise CellsError(f"{path} lists no row cell")
    return cells


def strip_comments(text: str) -> str:
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def instantiates(text: str, cell: str) -> bool:
    """True when the Verilog text holds an instance of the module cell, named or escaped, with or without parameters."""
    pattern = (rf"(?<![\w$\\]){re.escape(cell)}\s+(?:#\s*\([^;]*?\)\s*)?"
               r"(?:\\\S+\s|[A-Za-z_][\w$]*)\s*(?:\[[^\]]*\]\s*)?\(")
    return re.search(pattern, strip_comments(text)) is not None


def missing_instances(text: str, cells: list[str]) -> list[str]:
    return [cell for cell in cells if not instantiates(text, cell)]


USAGE = "usage: row_cells.py CONFIG [VERILOG]"


def main(arguments: list[str]) -> int:
    if len(arguments) not in (1, 2):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        cells = row_cells(Path(arguments[0]), Path.cwd())
        if len(arguments) == 1:
            print(" ".join(cells))
            return 0
        verilog = Path(arguments[1])
        try:
            text = verilog.read_text()
        except OSError as error:
            raise CellsError(f"{verilog}: {error}") from error
    except CellsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    missing = missing_instances(text, cells)
    for cell in missing:
        print(f"{verilog} has no instance of {cell}", file=sys.stderr)
    if missing:
        return 1
    print(f"{verilog} instantiates every row cell of {arguments[0]}: {' '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
