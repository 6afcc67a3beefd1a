from pathlib import Path

import pytest

from onpitch import libparse
from onpitch.studies import compare
from onpitch.studies.compare import Arc, Cell, CompareError, Table
from onpitch.views import char, plans

TRANSITIONS = (0.1, 0.2)
LOADS = (0.01, 0.02)


def grid(values, loads=LOADS):
    return Table(TRANSITIONS, loads, tuple(values))


def arc(related, when, values=(1.0, 2.0, 3.0, 4.0)):
    return Arc("Y", related, when, {kind: grid(values) for kind in compare.TIMING_TABLES})


# Error statistics

def test_median_and_worst_of_made_up_tables():
    errors = compare.relative_errors(grid((1.1, 2.0, 3.8, 5.0)), grid((1.0, 2.0, 4.0, 5.0)), "made up")
    assert errors == pytest.approx([0.1, 0.0, -0.05, 0.0])
    found = compare.summarise(errors)
    assert found.points == 4
    assert found.median == pytest.approx(0.025)
    assert found.worst == pytest.approx(0.1)
    assert found.signed_median == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1], ids=["larger last", "larger first"])
def test_worst_does_not_depend_on_the_order(order):
    errors = [0.04, -0.12][::order]
    points = [(0.1, 0.01), (0.2, 0.02)][::order]
    found = compare.summarise(errors, points)
    assert found.worst == -0.12
    assert found.worst_point == (0.2, 0.02)


@pytest.mark.parametrize("other", [
    grid((1.0, 2.0, 3.0, 4.0, 5.0, 6.0), loads=(0.01, 0.02, 0.03)),
    grid((1.0, 2.0, 3.0, 4.0), loads=(0.01, 0.05)),
], ids=["other shape", "other loads"])
def test_table_on_another_grid_fails(other):
    with pytest.raises(CompareError, match="made up"):
        compare.relative_errors(grid((1.0, 2.0, 3.0, 4.0)), other, "made up")


@pytest.mark.parametrize("value, text", [
    (1234, "1230"), (9.996, "10.0"), (0.00123456, "0.00123"), (-0.0449, "-0.0449"),
])
def test_three_significant_figures(value, text):
    assert compare.significant(value) == text


# Arcs

def test_arcs_match_by_related_pin_and_when():
    ours = (arc("A", "!B"), arc("A", "B"), arc("B", "!A"), arc("B", "A"))
    kit = (arc("B", "A"), arc("A", None), arc("A", "B"), arc("B", "!A"), arc("A", "!B&C"))
    matching = compare.match_arcs(ours, kit, "made up")
    assert [(mine.key, other.key) for mine, other in matching.pairs] == [
        (("Y", "A", "B"), ("Y", "A", "B")), (("Y", "B", "!A"), ("Y", "B", "!A")), (("Y", "B", "A"), ("Y", "B", "A"))]
    assert [one.key for one in matching.only_ours] == [("Y", "A", "!B")]
    assert [one.key for one in matching.only_kit] == [("Y", "A", "!B&C")]
    assert (matching.unconditional_ours, matching.unconditional_kit) == (0, 1)


def test_arc_on_one_side_is_listed_in_the_report(tmp_path):
    def cell(name, timings):
        return Cell(name, 1.0, 1.0, {"A": 0.005, "B": 0.005}, {"Y": "A^B"}, timings, ())

    ours = {name: cell(name, (arc("A", "!B", (1.1, 2.0, 3.0, 4.0)), arc("B", "A"))) for name in compare.KIT_CELLS}
    kit = {name: cell(name, (arc("A", "!B"), arc("A", None), arc("B", "!A"))) for name in compare.KIT_CELLS}
    tt = {corner.name: corner for corner in plans.read_corners()}["tt"]
    data = compare.CornerData(tt, (0.2, 0.02), tmp_path / "ours.lib", tmp_path / "kit.lib", tmp_path / "kit.lib",
                              {}, ours, kit)
    text = "\n".join(compare.reference_corner(data)[0])
    assert "| sg13g2_xor2_1 | B to Y when A | ours |" in text
    assert "| sg13g2_xor2_1 | B to Y when !A | the kit's |" in text
    assert "| sg13g2_xor2_1 | cell_rise | 1 | 4 | 0 | +10.0 | 0 | even |" in text


