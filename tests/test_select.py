import json
import shutil
import subprocess

import pytest

from onpitch import cells, corners, spec
from onpitch.bench import drive, select
from onpitch.decks import crossing
from onpitch.spice.measure import FALL, RISE
from onpitch.studies import select as study

XOR = "onp_xor2pt3_1"
XNOR = "onp_xnor2pt3_1"
MUX = "onp_mux2pt2_1"
OURS = spec.ROOT / "lib" / f"{corners.typical().library}.lib"


def extracted(name):
    path = select.EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    return path


def schematic(name, folder):
    return study.prepared(name, cells.schematic_path(name), folder)


def summary(cell):
    return {(arc.moving, arc.side, edge.input_edge, edge.output_edge, edge.sources)
            for arc in cell.arcs for edge in arc.edges}


# Arcs from the netlist

def test_xor_select_arcs_charge_the_output_through_the_other_input():
    cell = select.read_cell(XOR, extracted(XOR))
    assert cell.data_inputs == ("A", "B") and cell.pass_outputs == ("Y",)
    assert summary(cell) == {("A", (("B", 1),), FALL, RISE, ("B",)), ("B", (("A", 1),), FALL, RISE, ("A",))}


def test_xnor_select_arcs_discharge_the_output_through_the_other_input():
    # Y's 1 at (0,0) comes from VDD, so only the falling outputs run through a data input
    cell = select.read_cell(XNOR, extracted(XNOR))
    assert cell.data_inputs == ("A", "B") and cell.pass_outputs == ("Y",)
    assert summary(cell) == {("A", (("B", 0),), RISE, FALL, ("B",)), ("B", (("A", 0),), RISE, FALL, ("A",))}


@pytest.mark.parametrize("source", ["extracted", "schematic"])
def test_mux_select_arcs(tmp_path, source):
    cell = select.read_cell(MUX, extracted(MUX) if source == "extracted" else schematic(MUX, tmp_path))
    assert cell.data_inputs == ("D0", "D1") and cell.pass_outputs == ("Y",)
    assert summary(cell) == {
        ("S", (("D0", 0), ("D1", 1)), RISE, RISE, ("D1",)), ("S", (("D0", 0), ("D1", 1)), FALL, FALL, ("D0",)),
        ("S", (("D0", 1), ("D1", 0)), RISE, FALL, ("D1",)), ("S", (("D0", 1), ("D1", 0)), FALL, RISE, ("D0",)),
    }
    assert {arc.data for arc in cell.arcs} == {("D0", "D1")}


def test_cell_without_a_pass_output_is_refused(tmp_path):
    with pytest.raises(select.SelectError, match="no pass cell"):
        select.read_cell("onp_xor2tg_1", schematic("onp_xor2tg_1", tmp_path))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(select.SelectError, match="missing"):
        select.read_cell(XOR, tmp_path / "absent.spice")


def test_library_pass_cells_are_found_from_their_schematics():
    found = select.pass_cells()
    assert XOR in found and XNOR in found and MUX in found
    assert not {"onp_xor2_1", "onp_xnor2_1", "onp_xor2tg_1"} & set(found)


# Drive from Liberty

def table(kind, slope, offset=0.01):
    """A 3 by 3 delay table that grows by slope ns/pF with load and by 0.1 per ns of transition."""
    transitions, loads = (0.1, 0.3, 0.5), (0.001, 0.1, 0.2)
    rows = ", ".join('"' + ", ".join(f"{offset + 0.1 * transition + slope * load:.6f}" for load in loads) + '"'
                     for transition in transitions)
    return (f"{kind} (t) {{ index_1 (\"{', '.join(map(str, transitions))}\"); "
            f"index_2 (\"{', '.join(map(str, loads))}\"); values ({rows}); }}")


def liberty(cells_slopes, path):
    """A library of inverters, each with one timing group per (rise, fall) pair of slopes."""
    groups = []
    for name, pairs in cells_slopes.items():
        timings = " ".join(f"timing () {{ related_pin : \"A\"; {table('cell_rise', rise)} "
                           f"{table('cell_fall', fall)} }}" for rise, fall in pairs)
        groups.append(f"cell ({name}) {{ pin (A) {{ direction : input; }} "
                      f"pin (Y) {{ direction : output; function : \"!A\"; {timings} }} }}")
    path.write_text(f'library (fake) {{ time_unit : "1ns"; capacitive_load_unit (1,pf); {" ".join(groups)} }}\n')
    return path


