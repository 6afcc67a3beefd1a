import re

import pytest

from onpitch import cells, corners, kit
from onpitch.bench import decap
from onpitch.spice.netlist import read_netlist

CELL = "onp_endcap"
EPSILON_0 = 8.8541878128e-12


def environment(folder, netlist, models=None, vdd=1.2):
    header = folder / "header.spice"
    if models is None:
        header.write_text("\n".join(corners.typical().model_lines()) + f"\n.param vdd={vdd:g}\n")
    else:
        header.write_text(f".lib {models} mos_tt\n.temp 25\n.param vdd={vdd:g}\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_TEMP": "25"}


def netlist(tmp_path, body: str, ports: str = "C VDD VSS"):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt {CELL} {ports}\n{body}\n.ends {CELL}\n")
    return path


def model_parameter(text: str, name: str) -> float:
    """The leading number of a model parameter, its corner factor being one at the typical corner."""
    match = re.search(rf"\b{name}\s*=\s*'?\s*([-+0-9.eE]+)", text)
    if not match:
        pytest.fail(f"{name} is not in the kit's MOS parameters")
    return float(match.group(1))


def nmos_parameters() -> dict[str, float]:
    text = (kit.root() / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    start = text.index(".model sg13g2_lv_nmos_psp ")
    model = text[start:text.index(".model", start + 1)]
    return {name: model_parameter(model, name) for name in ("toxo", "epsroxo", "lov")}


# Capacitance against the gate area

def test_schematic_capacitance_against_the_gate_area(tmp_path, capsys):
    # The kit's MOS models are subcircuits, so its CDL devices simulate as instances
    text = re.sub(r"^M", "X", cells.schematic_path(CELL).read_text(), flags=re.M)
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(text)
    devices = read_netlist(text, CELL).devices
    parameters = nmos_parameters()
    oxide = parameters["epsroxo"] * EPSILON_0 / parameters["toxo"]
    hand_ff = sum(oxide * device.width * (device.length + 2 * parameters["lov"]) for device in devices) * 1e15

    assert decap.main(CELL, environment=environment(tmp_path, schematic)) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    simulated = float(printed["cap_ff"])
    # In inversion the channel charge sits below the oxide and the gate's poly depletes, and
    # the model's charge length is shorter than the drawn one. At tt the schematic reads 3.60 fF
    # against 5.24 fF from the gate area.
    assert 0.6 * hand_ff < simulated < hand_ff, (simulated, hand_ff)
    assert 0 < float(printed["leakage_pa"])


def test_capacitance_grows_with_the_gate_area(tmp_path):
    figures = []
    for width in ("0.9u", "1.8u"):
        folder = tmp_path / width
        folder.mkdir()
        path = netlist(folder, f"X0 VSS VDD VSS VSS sg13_lv_nmos w={width} l=0.13u")
        figures.append(decap.run(CELL, environment=environment(folder, path))["cap_ff"])
    assert 1.9 < figures[1] / figures[0] < 2.1


@pytest.mark.parametrize("device", [
    "X0 VSS VDD VSS VSS sg13_lv_nmos w=0.9u l=0.13u",
    "X0 VDD VSS VDD VDD sg13_lv_pmos w=0.9u l=0.13u",
])
def test_either_device_the_right_way_round_is_a_decap(device):
    text = f".subckt {CELL} C VDD VSS\n{device}\n.ends\n"
    assert len(decap.rail_devices(read_netlist(text, CELL))) == 1


# Failures

@pytest.mark.parametrize("body, words", [
    ("Cw0 VDD VSS 5e-15", "no device"),
    ("X0 VSS C VSS VSS sg13_lv_nmos w=0.9u l=0.13u\nCw0 VDD VSS 5e-15", "no device has its gate on one rail"),
    ("X0 VSS VDD C VSS sg13_lv_nmos w=0.9u l=0.13u", "no device has its gate on one rail"),
    ("X0 VDD VDD VSS VSS sg13_lv_nmos w=0.9u l=0.13u", "no device has its gate on one rail"),
    ("Q0 VDD VSS VSS npn13G2", "unreadable line"),
], ids=["capacitor only", "gate on the carry", "source on the carry", "diode", "bipolar"])
def test_netlist_without_a_decap_fails(tmp_path, capsys, body, words):
    path = netlist(tmp_path, body)
    assert decap.main(CELL, environment=environment(tmp_path, path)) != 0
    printed = capsys.readouterr()
    assert words in printed.err and f"{CELL} at tt" in printed.err
    assert printed.out == ""


def test_missing_rail_port_fails(tmp_path, capsys):
    path = netlist(tmp_path, "X0 VSS VDD VSS VSS sg13_lv_nmos w=0.9u l=0.13u", ports="C VSS")
    assert decap.main(CELL, environment=environment(tmp_path, path)) != 0
    assert "port VDD is missing" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert decap.main(CELL, environment=environment(tmp_path, tmp_path / "none.spice")) != 0
    assert "missing" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path, capsys):
    path = netlist(tmp_path, "X0 VSS VDD VSS VSS sg13_lv_nmos w=0.9u l=0.13u")
    assert decap.main(CELL, environment=environment(tmp_path, path, models=tmp_path / "nokit.lib")) != 0
    printed = capsys.readouterr()
    assert f"{CELL} at tt" in printed.err and printed.out == ""


def test_partial_signoff_conditions_fail(tmp_path, capsys):
    path = netlist(tmp_path, "X0 VSS VDD VSS VSS sg13_lv_nmos w=0.9u l=0.13u")
    given = environment(tmp_path, path)
    del given["SIGNOFF_VDD"]
    assert decap.main(CELL, environment=given) != 0
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_corner_is_needed_outside_signoff(capsys):
    assert decap.main(CELL, environment={}) != 0
    assert "--corner" in capsys.readouterr().err


def test_deck_holds_other_ports_at_vss(tmp_path):
    path = netlist(tmp_path, "X0 VSS VDD VSS VSS sg13_lv_nmos w=0.9u l=0.13u", ports="VSS C VDD")
    conditions = decap.sweep.conditions_for(CELL, None, environment(tmp_path, path))
    text = decap.deck_text(read_netlist(path.read_text(), CELL), conditions)
    assert f"xdut 0 0 vdd {CELL}" in text
    assert "vsupply vdd 0 dc 1.2 ac 1" in text
