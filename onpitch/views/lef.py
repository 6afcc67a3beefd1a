"""LEF views of the library's cells, read from their GDS and schematics, and their size read back."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from onpitch import cells, kit, spec
from onpitch.pcells.draw import um
from onpitch.spice.netlist import Schematic

LEF_DIR = cells.ROOT / "lef"

PIN_LAYERS = ("Metal1", "Metal2", "Metal3")
OBSTRUCTION_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}

HEADER = "# Written by onpitch lef (make views) from the cell's GDS and schematic."

Rectangle = tuple[int, int, int, int]


class LefError(Exception):
    pass


@dataclass
class Macro:
    """A cell as LEF sees it, in nm from the cell origin."""

    name: str
    width: int
    height: int
    pins: dict[str, dict[str, list[Rectangle]]] = field(default_factory=dict)
    directions: dict[str, str] = field(default_factory=dict)
    obstructions: dict[str, list[Rectangle]] = field(default_factory=dict)


class Reader:
    def __init__(self, layout: db.Layout, name: str):
        self.layout = layout
        self.name = name
        tops = layout.top_cells()
        if len(tops) != 1:
            raise self.error(f"layout has {len(tops)} top cells, not one")
        self.top = tops[0]
        if self.top.name != name:
            raise self.error(f"top cell is {self.top.name}, not {name}")

    def error(self, text: str) -> LefError:
        return LefError(f"{self.name}: {text}")

    def iterator(self, name: str, purpose: str, own: bool = False) -> db.RecursiveShapeIterator | None:
        """Shapes of the whole hierarchy, or of the top cell alone where own."""
        index = self.layout.find_layer(*kit.layer(name, purpose))
        if index is None:
            return None
        shapes = self.top.begin_shapes_rec(index)
        if own:
            shapes.max_depth = 0
        return shapes

    def region(self, name: str, purpose: str = "drawing", own: bool = False) -> db.Region:
        shapes = self.iterator(name, purpose, own)
        return db.Region(shapes) if shapes is not None else db.Region()

    def labels(self, name: str) -> list[db.Text]:
        """The top cell's labels, which name the macro's pins; a placed cell's name its own."""
        shapes = self.iterator(name, "text", own=True)
        return list(db.Texts(shapes).each()) if shapes is not None else []

    def nm(self, value: int) -> int:
        exact = value * self.layout.dbu * 1000
        if abs(exact - round(exact)) > 1e-6:
            raise self.error(f"coordinate {value * self.layout.dbu} um is off the 1 nm LEF grid")
        return int(round(exact))

    def where(self, box: db.Box) -> str:
        dbu = self.layout.dbu
        return f"({box.left * dbu:g}, {box.bottom * dbu:g}; {box.right * dbu:g}, {box.top * dbu:g})"

    def rectangles(self, region: db.Region, layer: str) -> list[Rectangle]:
        found = []
        for polygon in region.each_merged():
            for part in polygon.decompose_convex(db.Polygon.PO_any):
                if not part.is_box():
                    raise self.error(f"{layer} shape at {self.where(polygon.bbox())} is not Manhattan")
                box = part.bbox()
                found.append((self.nm(box.left), self.nm(box.bottom), self.nm(box.right), self.nm(box.top)))
        return sorted(found)


