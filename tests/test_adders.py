import dataclasses
import itertools

import pytest

from onpitch import corners, kit, logic
from onpitch.bench import sweep
from onpitch.decks import erc
from onpitch.spice.netlist import Schematic, read_netlist, read_schematic
from onpitch.studies import adders, fight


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

def made_up(name, transistors, area, cell, total, delay_s, delay_co, confirmed=0, corner="tt", held=0.0):
    return adders.Row(name, "extracted", transistors, area,
                      {"cell": cell, "drivers": 10.0, "loads": 2.0, "total": total},
                      {"cell": cell * 2, "drivers": 40.0, "loads": -1.0, "total": total * 2}, "000 to 111",
                      {"S": delay_s, "CO": delay_co}, {"flagged": confirmed, "confirmed": confirmed, "missed": 0},
                      f"build/adders/{name}_{corner}", corner, {"S": 1.0, "CO": 1.0}, held)


OURS = made_up("onp_made", 28, 20.0, 20.0, 40.0, 300.0, 200.0, confirmed=1, held=20.0)
KIT = made_up(adders.KIT_ADDER, 34, 50.0, 25.0, 32.0, 240.0, 250.0, held=0.032)
STRUCTURED = adders.Structure(adders.KIT_ADDER, {}, (
    adders.Instance("sg13g2_xor2_1", "one", {}), adders.Instance("sg13g2_xor2_1", "two", {}),
    adders.Instance("sg13g2_and2_1", "three", {})), {})
TT = corners.Corner("tt", "tt", 1.2, 25.0)
SS = corners.Corner("ss", "ss", 1.08, 125.0)


@pytest.mark.parametrize("rows", [[OURS, KIT], [KIT, OURS]])
def test_report_gives_each_adders_figures_in_either_order(rows):
    text = adders.report(rows, STRUCTURED, [TT])
    assert text.startswith("Generated by `make adders` from onpitch/studies/adders.py. Do not edit.")
    assert "| onp_made | extracted | 28 | 20.0 |" in text
    assert "| kit_fa | extracted | 34 | 50.0 |" in text
    assert "| onp_made | tt | S 1, CO 1 | 300 | 200 | 1 | 1 | 0 | build/adders/onp_made_tt |" in text
    assert "| kit_fa | tt | S 1, CO 1 | 240 | 250 | 0 | 0 | 0 | build/adders/kit_fa_tt |" in text
    assert ("| onp_made | tt | S 1, CO 1 | 20.0 | 10.0 | 2.00 | 40.0 | 50.0 | 000 to 111 | 40.0 | 40.0 | -1.00 | "
            "80.0 | build/adders/onp_made_tt |") in text
    assert ("| kit_fa | tt | S 1, CO 1 | 25.0 | 10.0 | 2.00 | 32.0 | 0.100 | 000 to 111 | 50.0 | 40.0 | -1.00 | "
            "64.0 | build/adders/kit_fa_tt |") in text
    assert ("At tt, onp_made has 0.824 times the transistors of kit_fa, 0.400 times its area, 1.20 times its worst "
            "delay, 1.25 times its mean energy per add with drivers and loads and 0.800 times the part drawn by "
            "the adder alone.") in text
    assert "The shortest worst delay is kit_fa's, 250 ps, and the least mean energy per add is kit_fa's, 32.0 fJ." \
        in text
    assert "The largest held share is onp_made's, 50.0%, and the smallest kit_fa's, 0.100%." in text
    assert "two sg13g2_xor2_1 and one sg13g2_and2_1" in text
    assert "onp_made has gate nodes out of band in some transition, 1 at tt." in text
    assert text.count("out of band in some transition") == 1
    first, second = ("onp_made", "kit_fa") if rows[0] is OURS else ("kit_fa", "onp_made")
    assert (f"The loads return energy to their supply in the worst transition of {first}'s at tt (000 to 111) and "
            f"{second}'s at tt (000 to 111).") in text


