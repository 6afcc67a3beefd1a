import json
from dataclasses import dataclass
from pathlib import Path

import pytest

from onpitch import cells, cli, spec
from onpitch.decks import crossing
from onpitch.spice.netlist import read_netlist

CASE_FOLDER = spec.ROOT / "tests" / "cases" / "erc" / "blocks"
CASES = sorted(path for path in CASE_FOLDER.iterdir()
               if path.suffix in crossing.VERILOG_SUFFIXES + crossing.CDL_SUFFIXES)


@dataclass
class Case:
    """A netlist of tests/cases/erc/blocks with its verdict and the declarations its run withdraws."""

    path: Path
    clean: bool
    findings: set[tuple[str, str, str]]
    error: str | None
    withdrawn: list[str]


def read_case(path: Path) -> Case:
    clean, findings, error, withdrawn = False, set(), None, []
    for line in path.read_text().splitlines():
        words = line.removeprefix("//").removeprefix("*").split()
        if line.startswith(("//", "*")) and words[:1] == ["expect"]:
            if words[1:] == ["clean"]:
                clean = True
            elif words[1:2] == ["error"] and len(words) > 2:
                error = " ".join(words[2:])
            elif len(words) == 4:
                findings.add(tuple(words[1:]))
            else:
                raise AssertionError(f"{path.name}: garbled expectation: {line}")
        elif line.startswith(("//", "*")) and words[:2] == ["without", "FULL_SWING_INPUTS"]:
            withdrawn += words[2:]
    if [clean, bool(findings), error is not None].count(True) != 1:
        raise AssertionError(f"{path.name}: states no single verdict")
    return Case(path, clean, findings, error, withdrawn)


def withdraw_declarations(monkeypatch, names):
    load = cells.load_generator

    def load_without(name):
        module = load(name)
        if name in names:
            del module.FULL_SWING_INPUTS
        return module

    monkeypatch.setattr(cells, "load_generator", load_without)


def run_cli(*arguments):
    return cli.main(["erc", *arguments])


def test_every_kind_of_case_is_present():
    suffixes = {path.suffix for path in CASES}
    assert {".v", ".cdl"} <= suffixes
    verdicts = [read_case(path) for path in CASES]
    assert any(case.clean for case in verdicts)
    assert any(case.findings for case in verdicts)
    assert any(case.error for case in verdicts)


@pytest.mark.parametrize("path", CASES, ids=[path.name for path in CASES])
def test_cases_give_their_verdict(path, tmp_path, monkeypatch, capsys):
    case = read_case(path)
    withdraw_declarations(monkeypatch, case.withdrawn)
    code = run_cli("--block", str(path), "--out", str(tmp_path))
    captured = capsys.readouterr()
    if case.error:
        assert code == 2, captured.out
        assert case.error in captured.err
        return
    assert code == (0 if case.clean else 1), captured.err
    (report_path,) = tmp_path.glob("*.json")
    report = json.loads(report_path.read_text())
    found = {(finding["net"], f"{finding['driver']['instance']}.{finding['driver']['pin']}",
              f"{finding['receiver']['instance']}.{finding['receiver']['pin']}") for finding in report["findings"]}
    assert found == case.findings
    assert len(report["findings"]) == len(case.findings)


def test_case_one_report():
    report = crossing.check_block(CASE_FOLDER / "xor3t_on_mux_select.v").to_json()
    assert report["cell"] == "carry_select"
    assert report["instances"] == 5
    (finding,) = report["findings"]
    assert finding["rule"] == "erc.full_swing_input" and finding["place"] is None
    assert finding["cell"] == "carry_select"
    assert finding["driver"] == {"instance": "xor_2", "cell": "onp_xor2pt3_1", "pin": "Y"}
    assert finding["receiver"] == {"instance": "carry_mux", "cell": "onp_mux2pt2_1", "pin": "S"}
    low, high = cells.stated_levels("onp_xor2pt3_1")["Y"]
    assert f"stated swing {low} V to {high} V" in finding["message"]


