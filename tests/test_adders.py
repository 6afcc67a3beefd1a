import dataclasses
import itertools

import pytest

from onpitch import corners, kit, logic
from onpitch.bench import sweep
from onpitch.decks import erc
from onpitch.spice.netlist import Schematic, read_netlist
from onpitch.studies import adders


def kit_netlists():
    return kit.stdcell_spice()


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return adders.read_structure(adders.map_kit_adder(tmp_path_factory.mktemp("map") / "kit_fa.v"))


def flat_from_kit(structure):
    """The mapped adder built from the kit's schematic netlists, which need no extraction."""
    subcircuits = {cell: adders.read_subcircuit(kit_netlists(), cell) for cell in structure.cells}
    return adders.flatten(structure, subcircuits)


# Mapping

def test_mapping_is_a_full_adder_at_switch_level(mapped):
    netlist = read_netlist(flat_from_kit(mapped), adders.KIT_ADDER)
    schematic = Schematic(adders.KIT_ADDER, adders.PORTS, adders.DIRECTIONS)
    report = erc.analyse(netlist, schematic)
    assert report.inputs == ("A", "B", "CI")
    for a, b, ci in itertools.product((0, 1), repeat=3):
        states = report.states[(a, b, ci)]
        assert erc.LOGIC.get(states["S"]) == a ^ b ^ ci, (a, b, ci, states["S"])
        assert erc.LOGIC.get(states["CO"]) == int(a + b + ci >= 2), (a, b, ci, states["CO"])
    assert not report.flags


def test_mapping_uses_only_kit_cells_with_supplies(mapped):
    assert mapped.cells
    assert all(cell.startswith("sg13g2_") for cell in mapped.cells)
    assert list(mapped.directions) == ["a", "b", "ci", "s", "co"]


def test_flat_adder_has_the_ports_and_every_device(mapped):
    text = flat_from_kit(mapped)
    netlist = read_netlist(text, adders.KIT_ADDER)
    assert netlist.ports == adders.PORTS
    expected = sum(len([line for line in adders.read_subcircuit(kit_netlists(), instance.cell).lines
                        if line[0].lower() in "xm"]) for instance in mapped.instances)
    assert len(netlist.devices) == expected


# Failures with their names

def test_missing_structural_netlist_fails_with_its_name(tmp_path):
    with pytest.raises(adders.AddersError, match="absent.v is missing"):
        adders.read_structure(tmp_path / "absent.v")


STRUCTURE = """module kit_fa(a, b, ci, s, co);
  input a;
  input b;
  input ci;
  output s;
  output co;
  wire n;
  sg13g2_xor2_1 one (
    .A(a),
    .B(b),
    .X(n)
  );
  sg13g2_xor2_1 two (
    .A(n),
    .B(ci),
    .X(s)
  );
  sg13g2_and2_1 three (
    .A(a),
    .B(ci),
    .X(co)
  );
endmodule
"""


@pytest.mark.parametrize("old, new, message", [
    ("module kit_fa", "module other", "no module kit_fa"),
    (".B(b),\n    .X(n)", ".B(b),\n    X(n)", "garbled connections of one"),
    ("wire n;", "wire [1:0] n;", "garbled declaration"),
    ("  input ci;\n", "", "differ from the declared"),
    (".B(ci),\n    .X(s)", ".B(m),\n    .X(s)", "two connects undeclared m"),
    ("wire n;", "wire n;\n  assign s = 1'b0;", "not one net to another"),
])
def test_garbled_structural_netlist_fails_with_its_name(tmp_path, old, new, message):
    path = tmp_path / "garbled.v"
    assert old in STRUCTURE
    path.write_text(STRUCTURE.replace(old, new))
    with pytest.raises(adders.AddersError, match=f"garbled.v.*{message}|{message}"):
        adders.read_structure(path)