def test_load_slope_of_a_linear_table(tmp_path):
    library = drive.read_liberty(liberty({"weak": [(3.0, 2.0)]}, tmp_path / "fake.lib"))
    found = drive.drive(library, "weak", "Y", 0.3)
    assert found.rise == pytest.approx(3.0) and found.fall == pytest.approx(2.0)


@pytest.mark.parametrize("pairs", [[(2.0, 1.0), (3.0, 4.0)], [(3.0, 4.0), (2.0, 1.0)]])
def test_drive_takes_the_steepest_arc_in_either_order(tmp_path, pairs):
    library = drive.read_liberty(liberty({"two": pairs}, tmp_path / "fake.lib"))
    found = drive.drive(library, "two", "Y", 0.3)
    assert (found.rise, found.fall) == (pytest.approx(3.0), pytest.approx(4.0))


def test_transition_outside_the_table_is_refused(tmp_path):
    library = drive.read_liberty(liberty({"weak": [(3.0, 2.0)]}, tmp_path / "fake.lib"))
    with pytest.raises(drive.DriveError, match="outside"):
        drive.drive(library, "weak", "Y", 0.6)


@pytest.mark.parametrize("candidate, reference, weaker", [
    ((3.0, 2.0), (3.0, 2.0), []),
    ((3.0 * (1 + 1e-9), 2.0), (3.0, 2.0), [RISE]),
    ((3.0, 2.0), (3.0 * (1 + 1e-9), 2.0), []),
    ((3.0, 2.0 * (1 + 1e-9)), (3.0, 2.0), [FALL]),
    ((2.0, 3.0), (3.0, 2.0), [FALL]),
    ((3.0, 2.0), (2.0, 3.0), [RISE]),
])
def test_weaker_edges_in_both_orders(candidate, reference, weaker):
    assert drive.weaker_edges(drive.Drive("a", "Y", *candidate), drive.Drive("b", "Y", *reference)) == weaker


def test_kit_driver_holds_each_level_through_one_path():
    library = drive.read_liberty(corners.kit_liberty(corners.typical()))
    inverter = drive.read_driver("sg13g2_inv_1", library)
    assert inverter.holds == {1: {"A": 0}, 0: {"A": 1}}
    nor = drive.read_driver("sg13g2_nor2_1", library)
    assert nor.holds[1] == {"A": 0, "B": 0} and sorted(nor.holds[0].values()) == [0, 1]
    with pytest.raises(drive.DriveError, match="no cell"):
        drive.read_driver("nokit_inv_1", library)


# Bench on the extracted 3T XOR and the mux's schematic

@pytest.fixture(scope="module")
def xor_report(tmp_path_factory):
    extracted(XOR)
    return study.bench([XOR], work=tmp_path_factory.mktemp("select"), corner_names=(corners.typical().name,))


@pytest.fixture(scope="module")
def mux_report(tmp_path_factory):
    extracted(MUX)
    return study.bench([MUX], work=tmp_path_factory.mktemp("select"), corner_names=(corners.typical().name,))


def test_every_select_edge_is_measured_and_slowed_by_a_real_driver(xor_report, mux_report):
    for report, count in ((xor_report, 2), (mux_report, 4)):
        measurements = report["measurements"]
        assert len(measurements) == count
        for item in measurements:
            assert 0 < item["ideal_ps"] < item["driven_ps"]
            assert item["ratio"] == pytest.approx(item["driven_ps"] / item["ideal_ps"])
        assert report["worst"]["ratio"] == max(item["ratio"] for item in measurements)


def test_data_drivers_move_the_output_charge(xor_report):
    for item in xor_report["measurements"]:
        source = item["sources"][0]
        assert item["droop_mv"][source] > 10
        assert item["charge_fc"][source] * (1 if item["edge"] == RISE else -1) > 0


