import json
import math
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb
import pytest

from onpitch import cases, cells, spec
from onpitch.decks import taps
from onpitch.decks.layout import Source
from onpitch.pcells.draw import Painter

REACH = 10000
STEP = 5
ACTIV_LENGTH = 500

# A synthetic cell: a ptap1 at the origin, and an ntap1 high in a wide NWell of its own
NWELL = db.Box(-15000, 25000, 16000, 55000)
TAPS = {"ptap1": db.Box(0, -150, 1000, 150), "ntap1": db.Box(0, 39850, 1000, 40150)}
SUPPLY = {"ptap1": "VSS", "ntap1": "VDD"}
DIRECTIONS = {"+x": (1, 0), "-x": (-1, 0), "+y": (0, 1), "-y": (0, -1)}


def add_tap(draw: Painter, kind: str, box: db.Box, labels: tuple[str, ...]) -> None:
    """A tap strip with one Cont, under a Metal1 pad that carries the labels."""
    if kind == "ptap1":
        draw.box("pSD", box.left - 100, box.bottom - 50, box.right + 100, box.top + 50)
    draw.box("Activ", box.left, box.bottom, box.right, box.top)
    draw.cont(box.center().x, box.center().y)
    draw.box("Metal1", box.left, box.bottom - 70, box.right, box.top + 70)
    for index, text in enumerate(labels):
        draw.label("Metal1", text, box.left + 100 + 200 * index, box.center().y)


def synthetic(ntap1=("VDD",), ptap1=("VSS",)) -> tuple[db.Layout, db.Cell, Painter]:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("synthetic")
    draw = Painter(layout, cell)
    draw.box("NWell", NWELL.left, NWELL.bottom, NWELL.right, NWELL.top)
    add_tap(draw, "ptap1", TAPS["ptap1"], ptap1)
    add_tap(draw, "ntap1", TAPS["ntap1"], ntap1)

    # Both supplies' labels on pads of their own, since the deck refuses a cell without either
    for text, y in (("VSS", 0), ("VDD", 40000)):
        draw.box("Metal1", -6000, y - 220, -4000, y + 220)
        draw.label("Metal1", text, -5000, y)
    return layout, cell, draw


def add_activ(draw: Painter, kind: str, box: db.Box) -> None:
    """N+ Activ for a ptap1 to reach, P+ Activ inside NWell for an ntap1."""
    if kind == "ntap1":
        draw.box("pSD", box.left - 70, box.bottom - 70, box.right + 70, box.top + 70)
    draw.box("Activ", box.left, box.bottom, box.right, box.top)


def beside(tap: db.Box, direction: tuple[int, int], distance: int) -> db.Box:
    """An Activ along one axis from a tap, its far edge the distance away."""
    dx, dy = direction
    if dx > 0:
        return db.Box(tap.right + distance - ACTIV_LENGTH, tap.bottom, tap.right + distance, tap.top)
    if dx < 0:
        return db.Box(tap.left - distance, tap.bottom, tap.left - distance + ACTIV_LENGTH, tap.top)
    if dy > 0:
        return db.Box(tap.left, tap.top + distance - ACTIV_LENGTH, tap.right, tap.top + distance)
    return db.Box(tap.left, tap.bottom - distance, tap.right, tap.bottom - distance + ACTIV_LENGTH)


def check(layout: db.Layout, cell: db.Cell, one_slice: bool = False):
    return taps.check(Source(layout, cell, "synthetic.gds"), one_slice)


def rules(layout: db.Layout, cell: db.Cell, one_slice: bool = False) -> list[str]:
    return sorted(finding.rule for finding in check(layout, cell, one_slice))


def test_the_reach_is_the_specifications():
    assert taps.reach_um() == {"ptap1": REACH / 1000, "ntap1": REACH / 1000}
    assert spec.current()["template"]["ntap1_per_slice"] == spec.current()["template"]["ptap1_per_slice"] == 1


def test_the_synthetic_cell_is_clean():
    layout, cell, _ = synthetic()
    assert rules(layout, cell, one_slice=True) == []


