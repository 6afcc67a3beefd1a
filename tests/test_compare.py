from pathlib import Path

import pytest

from onpitch.views import char, compare, libparse
from onpitch.views.compare import Arc, Cell, CompareError, Table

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
    tt = {corner.name: corner for corner in char.read_corners()}["tt"]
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
    plan = char.plan("sg13g2_xnor2_1", tmp_path)
    assert (plan.inputs, plan.outputs) == (("A", "B"), ("Y",))
    assert [plan.levels(vector)["Y"] for vector in ((0, 0), (0, 1), (1, 0), (1, 1))] == [1, 0, 0, 1]
    assert plan.area == pytest.approx(14.5152)


@pytest.mark.parametrize("folder", [char.OUT, char.COMMITTED], ids=["build/lib", "lib"])
def test_kit_cells_stay_out_of_our_library(folder):
    with pytest.raises(char.CharError, match="build/kitlib"):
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
