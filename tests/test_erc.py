import json
import subprocess
import sys

import pytest

from onpitch import cells, spec
from onpitch.decks import erc
from onpitch.spice.netlist import Netlist, NetlistError, Schematic, read_netlist

CASES = sorted((spec.ROOT / "tests" / "cases" / "erc").glob("*.sp"))


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_cases_raise_exactly_their_flags(path):
    case = erc.read_case(path)
    assert erc.found_flags(erc.run_case(case)) == case.expected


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
    ("MN Y A VSS VSS sg13_lv_nmos W=0.5u L=0.135u", "L = 0.135 um"),
    ("MN Y A VSS VSS sg13_lv_nmos W=0.5u", "without w or l"),
    ("D1 Y VSS diodevss", "unreadable line"),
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
    ("* expect Y weak\n", "garbled expectation"),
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
