import pytest

from onpitch.spice.netlist import NetlistError, subcircuit

TWO = """* two cells
.SUBCKT inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos W=0.74u
+ L=0.13u
MN Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
.ENDS
.SUBCKT buffer A Y VDD VSS
X1 A M VDD VSS inverter
X2 M Y VDD VSS inverter
.ENDS
.END
"""


def test_the_named_subcircuit_of_several():
    found = subcircuit(TWO, "buffer", "two.cdl")
    assert found.ports == ("A", "Y", "VDD", "VSS")
    assert [words[0] for words in found.lines] == ["X1", "X2"]


def test_continuation_lines_join_their_device():
    found = subcircuit(TWO, "inverter", "two.cdl")
    assert found.lines[0] == ("MP", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", "W=0.74u", "L=0.13u")


def test_parameters_are_no_ports():
    found = subcircuit(".subckt cell A Y VDD VSS params: w=1u\n.ends\n", "cell", "cell.cdl")
    assert found.ports == ("A", "Y", "VDD", "VSS")


@pytest.mark.parametrize("text, name, message", [
    (TWO, "nand2", "two.cdl: no .SUBCKT nand2"),
    ("", "nand2", "two.cdl: no .SUBCKT nand2"),
    (TWO + TWO.replace(".END\n", ""), "inverter", "two.cdl: .SUBCKT inverter is defined twice"),
    (TWO.replace(".ENDS\n.SUBCKT buffer", ".SUBCKT buffer"), "inverter", "two.cdl: .SUBCKT inverter has no .ENDS"),
    (TWO.replace(".ENDS\n.END\n", ""), "inverter", "two.cdl: .SUBCKT buffer has no .ENDS"),
    (TWO + "X3 A Y VDD VSS buffer\n", "inverter", "two.cdl: line outside any subcircuit"),
], ids=["absent", "empty", "twice", "unclosed before the next", "unclosed at the end", "line outside"])
def test_garbled_netlist_fails_with_its_name(text, name, message):
    with pytest.raises(NetlistError, match=message):
        subcircuit(text, name, "two.cdl")