@pytest.mark.parametrize("kind", ["ptap1", "ntap1"])
@pytest.mark.parametrize("direction", DIRECTIONS)
@pytest.mark.parametrize("distance", [REACH, REACH + STEP])
def test_reach_along_an_axis(kind, direction, distance):
    layout, cell, draw = synthetic()
    activ = beside(TAPS[kind], DIRECTIONS[direction], distance)
    add_activ(draw, kind, activ)
    findings = check(layout, cell)
    if distance <= REACH:
        assert findings == []
    else:
        (finding,) = findings
        assert finding.rule == f"taps.{kind}_reach"
        assert finding.box == activ


# The far corner of the Activ lies 6.005 um across and 7.995 um up from the tap's corner, 9.999 um away
# by hand. One grid step higher, at 6.005 and 8.000 um, it is 10.003 um away. The next two swap x and y.
# A corner 2.8 um across and 9.6 um up lies exactly 10.000 um away, and is within.
@pytest.mark.parametrize("kind", ["ptap1", "ntap1"])
@pytest.mark.parametrize("dx, dy, far", [(6005, 7995, False), (6005, 8000, True),
                                         (7995, 6005, False), (8000, 6005, True), (2800, 9600, False)])
def test_reach_on_a_diagonal(kind, dx, dy, far):
    assert (math.hypot(dx, dy) > REACH) == far
    layout, cell, draw = synthetic()
    corner = TAPS[kind].p2
    activ = db.Box(corner.x + dx - 300, corner.y + dy - 300, corner.x + dx, corner.y + dy)
    add_activ(draw, kind, activ)
    expected = [f"taps.{kind}_reach"] if far else []
    assert rules(layout, cell) == expected


@pytest.mark.parametrize("name", ["ptap1_reach_edge", "ntap1_reach_edge"])
def test_an_edge_case_names_only_the_far_activ(name, tmp_path):
    case = cases.read_case(cases.CASES / "taps" / f"{name}.py")
    outcome = cases.run(case, tmp_path)
    assert outcome.error is None, outcome.error
    (finding,) = outcome.findings
    assert finding.rule == case.expect
    assert finding.box == db.Box(*case.module.FAR)


@pytest.mark.parametrize("labels, expected, words", [
    (("VDD",), [], None),
    (("VSS",), ["taps.ntap1_net"], "on VSS, not on VDD alone"),
    (("VDD", "VSS"), ["taps.ntap1_net"], "on VDD and VSS, not on VDD alone"),
    ((), ["taps.label", "taps.ntap1_net"], "lands on Metal1 with no VDD or VSS label on Metal1.text"),
])
def test_ntap1_net(labels, expected, words):
    layout, cell, _ = synthetic(ntap1=labels)
    findings = check(layout, cell)
    assert [finding.rule for finding in findings] == expected
    if words:
        assert words in findings[0].message


def test_a_ptap1_on_vdd():
    layout, cell, _ = synthetic(ptap1=("VDD",))
    (finding,) = check(layout, cell)
    assert finding.rule == "taps.ptap1_net"
    assert "on VDD, not on VSS alone" in finding.message


def test_a_tap_without_a_cont_is_no_tap():
    layout, cell, draw = synthetic()
    cell.shapes(draw.layer_index("Cont")).clear()
    draw.cont(TAPS["ntap1"].center().x, TAPS["ntap1"].center().y)
    add_activ(draw, "ptap1", beside(TAPS["ptap1"], DIRECTIONS["+x"], 1000))
    found = taps.Taps(Source(layout, cell, "synthetic.gds"))
    assert found.taps["ptap1"].is_empty() and found.taps["ntap1"].count() == 1
    assert rules(layout, cell) == ["taps.ptap1_reach"]


def other(kind: str) -> str:
    return "ptap1" if kind == "ntap1" else "ntap1"