def test_report_gives_a_row_for_each_corner_and_compares_at_tt():
    rows = [OURS, made_up("onp_made", 28, 20.0, 18.0, 30.0, 500.0, 400.0, confirmed=1, corner="ss", held=15.0),
            KIT, made_up(adders.KIT_ADDER, 34, 50.0, 20.0, 25.0, 400.0, 410.0, corner="ss", held=0.05)]
    text = adders.report(rows, STRUCTURED, [TT, SS])
    assert "at tt (mos_tt at 1.2 V and 25 C) and ss (mos_ss at 1.08 V and 125 C)" in text
    assert text.count("| onp_made | extracted |") == 1
    assert "| onp_made | ss | S 1, CO 1 | 500 | 400 | 1 | 1 | 0 | build/adders/onp_made_ss |" in text
    assert "| onp_made | ss | S 1, CO 1 | 18.0 | 10.0 | 2.00 | 30.0 | 50.0 | 000 to 111 |" in text
    assert "The shortest worst delay is kit_fa's, 250 ps" in text
    assert "onp_made has gate nodes out of band in some transition, 1 at tt and 1 at ss." in text


@pytest.mark.parametrize("held, shown", [(40.0 * 1e-6, "0.000100"), (40.0, "100")])
def test_held_share_just_past_none_and_all_of_the_energy(held, shown):
    entry = dataclasses.replace(OURS, held=held)
    assert entry.held_share == pytest.approx(held / 40.0)
    text = adders.report([entry, KIT], STRUCTURED, [TT])
    assert f"| onp_made | tt | S 1, CO 1 | 20.0 | 10.0 | 2.00 | 40.0 | {shown} | 000 to 111 |" in text


def test_held_share_of_no_energy_fails_with_the_adders_name():
    entry = dataclasses.replace(OURS, mean={**OURS.mean, "total": 0.0})
    with pytest.raises(adders.AddersError, match="onp_made at tt: a mean energy of 0 fJ has no share"):
        entry.held_share


@pytest.mark.parametrize("rows", [[OURS, KIT], [KIT, OURS]])
def test_least_delay_and_energy_pick_the_lesser_in_either_order(rows):
    faster = made_up("onp_made", 28, 20.0, 20.0, 30.0, 200.0, 210.0)
    swapped = [faster if entry is OURS else entry for entry in rows]
    assert adders.least(swapped, lambda entry: entry.delay).name == "onp_made"
    assert adders.least(swapped, lambda entry: entry.mean["total"]).name == "onp_made"
    assert adders.least(rows, lambda entry: entry.delay).name == adders.KIT_ADDER


@pytest.mark.parametrize("rows", [[OURS, KIT], [KIT, OURS]])
def test_greatest_and_least_held_share_pick_right_in_either_order(rows):
    assert adders.greatest(rows, lambda entry: entry.held_share).name == "onp_made"
    assert adders.least(rows, lambda entry: entry.held_share).name == adders.KIT_ADDER
    swapped = [dataclasses.replace(entry, held=entry.mean["total"] - entry.held) for entry in rows]
    assert adders.greatest(swapped, lambda entry: entry.held_share).name == adders.KIT_ADDER
    assert adders.least(swapped, lambda entry: entry.held_share).name == "onp_made"
    text = adders.report(swapped, STRUCTURED, [TT])
    assert "The largest held share is kit_fa's, 99.9%, and the smallest onp_made's, 50.0%." in text


def test_report_without_the_reference_adder_fails():
    with pytest.raises(adders.AddersError, match="no row for the reference adder kit_fa"):
        adders.report([OURS], STRUCTURED, [TT])


def test_schematic_row_says_so_and_has_no_area():
    schematic = dataclasses.replace(OURS, source="schematic", area_um2=None, origin="cells/onp_made/onp_made.cdl")
    text = adders.report([schematic, KIT], STRUCTURED, [TT], command=adders.SCHEMATIC_COMMAND)
    assert text.startswith("Generated by `python -m onpitch.studies.adders --schematic` from")
    assert "| onp_made | schematic | 28 | none |" in text
    assert ("onp_made's figures come from its schematic, cells/onp_made/onp_made.cdl, with no parasitics, since "
            "its layout is not extracted yet.") in text
    assert "It has no LEF yet, so it has no area." in text
    assert "times its area" not in text


