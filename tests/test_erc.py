import json
import re
import subprocess
import sys

import pytest

from onpitch import cells, spec
from onpitch.decks import erc
from onpitch.spice.netlist import Netlist, NetlistError, Schematic, read_netlist

CASES = sorted((spec.ROOT / "tests" / "cases" / "erc").glob("*.sp"))


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_cases_raise_exactly_their_flags_and_hold_exactly_their_nodes(path):
    case = erc.read_case(path)
    report = erc.run_case(case)
    assert erc.found_flags(report) == case.expected
    assert erc.found_held(report) == case.held


def test_xor3t_is_flagged_at_zero_zero():
    report = erc.run_case(erc.read_case(spec.ROOT / "tests/cases/erc/xor3t.sp"))
    assert report.states[(0, 0)]["Y"] == erc.WEAK0
    assert report.expected("Y", (0, 0)) == 0


def test_keeper_needs_the_second_pass():
    case = erc.read_case(spec.ROOT / "tests/cases/erc/keeper.sp")
    netlist = read_netlist(case.path.read_text(), case.name)
    without_keeper = Netlist(netlist.name, netlist.ports,
                             [device for device in netlist.devices if device.name != "MKEEP"])
    fixed = {**erc.SUPPLY_LEVELS, "A": 1, "S": 1}
    assert erc.evaluate(without_keeper, fixed)["N"] == erc.WEAK1
    assert erc.evaluate(netlist, fixed)["N"] == erc.STRONG1


def test_our_cells_are_clean():
    for name in ("onp_xnor2_1", "onp_xor2_1", "onp_xor2tg_1"):
        path = cells.BUILD / "extracted" / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run `make extract` first")
        assert erc.check_cell(name).flags == {}, name


def netlist_text(device_line):
    return (".SUBCKT bad A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
            f"{device_line}\nMP Y A VDD VDD sg13_lv_pmos W=0.74u L=0.13u\n.ENDS\n")


@pytest.mark.parametrize("line, words", [
    ("MN Y A VSS VSS nokit_nmos W=0.5u L=0.13u", "not a kit low-voltage MOS"),
    ("XR1 Y A rppd w=0.5u l=2u", "not a kit low-voltage MOS"),
    ("MN Y A VSS VSS sg13_lv_nmos W=0.5u", "without w or l"),
    ("Q1 Y A VSS npn13G2", "unreadable line"),
    ("MN Y A VSS VSS sg13_lv_nmos W=0.5q L=0.13u", "unreadable number"),
])
def test_unreadable_netlists_fail_with_the_line(line, words):
    with pytest.raises(NetlistError, match=words):
        read_netlist(netlist_text(line), "bad")


def test_resistors_join_the_pieces_of_a_net():
    text = (".SUBCKT split A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
            "MN Y__1 A VSS VSS sg13_lv_nmos W=0.5u L=0.13u\nR1 Y__1 Y 12.5\n"
            "MP Y A VDD VDD sg13_lv_pmos W=0.74u L=0.13u\nC1 Y VSS 1f\n.ENDS\n")
    netlist = read_netlist(text, "split")
    assert {device.drain for device in netlist.devices} == {"Y"}


def run_cli(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "onpitch.cli", "erc", *arguments], cwd=cwd,
                          capture_output=True, text=True)


def test_command_exit_codes(tmp_path):
    clean = run_cli("onp_xnor2_1", "--out", str(tmp_path), cwd=spec.ROOT)
    assert clean.returncode == 0, clean.stderr
    assert json.loads((tmp_path / "onp_xnor2_1.json").read_text())["findings"] == []

    flagged = run_cli("xor3t", "--netlist", str(spec.ROOT / "tests/cases/erc/xor3t.sp"),
                      "--schematic", str(spec.ROOT / "tests/cases/erc/xor3t.sp"), "--out", str(tmp_path),
                      cwd=spec.ROOT)
    assert flagged.returncode == 1
    assert "Y" in flagged.stdout and "fight" in flagged.stdout

    missing = run_cli("onp_xnor2_1", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path),
                      cwd=spec.ROOT)
    assert missing.returncode == 2 and "onp_xnor2_1" in missing.stderr