def boundary(reader: Reader) -> tuple[int, int]:
    polygons = list(reader.region("prBoundary", "boundary", own=True).each())
    if len(polygons) != 1:
        raise reader.error(f"has {len(polygons)} prBoundary shapes, not one box")
    if not polygons[0].is_box():
        raise reader.error(f"prBoundary shape at {reader.where(polygons[0].bbox())} is not a box")
    box = polygons[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise reader.error(f"prBoundary box {reader.where(box)} does not start at the origin")
    return reader.nm(box.width()), reader.nm(box.height())


def pin_regions(reader: Reader, schematic: Schematic) -> dict[str, dict[str, db.Region]]:
    """Pin shapes of each port on each metal, checked against their labels."""
    found: dict[str, dict[str, db.Region]] = {}
    for layer in PIN_LAYERS:
        pins = reader.region(layer, "pin", own=True)
        uncovered = pins - reader.region(layer)
        if not uncovered.is_empty():
            box = uncovered.bbox()
            raise reader.error(f"{layer} pin shape at {reader.where(box)} is not drawn on {layer}")
        shapes = list(pins.each_merged())
        names: list[set[str]] = [set() for _ in shapes]

        for label in reader.labels(layer):
            point = label.position()
            under = [index for index, shape in enumerate(shapes) if shape.inside(point)]
            if not under:
                raise reader.error(f"{layer} label {label.string} at ({point.x * reader.layout.dbu:g}, "
                                   f"{point.y * reader.layout.dbu:g}) has no {layer} pin shape under it")
            if label.string not in schematic.ports:
                raise reader.error(f"{layer} label {label.string} is not a port of the schematic")
            for index in under:
                names[index].add(label.string)

        for shape, labels in zip(shapes, names):
            where = reader.where(shape.bbox())
            if not labels:
                raise reader.error(f"{layer} pin shape at {where} has no label")
            if len(labels) > 1:
                raise reader.error(f"{layer} pin shape at {where} carries labels {', '.join(sorted(labels))}")
            port = labels.pop()
            found.setdefault(port, {}).setdefault(layer, db.Region()).insert(shape)

    missing = [port for port in schematic.ports if port not in found]
    if missing:
        raise reader.error(f"port {', '.join(missing)} of the schematic has no pin")
    return found


def read_macro(layout: db.Layout, schematic: Schematic) -> Macro:
    reader = Reader(layout, schematic.name)
    width, height = boundary(reader)
    macro = Macro(schematic.name, width, height, directions=dict(schematic.directions))

    regions = pin_regions(reader, schematic)
    for port in schematic.ports:
        macro.pins[port] = {
            layer: reader.rectangles(regions[port][layer], layer)
            for layer in PIN_LAYERS if layer in regions[port]
        }

    for layer in OBSTRUCTION_LAYERS:
        region = reader.region(layer)
        if layer in PIN_LAYERS:
            region -= reader.region(layer, "pin", own=True)
        rectangles = reader.rectangles(region, layer)
        if rectangles:
            macro.obstructions[layer] = rectangles
    return macro


def rectangle_lines(rectangles: list[Rectangle], indent: str) -> list[str]:
    return [f"{indent}RECT {' '.join(um(value) for value in rectangle)} ;" for rectangle in rectangles]


def macro_lines(macro: Macro, row: bool = True) -> list[str]:
    lines = [
        f"MACRO {macro.name}",
        f"  CLASS {'CORE' if row else 'BLOCK'} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {macro.name} 0 0 ;",
        f"  SIZE {um(macro.width)} BY {um(macro.height)} ;",
        "  SYMMETRY X Y ;",
    ]
    if row:
        lines.append(f"  SITE {spec.current().template['row']['site']} ;")

    for port, layers in macro.pins.items():
        lines += [f"  PIN {port}", f"    DIRECTION {macro.directions[port]} ;"]
        if port in SUPPLY_USE:
            lines += [f"    USE {SUPPLY_USE[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        for layer, rectangles in layers.items():
            lines.append(f"      LAYER {layer} ;")
            lines += rectangle_lines(rectangles, "        ")
        lines += ["    END", f"  END {port}"]

    if macro.obstructions:
        lines.append("  OBS")
        for layer, rectangles in macro.obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += rectangle_lines(rectangles, "      ")
        lines.append("  END")
    lines.append(f"END {macro.name}")
    return lines


def lef_text(layout: db.Layout, schematic: Schematic, row: bool = True) -> str:
    lines = [
        HEADER,
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        *macro_lines(read_macro(layout, schematic), row),
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def shown(path: Path) -> Path:
    return path.relative_to(cells.ROOT) if path.is_relative_to(cells.ROOT) else path


def read_cell(name: str) -> tuple[db.Layout, Schematic]:
    """The built GDS and the schematic of a cell."""
    gds = cells.gds_path(name)
    if not gds.is_file():
        raise LefError(f"{name}: GDS {shown(gds)} is missing, run onpitch gds {name}")
    schematic_file = cells.schematic_path(name)
    if not schematic_file.is_file():
        raise LefError(f"{name}: schematic {shown(schematic_file)} is missing")
    try:
        schematic = cells.read_schematic(schematic_file, name)
    except cells.CellError as error:
        raise LefError(f"{name}: {error}") from None
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{name}: GDS {gds.name} is not readable: {error}") from None
    return layout, schematic


def write_lef(layout: db.Layout, schematic: Schematic, path: Path, row: bool = True) -> Path:
    text = lef_text(layout, schematic, row)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def is_row_cell(name: str, config: Path = cells.CONFIG) -> bool:
    """False where the cell's [[cell]] entry in the configuration says row = false, so it is a block."""
    if not config.is_file():
        raise LefError(f"configuration {shown(config)} is missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"{config.name}: not readable as TOML: {error}") from None
    entries = [entry for entry in data.get("cell", []) if isinstance(entry, dict) and entry.get("name") == name]
    if len(entries) > 1:
        raise LefError(f"{config.name}: cell {name} has {len(entries)} [[cell]] entries")
    row = entries[0].get("row", True) if entries else True
    if not isinstance(row, bool):
        raise LefError(f"{config.name}: row of cell {name} is not true or false ({row!r})")
    return row


def write_cell_lef(name: str, path: Path | None = None, row: bool = True) -> Path:
    layout, schematic = read_cell(name)
    return write_lef(layout, schematic, path or LEF_DIR / f"{name}.lef", row)


def macro_size(path: Path, macro: str) -> tuple[float, float]:
    """Width and height of a macro's SIZE, in um."""
    if not path.is_file():
        raise LefError(f"LEF {path} is missing")
    text = path.read_text(errors="replace")
    found = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text,
                      flags=re.S | re.M)
    if not found:
        raise LefError(f"{path.name}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), flags=re.M)
    try:
        return float(size.group(1)), float(size.group(2))
    except (AttributeError, ValueError):
        raise LefError(f"{path.name}: MACRO {macro} has no numeric SIZE") from None


def macro_area(path: Path, macro: str) -> float:
    """Width times height of a macro's SIZE in um^2, rounded to the um^2 millionth to drop the product's
    float noise."""
    width, height = macro_size(path, macro)
    return round(width * height, 6)