def test_stand_in_row_names_its_slice():
    form = dataclasses.replace(OURS, name="fa8_made", source="schematic", area_um2=None, stands_for="onp_fa8",
                               origin="onpitch/studies/adder3t_forms/fa8_made.cdl")
    text = adders.report([OURS, form, KIT], STRUCTURED, [TT])
    assert "| fa8_made | schematic, for onp_fa8 | 28 | none |" in text
    assert ("onp_fa8 is not drawn yet, so we sweep fa8_made in its place, the form that results/adder3t_study.md "
            "picks for it, from its schematic") in text
    assert ("fa8_made's figures come from its schematic, onpitch/studies/adder3t_forms/fa8_made.cdl, with no "
            "parasitics. They do not compare one to one") in text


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

def swept(energies, delays, folder, held=None):
    """Two counted periods of 1 s each at 1.2 V, so that a held current of 1 fA costs 1.2 fJ."""
    periods = [sweep.Period(0, (1, 1, 1), (0, 0, 0), 0.0, 1.0, False),
               sweep.Period(1, (0, 0, 0), (1, 1, 1), 1.0, 2.0, True),
               sweep.Period(2, (1, 1, 1), (0, 1, 1), 2.0, 3.0, True)]
    conditions = sweep.Conditions("tt", 1.2, 25.0, folder / "header.spice", folder / "kit_fa.spice", folder)
    if held is None:
        held = [1e-21] * len(energies)
    return sweep.Result(adders.KIT_ADDER, conditions, ("A", "B", "CI"), periods, [], [],
                        [{"cell": total / 2, "drivers": total / 4, "loads": total / 4, "total": total}
                         for total in energies],
                        delays, sweep.Counts(["X1"], ["X1"], []), {}, {"S": 1.0, "CO": 1.0},
                        held=[{"cell": current / 2, "drivers": current / 2, "loads": 0.0} for current in held])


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


# Held share from one sweep

@pytest.mark.parametrize("energies, held, expected", [
    ((1e-15, 3e-15), (1e-21, 1e-21), 1.2e-6 / 2.0),
    ((3e-15, 1e-15), (1e-21, 1e-21), 1.2e-6 / 2.0),
    ((1e-15, 3e-15), (1e-15 / 1.2, 3e-15 / 1.2), 1.0),
    ((3e-15, 1e-15), (3e-15 / 1.2, 1e-15 / 1.2), 1.0),
])
def test_held_share_sums_the_held_current_over_the_periods(tmp_path, energies, held, expected):
    delays = [{"S": 100e-12, "CO": 80e-12}, {"S": 90e-12}]
    found = adders.row(adder_for(tmp_path), swept(energies, delays, tmp_path, held))
    assert found.held_share == pytest.approx(expected)
    assert found.loads_ff == {"S": 1.0, "CO": 1.0}
    assert found.corner == "tt"


def test_sweep_without_held_currents_fails_with_the_adders_name(tmp_path):
    result = dataclasses.replace(swept((1e-15, 2e-15), [{"S": 1e-10, "CO": 1e-10}] * 2, tmp_path), held=[])
    with pytest.raises(adders.AddersError, match="kit_fa: the sweep gives no held current for each transition"):
        adders.row(adder_for(tmp_path), result)


# Adder slices of the library

SLICE = """* {name}
.SUBCKT {name} A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 S A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
.ENDS
"""


@pytest.fixture
def library(tmp_path, monkeypatch):
    """A made-up library: a full adder in its own terms, a slice that is not one, a row cell and an end-cap."""
    folder = tmp_path / "cells"
    generators = {
        "onp_fa_made": 'FUNCTIONS = {"S": "CI^A^B", "CO": "(A|B)&CI | A&B"}',
        "onp_half_made": 'FUNCTIONS = {"S": "A^B", "CO": "A&B|CI&!CI"}',
        "onp_row_fa": 'FUNCTIONS = {"S": "A^B^CI", "CO": "A&B|A&CI|B&CI"}',
        "onp_cap_made": "FUNCTIONS = {}",
    }
    for name, text in generators.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "layout.py").write_text(text + "\n")
        (folder / name / f"{name}.cdl").write_text(SLICE.format(name=name))
    monkeypatch.setattr(adders.cells, "CELLS", folder)
    config = tmp_path / "slices.toml"
    config.write_text("[library]\ncells = []\n\n"
                      + "".join(f'[[cell]]\nname = "{name}"\n{row}\n' for name, row in (
                          ("onp_row_fa", ""), ("onp_half_made", "row = false\n"), ("onp_cap_made", "row = false\n"),
                          ("onp_fa_made", "row = false\n"))))
    return config