def test_garbled_pininfo_fails(tmp_path):
    path = tmp_path / "garbled.sp"
    path.write_text(".SUBCKT garbled A Y VDD VSS\n*.PININFO A:I Y:Q VDD:B VSS:B\n"
                    "MN Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u\n.ENDS\n")
    result = run_cli("garbled", "--netlist", str(path), "--schematic", str(path), "--out", str(tmp_path),
                     cwd=spec.ROOT)
    assert result.returncode == 2 and "PININFO" in result.stderr


# Cases that a simulation decides

def case_text(head):
    return (f"{head}.SUBCKT pass A S Y VDD VSS\n*.PININFO A:I S:I Y:O VDD:B VSS:B\n"
            "MPASS Y S A VSS sg13_lv_nmos W=0.5u L=0.13u\n.ENDS\n")


def test_a_case_reads_its_simulated_expectations(tmp_path):
    path = tmp_path / "pass.sp"
    path.write_text(case_text("* expect out_of_band N K\n* expect Y weak 11\n"))
    case = erc.read_case(path)
    assert case.out_of_band == ("N", "K") and case.expected == {("Y", "weak"): ((1, 1),)}
    assert case.simulated and not case.sweep and not case.clean

    path.write_text(case_text("* expect clean\n* sweep\n"))
    case = erc.read_case(path)
    assert case.clean and case.sweep and case.simulated and case.out_of_band == ()


def test_the_static_cases_are_not_simulated():
    case = erc.read_case(spec.ROOT / "tests/cases/erc/nmos_pass.sp")
    assert not case.simulated and case.out_of_band == ()


@pytest.mark.parametrize("head, words", [
    ("* expect out_of_band\n", "garbled expectation"),
    ("* expect Y\n", "garbled expectation"),
    ("* expect Y weak\n", "length is not that of the inputs A S"),
    ("* expect Y strong 11\n", "strong is not a kind of flag"),
    ("* expect Y weak 1z\n", "not of 0 and 1"),
    ("* expect Y weak 111\n", "length is not that of the inputs A S"),
    ("* expect clean\n* expect out_of_band Y\n", "both clean and a finding"),
    ("* sweep\n", "no verdict"),
])
def test_garbled_cases_fail_with_their_name(tmp_path, head, words):
    path = tmp_path / "pass.sp"
    path.write_text(case_text(head))
    with pytest.raises(erc.ErcError, match=words) as raised:
        erc.read_case(path)
    assert "pass.sp" in str(raised.value)


# Loops, legal vectors and supply shorts

RING = """.SUBCKT ring EN Y VDD VSS
*.PININFO EN:I Y:O VDD:B VSS:B
MN1A N1 EN M VSS sg13_lv_nmos W=0.5u L=0.13u
MN1B M Y VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP1A N1 EN VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP1B N1 Y VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN2 N2 N1 VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP2 N2 N1 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN3 Y N2 VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP3 Y N2 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
"""

FLOATING_GATE = """.SUBCKT floating_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MPASS G A G2 VSS sg13_lv_nmos W=0.5u L=0.13u
MN Y G VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y G VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
"""


def analysed(text, name, legal=None):
    schematic = Schematic(name, *ports_and_directions(text))
    return erc.analyse(read_netlist(text, name), schematic, legal)


def ports_and_directions(text):
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".SUBCKT"))
    info = next(line.split()[1:] for line in text.splitlines() if line.startswith("*.PININFO"))
    kinds = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
    return tuple(ports), {item.split(":")[0]: kinds[item.split(":")[1]] for item in info}


def test_an_enabled_ring_of_three_ends_with_its_nodes_unknown():
    report = analysed(RING, "ring")
    assert [report.states[(0,)][node] for node in ("N1", "N2", "Y")] == [erc.STRONG1, erc.STRONG0, erc.STRONG1]
    assert {report.states[(1,)][node] for node in ("N1", "N2", "Y")} == {erc.UNKNOWN}
    assert erc.found_flags(report) == {(node, "unknown"): ((1,),) for node in ("N1", "N2", "Y")}


def test_a_node_unknown_only_through_a_floating_gate_is_not_flagged():
    report = analysed(FLOATING_GATE, "floating_gate")
    assert report.states[(1,)]["Y"] == erc.UNKNOWN
    assert ("Y", "unknown") not in erc.found_flags(report)
    assert ("G", "floating") in erc.found_flags(report)