def test_the_report_is_named_after_the_block(tmp_path, capsys):
    assert run_cli("--block", str(CASE_FOLDER / "mux_into_mux_data.cdl"), "--out", str(tmp_path)) == 1
    assert [path.name for path in tmp_path.iterdir()] == ["mux_chain.json"]
    assert "erc.full_swing_input INNER" in capsys.readouterr().out


def test_a_missing_netlist_fails_with_its_name(tmp_path, capsys):
    assert run_cli("--block", str(CASE_FOLDER / "absent.v"), "--out", str(tmp_path)) == 2
    assert "absent.v" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_an_unknown_suffix_fails(tmp_path, capsys):
    path = tmp_path / "block.txt"
    path.write_text((CASE_FOLDER / "xor3t_into_xor.v").read_text())
    assert run_cli("--block", str(path), "--out", str(tmp_path)) == 2
    assert "block.txt" in capsys.readouterr().err


def test_block_and_cell_together_fail(tmp_path, capsys):
    assert run_cli("onp_xor2_1", "--block", str(CASE_FOLDER / "xor3t_into_xor.v"), "--out", str(tmp_path)) == 2
    assert run_cli("--out", str(tmp_path)) == 2
    assert "--block" in capsys.readouterr().err


# Declarations

@pytest.mark.parametrize("name", cells.cell_names())
def test_declaration_matches_the_schematic(name):
    schematic = cells.read_schematic(cells.schematic_path(name), name)
    netlist = read_netlist(cells.flat_schematic(name), name)
    assert sorted(cells.full_swing_inputs(name)) == sorted(netlist.full_swing_inputs(schematic.inputs))


@pytest.mark.parametrize("name", cells.cell_names())
def test_declaration_matches_the_extracted_netlist(name):
    path = cells.BUILD / "extracted" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    schematic = cells.read_schematic(cells.schematic_path(name), name)
    netlist = read_netlist(path.read_text(), name)
    assert sorted(cells.full_swing_inputs(name)) == sorted(netlist.full_swing_inputs(schematic.inputs))


def test_the_pass_cells_need_full_swing_and_the_static_ones_do_not():
    assert cells.full_swing_inputs("onp_mux2pt2_1") == ("D0", "D1", "S")
    assert cells.full_swing_inputs("onp_xor2pt3_1") == ("A", "B")
    assert cells.full_swing_inputs("onp_xnor2pt3_1") == ("A", "B")
    # The 3T XNOR adder passes A and CI to CO and takes B on its first XNOR's channel
    assert cells.full_swing_inputs("onp_fa8n") == ("A", "B", "CI")
    assert cells.full_swing_inputs("onp_xor2_1") == ()


@pytest.mark.parametrize("value, words", [
    (None, "declares no FULL_SWING_INPUTS"),
    (["A"], "declares no FULL_SWING_INPUTS"),
    (("A", 1), "declares no FULL_SWING_INPUTS"),
    (("A", "Y"), "names Y"),
    (("A", "C"), "names C"),
    (("A", "A"), "names a pin twice"),
])
def test_garbled_declarations_fail_with_the_cell(monkeypatch, value, words):
    load = cells.load_generator

    def load_with(name):
        module = load(name)
        if value is None:
            del module.FULL_SWING_INPUTS
        else:
            module.FULL_SWING_INPUTS = value
        return module

    monkeypatch.setattr(cells, "load_generator", load_with)
    with pytest.raises(cells.CellError, match=words) as raised:
        cells.full_swing_inputs("onp_xor2_1")
    assert "onp_xor2_1" in str(raised.value)


def test_levels_on_a_pin_that_is_not_an_output_fail(tmp_path):
    config = tmp_path / "slices.toml"
    config.write_text('[library]\ncells = ["onp_xor2pt3_1"]\n\n[[cell]]\nname = "onp_xor2pt3_1"\n'
                      'levels = {A = [0.44, 0.77]}\n')
    with pytest.raises(crossing.CrossingError, match="onp_xor2pt3_1.*states levels for A"):
        crossing.Library(config).cell("onp_xor2pt3_1")