def test_adder_slices_are_the_slices_whose_functions_are_a_full_adders(library):
    assert adders.adder_slices(library) == ["onp_fa_made"]


def test_adder_slices_of_the_library_take_onp_fa28():
    assert "onp_fa28" in adders.adder_slices()
    assert "onp_rca8" not in adders.adder_slices()


@pytest.mark.parametrize("old, new, message", [
    ('name = "onp_cap_made"', 'label = "onp_cap_made"', "a \\[\\[cell\\]\\] entry without a name"),
    ('name = "onp_half_made"\nrow = false', 'name = "onp_half_made"\nrow = "false"',
     "row of onp_half_made is neither true nor false"),
    ("[library]", "[library", "not readable as TOML"),
])
def test_garbled_configuration_fails(library, old, new, message):
    text = library.read_text()
    assert old in text
    library.write_text(text.replace(old, new))
    with pytest.raises(adders.AddersError, match=message):
        adders.adder_slices(library)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(adders.AddersError, match="slices.toml is missing"):
        adders.adder_slices(tmp_path / "slices.toml")


def test_slice_with_a_garbled_or_missing_generator_fails(library):
    generator = library.parent / "cells" / "onp_fa_made" / "layout.py"
    generator.write_text('FUNCTIONS = {"S": "A^^B", "CO": "A&B"}\n')
    with pytest.raises(adders.AddersError, match="onp_fa_made"):
        adders.adder_slices(library)
    generator.unlink()
    with pytest.raises(adders.AddersError, match="generator .*onp_fa_made/layout.py is missing"):
        adders.adder_slices(library)


def test_stand_in_is_swept_from_its_schematic(tmp_path):
    found = adders.stand_in("onp_fa8", adders.STAND_INS["onp_fa8"], tmp_path)
    assert (found.name, found.stands_for, found.source, found.area_um2) == ("fa8_s_restored", "onp_fa8",
                                                                           "schematic", None)
    assert adders.transistors(found.netlist, found.name) == 12
    assert [function.output for function in found.functions] == ["S", "CO"]


def test_missing_or_garbled_stand_in_fails_with_its_name(tmp_path):
    with pytest.raises(adders.AddersError, match="fa8_absent.cdl, which stands in for onp_fa8, is missing"):
        adders.stand_in("onp_fa8", tmp_path / "fa8_absent.cdl", tmp_path)
    garbled = tmp_path / "fa8_garbled.cdl"
    garbled.write_text(SLICE.format(name="fa8_garbled").replace(" CI S CO", " S CO").replace(" CI:I", ""))
    with pytest.raises(adders.AddersError, match="fa8_garbled has the ports A B S CO VDD VSS, not a full adder's"):
        adders.stand_in("onp_fa8", garbled, tmp_path)


# Fight current by hand

def xor3t():
    case = erc.read_case(adders.spec.ROOT / "tests/cases/erc/xor3t.sp")
    text = case.path.read_text()
    return text, read_netlist(text, case.name), read_schematic(text, case.name, case.path.name)


def test_fight_of_the_3t_xor_is_its_pass_pmos_against_its_nmos():
    text, netlist, schematic = xor3t()
    found = fight.find(netlist, schematic, (1, 0), fight.bodies(text, "xor3t"))
    assert found.node == "Y"
    assert [(device.name, device.model, device.gate, device.end, device.body) for device in found.up] == [
        ("MP3", "sg13_lv_pmos", "B", "A", "VDD")]
    assert [(device.name, device.model, device.gate, device.end, device.body) for device in found.down] == [
        ("MN1", "sg13_lv_nmos", "A", "VSS", "VSS")]
    assert found.supply == "drivers"
    assert found.nets == ["A", "B", "VSS"]