def test_well_formed_structure_is_read(tmp_path):
    path = tmp_path / "good.v"
    path.write_text(STRUCTURE)
    structure = adders.read_structure(path)
    assert [instance.name for instance in structure.instances] == ["one", "two", "three"]
    assert structure.instances[1].pins == {"A": "n", "B": "ci", "X": "s"}
    assert structure.cells == ["sg13g2_and2_1", "sg13g2_xor2_1"]


def test_failed_mapping_fails_with_the_scripts_name(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("yosys -import\nread_verilog absent_source.v\n")
    with pytest.raises(adders.AddersError, match="broken.tcl failed"):
        adders.map_kit_adder(tmp_path / "out.v", script)
    with pytest.raises(adders.AddersError, match="absent.tcl is missing"):
        adders.map_kit_adder(tmp_path / "out.v", tmp_path / "absent.tcl")


EXTRACTED = """* cell, extracted
.subckt sg13g2_xor2_1 X A B VDD VSS
X0 VSS net1 X VSS sg13_lv_nmos w=0.74u l=0.13u
X1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
X3 net1 B VDD VDD sg13_lv_pmos w=1u l=0.13u
Cw0 A B 1.3e-16
.ends sg13g2_xor2_1
"""


def test_missing_extraction_fails_with_its_name(tmp_path):
    with pytest.raises(adders.AddersError, match="sg13g2_and2_1.spice is missing"):
        adders.read_subcircuit(tmp_path / "sg13g2_and2_1.spice", "sg13g2_and2_1")


@pytest.mark.parametrize("old, new, message", [
    (".subckt sg13g2_xor2_1", ".subckt sg13g2_xnor2_1", "no .SUBCKT sg13g2_xor2_1"),
    ("Cw0 A B 1.3e-16", "Lw0 A B 1n", "unreadable line"),
    (".ends sg13g2_xor2_1\n", "", "has no .ENDS"),
])
def test_garbled_extraction_fails_with_its_name(tmp_path, old, new, message):
    path = tmp_path / "sg13g2_xor2_1.spice"
    path.write_text(EXTRACTED.replace(old, new))
    with pytest.raises(adders.AddersError, match=f"sg13g2_xor2_1.spice: .*{message}|{message}"):
        adders.read_subcircuit(path, "sg13g2_xor2_1")


def test_extraction_of_an_absent_cell_fails_with_the_cells_name(tmp_path):
    path = tmp_path / "good.v"
    path.write_text(STRUCTURE)
    structure = adders.read_structure(path)
    netlist = tmp_path / "sg13g2_xor2_1.spice"
    netlist.write_text(EXTRACTED)
    found = {"sg13g2_xor2_1": adders.read_subcircuit(netlist, "sg13g2_xor2_1")}
    with pytest.raises(adders.AddersError, match="no extracted netlist for sg13g2_and2_1"):
        adders.flatten(structure, found)


def test_flattening_keeps_each_instances_nets_apart(tmp_path):
    path = tmp_path / "good.v"
    path.write_text(STRUCTURE.replace("sg13g2_and2_1", "sg13g2_xor2_1"))
    netlist = tmp_path / "sg13g2_xor2_1.spice"
    netlist.write_text(EXTRACTED)
    text = adders.flatten(adders.read_structure(path), {"sg13g2_xor2_1": adders.read_subcircuit(netlist,
                                                                                                 "sg13g2_xor2_1")})
    flat = read_netlist(text, adders.KIT_ADDER)
    assert len(flat.devices) == 12
    gates = {device.gate for device in flat.devices}
    assert {"u1_net1", "u2_net1", "u3_net1", "A", "B", "CI", "w1"} <= gates
    assert "Cu1_w0 A B 1.3e-16" in text


# Areas

LIBERTY = """library (made_up) {
  cell (sg13g2_xor2_1) {
    area : 14.5;
  }
  cell (sg13g2_and2_1) {
    area : 9.25;
  }
  cell (sg13g2_inv_1) {
    area : 5.5;
  }
}
"""


def test_area_sum_picks_up_every_instance(tmp_path):
    path = tmp_path / "good.v"
    path.write_text(STRUCTURE)
    liberty = tmp_path / "made_up.lib"
    liberty.write_text(LIBERTY)
    areas = adders.kit_areas(adders.read_structure(path), liberty)
    assert areas == {"one": 14.5, "two": 14.5, "three": 9.25}
    assert sum(areas.values()) == pytest.approx(38.25)


def test_area_of_a_cell_missing_from_liberty_fails_with_its_name(tmp_path):
    path = tmp_path / "good.v"
    path.write_text(STRUCTURE)
    liberty = tmp_path / "made_up.lib"
    liberty.write_text(LIBERTY.replace("sg13g2_and2_1", "sg13g2_or2_1"))
    with pytest.raises(adders.AddersError, match="made_up.lib has no cell sg13g2_and2_1"):
        adders.kit_areas(adders.read_structure(path), liberty)
    with pytest.raises(adders.AddersError, match="absent.lib is missing"):
        adders.kit_areas(adders.read_structure(path), tmp_path / "absent.lib")


def test_kit_adder_area_is_the_sum_of_its_cells_in_the_kits_liberty(mapped):
    areas = adders.kit_areas(mapped)
    assert len(areas) == len(mapped.instances)
    assert all(area > 0 for area in areas.values())


LEF = """MACRO onp_made
  CLASS CORE ;
  SIZE 7.68 BY 3.78 ;
END onp_made
"""


def test_lef_area_is_width_by_height(tmp_path):
    path = tmp_path / "onp_made.lef"
    path.write_text(LEF)
    assert adders.lef_area(path, "onp_made") == pytest.approx(7.68 * 3.78)


@pytest.mark.parametrize("text, message", [
    (LEF.replace("SIZE 7.68 BY 3.78 ;", ""), "no numeric SIZE"),
    (LEF.replace("7.68", "wide"), "no numeric SIZE"),
    (LEF.replace("onp_made", "onp_other"), "no MACRO onp_made"),
])
def test_garbled_lef_fails_with_its_name(tmp_path, text, message):
    path = tmp_path / "onp_made.lef"
    path.write_text(text)
    with pytest.raises(adders.AddersError, match=f"onp_made.lef: .*{message}"):
        adders.lef_area(path, "onp_made")


def test_missing_lef_fails_with_its_name(tmp_path):
    with pytest.raises(adders.AddersError, match="onp_made.lef is missing"):
        adders.lef_area(tmp_path / "onp_made.lef", "onp_made")


def test_missing_extraction_of_our_adder_fails_with_its_name(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "EXTRACTED", tmp_path)
    with pytest.raises(adders.AddersError, match="onp_fa28.spice of onp_fa28 is missing"):
        adders.our_adder("onp_fa28", tmp_path)


# Report

def made_up(name, transistors, area, cell, total, delay_s, delay_co, confirmed=0):
    return adders.Row(name, "extracted", transistors, area,
                      {"cell": cell, "drivers": 10.0, "loads": 2.0, "total": total},
                      {"cell": cell * 2, "drivers": 40.0, "loads": -1.0, "total": total * 2}, "000 to 111",
                      {"S": delay_s, "CO": delay_co}, {"flagged": confirmed, "confirmed": confirmed, "missed": 0},
                      f"build/adders/{name}_tt")


OURS = made_up("onp_made", 28, 20.0, 20.0, 40.0, 300.0, 200.0, confirmed=1)
KIT = made_up(adders.KIT_ADDER, 34, 50.0, 25.0, 32.0, 240.0, 250.0)
STRUCTURED = adders.Structure(adders.KIT_ADDER, {}, (
    adders.Instance("sg13g2_xor2_1", "one", {}), adders.Instance("sg13g2_xor2_1", "two", {}),
    adders.Instance("sg13g2_and2_1", "three", {})), {})
TT = corners.Corner("tt", "tt", 1.2, 25.0)


@pytest.mark.parametrize("rows", [[OURS, KIT], [KIT, OURS]])
def test_report_gives_each_adders_figures_in_either_order(rows):
    text = adders.report(rows, STRUCTURED, TT)
    assert text.startswith("Generated by `make adders` from onpitch/studies/adders.py. Do not edit.")
    assert "| onp_made | extracted | 28 | 20.0 | 300 | 200 | 1 | 1 | 0 | build/adders/onp_made_tt |" in text
    assert "| kit_fa | extracted | 34 | 50.0 | 240 | 250 | 0 | 0 | 0 | build/adders/kit_fa_tt |" in text
    assert ("| onp_made | 20.0 | 10.0 | 2.00 | 40.0 | 000 to 111 | 40.0 | 40.0 | -1.00 | 80.0 | "
            "build/adders/onp_made_tt |") in text
    assert ("| kit_fa | 25.0 | 10.0 | 2.00 | 32.0 | 000 to 111 | 50.0 | 40.0 | -1.00 | 64.0 | "
            "build/adders/kit_fa_tt |") in text
    assert ("onp_made has 0.824 times the transistors of kit_fa, 0.400 times its area, 1.20 times its worst "
            "delay, 1.25 times its mean energy per add with drivers and loads and 0.800 times the part drawn by "
            "the adder alone.") in text
    assert "The shortest worst delay is kit_fa's, 250 ps, and the least mean energy per add is kit_fa's, 32.0 fJ." \
        in text
    assert "two sg13g2_xor2_1 and one sg13g2_and2_1" in text
    assert "onp_made has 1 gate node out of band" in text
    assert text.count("out of band in some transition") == 1
    first, second = ("onp_made", "kit_fa") if rows[0] is OURS else ("kit_fa", "onp_made")
    assert (f"The loads return energy to their supply in the worst transition of {first}'s (000 to 111) and "
            f"{second}'s (000 to 111).") in text


@pytest.mark.parametrize("rows", [[OURS, KIT], [KIT, OURS]])
def test_least_delay_and_energy_pick_the_lesser_in_either_order(rows):
    faster = made_up("onp_made", 28, 20.0, 20.0, 30.0, 200.0, 210.0)
    swapped = [faster if entry is OURS else entry for entry in rows]
    assert adders.least(swapped, lambda entry: entry.delay).name == "onp_made"
    assert adders.least(swapped, lambda entry: entry.mean["total"]).name == "onp_made"
    assert adders.least(rows, lambda entry: entry.delay).name == adders.KIT_ADDER


def test_report_without_the_reference_adder_fails():
    with pytest.raises(adders.AddersError, match="no row for the reference adder kit_fa"):
        adders.report([OURS], STRUCTURED, TT)


def test_schematic_row_says_so_and_has_no_area():
    schematic = dataclasses.replace(OURS, source="schematic", area_um2=None)
    text = adders.report([schematic, KIT], STRUCTURED, TT, adders.SCHEMATIC_COMMAND)
    assert text.startswith("Generated by `python -m onpitch.studies.adders --schematic` from")
    assert "| onp_made | schematic | 28 | none |" in text
    assert "onp_made's figures come from its schematic" in text
    assert "It has no LEF yet, so it has no area." in text
    assert "times its area" not in text


@pytest.mark.parametrize("out", ["results/adders.md", "build/adders/adders.md", "results/other.md"])
def test_schematic_option_never_writes_the_committed_report(out, capsys):
    target = adders.spec.ROOT / out
    before = target.read_bytes() if target.is_file() else None
    assert adders.main(["--schematic", "--out", str(target)]) == 2
    assert "--schematic does not write" in capsys.readouterr().err
    assert (target.read_bytes() if target.is_file() else None) == before


# Sweep of a subcircuit with its pins and logic given

XOR = Schematic("kit_xor", ("A", "B", "X", "VDD", "VSS"),
                      {"A": "INPUT", "B": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})


def xor_conditions(folder):
    corner = corners.read()["tt"]
    return sweep.Conditions("tt", corner.vdd, corner.temp, sweep.own_header(corner, folder), kit_xor(folder),
                            folder)


def kit_xor(folder):
    subcircuit = adders.read_subcircuit(kit_netlists(), "sg13g2_xor2_1")
    path = folder / "kit_xor.spice"
    path.write_text("\n".join([".subckt kit_xor A B X VDD VSS", *subcircuit.lines, ".ends kit_xor", ""]))
    return path


def test_sweep_takes_the_given_pins_and_logic(tmp_path):
    result = sweep.simulate("kit_xor", xor_conditions(tmp_path), XOR, [logic.parse("X", "A^B", ("A", "B"))])
    assert result.inputs == ("A", "B")
    assert len(result.energies) == 12
    assert result.counts.out_of_band == []
    counted = [period for period in result.periods if period.counted]
    for period, delays in zip(counted, result.delays):
        if (period.previous[0] ^ period.previous[1]) != (period.vector[0] ^ period.vector[1]):
            assert delays["X"] > 0, period


def test_sweep_judges_the_output_by_the_given_logic(tmp_path):
    with pytest.raises(sweep.SweepError, match="output X never"):
        sweep.simulate("kit_xor", xor_conditions(tmp_path), XOR, [logic.parse("X", "!(A^B)", ("A", "B"))])


# Figures of one sweep

def swept(energies, delays, folder):
    periods = [sweep.Period(0, (1, 1, 1), (0, 0, 0), 0.0, 1.0, False),
               sweep.Period(1, (0, 0, 0), (1, 1, 1), 1.0, 2.0, True),
               sweep.Period(2, (1, 1, 1), (0, 1, 1), 2.0, 3.0, True)]
    conditions = sweep.Conditions("tt", 1.2, 25.0, folder / "header.spice", folder / "kit_fa.spice", folder)
    return sweep.Result(adders.KIT_ADDER, conditions, ("A", "B", "CI"), periods, [], [],
                        [{"cell": total / 2, "drivers": total / 4, "loads": total / 4, "total": total}
                         for total in energies],
                        delays, sweep.Counts(["X1"], ["X1"], []), {})


def adder_for(folder):
    schematic = Schematic(adders.KIT_ADDER, adders.PORTS, adders.DIRECTIONS)
    netlist = folder / "kit_fa.spice"
    netlist.write_text(".subckt kit_fa A B CI S CO VDD VSS\nX0 S A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "X1 CO B VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    return adders.Adder(adders.KIT_ADDER, netlist, schematic, (), "kit cells, extracted", 10.0, adders.KIT_ADDER)


@pytest.mark.parametrize("energies, worst", [((1e-15, 3e-15), "111 to 011"), ((3e-15, 1e-15), "000 to 111")])
def test_worst_transition_is_the_largest_total_in_either_order(tmp_path, energies, worst):
    delays = [{"S": 100e-12, "CO": 80e-12}, {"S": 90e-12}]
    found = adders.row(adder_for(tmp_path), swept(energies, delays, tmp_path))
    assert found.worst_transition == worst
    assert found.worst["total"] == pytest.approx(3.0)
    assert found.worst["cell"] == pytest.approx(1.5)
    assert found.mean["total"] == pytest.approx(2.0)
    assert found.mean["drivers"] == pytest.approx(0.5)
    assert found.transistors == 2
    assert found.counts == {"flagged": 1, "confirmed": 1, "missed": 0}


@pytest.mark.parametrize("delays", [
    [{"S": 100e-12, "CO": 80e-12}, {"S": 120e-12, "CO": 70e-12}],
    [{"S": 120e-12, "CO": 70e-12}, {"S": 100e-12, "CO": 80e-12}],
])
def test_worst_delay_of_each_output_in_either_order(tmp_path, delays):
    found = adders.row(adder_for(tmp_path), swept((1e-15, 2e-15), delays, tmp_path))
    assert found.delays == pytest.approx({"S": 120.0, "CO": 80.0})
    assert found.delay == pytest.approx(120.0)


def test_output_without_a_delay_fails_with_its_name(tmp_path):
    with pytest.raises(adders.AddersError, match="kit_fa: CO never crossed 50%"):
        adders.row(adder_for(tmp_path), swept((1e-15, 2e-15), [{"S": 100e-12}, {"S": 90e-12}], tmp_path))