@pytest.mark.parametrize("kind", ["ntap1", "ptap1"])
@pytest.mark.parametrize("count", [0, 1, 2])
def test_the_taps_of_a_slice_are_counted(kind, count):
    layout, cell, draw = synthetic()
    tap = TAPS[kind]
    if count == 0:
        cell.shapes(draw.layer_index("Cont")).clear()
        draw.cont(TAPS[other(kind)].center().x, TAPS[other(kind)].center().y)
    if count == 2:
        add_tap(draw, kind, tap.moved(2000, 0), (SUPPLY[kind],))
    counted = [finding for finding in check(layout, cell, one_slice=True) if finding.rule.endswith("_count")]
    if count == 1:
        assert counted == []
    else:
        (finding,) = counted
        assert finding.rule == f"taps.{kind}_count"
        assert f"holds {count} {kind}" in finding.message
    assert [finding for finding in check(layout, cell) if finding.rule.endswith("_count")] == []


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "onpitch.cli", "taps", *arguments], cwd=spec.ROOT,
                          capture_output=True, text=True)


def written(folder, layout: db.Layout, name: str = "synthetic"):
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def test_a_clean_cell_exits_0(tmp_path):
    if not cells.gds_path("onp_mux2pt2_1").is_file():
        pytest.fail("build/gds/onp_mux2pt2_1.gds is missing: run `make gds` first")
    result = run_cli("onp_mux2pt2_1", "--out", str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert json.loads((tmp_path / "onp_mux2pt2_1.json").read_text())["findings"] == []


def test_findings_exit_1_and_fill_both_reports(tmp_path):
    layout, cell, draw = synthetic(ntap1=("VSS",))
    add_activ(draw, "ptap1", beside(TAPS["ptap1"], DIRECTIONS["+x"], REACH + STEP))
    result = run_cli("--gds", str(written(tmp_path, layout)), "--out", str(tmp_path / "out"))
    assert result.returncode == 1, result.stdout + result.stderr

    report = json.loads((tmp_path / "out" / "synthetic.json").read_text())
    found = {finding["rule"]: finding for finding in report["findings"]}
    assert set(found) == {"taps.ntap1_net", "taps.ptap1_reach"}
    assert all(set(finding) == {"rule", "cell", "place", "message"} for finding in found.values())
    assert all(finding["cell"] == "synthetic" for finding in found.values())
    assert found["taps.ptap1_reach"]["place"] == [10.505, -0.15, 11.005, 0.15]
    assert found["taps.ntap1_net"]["place"] == [0.0, 39.85, 1.0, 40.15]
    assert "on VSS" in found["taps.ntap1_net"]["message"]

    database = rdb.ReportDatabase()
    database.load(str(tmp_path / "out" / "synthetic.lyrdb"))
    assert database.num_items() == len(report["findings"])


def test_a_missing_gds_exits_2(tmp_path):
    result = run_cli("--gds", str(tmp_path / "absent.gds"), "--out", str(tmp_path))
    assert result.returncode == 2
    assert "absent.gds is missing" in result.stderr


def test_a_garbled_gds_exits_2(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    result = run_cli("--gds", str(path), "--out", str(tmp_path))
    assert result.returncode == 2
    assert "not readable as GDS" in result.stderr


def test_a_gds_without_activ_exits_2(tmp_path):
    layout, cell, draw = synthetic()
    cell.shapes(draw.layer_index("Activ")).clear()
    result = run_cli("--gds", str(written(tmp_path, layout)), "--out", str(tmp_path))
    assert result.returncode == 2
    assert "layer Activ.drawing of synthetic is missing" in result.stderr


def test_a_gds_without_a_top_cell_exits_2(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    result = run_cli("--gds", str(written(tmp_path, layout, "empty")), "--out", str(tmp_path))
    assert result.returncode == 2
    assert "empty.gds holds 0 top cells" in result.stderr


def test_a_cell_without_its_vdd_label_exits_1_and_the_other_checks_go_on(tmp_path):
    layout, cell, draw = synthetic(ntap1=())
    cases.remove_label(layout, cell, "Metal1", "VDD")
    add_activ(draw, "ptap1", beside(TAPS["ptap1"], DIRECTIONS["+x"], REACH + STEP))
    result = run_cli("--gds", str(written(tmp_path, layout)), "--out", str(tmp_path / "out"))
    assert result.returncode == 1, result.stdout + result.stderr

    report = json.loads((tmp_path / "out" / "synthetic.json").read_text())
    found = {finding["rule"]: finding for finding in report["findings"]}
    assert set(found) == {"taps.label", "taps.ntap1_net", "taps.ptap1_reach"}
    assert found["taps.label"]["place"] == [0.0, 39.85, 1.0, 40.15]
    assert found["taps.label"]["message"] == ("ntap1 (0, 39.85; 1, 40.15) um lands on Metal1 with no VDD or VSS "
                                              "label on Metal1.text")

    database = rdb.ReportDatabase()
    database.load(str(tmp_path / "out" / "synthetic.lyrdb"))
    assert database.num_items() == len(report["findings"])


# Supply labels on a tap's Metal1, whose pad spans x 0 to 1000 and y 39780 to 40220

PAD_EDGES = [("top", 500, 40220, 0, STEP), ("bottom", 500, 39780, 0, -STEP), ("right", 1000, 40000, STEP, 0),
             ("left", 0, 40000, -STEP, 0)]


@pytest.mark.parametrize("x, y, dx, dy", [edge[1:] for edge in PAD_EDGES], ids=[edge[0] for edge in PAD_EDGES])
@pytest.mark.parametrize("off", [False, True], ids=["on the edge", "one step off"])
def test_a_supply_label_on_its_pads_edge_and_one_step_off(x, y, dx, dy, off):
    layout, cell, draw = synthetic(ntap1=())
    draw.label("Metal1", "VDD", x + dx * off, y + dy * off)
    expected = ["taps.label", "taps.ntap1_net"] if off else []
    assert rules(layout, cell) == expected


@pytest.mark.parametrize("order", [("VDD", "VDD"), ("VDD", "VSS"), ("VSS", "VDD")])
def test_two_labels_on_one_tap_in_either_order(order):
    layout, cell, _ = synthetic(ntap1=order)
    expected = [] if set(order) == {"VDD"} else ["taps.ntap1_net"]
    assert rules(layout, cell) == expected


@pytest.mark.parametrize("layer, purpose, words", [
    ("Metal1", "drawing", "only a VDD label on the wrong purpose, Metal1.drawing, at (0.1, 40) um"),
    ("Metal1", "label", "only a VDD label on the wrong purpose, Metal1.label, at (0.1, 40) um"),
    ("Metal1", "pin", "only a VDD label on the wrong purpose, Metal1.pin, at (0.1, 40) um"),
    ("Metal2", "text", "only a VDD label on the wrong layer, Metal2.text, at (0.1, 40) um"),
])
def test_a_supply_label_on_the_wrong_layer_or_purpose_says_so(layer, purpose, words):
    layout, cell, _ = synthetic(ntap1=())
    cases.add_label(layout, cell, layer, "VDD", 100, 40000, purpose)
    findings = check(layout, cell)
    assert [finding.rule for finding in findings] == ["taps.label", "taps.ntap1_net"]
    assert findings[0].box == TAPS["ntap1"] and findings[0].message.endswith(words)


def test_a_supply_label_on_the_pin_purpose_names_no_net():
    layout, cell, _ = synthetic()
    cases.relabel(layout, cell, "Metal1", "VDD", "Metal1", "pin")
    cases.relabel(layout, cell, "Metal1", "VSS", "Metal1", "pin")
    assert rules(layout, cell, one_slice=True) == ["taps.label", "taps.label", "taps.ntap1_net", "taps.ptap1_net"]


def test_slice_without_gds_exits_2(tmp_path):
    result = run_cli("onp_fa28", "--slice", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "--slice" in result.stderr


def test_the_reach_polygon_holds_the_whole_circle_and_little_more():
    reach = spec.current()["taps"]["ptap1_reach_um"]
    polygon = taps.circle(int(round(reach * 1000 * taps.FINE)))
    assert taps.least_edge_distance(polygon) >= reach * 1000 * taps.FINE
    assert 0 <= taps.reach_tolerance_nm(reach) < 0.5
