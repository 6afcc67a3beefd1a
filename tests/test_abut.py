import json
import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb
import pytest

from onpitch import cells
from onpitch.cases import add_label, cut, move_label, painter, relabel, remove_label, shapes_of
from onpitch.decks import abut, tiling
from onpitch.decks.layout import DeckError, Source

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


def test_cli_label_findings_exit_1_and_the_other_checks_go_on(tmp_path):
    def edit(layout, cell):
        relabel(layout, cell, "Metal2", "S", "Metal2", "drawing")
        remove_label(layout, cell, "Metal1", "VDD")
        moved("Metal2", A, STEP, 0)(layout, cell)

    gds = write(tmp_path, SLICE, edit)
    result = run_cli("--gds", gds, "--out", tmp_path / "reports")
    assert result.returncode == 1, result.stderr

    findings = json.loads((tmp_path / "reports" / f"{SLICE}.json").read_text())["findings"]
    labels = {tuple(finding["place"]): finding["message"] for finding in findings if finding["rule"] == "abut.label"}
    assert labels == {
        (7.92, 0.945, 7.92, 0.945): "label S is on the wrong purpose, Metal2.drawing, at (7.92, 0.945) um, not on "
                                    "Metal2.text at its template place (7.92, 0.945) um",
        (5.28, 3.78, 5.28, 3.78): "no label VDD on Metal1.text at its template place (5.28, 3.78) um",
    }
    assert "abut.bus" in {finding["rule"] for finding in findings}

    database = rdb.ReportDatabase()
    database.load(str(tmp_path / "reports" / f"{SLICE}.lyrdb"))
    assert database.num_items() == len(findings)
    rules = [database.category_by_id(item.category_id()).name() for item in database.each_item()]
    assert rules.count("abut.label") == 2


def without_boundary(layout, cell):
    shapes_of(layout, cell, "prBoundary", "boundary").clear()


def empty_gds(folder):
    path = folder / "empty.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    layout.write(str(path))
    return path


@pytest.mark.parametrize("edit, arguments, missing", [
    (None, ["--gds", "{tmp}/absent.gds"], "absent.gds is missing"),
    (None, ["--gds", "{empty}"], "empty.gds holds 0 top cells"),
    (without_boundary, ["--gds", "{gds}"], "layer prBoundary.boundary of onp_fa28 is missing"),
    (None, ["--gds", cells.gds_path(SLICE), "--sides", "open,ajar"], "sides 'open,ajar' are not LEFT,RIGHT"),
    (None, ["--gds", cells.gds_path(SLICE), "--sides", "open"], "sides 'open' are not LEFT,RIGHT"),
    (None, ["onp_xor2_1"], "cells/onp_xor2_1/layout.py declares no SIDES"),
], ids=["no file", "no top cell", "no prBoundary", "garbled sides", "one side", "no SIDES"])
def test_cli_unreadable_input_exits_2(tmp_path, edit, arguments, missing):
    gds = write(tmp_path, SLICE, edit) if edit else None
    empty = empty_gds(tmp_path)
    result = run_cli(*[str(argument).format(tmp=tmp_path, gds=gds, empty=empty) for argument in arguments],
                     "--out", tmp_path)
    assert result.returncode == 2
    assert missing in result.stderr


def test_a_file_without_the_named_cell_is_unreadable(tmp_path):
    piece = source(SLICE)
    piece.cell.name = "onp_other"
    path = tmp_path / f"{SLICE}.gds"
    piece.layout.write(str(path))
    with pytest.raises(DeckError, match=f"holds no cell {SLICE}"):
        Source.read(path, SLICE)


# Labels

def slice_findings(name: str, edit) -> list:
    piece = source(name)
    edit(piece.layout, piece.cell)
    return abut.check_slice(piece, abut.declared_sides(name))


def second(layer: str, text: str, x: int, y: int):
    return lambda layout, cell: add_label(layout, cell, layer, text, x, y)


# A second label of the pin's name on each edge of its pin and one grid step outside it
EDGES = [
    ("VDD top", "Metal1", "VDD", 1000, 4000, 0, STEP),
    ("VDD bottom", "Metal1", "VDD", 1000, 3560, 0, -STEP),
    ("VDD right", "Metal1", "VDD", 10560, 3780, STEP, 0),
    ("VDD left", "Metal1", "VDD", 0, 3780, -STEP, 0),
    ("A left", "Metal2", "A", 2060, 3400, -STEP, 0),
    ("A right", "Metal2", "A", 2260, 3400, STEP, 0),
    ("A top", "Metal2", "A", 2160, 3780, 0, STEP),
]