def test_hand_calculation_of_the_drivers_added_rc(xor_report):
    """The Liberty slope of the kit inverter's rising output times the load it charges, against the bench."""
    library = drive.read_liberty(corners.kit_liberty(corners.typical()))
    transition = drive.middle_transition(library, study.DRIVER)
    resistance = drive.drive(library, study.DRIVER, "Y", transition).rise * 1e3
    chosen = next(item for item in xor_report["measurements"] if item["moving"] == "A")
    charge = chosen["charge_fc"]["B"] * 1e-15
    swing = chosen["threshold_v"] - chosen["start_v"]
    calculated = resistance * charge / swing
    measured = (chosen["driven_ps"] - chosen["ideal_ps"]) * 1e-12
    assert study.agrees(measured, calculated)
    hand = xor_report["hand"]
    assert hand["agrees"] and hand["arc"] == chosen["arc"]
    assert hand["calculated_ps"] == pytest.approx(calculated * 1e12)


@pytest.mark.parametrize("measured, calculated, agreed", [
    (1.99, 1.0, True), (2.01, 1.0, False), (1.0, 1.99, True), (1.0, 2.01, False),
    (1.0, 1.0, True), (0.0, 1.0, False), (1.0, -1.0, False),
])
def test_agreement_within_a_factor_of_two(measured, calculated, agreed):
    assert study.agrees(measured, calculated) is agreed


def test_hand_calculation_skips_a_run_with_standing_current():
    reference = drive.Drive("sg13g2_inv_1", "Y", 3.0, 2.5)
    item = {"cell": "c", "arc": "S to Y", "edge": RISE, "corner": "tt", "sources": ["D0"], "ideal_ps": 50.0,
            "driven_ps": 80.0, "charge_fc": {"D0": 12.0}, "standing_ua": {"D0": 0.0}, "start_v": 0.0,
            "threshold_v": 0.6, "end_v": 1.2, "run": "build/select/c"}
    fighting = {**item, "arc": "A to Y", "driven_ps": 180.0, "standing_ua": {"D0": 75.0}}
    for order in ([item, fighting], [fighting, item]):
        assert study.hand_calculation(order, reference, "tt")["arc"] == "S to Y"
    with pytest.raises(select.SelectError):
        study.hand_calculation([fighting], reference, "tt")


def test_ideal_delay_must_be_positive():
    with pytest.raises(select.SelectError):
        study.ratio_of(0.0, 1e-10)


# Reports

def report_of(ratios, driver="sg13g2_inv_1", data=("A", "B")):
    measurements = [{"cell": XOR, "arc": f"arc {index}", "edge": RISE, "corner": "tt", "ratio": ratio,
                     "ideal_ps": 100.0, "driven_ps": 100.0 * ratio, "run": f"build/select/{index}"}
                    for index, ratio in enumerate(ratios)]
    return {"driver": {"cell": driver, "liberty": "kit.lib", "holds": {"1": {"A": 0}, "0": {"A": 1}}},
            "edge_ps": 100, "hold_ns": 2.0,
            "corners": {"tt": {"process": "typ", "vdd": 1.2, "temp": 25.0}},
            "load": {"cell": "sg13g2_inv_1", "capacitance_ff": 10.0},
            "cells": {XOR: {"netlist": "build/extracted/x.spice", "data_inputs": list(data), "pass_outputs": ["Y"]}},
            "measurements": measurements, "worst": max(measurements, key=lambda item: item["ratio"])}


@pytest.mark.parametrize("ratios", [[1.2, 1.5], [1.5, 1.2]])
def test_worst_ratio_in_either_order(ratios):
    report = report_of(ratios)
    assert study.worst(report["measurements"])["ratio"] == 1.5
    assert "set onpitch_select_derate 1.5000" in study.derate_tcl(report)


def test_derate_below_one_is_refused():
    with pytest.raises(select.SelectError, match="below 1"):
        study.derate_tcl(report_of([0.9]))


@pytest.mark.parametrize("ratio, derate", [(1.0, 1.0), (1.23451, 1.2346), (1.2345, 1.2345), (1.23449, 1.2345)])
def test_derate_is_the_ratio_rounded_up(ratio, derate):
    assert study.derate_of(ratio) == derate


