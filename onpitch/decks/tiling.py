"""Slices as the layout decks see them: side profiles, boundaries, and the arrays the decks tile."""

from pathlib import Path

import klayout.db as db

from onpitch import cells, spec
from onpitch.decks.layout import DeckError, Source
from onpitch.pcells.draw import nm
from onpitch.spec import PROFILES, template

ARRAYS = cells.BUILD / "arrays"


def bit_pitch() -> int:
    t = template()
    return t["slice"]["bit_pitch_sites"] * nm(t["row"]["site_width_um"])


def declared_sides(name: str) -> tuple[str, str]:
    """The side profiles, left then right, that a slice's generator declares."""
    try:
        generator = cells.load_generator(name)
    except cells.CellError as error:
        raise DeckError(str(error)) from None
    sides = getattr(generator, "SIDES", None)
    if not (isinstance(sides, tuple) and len(sides) == 2 and all(side in PROFILES for side in sides)):
        raise DeckError(f"cells/{name}/layout.py declares no SIDES, a pair of {' or '.join(PROFILES)}")
    return sides


def read_sides(text: str) -> tuple[str, str]:
    sides = tuple(text.split(","))
    if len(sides) != 2 or not all(side in PROFILES for side in sides):
        raise DeckError(f"sides {text!r} are not LEFT,RIGHT, each {' or '.join(PROFILES)}")
    return sides


def slice_names(config: Path = cells.CONFIG) -> list[str]:
    """The configuration's slices: the cells that a router never places."""
    import tomllib

    if not config.is_file():
        raise DeckError(f"{config} is missing")
    entries = tomllib.loads(config.read_text()).get("cell", [])
    return [entry["name"] for entry in entries if entry.get("row") is False]


def boundary(source: Source) -> db.Box:
    """The bounding box of a cell's prBoundary, which the abutment deck holds to the template."""
    region = source.region("prBoundary", "boundary")
    return region.bbox()


def endcap_name() -> str:
    return template()["slice"]["endcap"]


def copy_cell(target: db.Layout, source: Source) -> db.Cell:
    cell = target.create_cell(source.name)
    cell.copy_tree(source.cell)
    return cell


def build_array(slice_source: Source, endcap_source: Source, count: int | None = None) -> db.Layout:
    """count copies of a slice at the bit pitch, closed by the end-cap on the left and its mirror on the right."""
    count = count or spec.current()["abutment"]["array_n"]
    layout = db.Layout()
    layout.dbu = slice_source.layout.dbu
    top = layout.create_cell(f"{slice_source.name}_x{count}")
    endcap = copy_cell(layout, endcap_source)
    piece = copy_cell(layout, slice_source)
    endcap_width = boundary(endcap_source).width()
    pitch = bit_pitch()
    top.insert(db.CellInstArray(endcap.cell_index(), db.Trans(0, 0)))
    for index in range(count):
        top.insert(db.CellInstArray(piece.cell_index(), db.Trans(endcap_width + index * pitch, 0)))
    right = 2 * endcap_width + count * pitch
    top.insert(db.CellInstArray(endcap.cell_index(), db.Trans(db.Trans.M90, right, 0)))
    return layout


def library_array(name: str, count: int | None = None, folder: Path = ARRAYS) -> Path:
    """Write the array of a library slice that the decks check, from the built GDS of it and of the end-cap."""
    slice_source = Source.read(cells.gds_path(name), name)
    endcap_source = Source.read(cells.gds_path(endcap_name()), endcap_name())
    layout = build_array(slice_source, endcap_source, count)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{layout.top_cell().name}.gds"
    layout.write(str(path))
    return path