# Files

def test_missing_liberty_fails_with_its_path(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(compare, "LIBRARY", tmp_path / "lib")
    out = tmp_path / "xor_vs_kit.md"
    assert compare.main(["--out", str(out)]) == 2
    assert str(tmp_path / "lib" / "onpitch_tt_1p20V_25C.lib") in capsys.readouterr().err
    assert not out.exists()


# Kit cells in the characteriser

def test_kit_cell_takes_pins_logic_and_area_from_the_kits_liberty(tmp_path):
    (tmp_path / "sg13g2_xnor2_1.spice").write_text(
        ".subckt sg13g2_xnor2_1 Y A B VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    plan = plans.plan("sg13g2_xnor2_1", tmp_path)
    assert (plan.inputs, plan.outputs) == (("A", "B"), ("Y",))
    assert [plan.levels(vector)["Y"] for vector in ((0, 0), (0, 1), (1, 0), (1, 1))] == [1, 0, 0, 1]
    assert plan.area == pytest.approx(14.5152)


@pytest.mark.parametrize("folder", [char.OUT, char.COMMITTED], ids=["build/lib", "lib"])
def test_kit_cells_stay_out_of_our_library(folder):
    with pytest.raises(plans.CharError, match="build/kitlib"):
        char.characterise(["sg13g2_xor2_1"], folder)


@pytest.mark.parametrize("text, canonical", [
    ("(!A0 * A1)", "!A0&A1"), ("!A0&A1", "!A0&A1"), ("A1 & !A0", "!A0&A1"), ("B&A", "A&B"),
    ("(A&B)|C", "(A&B)|C"), ("(A&B)|(C&D)", "(A&B)|(C&D)"),
])
def test_conditions_compare_as_products_of_pins(text, canonical):
    assert compare.canonical_when(text) == canonical


def one_cell_library(limit):
    table = 'index_1 ("0.1, 0.2"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4");'
    tables = "".join(f"{kind} (t) {{ {table} }}" for kind in ("cell_rise", "cell_fall", "rise_transition",
                                                             "fall_transition"))
    powers = "".join(f"{kind} (p) {{ {table} }}" for kind in ("rise_power", "fall_power"))
    return libparse.parse(
        "library (l) { cell (c) { area : 1; cell_leakage_power : 1;"
        " pin (A) { direction : input; capacitance : 0.001; }"
        f" pin (Y) {{ direction : output; function : \"!A\"; max_capacitance : {limit};"
        f" timing () {{ related_pin : \"A\"; when : \"1\"; {tables} }}"
        f" internal_power () {{ related_pin : \"A\"; {powers} }} }} }} }}")


def test_max_capacitance_is_read_and_a_garbled_one_fails():
    assert compare.read_cell(one_cell_library("0.01"), "c", Path("l.lib")).max_capacitances == {"Y": 0.01}
    with pytest.raises(CompareError, match="max_capacitance"):
        compare.read_cell(one_cell_library("ten"), "c", Path("l.lib"))


# Reading point of a pass cell

KIT_TRANSITIONS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
PASS_LOADS = (0.001, 0.00147, 0.00215, 0.00316, 0.00464, 0.00681, 0.01)
MIDDLE = (0.3294, 0.0648)


def seven(loads):
    """A 7 by 7 table whose value at row r and column c is 10 r + c."""
    return Table(KIT_TRANSITIONS, loads, tuple(float(10 * row + column) for row in range(7) for column in range(7)))


def made_cell(name, loads, limits, function="(S&D1)|(!S&D0)", pins=("D0", "D1", "S")):
    timings = (Arc("Y", pins[-1], "1", {kind: seven(loads) for kind in compare.TIMING_TABLES}),)
    powers = (Arc("Y", pins[-1], "1", {kind: seven(loads) for kind in compare.POWER_TABLES}),)
    return Cell(name, 7.0, 40.0, {pin: 0.005 for pin in pins}, {"Y": function}, timings, powers, limits)


def test_pass_cell_is_read_at_its_max_capacitance():
    cell = made_cell("onp_mux2pt2_1", PASS_LOADS, {"Y": 0.01})
    at = compare.reading(cell, MIDDLE)
    assert (at.transition, at.load, at.limited) == (0.3294, 0.01, True)
    assert compare.worst_at(cell.timings, "cell_rise", at, "made up") == 36
    assert compare.energy_at(cell.powers, at, "made up") == 36


def test_full_swing_cell_is_read_at_the_kits_middle_point():
    cell = made_cell("onp_xnor2_1", KIT_LOADS, {"Y": 0.3})
    at = compare.reading(cell, MIDDLE)
    assert (at.transition, at.load, at.limited) == (0.3294, 0.0648, False)
    assert compare.worst_at(cell.timings, "cell_fall", at, "made up") == 33


@pytest.mark.parametrize("order", [1, -1], ids=["least first", "least last"])
def test_the_least_max_capacitance_sets_the_load(order):
    limits = dict([("Y", 0.01), ("Z", 0.02)][::order])
    assert compare.reading(made_cell("c", PASS_LOADS, limits), MIDDLE).load == 0.01


@pytest.mark.parametrize("loads", [
    PASS_LOADS[:-1] + (0.0100001,),
    PASS_LOADS[:-1] + (0.0099999,),
    KIT_LOADS,
], ids=["last load just above", "last load just below", "kit grid"])
def test_tables_that_do_not_end_at_the_max_capacitance_fail(loads):
    cell = made_cell("onp_mux2pt2_1", loads, {"Y": 0.01})
    with pytest.raises(CompareError, match="not at 0.3294 ns and 0.01 pF, the max_capacitance"):
        compare.worst_at(cell.timings, "cell_rise", compare.reading(cell, MIDDLE), "made up")


def test_full_swing_table_off_the_kits_middle_point_fails():
    cell = made_cell("onp_xnor2_1", KIT_LOADS[:3] + (0.065,) + KIT_LOADS[4:], {"Y": 0.3})
    with pytest.raises(CompareError, match="the kit's middle point"):
        compare.worst_at(cell.timings, "cell_rise", compare.reading(cell, MIDDLE), "made up")


def test_report_says_where_a_pass_cell_is_read(tmp_path):
    ours = {"onp_mux2pt2_1": made_cell("onp_mux2pt2_1", PASS_LOADS, {"Y": 0.01})}
    kit = {"sg13g2_mux2_1": made_cell("sg13g2_mux2_1", KIT_LOADS, {"Y": 0.3}, "(!S*A0)+(S*A1)", ("A0", "A1", "S"))}
    tt = {corner.name: corner for corner in plans.read_corners()}["tt"]
    data = compare.CornerData(tt, MIDDLE, tmp_path / "ours.lib", tmp_path / "kit.lib", tmp_path / "kit.lib",
                              ours, kit, {})
    text = "\n".join(compare.middle_corner(data))
    rows = {cells[0]: cells for cells in (line.strip("| ").split(" | ") for line in text.splitlines()
                                          if line.startswith("| "))}
    load = rows["cell"].index("load (pF)")
    assert rows["onp_mux2pt2_1"][load] == "0.01"
    assert rows["sg13g2_mux2_1"][load] == "0.0648"
    assert ("onp_mux2pt2_1 allows at most 10.0 fF on Y, less than the middle point's load, so its row gives its "
            "figures at that load, the last of its tables") in text
    assert "times its worst delay at 10.0 fF, where the kit cell's tables are read between their loads" in text
    assert "beyond the range" not in text


def test_kit_table_is_read_between_its_loads():
    loads = (0.001, 0.01, 0.1)
    values = tuple(float(value) for value in range(len(KIT_TRANSITIONS) * len(loads)))
    table = Table(KIT_TRANSITIONS, loads, values)
    row = MIDDLE[0]
    base = compare.plans.MIDDLE * len(loads)
    assert compare.interpolated(table, row, 0.001, "t") == values[base]
    assert compare.interpolated(table, row, 0.0055, "t") == pytest.approx(values[base] + 0.5)
    assert compare.interpolated(table, row, 0.1, "t") == values[base + 2]
    with pytest.raises(CompareError, match="outside the loads"):
        compare.interpolated(table, row, 0.1001, "t")
    with pytest.raises(CompareError, match="outside the loads"):
        compare.interpolated(table, row, 0.00099, "t")
    with pytest.raises(CompareError, match="no row"):
        compare.interpolated(table, row * 1.01, 0.005, "t")
