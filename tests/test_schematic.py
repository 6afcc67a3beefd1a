from pathlib import Path
from types import SimpleNamespace

import pytest

from onpitch import cells
from onpitch.bench import schematic, sweep
from onpitch.decks import erc
from onpitch.spice.netlist import read_netlist

SCHEMATICS = sorted(cells.CELLS.glob("*/*.cdl"))
INVERTER = """* inverter
.SUBCKT inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y A VDD VDD sg13_lv_pmos W=0.74u
+ L=0.13u
.ENDS
"""


def devices(text, name):
    return sorted((device.name[1:].upper(), device.kind, device.drain, device.gate, device.source, device.width,
                   device.length) for device in read_netlist(text, name).devices)


# Conversion

@pytest.mark.parametrize("path", SCHEMATICS, ids=[path.stem for path in SCHEMATICS])
def test_conversion_keeps_every_device_with_its_w_and_l(path):
    name = path.stem
    text = cells.flat_schematic(name)
    converted = schematic.convert(text, name)
    lines = [line for line in converted.splitlines() if line and not line.startswith(("*", "."))]
    assert lines and all(line.startswith("X") for line in lines)
    assert devices(converted, name) == devices(text, name)


def test_continued_line_is_one_device():
    converted = schematic.convert(INVERTER, "inverter")
    assert "XP Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u" in converted.splitlines()
    assert devices(converted, "inverter") == devices(INVERTER, "inverter")


def test_full_adder_has_28_devices_and_no_pass_device():
    path = cells.schematic_path("onp_fa28")
    netlist = read_netlist(path.read_text(), "onp_fa28")
    inputs = cells.read_schematic(path, "onp_fa28").inputs
    assert len(netlist.devices) == 28
    assert netlist.full_swing_inputs(inputs) == ()


@pytest.mark.parametrize("text, message", [
    (INVERTER.replace("sg13_lv_nmos", "sg13_hv_nmos"), "not a kit low-voltage MOS"),
    (INVERTER.replace("MN Y A VSS VSS", "MN Y A VSS"), "not a kit low-voltage MOS"),
    (INVERTER.replace("MN Y", "RN Y"), "not a MOS device"),
    (INVERTER.replace("W=0.5u ", ""), "without W or L"),
    (INVERTER.replace("W=0.5u", "W=0.5uu"), "unreadable number"),
    (INVERTER.replace(".ENDS", ""), "no .ENDS"),
    (INVERTER.replace(".SUBCKT inverter", ".SUBCKT other"), "no .SUBCKT inverter"),
    (INVERTER + INVERTER, "defined twice"),
    (INVERTER.replace("MP Y", "MN Y"), "appears twice"),
    ("".join(line + "\n" for line in INVERTER.splitlines() if not line.startswith(("M", "+"))), "no device"),
    ("", "no .SUBCKT"),
])
def test_garbled_schematic_fails(text, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.convert(text, "inverter")


# Worst levels and delays

def reading(volts, expected, node="Y"):
    return sweep.Reading(node, (0,), (1,), volts, expected)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_levels_are_the_highest_zero_and_the_lowest_one(order):
    readings = [reading(0.02, 0), reading(0.05, 0), reading(1.15, 1), reading(1.19, 1), reading(0.9, 0, "X")][::order]
    zero, one = schematic.worst_levels(SimpleNamespace(name="cell", readings=readings), "Y")
    assert (zero.volts, one.volts) == (0.05, 1.15)


def test_an_output_that_never_reads_one_fails():
    result = SimpleNamespace(name="cell", readings=[reading(0.02, 0)])
    with pytest.raises(schematic.SchematicError, match="never reads both"):
        schematic.worst_levels(result, "Y")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_is_the_longest(order):
    periods = [sweep.Period(index, (0,), (1,), index, index + 1, index > 0) for index in range(3)]
    delays = [{"Y": 1e-10}, {"Y": 3e-10, "Z": 2e-10}][::order]
    result = SimpleNamespace(name="cell", periods=periods, delays=delays)
    delay, pin, period = schematic.worst_delay(result)
    assert (delay, pin, period.index) == (3e-10, "Y", 2 if order == 1 else 1)


def test_no_delay_fails():
    result = SimpleNamespace(name="cell", periods=[], delays=[])
    with pytest.raises(schematic.SchematicError, match="no delay"):
        schematic.worst_delay(result)


# Verdict

def corner_result(corner, flagged, out_of_band):
    return SimpleNamespace(conditions=SimpleNamespace(corner=corner),
                           figures={"flagged": flagged, "out_of_band": out_of_band})


@pytest.mark.parametrize("flagged, out_of_band, findings", [(0, 0, 0), (1, 0, 1), (0, 1, 1), (1, 1, 2)])
def test_each_count_past_zero_is_a_finding(flagged, out_of_band, findings):
    proof = schematic.Proof("cell", Path("cell.cdl"), {}, [corner_result("tt", 0, 0),
                                                           corner_result("ss", flagged, out_of_band)])
    assert len(proof.findings) == findings


def test_static_flag_is_a_finding():
    proof = schematic.Proof("cell", Path("cell.cdl"), {"M": erc.Flag("M")}, [corner_result("tt", 0, 0)])
    assert proof.findings == ["the static rule flags M on the schematic"]


def test_full_adder_schematic_is_not_flagged():
    assert schematic.static_flags("onp_fa28", cells.schematic_path("onp_fa28")) == {}


def test_static_rule_flags_a_pass_schematic():
    assert schematic.static_flags("onp_mux2pt2_1", cells.schematic_path("onp_mux2pt2_1"))


# Runs

def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="missing"):
        schematic.prove("onp_xnor2_1", tmp_path / "onp_xnor2_1.cdl", tmp_path)


@pytest.mark.parametrize("arguments", [[], ["onp_xnor2_1", "onp_xor2_1"], ["nokit_cell"]])
def test_bad_command_line_fails(arguments, capsys):
    assert schematic.main(arguments) == 2
    assert capsys.readouterr().err


def test_schematic_sweep_of_a_static_cell(tmp_path):
    proof = schematic.prove("onp_xnor2_1", work=tmp_path)
    assert [result.conditions.corner for result in proof.results] == ["tt", "ss"]
    assert proof.findings == []
    for result in proof.results:
        assert result.conditions.netlist == tmp_path / f"onp_xnor2_1_{result.conditions.corner}" / "onp_xnor2_1.spice"
        assert result.report.is_file()
        assert len(result.energies) == 12
    text = schematic.markdown(proof)
    assert "| tt | 1.2 | 0 | 0 |" in text and "| ss | 1.08 | 0 | 0 |" in text
    assert "No node is flagged" in text