def test_complementary_pins_are_judged_only_where_legal():
    path = spec.ROOT / "tests/cases/erc/cpl_xor.sp"
    text = path.read_text()
    schematic = cells.read_schematic(path, "cpl_xor")
    netlist = read_netlist(text, "cpl_xor")
    every = erc.analyse(netlist, schematic)
    legal = erc.analyse(netlist, schematic, "(A ^ A_N) & (B ^ B_N)")
    assert len(every.states) == 16 and len(legal.states) == 4
    assert every.flags and not legal.findings
    assert legal.to_json()["legal"] == "(A ^ A_N) & (B ^ B_N)"


@pytest.mark.parametrize("statement, message", [("A & ", "can't be read"), ("A & C", "can't be read"),
                                                  ("A & !A", "allows no input vector")])
def test_a_legal_statement_that_cannot_serve_is_refused_with_its_text(statement, message):
    with pytest.raises(erc.ErcError, match=message) as refused:
        erc.legal_vectors(("A", "B"), statement, "cell")
    assert repr(statement) in str(refused.value)


def test_a_case_with_a_garbled_legal_line_is_refused(tmp_path):
    path = tmp_path / "garbled_legal.sp"
    path.write_text("* expect clean\n* legal A &\n" + RING.replace("ring", "garbled_legal"))
    with pytest.raises(erc.ErcError, match="can't be read"):
        erc.read_case(path)


def test_a_supply_short_is_found_in_exactly_its_vectors():
    report = erc.run_case(erc.read_case(spec.ROOT / "tests/cases/erc/nand2_pmos_on_vss.sp"))
    assert report.shorts == ((0, 0),)
    assert any(finding["rule"] == "erc.short" and finding["vectors"] == ["00"]
               for finding in report.to_json()["findings"])
    clean = erc.run_case(erc.read_case(spec.ROOT / "tests/cases/erc/nand2.sp"))
    assert clean.shorts == () and not clean.findings


def test_the_library_cells_state_no_legal_vectors_and_a_garbled_statement_is_refused(tmp_path):
    assert all(cells.legal_statement(name) is None for name in cells.cell_names())
    config = tmp_path / "slices.toml"
    config.write_text('[library]\ncells = ["x"]\n[[cell]]\nname = "x"\nlegal = 3\n')
    with pytest.raises(cells.CellError, match="legal of x"):
        cells.legal_statement("x", config)
    config.write_text('[library]\ncells = ["x"]\n[[cell]]\nname = "x"\nlegal = "A ^ A_N"\n')
    assert cells.legal_statement("x", config) == "A ^ A_N"


# Storage loops

def case_report(stem):
    return erc.run_case(erc.read_case(spec.ROOT / f"tests/cases/erc/{stem}.sp"))


def test_a_latch_holds_its_loop_in_either_state_and_says_so():
    report = case_report("latch")
    assert report.held == {"M": [(0, 0), (1, 0)], "Q": [(0, 0), (1, 0)]}
    assert report.states[(1, 0)]["M"] == erc.HELD and report.states[(1, 1)]["M"] == erc.STRONG1
    assert report.expected("M", (1, 0)) is None and not report.findings
    assert report.to_json()["held"] == {"M": ["00", "10"], "Q": ["00", "10"]}


def test_a_weak_held_state_is_flagged_with_the_state_that_leaves_it_weak():
    report = case_report("latch_nmos_feedback")
    flag = report.flags["M"]
    assert flag.by_kind == {"weak": [(0, 0), (1, 0)]}
    assert flag.loop_states == {(0, 0): "M = 1", (1, 0): "M = 1"}
    finding = report.to_json()["findings"][0]
    assert finding["loop_states"] == {"00": "M = 1", "10": "M = 1"}
    assert finding["message"].endswith("; in 00 with M = 1; in 10 with M = 1")


@pytest.mark.parametrize("netlist, loops", [
    (RING, {"N1", "M", "N2", "Y"}),
    (FLOATING_GATE, set()),
    (netlist_text("MN Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u"), set()),
])
def test_loop_nodes_lie_on_a_cycle_through_a_gate(netlist, loops):
    name = netlist.split()[1]
    parsed = read_netlist(netlist, name)
    inputs = [port for port in parsed.ports if port in ("A", "EN")]
    assert erc.loop_nodes(parsed, {"VDD", "VSS", *inputs}) == loops


