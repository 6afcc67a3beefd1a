import json
import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb
import pytest

from onpitch import cells
from onpitch.cases import cut, move_label, painter, shapes_of
from onpitch.decks import abut, tiling
from onpitch.decks.layout import Source

SLICE = "onp_fa28"
ENDCAP = "onp_endcap"
STEP = 5


def source(name: str) -> Source:
    path = cells.gds_path(name)
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make gds` first")
    return Source.read(path, name)


def slice_rules(name: str, edit) -> set[str]:
    piece = source(name)
    edit(piece.layout, piece.cell)
    return {finding.rule for finding in abut.check_slice(piece, abut.declared_sides(name))}


def write(folder, name: str, edit):
    piece = source(name)
    edit(piece.layout, piece.cell)
    path = folder / f"{name}.gds"
    piece.layout.write(str(path))
    return path


def moved(layer: str, box: tuple, dx: int, dy: int, purposes=("drawing",)):
    """Move the shapes of a layer whose bounding box is box."""
    def edit(layout, cell):
        for purpose in purposes:
            found = [shape for shape in shapes_of(layout, cell, layer, purpose).each() if shape.bbox() == db.Box(*box)]
            assert found, f"no {layer}.{purpose} shape at {box}"
            for shape in found:
                shape.transform(db.Trans(dx, dy))
    return edit


def redrawn(layer: str, box: tuple, new: tuple, purpose: str = "drawing"):
    """Replace the box of a layer at box by the box new."""
    def edit(layout, cell):
        shapes = shapes_of(layout, cell, layer, purpose)
        found = [shape for shape in shapes.each() if shape.bbox() == db.Box(*box)]
        assert found, f"no {layer}.{purpose} shape at {box}"
        shapes.erase(found[0])
        painter(layout, cell).box(layer, *new, purpose)
    return edit


def rail_end(step: int):
    """The VDD rail's right end moved by step, past the open side when step > 0."""
    def edit(layout, cell):
        if step < 0:
            cut(layout, cell, "Metal1", db.Box(10560 + step, 3560, 10560, 4000))
        elif step > 0:
            painter(layout, cell).box("Metal1", 10560, 3560, 10560 + step, 4000)
    return edit


def label(text: str, layer: str, dx: int, dy: int):
    return lambda layout, cell: move_label(layout, cell, layer, text, dx, dy)


A, B, S = (2060, 0, 2260, 3780), (4940, 0, 5140, 3780), (7820, 0, 8020, 1890)
BOTH = ("drawing", "pin")

# Each template item one grid step off and on its place: (name, cell, rule, edit of step, steps)
ITEMS = [
    ("bus A x", SLICE, "abut.bus", lambda d: moved("Metal2", A, d, 0, BOTH), (-STEP, 0, STEP)),
    ("bus B x", SLICE, "abut.bus", lambda d: moved("Metal2", B, d, 0, BOTH), (-STEP, 0, STEP)),
    ("bus S x", SLICE, "abut.bus", lambda d: moved("Metal2", S, d, 0, BOTH), (-STEP, 0, STEP)),
    ("bus S top", SLICE, "abut.bus", lambda d: redrawn("Metal2", S, (7820, 0, 8020, 1890 + d)), (-STEP, 0)),
    ("VSS rail y", SLICE, "abut.rail", lambda d: moved("Metal1", (0, -220, 10560, 1040), 0, d), (-STEP, 0, STEP)),
    ("VDD rail end", SLICE, "abut.rail", rail_end, (-STEP, 0, STEP)),
    ("VDD pin y", SLICE, "abut.pin", lambda d: moved("Metal1", (0, 3560, 10560, 4000), 0, d, ("pin",)),
     (-STEP, 0, STEP)),
    ("CO y", SLICE, "abut.carry", lambda d: moved("Metal3", (9600, 2000, 10560, 2200), 0, d), (-STEP, 0, STEP)),
    ("CI end", SLICE, "abut.carry", lambda d: redrawn("Metal3", (0, 2000, 960, 2200), (d, 2000, 960, 2200)),
     (-STEP, 0, STEP)),
    ("ntap1 y", SLICE, "abut.tap", lambda d: moved("Activ", (0, 3630, 10560, 3930), 0, d), (-STEP, 0, STEP)),
    ("NWell bottom", SLICE, "abut.well",
     lambda d: redrawn("NWell", (-240, 1750, 10800, 4170), (-240, 1750 + d, 10800, 4170)), (-STEP, 0, STEP)),
    ("NWell overhang", SLICE, "abut.well",
     lambda d: redrawn("NWell", (-240, 1750, 10800, 4170), (-240, 1750, 10800 + d, 4170)), (-STEP, 0, STEP)),
    ("pSD top", SLICE, "abut.well",
     lambda d: redrawn("pSD", (-70, 1760, 10630, 3600), (-70, 1760, 10630, 3600 + d)), (-STEP, 0, STEP)),
    ("prBoundary width", SLICE, "abut.boundary",
     lambda d: redrawn("prBoundary", (0, 0, 10560, 3780), (0, 0, 10560 + d, 3780), "boundary"), (-STEP, 0, STEP)),
    ("prBoundary height", SLICE, "abut.boundary",
     lambda d: redrawn("prBoundary", (0, 0, 10560, 3780), (0, 0, 10560, 3780 + d), "boundary"), (-STEP, 0, STEP)),
    ("VDD label x", SLICE, "abut.label", lambda d: label("VDD", "Metal1", d, 0), (-STEP, 0, STEP)),
    ("S label y", SLICE, "abut.label", lambda d: label("S", "Metal2", 0, d), (-STEP, 0, STEP)),
    ("end-cap C y", ENDCAP, "abut.carry", lambda d: moved("Metal3", (0, 2000, 1920, 2200), 0, d), (-STEP, 0, STEP)),
    ("end-cap width", ENDCAP, "abut.boundary",
     lambda d: redrawn("prBoundary", (0, 0, 1920, 3780), (0, 0, 1920 + d, 3780), "boundary"), (-STEP, 0, STEP)),
    ("end-cap NWell inset", ENDCAP, "abut.well",
     lambda d: redrawn("NWell", (310, 1750, 2160, 4170), (310 + d, 1750, 2160, 4170)), (-STEP, 0)),
]

SHIFTS = [pytest.param(cell, rule, edit(step), step, id=f"{name} {step:+d}")
          for name, cell, rule, edit, steps in ITEMS for step in steps]


@pytest.mark.parametrize("cell, rule, edit, step", SHIFTS)
def test_template_item_one_step_off_and_on_its_place(cell, rule, edit, step):
    found = slice_rules(cell, edit)
    if step == 0:
        assert found == set()
    else:
        assert rule in found


def test_end_cap_width_off_the_site_grid():
    edit = redrawn("prBoundary", (0, 0, 1920, 3780), (0, 0, 1920 + 2 * 480 - 5, 3780), "boundary")
    assert "abut.boundary" in slice_rules(ENDCAP, edit)


def array() -> Source:
    layout = tiling.build_array(source(SLICE), source(ENDCAP))
    return Source(layout, layout.top_cell(), cells.gds_path(SLICE))


@pytest.mark.parametrize("step", [-STEP, 0, STEP])
def test_array_with_one_slice_off_its_place(step):
    tiled = array()
    place = 1920 + 4 * 10560
    found = [instance for instance in tiled.cell.each_inst() if instance.trans.disp.x == place]
    assert len(found) == 1
    found[0].transform(db.Trans(step, 0))
    findings = abut.check_array(tiled)
    if step == 0:
        assert findings == []
    else:
        origins = [finding.message for finding in findings if finding.rule == "abut.origin"]
        assert origins == [f"onp_fa28 #5 starts at ({(place + step) / 1000:g}, 0) um, the template's place is "
                           f"({place / 1000:g}, 0) um"]


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "onpitch.cli", "abut", *map(str, arguments)], capture_output=True,
                          text=True, cwd=cells.ROOT, env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=60)


def test_cli_clean_slice_exits_0(tmp_path):
    result = run_cli("--gds", cells.gds_path(SLICE), "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert json.loads((tmp_path / f"{SLICE}.json").read_text())["findings"] == []


def test_cli_findings_exit_1_with_json_and_lyrdb(tmp_path):
    gds = write(tmp_path, SLICE, moved("Metal2", A, STEP, 0))
    result = run_cli("--gds", gds, "--out", tmp_path / "reports")
    assert result.returncode == 1, result.stderr

    findings = json.loads((tmp_path / "reports" / f"{SLICE}.json").read_text())["findings"]
    assert findings and all(set(finding) == {"rule", "cell", "place", "message"} for finding in findings)
    assert {"rule": "abut.bus", "cell": SLICE, "place": [2.06, 0.0, 2.065, 3.78]} in [
        {key: finding[key] for key in ("rule", "cell", "place")} for finding in findings]

    database = rdb.ReportDatabase()
    database.load(str(tmp_path / "reports" / f"{SLICE}.lyrdb"))
    assert database.num_items() == len(findings)


def without_boundary(layout, cell):
    shapes_of(layout, cell, "prBoundary", "boundary").clear()


def without_vdd_label(layout, cell):
    shapes = shapes_of(layout, cell, "Metal1", "text")
    for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == "VDD"]:
        shapes.erase(shape)


@pytest.mark.parametrize("edit, arguments, missing", [
    (None, ["--gds", "{tmp}/absent.gds"], "absent.gds is missing"),
    (without_boundary, ["--gds", "{gds}"], "layer prBoundary.boundary of onp_fa28 is missing"),
    (without_vdd_label, ["--gds", "{gds}"], "label VDD on Metal1 of onp_fa28 is missing"),
    (None, ["--gds", cells.gds_path(SLICE), "--sides", "open,ajar"], "sides 'open,ajar' are not LEFT,RIGHT"),
    (None, ["--gds", cells.gds_path(SLICE), "--sides", "open"], "sides 'open' are not LEFT,RIGHT"),
    (None, ["onp_xor2_1"], "cells/onp_xor2_1/layout.py declares no SIDES"),
], ids=["no file", "no prBoundary", "no VDD label", "garbled sides", "one side", "no SIDES"])
def test_cli_unreadable_input_exits_2(tmp_path, edit, arguments, missing):
    gds = write(tmp_path, SLICE, edit) if edit else None
    result = run_cli(*[str(argument).format(tmp=tmp_path, gds=gds) for argument in arguments], "--out", tmp_path)
    assert result.returncode == 2
    assert missing in result.stderr