# Verilog reader

def verilog(tmp_path, body, ports="y, a, b", declarations=" output y;\n input a;\n input b;\n"):
    path = tmp_path / "block.v"
    path.write_text(f"module block ({ports});\n{declarations}{body}endmodule\n")
    return path


def pins(block):
    return {instance.name: instance.pins for instance in block.instances}


def test_escaped_names_end_at_white_space(tmp_path):
    path = verilog(tmp_path, " wire \\a_q[0] ;\n wire \\odd;(name),x ;\n"
                   " sg13g2_dfrbp_1 \\a_q[0]$_DFF_PN0_  (.D(a), .Q(\\a_q[0] ), .CLK(b));\n"
                   " sg13g2_inv_1 \\inv(1)  (.A(\\a_q[0] ), .Y(\\odd;(name),x ));\n"
                   " sg13g2_buf_1 out (.A(\\odd;(name),x ), .X(y));\n")
    block = crossing.read_verilog(path)
    assert pins(block) == {"a_q[0]$_DFF_PN0_": {"D": "a", "Q": "a_q[0]", "CLK": "b"},
                           "inv(1)": {"A": "a_q[0]", "Y": "odd;(name),x"},
                           "out": {"A": "odd;(name),x", "X": "y"}}


def test_buses_expand_most_significant_first(tmp_path):
    path = verilog(tmp_path, " wire [3:0] n;\n wire [0:1] m;\n"
                   " assign n = {m, a, 1'b0};\n assign m[0:1] = n[2:1];\n", ports="y, a",
                   declarations=" output y;\n input a;\n")
    block = crossing.read_verilog(path)
    assert block.joins == [("n[3]", "m[0]"), ("n[2]", "m[1]"), ("n[1]", "a"), ("n[0]", "1'b0"),
                           ("m[0]", "n[2]"), ("m[1]", "n[1]")]


def test_ansi_ports_carry_their_range(tmp_path):
    path = tmp_path / "block.v"
    path.write_text("module block (input wire [1:0] a, b, output y);\n"
                    " onp_xor2_1 xor_0 (.A(a[1]), .B(b[0]), .Y(y));\nendmodule\n")
    assert pins(crossing.read_verilog(path)) == {"xor_0": {"A": "a[1]", "B": "b[0]", "Y": "y"}}


def test_constants_and_implicit_nets(tmp_path):
    path = verilog(tmp_path, " sg13g2_tiehi tie (.L_HI(one_));\n onp_xor2_1 xor_0 (.A(one_), .B(1'b0), .Y(y));\n"
                   " sg13g2_inv_1 spare (.A(a), .Y());\n")
    assert pins(crossing.read_verilog(path)) == {"tie": {"L_HI": "one_"},
                                                 "xor_0": {"A": "one_", "B": "1'b0", "Y": "y"},
                                                 "spare": {"A": "a", "Y": None}}
    assert crossing.constant_bits("3'h5", "here") == ["1'b1", "1'b0", "1'b1"]
    with pytest.raises(crossing.CrossingError, match="does not fit"):
        crossing.constant_bits("2'b101", "here")


@pytest.mark.parametrize("body, words", [
    (" wire [1:0] n;\n assign y = n;\n", "joins 1 bits to 2"),
    (" wire [1:0] n;\n assign y = n[2];\n", r"n\[2\] is outside n\[1:0\]"),
    (" assign y = a[0];\n", "a is not declared as a bus"),
    (" assign y = a & b;\n", "unreadable text"),
    (" reg y;\n", "not structural"),
    (" onp_xor2_1 xor_0 (a, b, y);\n", "by position"),
    (" onp_xor2_1 xor_0 (.A(a), .A(b), .Y(y));\n", "connects pin A twice"),
    (" onp_xor2_1 #(.W(1)) xor_0 (.A(a), .B(b), .Y(y));\n", "with parameters"),
    (" onp_xor2_1 xor_0 (.A(a), .B(b), .Y(y));\n onp_xor2_1 xor_0 (.A(a), .B(b), .Y(y));\n", "named twice"),
    (" wire [1:0] y;\n", "declared twice with different widths"),
    (" onp_xor2_1 xor_0 (.A(a), .B(b), .Y(y))\n", "no endmodule|garbled"),
    ("`define WIDTH 2\n", "compiler directive"),
])
def test_garbled_verilog_fails_with_the_line(tmp_path, body, words):
    with pytest.raises(crossing.CrossingError, match=words):
        crossing.read_verilog(verilog(tmp_path, body))