def test_written_report_reads_back(tmp_path):
    report = report_of([1.3, 1.4])
    paths = study.write_outputs(report, tmp_path / "r.json", tmp_path / "r.md", tmp_path / "derate.tcl")
    assert select.read_report(paths[0])["worst"]["ratio"] == 1.4
    text = paths[1].read_text()
    assert text.startswith(f"Generated by `{study.TARGET}` from {study.GENERATOR}. Do not edit.")
    assert "| onp_xor2pt3_1 | arc 1 | rise | tt | 100.0 | 140.0 | 1.400 | build/select/1 |" in text


def test_no_derate_where_the_hand_calculation_disagrees(tmp_path):
    hand = {"agrees": False, "driver": "sg13g2_inv_1", "edge": RISE, "corner": "tt", "cell": XOR, "arc": "arc 0",
            "source": "B", "resistance_kohm": 3.0, "charge_fc": 10.0, "swing_v": 0.6, "capacitance_ff": 16.7,
            "calculated_ps": 50.0, "measured_ps": 120.0, "run": "build/select/0"}
    derate = tmp_path / "derate.tcl"
    derate.write_text("stale\n")
    paths = study.write_outputs({**report_of([1.3]), "hand": hand}, tmp_path / "r.json", tmp_path / "r.md", derate)
    assert derate not in paths and not derate.exists()
    assert "does not agree" in (tmp_path / "r.md").read_text()


@pytest.mark.parametrize("text", [
    None,
    "{",
    json.dumps({"cells": {}}),
    json.dumps({**report_of([1.3]), "worst": {"ratio": 1.1}}),
    json.dumps(report_of([1.3], data=())),
], ids=["missing", "not json", "no driver", "worst not greatest", "no data inputs"])
def test_missing_or_garbled_report_fails(tmp_path, text):
    path = tmp_path / "select_delay.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(select.SelectError):
        select.read_report(path)