@pytest.mark.parametrize("diode, state", [
    ("MD G G VSS VSS sg13_lv_nmos", erc.WEAK0), ("MD VSS G G VSS sg13_lv_nmos", erc.WEAK0),
    ("MD G G VDD VSS sg13_lv_nmos", erc.FLOATING),
    ("MD G G VDD VDD sg13_lv_pmos", erc.WEAK1), ("MD G G VSS VDD sg13_lv_pmos", erc.FLOATING),
])
def test_a_diode_connected_device_conducts_only_towards_its_gate_end(diode, state):
    text = (".SUBCKT tie Y VDD VSS\n*.PININFO Y:O VDD:B VSS:B\n"
            f"{diode} W=0.3u L=0.13u\nMN Y G VSS VSS sg13_lv_nmos W=0.5u L=0.13u\n"
            "MP Y G VDD VDD sg13_lv_pmos W=0.74u L=0.13u\n.ENDS\n")
    assert analysed(text, "tie").states[()]["G"] == state


def test_a_diode_connected_device_holds_its_node_weak_and_a_gate_on_a_rail_does_not():
    report = case_report("tie_high")
    assert report.states[()]["G"] == erc.WEAK0
    assert {report.states[()][node] for node in ("H", "L", "HI")} == {erc.STRONG1, erc.STRONG0}
    off = netlist_text("MN Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u\nMOFF Y VSS VSS VSS sg13_lv_nmos W=0.5u L=0.13u")
    assert not analysed(off, "bad").findings


# Three-state outputs

TRISTATE = (spec.ROOT / "tests/cases/erc/tristate_output.sp").read_text()


def test_a_declared_three_state_output_may_float_only_while_disabled():
    report = case_report("tristate_output")
    assert not report.findings and report.disabled == {"Y": [(0, 0), (1, 0)]}
    assert report.to_json()["three_state"] == {"Y": {"enable": "EN", "disabled": ["00", "10"]}}
    undeclared = analysed(TRISTATE, "tristate_output")
    assert erc.found_flags(undeclared) == {("Y", "floating"): ((0, 0), (1, 0))}


@pytest.mark.parametrize("text, found", [
    ("* three_state Y EN\n.SUBCKT cell Y\n.ENDS\n* three_state Z A\n.SUBCKT other Z\n.ENDS\n", {"Y": "EN"}),
    ("* three_state Y EN\n.SUBCKT other Y\n* three_state Z A\n.ENDS\n.SUBCKT cell Y\n.ENDS\n", {}),
    (".SUBCKT cell Y\n* three_state Y !EN & A\n.ENDS\n", {"Y": "!EN & A"}),
    ("* nothing here\n", {}),
])
def test_three_state_lines_belong_to_their_cell(text, found):
    assert erc.declared_three_state(text, "cell", "cell.sp") == found


@pytest.mark.parametrize("text, words", [
    ("* three_state Y\n", "names a pin and the condition"),
    ("* three_state Y EN\n* three_state Y A\n", "declared twice"),
])
def test_a_garbled_three_state_line_is_refused(text, words):
    with pytest.raises(erc.ErcError, match=words):
        erc.declared_three_state(text, "cell", "cell.sp")


@pytest.mark.parametrize("declared, words", [
    ({"A": "EN"}, "three-state pin A is not an output"),
    ({"Y": "EN &"}, "enable of three-state pin Y can't be read"),
    ({"Y": "OE"}, "enable of three-state pin Y can't be read"),
])
def test_a_three_state_declaration_that_cannot_serve_is_refused(declared, words):
    with pytest.raises(erc.ErcError, match=words):
        erc.analyse(read_netlist(TRISTATE, "tristate_output"),
                    Schematic("tristate_output", *ports_and_directions(TRISTATE)), three_state=declared)


def test_sources_of_three_state_must_agree_on_the_enable():
    inputs = ("A", "EN")
    assert erc.merged_three_state("c", inputs, ("line", {"Y": "EN"}), ("Liberty", {"Y": "!(!EN)"})) == {"Y": "EN"}
    for first, second in (("EN", "!EN"), ("!EN", "EN")):
        with pytest.raises(erc.ErcError, match=f"line drives Y while {re.escape(first)}, Liberty while"):
            erc.merged_three_state("c", inputs, ("line", {"Y": first}), ("Liberty", {"Y": second}))


LIBERTY = """library (small) {
  cell (tristate_output) {
    pin (A) { direction : input; }
    pin (EN) { direction : input; }
    pin (Y) { direction : output; function : "!A"; three_state : "!EN"; }
  }
}
"""


