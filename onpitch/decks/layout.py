"""What the layout decks share: a GDS read on the kit's layers, findings and their reports."""

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from onpitch import kit
from onpitch.pcells.draw import DBU_UM, um


class DeckError(Exception):
    """An input that a deck can't read, which ends the run with exit 2."""


@dataclass(frozen=True)
class Finding:
    rule: str
    cell: str
    box: db.Box
    message: str

    @property
    def place(self) -> list[float]:
        return [round(value * DBU_UM, 4) for value in (self.box.left, self.box.bottom, self.box.right, self.box.top)]

    def to_json(self) -> dict:
        return {"rule": self.rule, "cell": self.cell, "place": self.place, "message": self.message}

    def __str__(self) -> str:
        x1, y1, x2, y2 = self.place
        return f"{self.rule} {self.cell} ({x1:g}, {y1:g}; {x2:g}, {y2:g}): {self.message}"


@dataclass(frozen=True)
class Label:
    """A text shape of the flattened cell, on a layer named NAME.PURPOSE, or LAYER/DATATYPE off the kit's map."""

    text: str
    layer: str
    point: db.Point


def where(box: db.Box) -> str:
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def at(point: db.Point) -> str:
    return f"({um(point.x)}, {um(point.y)}) um"


class Source:
    """One cell of a GDS file, flattened, with its shapes on the kit's layers in nm."""

    def __init__(self, layout: db.Layout, cell: db.Cell, path: Path):
        self.layout = layout
        self.cell = cell
        self.path = Path(path)
        self.name = cell.name

    @classmethod
    def read(cls, path: Path, cell: str | None = None) -> "Source":
        path = Path(path)
        if not path.is_file():
            raise DeckError(f"{path} is missing")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise DeckError(f"{path} is not readable as GDS: {error}") from None
        if abs(layout.dbu - DBU_UM) > 1e-12:
            raise DeckError(f"{path}: database unit {layout.dbu} um, the kit's is {DBU_UM} um")
        if cell is None:
            tops = list(layout.top_cells())
            if len(tops) != 1:
                raise DeckError(f"{path} holds {len(tops)} top cells; name the one to check")
            return cls(layout, tops[0], path)
        found = layout.cell(cell)
        if found is None:
            raise DeckError(f"{path} holds no cell {cell}")
        return cls(layout, found, path)

    def index(self, name: str, purpose: str) -> int | None:
        number, datatype = kit.layer(name, purpose)
        return self.layout.find_layer(number, datatype)

    def region(self, name: str, purpose: str = "drawing", required: bool = True) -> db.Region:
        """The merged shapes of a layer, from every level of the hierarchy."""
        index = self.index(name, purpose)
        region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
        if required and region.is_empty():
            raise DeckError(f"{self.path}: layer {name}.{purpose} of {self.name} is missing")
        region.merge()
        return region

    def labels(self) -> list[Label]:
        """Labels on every layer and purpose, from every level of the hierarchy."""
        names = layer_names()
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            layer = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
            shapes = self.cell.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.STexts
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    found.append(Label(text.string, layer, db.Point(text.x, text.y)))
                shapes.next()
        return found

    def layers(self) -> list[tuple[int, int, int]]:
        """(layer, datatype, index) of every layer that holds a polygon in the cell."""
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if not db.Region(self.cell.begin_shapes_rec(index)).is_empty():
                found.append((info.layer, info.datatype, index))
        return found


def layer_names() -> dict[tuple[int, int], str]:
    """NAME.PURPOSE of each (layer, datatype) of the kit."""
    return {numbers: f"{name}.{purpose}" for (name, purpose), numbers in kit.layer_map().items()}


def report_json(deck: str, name: str, source: Path, findings: list[Finding]) -> dict:
    return {"deck": deck, "cell": name, "source": str(source), "findings": [f.to_json() for f in findings]}


def write_reports(deck: str, name: str, source: Path, findings: list[Finding], folder: Path) -> tuple[Path, Path]:
    """NAME.json and NAME.lyrdb of a deck's findings, for a reader and for KLayout's marker browser."""
    folder.mkdir(parents=True, exist_ok=True)
    json_path = folder / f"{name}.json"
    json_path.write_text(json.dumps(report_json(deck, name, source, findings), indent=1) + "\n")

    database = rdb.ReportDatabase(f"onpitch {deck}")
    database.description = f"onpitch {deck} findings of {name}"
    database.generator = f"onpitch {deck}"
    database.original_file = str(source)
    database.top_cell_name = name
    categories = {}
    report_cells = {}
    for finding in findings:
        if finding.rule not in categories:
            categories[finding.rule] = database.create_category(finding.rule)
        if finding.cell not in report_cells:
            report_cells[finding.cell] = database.create_cell(finding.cell)
        item = database.create_item(report_cells[finding.cell].rdb_id(), categories[finding.rule].rdb_id())
        item.add_value(db.DBox(*finding.place))
        item.add_value(finding.message)
    lyrdb_path = folder / f"{name}.lyrdb"
    database.save(str(lyrdb_path))
    return json_path, lyrdb_path


def publish(deck: str, name: str, source: Path, findings: list[Finding], folder: Path) -> int:
    """Print and write a deck's findings on one cell or array, and count them."""
    for finding in findings:
        print(finding)
    json_path, lyrdb_path = write_reports(deck, name, source, findings, folder)
    count = len(findings)
    print(f"{name}: {count} {'finding' if count == 1 else 'findings'}, reports {json_path} and {lyrdb_path.name}")
    return count