def test_derate_file_sets_a_late_cell_derate_on_each_pass_instance(tmp_path):
    """OpenSTA reads the file and writes the derate back on the pass cell's instance only."""
    program = shutil.which("sta")
    if program is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    derate = tmp_path / "derate.tcl"
    derate.write_text(study.derate_tcl(report_of([1.25])))
    (tmp_path / "top.v").write_text(
        "module top (a, b, y);\n input a; input b; output y;\n wire n1, n2;\n"
        " sg13g2_inv_1 u1 (.A(a), .Y(n1));\n onp_xor2pt3_1 x1 (.A(n1), .B(b), .Y(n2));\n"
        " sg13g2_inv_1 u2 (.A(n2), .Y(y));\nendmodule\n")
    (tmp_path / "run.tcl").write_text("\n".join([
        f"read_liberty {corners.kit_liberty(corners.typical())}", f"read_liberty {OURS}",
        "read_verilog top.v", "link_design top", f"source {derate}", "write_sdc -no_timestamp out.sdc", ""]))
    result = subprocess.run([program, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in (tmp_path / "out.sdc").read_text().splitlines() if "derate" in line]
    assert lines == ["set_timing_derate -cell_delay -late 1.2500 [get_cells {x1}]"]


# Drivers of data inputs in the routed block

BLOCK = """module dp8 (a,
    b,
    y);
 input [1:0] a;
 input b;
 output y;

 wire \\a_q[0] ;
 wire net1;
 wire net2;
 wire other;

 sg13g2_dfrbp_1 \\a_q[0]$_DFF_PN0_  (.CLK(clk),
    .D(a[0]),
    .RESET_B(b),
    .Q(\\a_q[0] ),
    .Q_N());
 {A_DRIVER} driver_a (.A(a[1]),
    .Y(net1));
 {B_DRIVER} driver_b (.A(b),
    .Y(other));
 onp_xor2pt3_1 xor_2 (.A(net1),
    .B(net2),
    .Y(y));
 sg13g2_fill_1 FILLER_0_0 ();
 assign net2 = other;
endmodule
"""


def block(tmp_path, a_driver="sg13g2_inv_2", b_driver="sg13g2_inv_2", text=BLOCK):
    path = tmp_path / "6_final.v"
    path.write_text(text.replace("{A_DRIVER}", a_driver).replace("{B_DRIVER}", b_driver))
    return path


def bench_report(tmp_path, driver="sg13g2_inv_1"):
    path = tmp_path / "select_delay.json"
    path.write_text(json.dumps(report_of([1.3], driver=driver)))
    return path


def test_block_netlist_gives_its_input_bits(tmp_path):
    design = crossing.read_verilog(block(tmp_path))
    assert design.inputs == {"a[1]", "a[0]", "b"}


@pytest.mark.parametrize("bench_driver, block_driver, code", [
    ("sg13g2_inv_1", "sg13g2_inv_2", 0),
    ("sg13g2_inv_2", "sg13g2_inv_1", 1),
])
def test_driver_check_with_unequal_drives_in_both_orders(tmp_path, capsys, bench_driver, block_driver, code):
    netlist = block(tmp_path, block_driver, block_driver)
    assert select.drivers_main(netlist, bench_report(tmp_path, bench_driver), OURS) == code
    printed = capsys.readouterr()
    if code:
        assert f"driver_a ({block_driver}) is weaker than {bench_driver}" in printed.err
        assert f"driver_b ({block_driver}) is weaker than {bench_driver}" in printed.err
    else:
        assert "no weaker than" in printed.out and printed.err == ""


def test_driver_check_counts_our_own_cells(tmp_path, capsys):
    netlist = block(tmp_path, b_driver="onp_xor2_1")
    text = netlist.read_text().replace("driver_b (.A(b),", "driver_b (.A(b), .B(b),")
    netlist.write_text(text)
    assert select.drivers_main(netlist, bench_report(tmp_path), OURS) == 1
    assert "driver_b (onp_xor2_1) is weaker than sg13g2_inv_1" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (("driver_a (.A(a[1]),\n    .Y(net1));", "driver_a (.A(a[1]),\n    .Y(net3));"), "has no driver"),
    (("xor_2 (.A(net1),", "xor_2 (.A(a[1]),"), "driven from a port"),
    (("onp_xor2pt3_1 xor_2", "onp_xor2_1 xor_2"), "no instance of onp_xor2pt3_1"),
    (("driver_a (.A(a[1]),\n    .Y(net1));", "driver_a (.A(a[1]),\n    .Y(net3));\n sg13g2_tiehi tie (.L_HI(net1));"),
     "drive is unknown"),
])
def test_driver_check_fails_where_it_cannot_judge(tmp_path, capsys, change, message):
    netlist = block(tmp_path, text=BLOCK.replace(*change))
    assert select.drivers_main(netlist, bench_report(tmp_path), OURS) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    None,
    "",
    BLOCK.replace("endmodule", ""),
    BLOCK.replace("(.A(net1),", "(net1,"),
    BLOCK.replace("assign net2 = other;", "always @(posedge clk) net2 <= other;"),
    BLOCK + BLOCK.replace("module dp8", "module other"),
], ids=["missing", "empty", "no endmodule", "positional", "behavioural", "two modules"])
def test_missing_or_garbled_block_netlist_fails(tmp_path, capsys, text):
    netlist = tmp_path / "6_final.v"
    if text is not None:
        netlist.write_text(text.replace("{A_DRIVER}", "sg13g2_inv_2").replace("{B_DRIVER}", "sg13g2_inv_2"))
    assert select.drivers_main(netlist, bench_report(tmp_path), OURS) == 2
    assert "onpitch select drivers" in capsys.readouterr().err


def test_driver_check_fails_without_its_report(tmp_path, capsys):
    assert select.drivers_main(block(tmp_path), tmp_path / "absent.json", OURS) == 2
    assert "make select" in capsys.readouterr().err


def test_driver_check_fails_without_our_liberty(tmp_path, capsys):
    assert select.drivers_main(block(tmp_path), bench_report(tmp_path), tmp_path / "absent.lib") == 2
    assert "absent.lib" in capsys.readouterr().err



def test_driver_check_fails_on_a_pass_cell_the_bench_did_not_measure(tmp_path, capsys):
    mux = " onp_mux2pt2_1 carry_mux (.D0(net1), .D1(net2), .S(b), .Y(net4));\n"
    text = BLOCK.replace(" sg13g2_fill_1 FILLER_0_0 ();", mux + " sg13g2_fill_1 FILLER_0_0 ();")
    netlist = block(tmp_path, text=text)
    assert select.drivers_main(netlist, bench_report(tmp_path), OURS) == 1
    assert "holds onp_mux2pt2_1, which the bench did not measure" in capsys.readouterr().err