def test_the_liberty_three_state_attribute_gives_the_enable_by_negation(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIBERTY)
    library = erc.read_liberty(path)
    assert erc.liberty_three_state(library, "tristate_output") == {"Y": "!(!EN)"}
    netlist = tmp_path / "tristate_output.sp"
    netlist.write_text(TRISTATE.replace("* three_state Y EN\n", ""))
    report = erc.check_cell("tristate_output", netlist, netlist, library)
    assert not report.findings and report.disabled == {"Y": [(0, 0), (1, 0)]}
    with pytest.raises(erc.ErcError, match="no cell other"):
        erc.liberty_three_state(library, "other")
    path.write_text(LIBERTY.replace("library (small) {", "library (small) "))
    with pytest.raises(erc.ErcError):
        erc.read_liberty(path)


def test_a_generator_declares_three_state_outputs(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "CELLS", tmp_path)
    (tmp_path / "made").mkdir()
    (tmp_path / "made" / "layout.py").write_text('THREE_STATE = {"Y": "EN"}\n')
    assert erc.generator_three_state("made") == {"Y": "EN"}
    assert erc.generator_three_state("absent") == {}
    (tmp_path / "made" / "layout.py").write_text('THREE_STATE = ["Y"]\n')
    with pytest.raises(erc.ErcError, match="THREE_STATE is not a table"):
        erc.generator_three_state("made")


def test_our_cells_declare_no_three_state_output():
    assert all(erc.generator_three_state(name) == {} for name in cells.cell_names())


# Netlists of any library

def test_a_netlist_without_devices_is_clean_and_noted():
    report = case_report("no_device")
    assert not report.findings and report.gate_nodes == () and list(report.states) == [()]
    assert report.notes == ("the netlist holds no MOS device, so no node feeds a gate",)


def test_diodes_and_capacitors_are_read_ignored_and_noted():
    report = case_report("antenna_diodes")
    assert not report.findings
    assert report.notes[-1] == "diodes conduct nothing at switch level and are read and ignored: DN DP"
    text = netlist_text("MN Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u\nC1 Y VSS 1f\nC2 A VSS 1f")
    assert analysed(text, "bad").notes == ("capacitors conduct nothing at switch level and are read and ignored: "
                                           "2 in all",)


def test_any_gate_length_is_judged():
    netlist = read_netlist(netlist_text("MN Y A VSS VSS sg13_lv_nmos W=0.5u L=1u"), "bad")
    assert [round(device.length * 1e9) for device in netlist.devices] == [1000, 130]
    assert not case_report("long_channel_inverter").findings


def library_text(*cells_text):
    return "".join(cells_text)


def test_a_library_is_judged_cell_by_cell(tmp_path):
    path = tmp_path / "library.cdl"
    bad = ".SUBCKT broken A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\nQ1 Y A VSS npn13G2\n.ENDS\n"
    path.write_text(TRISTATE.replace("tristate_output", "first") + bad
                    + (spec.ROOT / "tests/cases/erc/latch.sp").read_text())
    verdicts = erc.check_library(path)
    assert list(verdicts) == ["first", "broken", "latch"]
    assert not verdicts["first"].findings and verdicts["first"].three_state == {"Y": "EN"}
    assert isinstance(verdicts["broken"], erc.ErcError) and "unreadable line" in str(verdicts["broken"])
    assert verdicts["latch"].held
    with pytest.raises(erc.ErcError, match="is missing"):
        erc.check_library(tmp_path / "none.cdl")


def test_the_command_reads_three_state_from_a_liberty_and_refuses_what_it_cannot_read(tmp_path):
    liberty = tmp_path / "small.lib"
    liberty.write_text(LIBERTY)
    netlist = tmp_path / "tristate_output.sp"
    netlist.write_text(TRISTATE.replace("* three_state Y EN\n", ""))
    arguments = ("tristate_output", "--netlist", str(netlist), "--schematic", str(netlist), "--out", str(tmp_path))
    assert run_cli(*arguments, cwd=spec.ROOT).returncode == 1
    declared = run_cli(*arguments, "--liberty", str(liberty), cwd=spec.ROOT)
    assert declared.returncode == 0 and "three-state Y: undriven while !(!EN) is off (00 10)" in declared.stdout
    netlist.write_text(TRISTATE.replace("MNA M A VSS", "XNA M A VSS VSS rppd"))
    unknown = run_cli(*arguments, cwd=spec.ROOT)
    assert unknown.returncode == 2 and "not a kit low-voltage MOS" in unknown.stderr