@pytest.mark.parametrize("layer, text, x, y, dx, dy", [edge[1:] for edge in EDGES], ids=[edge[0] for edge in EDGES])
@pytest.mark.parametrize("off", [False, True], ids=["on the edge", "one step off"])
def test_a_second_label_on_its_pins_edge_and_one_step_off(layer, text, x, y, dx, dy, off):
    point = db.Point(x + dx, y + dy) if off else db.Point(x, y)
    findings = slice_findings(SLICE, second(layer, text, point.x, point.y))
    if not off:
        assert findings == []
    else:
        (finding,) = findings
        assert finding.rule == "abut.label" and finding.box == db.Box(point, point)
        assert finding.message.startswith(f"a second label {text} is at ") and "away from its pin" in finding.message


@pytest.mark.parametrize("first", ["template place", "second"])
@pytest.mark.parametrize("where_second, clean", [((2160, 3400), True), ((2265, 3400), False)],
                         ids=["on the pin", "one step off"])
def test_labels_of_a_pin_in_either_order(first, where_second, clean):
    def edit(layout, cell):
        remove_label(layout, cell, "Metal2", "A")
        places = [(2160, 1890), where_second]
        for x, y in places if first == "template place" else places[::-1]:
            add_label(layout, cell, "Metal2", "A", x, y)

    findings = slice_findings(SLICE, edit)
    if clean:
        assert findings == []
    else:
        assert [(finding.rule, finding.box) for finding in findings] == [
            ("abut.label", db.Box(db.Point(*where_second), db.Point(*where_second)))]


@pytest.mark.parametrize("step", [-STEP, STEP])
def test_a_lone_label_one_step_along_its_pin_is_off_its_place(step):
    findings = slice_findings(SLICE, label("A", "Metal2", 0, step))
    assert [finding.rule for finding in findings] == ["abut.label", "abut.label"]
    assert findings[0].message == (f"label A is at (2.16, {(1890 + step) / 1000:g}) um, its template place is "
                                   f"(2.16, 1.89) um")
    assert findings[1].message == "no label A on Metal2.text at its template place (2.16, 1.89) um"


@pytest.mark.parametrize("layer, purpose, words", [
    ("Metal2", "drawing", "label S is on the wrong purpose, Metal2.drawing, at (7.92, 0.945) um"),
    ("Metal2", "label", "label S is on the wrong purpose, Metal2.label, at (7.92, 0.945) um"),
    ("Metal2", "pin", "label S is on the wrong purpose, Metal2.pin, at (7.92, 0.945) um"),
    ("Metal1", "text", "label S is on the wrong layer, Metal1.text, at (7.92, 0.945) um"),
])
def test_a_label_on_the_wrong_layer_or_purpose_says_so(layer, purpose, words):
    (finding,) = slice_findings(SLICE, lambda layout, cell: relabel(layout, cell, "Metal2", "S", layer, purpose))
    assert finding.rule == "abut.label" and finding.box == db.Box(7920, 945, 7920, 945)
    assert finding.message.startswith(words)


def test_a_label_on_the_pin_purpose_names_no_net():
    (finding,) = slice_findings(SLICE, lambda layout, cell: relabel(layout, cell, "Metal1", "VDD", "Metal1", "pin"))
    assert finding.rule == "abut.label"
    assert finding.message.startswith("label VDD is on the wrong purpose, Metal1.pin, at (5.28, 3.78) um")


def test_a_missing_label_is_found_at_its_template_place():
    (finding,) = slice_findings(ENDCAP, lambda layout, cell: remove_label(layout, cell, "Metal3", "C"))
    assert finding.rule == "abut.label" and finding.place == [0.96, 2.1, 0.96, 2.1]
    assert finding.message == "no label C on Metal3.text at its template place (0.96, 2.1) um"


ON_VDD = "label {text} at (1, 3.78) um names another net on pin VDD (0, 3.56; 10.56, 4) um"


@pytest.mark.parametrize("text, y, messages", [
    ("N1", 3780, [ON_VDD.format(text="N1")]),
    ("N1", 4005, []),
    ("VSS", 3780, [ON_VDD.format(text="VSS"),
                   "a second label VSS is at (1, 3.78) um, away from its pin (0, -0.22; 10.56, 0.22) um"]),
], ids=["internal net on the pin", "internal net one step off", "other supply on the pin"])
def test_a_label_of_another_net_on_a_pin(text, y, messages):
    findings = slice_findings(SLICE, second("Metal1", text, 1000, y))
    assert all(finding.rule == "abut.label" for finding in findings)
    assert sorted(finding.message for finding in findings) == sorted(messages)