def test_vector_without_a_fight_fails_with_its_name():
    text, netlist, schematic = xor3t()
    with pytest.raises(fight.FightError, match="xor3t at 00: the ERC finds 0 fought nodes"):
        fight.find(netlist, schematic, (0, 0), fight.bodies(text, "xor3t"))
    with pytest.raises(fight.FightError, match="xor3t has no vector 100"):
        fight.find(netlist, schematic, (1, 0, 0), fight.bodies(text, "xor3t"))


def test_fight_through_a_device_gated_by_an_inner_node_fails():
    text = """.SUBCKT gated A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 Y B A VDD sg13_lv_pmos W=1u L=0.13u
MN1 Y G VSS VSS sg13_lv_nmos W=1u L=0.13u
MP2 G B VDD VDD sg13_lv_pmos W=1u L=0.13u
MN2 G B VSS VSS sg13_lv_nmos W=1u L=0.13u
.ENDS
"""
    netlist = read_netlist(text, "gated")
    with pytest.raises(fight.FightError, match="MN1 joins Y to VSS under a gate on G, and the hand calculation takes "
                                               "only devices whose gate and far end are pins or rails"):
        fight.find(netlist, read_schematic(text, "gated", "gated"), (1, 0), fight.bodies(text, "gated"))


@pytest.mark.parametrize("step", [0.1, 0.07])
def test_currents_meet_where_pushed_equals_pulled(step):
    volts = [index * step for index in range(int(1.2 / step) + 1)]
    pushed = [10e-6 * (1 - volts_here) for volts_here in volts]
    pulled = [30e-6 * volts_here for volts_here in volts]
    level, current = fight.meet(volts, pushed, pulled)
    assert level == pytest.approx(0.25)
    assert current == pytest.approx(7.5e-6)


def test_currents_that_never_meet_fail():
    with pytest.raises(fight.FightError, match="never meet"):
        fight.meet([0.0, 0.6, 1.2], [1e-6, 2e-6, 3e-6], [0.0, 0.0, 0.0])


@pytest.mark.parametrize("current, agreeing", [(110e-6, True), (90e-6, True), (110.1e-6, False), (89.9e-6, False),
                                               (200e-6, False), (50e-6, False)])
def test_hand_calculation_agrees_within_the_tolerance_and_never_at_a_factor_of_2(current, agreeing):
    calculation = fight.Calculation(None, TT, {}, 0.8, current, (100e-6, 100e-6), None, None, None)
    assert calculation.agrees is agreeing


def test_hand_calculation_of_the_3t_xor_fight_agrees_with_the_sweep(tmp_path):
    name, vector = adders.FIGHT_CELL
    if not (sweep.EXTRACTED / f"{name}.spice").is_file():
        pytest.fail(f"{sweep.EXTRACTED / name}.spice is missing: run `make extract` first")
    corner = corners.read()[adders.COMPARED]
    subject = adders.our_adder(name, tmp_path)
    result = adders.sweep_result(subject, corner, tmp_path, pass_load=False)
    calculation = adders.hand_calculation(subject, vector, result, corner, tmp_path)
    assert calculation.fight.supply == "drivers"
    assert len(calculation.held) == 3
    assert calculation.agrees, (calculation.current, calculation.held_mean)
    assert calculation.level == pytest.approx(calculation.reading, abs=0.01)
    assert not dataclasses.replace(calculation, current=calculation.current * 2).agrees
    assert not dataclasses.replace(calculation, current=calculation.current / 2).agrees


def test_fingers_of_one_device_count_once(tmp_path):
    path = tmp_path / "fingers.spice"
    path.write_text(".subckt fingers A B Y VDD VSS\n"
                    "X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nX1 VSS A Y VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                    "X2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nX3 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u\n.ends\n")
    assert adders.transistors(path, "fingers") == 3