def test_more_than_one_module_fails(tmp_path):
    path = tmp_path / "two.v"
    path.write_text("module one (a);\n input a;\nendmodule\nmodule two (a);\n input a;\nendmodule\n")
    with pytest.raises(crossing.CrossingError, match="two.v: holds 2 modules"):
        crossing.read_verilog(path)


def test_an_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("// nothing\n")
    with pytest.raises(crossing.CrossingError, match="empty.v: holds 0 modules"):
        crossing.read_verilog(path)


# Joins and drivers

def findings(tmp_path, body, ports="y, a, b", declarations=" output y;\n input a;\n input b;\n"):
    report = crossing.check_block(verilog(tmp_path, body, ports, declarations))
    return [(finding.driver.net, f"{finding.driver.instance}.{finding.driver.pin}",
             f"{finding.receiver.instance}.{finding.receiver.pin}") for finding in report.findings]


XOR3T = " onp_xor2pt3_1 xor_0 (.A(a), .B(b), .Y(p));\n"
MUX = " onp_mux2pt2_1 mux (.D0(a), .D1(b), .S(s), .Y(y));\n"


@pytest.mark.parametrize("assigns", [
    " assign s = p;\n",
    " assign p = s;\n",
    " assign s = m;\n assign m = p;\n",
    " assign p = m;\n assign m = s;\n",
    " assign m = p;\n assign m = s;\n",
    " assign p = m;\n assign s = m;\n",
])
def test_assign_chains_join_in_either_direction(tmp_path, assigns):
    assert findings(tmp_path, XOR3T + MUX + assigns) == [("p", "xor_0.Y", "mux.S")]


def test_an_unjoined_chain_is_clean(tmp_path):
    assert findings(tmp_path, XOR3T + MUX + " assign s = m;\n assign n = p;\n") == []


def test_a_net_driven_by_two_stated_outputs_names_both(tmp_path):
    body = XOR3T + " onp_xor2pt3_1 xor_1 (.A(b), .B(a), .Y(s));\n" + MUX + " assign s = p;\n"
    assert findings(tmp_path, body) == [("p", "xor_0.Y", "mux.S"), ("s", "xor_1.Y", "mux.S")]
    body = " onp_xor2pt3_1 xor_1 (.A(b), .B(a), .Y(s));\n" + XOR3T + MUX + " assign p = s;\n"
    assert findings(tmp_path, body) == [("p", "xor_0.Y", "mux.S"), ("s", "xor_1.Y", "mux.S")]


def test_a_net_driven_by_a_kit_and_a_stated_output_names_the_stated_one(tmp_path):
    body = " sg13g2_inv_1 restore (.A(b), .Y(p));\n" + XOR3T + MUX + " assign s = p;\n"
    assert findings(tmp_path, body) == [("p", "xor_0.Y", "mux.S")]
    body = XOR3T + MUX + " sg13g2_inv_1 restore (.A(b), .Y(p));\n assign s = p;\n"
    assert findings(tmp_path, body) == [("p", "xor_0.Y", "mux.S")]


def test_a_full_swing_output_on_a_full_swing_input_is_clean(tmp_path):
    body = " onp_xor2_1 xor_0 (.A(a), .B(b), .Y(s));\n" + MUX
    assert findings(tmp_path, body) == []


def test_a_stated_output_on_a_kit_input_is_clean(tmp_path):
    body = XOR3T + " sg13g2_nand2_1 gate (.A(p), .B(a), .Y(y));\n"
    assert findings(tmp_path, body) == []


# CDL reader

def cdl(tmp_path, text):
    path = tmp_path / "array.cdl"
    path.write_text(text)
    return path


def test_cdl_reads_continuations_slashes_and_parameters(tmp_path):
    path = cdl(tmp_path, ".GLOBAL VDD VSS\n.SUBCKT array A B Y VDD VSS\nXXOR A B\n+ P VDD VSS / onp_xor2pt3_1 m=1\n"
               "XINV N P VDD VSS sg13g2_inv_1\n.ENDS\n.END\n")
    block = crossing.read_cdl(path, crossing.Library())
    assert block.name == "array"
    assert pins(block) == {"XXOR": {"A": "A", "B": "B", "Y": "P", "VDD": "VDD", "VSS": "VSS"},
                           "XINV": {"Y": "N", "A": "P", "VDD": "VDD", "VSS": "VSS"}}


def test_cdl_connects_by_the_order_of_its_own_definition(tmp_path):
    path = cdl(tmp_path, ".SUBCKT onp_xor2pt3_1 Y A B VDD VSS\n"
               "MN_INV Y A VSS VSS sg13_lv_nmos W=0.3u L=0.13u\n.ENDS\n"
               ".SUBCKT array A B S Y VDD VSS\nXXOR P A B VDD VSS onp_xor2pt3_1\n"
               "XMUX A B P Y VDD VSS onp_mux2pt2_1\n.ENDS\n")
    report = crossing.check_block(path)
    assert [(finding.driver.pin, finding.receiver.pin) for finding in report.findings] == [("Y", "S")]


@pytest.mark.parametrize("text, words", [
    (".SUBCKT onp_xor2pt3_1 Y A C VDD VSS\n.ENDS\n.SUBCKT array A B Y VDD VSS\n"
     "XXOR Y A B VDD VSS onp_xor2pt3_1\n.ENDS\n", "its .SUBCKT onp_xor2pt3_1 has pins"),
    (".SUBCKT one A VDD VSS\nXINV A B VDD VSS sg13g2_inv_1\n.ENDS\n"
     ".SUBCKT two A VDD VSS\nXINV A B VDD VSS sg13g2_inv_1\n.ENDS\n", "holds 2 subcircuits"),
    (".SUBCKT array A Y VDD VSS\nMN Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u\n.ENDS\n", "MN, which is not"),
    (".SUBCKT array A Y VDD VSS\nXINV Y A VDD VSS sg13g2_inv_1\n.ENDS\n.ENDS\n", ".ENDS without .SUBCKT"),
    (".INCLUDE cells.cdl\n.SUBCKT array A Y VDD VSS\n.ENDS\n", "outside any subcircuit"),
    (".SUBCKT array A Y VDD VSS\nXINV Y A VDD VSS m=1\n.ENDS\n", "instance XINV names no cell|neither"),
    (".SUBCKT array A Y VDD VSS\nXINV Y A VDD VSS sg13g2_inv_1\nXINV Y A VDD VSS sg13g2_inv_1\n.ENDS\n",
     "named twice"),
])
def test_garbled_cdl_fails(tmp_path, text, words):
    with pytest.raises(crossing.CrossingError, match=words):
        crossing.check_block(cdl(tmp_path, text))


def test_a_missing_kit_netlist_fails(tmp_path):
    library = crossing.Library(kit_netlist=tmp_path / "sg13g2_stdcell.cdl")
    with pytest.raises(crossing.CrossingError, match="kit netlist .* is missing"):
        library.cell("sg13g2_inv_1")


def test_kit_cells_have_full_swing_outputs_and_plain_inputs():
    cell = crossing.Library().cell("sg13g2_mux2_1")
    assert set(cell.inputs) == {"A0", "A1", "S"} and cell.outputs == ("X",)
    assert cell.full_swing_inputs == () and cell.stated == {}
