import re
import shutil
import subprocess
from pathlib import Path

import pytest

from onpitch import cells, logic
from onpitch.decks import erc
from onpitch.spice.measure import FALL, RISE
from onpitch.views import char, liberty

NAME = "onp_xnor2_1"
PASS_NAME = "onp_xor2pt3_1"
INTERNAL = 5e-15
CAPACITANCE = 4.8e-15


def corner():
    return {corner.name: corner for corner in char.read_corners()}["tt"]


def plan(name=NAME):
    """A cell with its schematic's devices, which tell pass pins apart as an extraction's do."""
    path = cells.schematic_path(name)
    schematic = cells.read_schematic(path, name)
    stated = cells.stated_levels(name)
    hold = cells.step_ns(name)
    return char.Plan(name, Path(f"{name}.spice"), schematic.ports, tuple(schematic.inputs),
                     tuple(schematic.outputs), tuple(cells.functions(name)), 14.5152, stated, hold and hold * 1e-9,
                     erc.read_netlist(path.read_text(), name))


def results(one, where, grid, rise=INTERNAL, fall=INTERNAL, cycle=2 * INTERNAL):
    """Made-up measurements in SI units: delays grow with transition and load, energy is flat.

    rise and fall are the supply's energy besides the load's, and cycle that of a whole cycle."""
    found = {}
    for function in one.functions:
        for arc in logic.arcs(function):
            for edge in (RISE, FALL):
                rows = []
                for transition, load in grid.points():
                    delay = (20 + 300 * transition + 4000 * load) * 1e-12
                    slew = (15 + 100 * transition + 6000 * load) * 1e-12
                    # A rising output draws its load's C V^2 from VDD as well.
                    energy = rise + load * 1e-12 * where.vdd ** 2 if edge == RISE else fall
                    rows.append(char.Result({function.output: delay}, {function.output: slew}, energy, {}))
                found["grid", one.name, where.name, arc, edge] = rows
            for state in arc.side_states:
                found["cycle", one.name, where.name, arc, state] = [
                    char.Result({}, {}, cycle, {}) for _ in grid.points()]
    found["capacitance", one.name, where.name] = [
        char.Result({}, {}, 0.0, {pin: CAPACITANCE * where.vdd * (1 if new > old else -1)
                                  for pin, old, new in zip(one.inputs, case.before, case.after) if old != new})
        for case in char.capacitance_cases(one, grid)]
    found["leakage", one.name, where.name] = {
        tuple(vector.values()): (100 + 10 * index) * 1e-12 for index, vector in enumerate(logic.vectors(one.inputs))}
    return found


def model(name=NAME, **energies):
    where = corner()
    grid = char.read_grid(where)
    one = plan(name)
    chosen = char.chosen_states(one, where, {})
    cell = char.cell_model(one, where, grid, results(one, where, grid, **energies), chosen)
    return cell, char.library_model(where, grid, [cell])


def powers(cell, output="Y"):
    return next(pin for pin in cell.pins if pin.name == output).powers


def test_tables_are_in_the_kits_units():
    cell, library = model()
    output = next(pin for pin in cell.pins if pin.name == "Y")
    timing = output.timings[0]
    assert timing.cell_rise.values[0][0] == pytest.approx(0.02 + 0.3 * 0.0186 + 4 * 0.001)
    assert timing.cell_rise.transitions == library.transitions
    assert output.powers[0].rise_power.values[6][6] == pytest.approx(INTERNAL * 1e12)
    assert output.powers[0].fall_power.values[0][0] == pytest.approx(INTERNAL * 1e12)
    first = next(pin for pin in cell.pins if pin.name == "A")
    assert first.capacitance == pytest.approx(CAPACITANCE * 1e12)
    assert first.max_transition == library.transitions[-1]
    assert output.max_capacitance == library.loads[-1]
    assert output.powers[0].fall_power.values[6][6] == pytest.approx(INTERNAL * 1e12)
    assert cell.cell_leakage_power == pytest.approx(115)


# Pass cells

def test_pass_output_takes_the_pass_load_and_a_stated_swing_cell_is_dont_use():
    cell, library = model(PASS_NAME)
    output = next(pin for pin in cell.pins if pin.name == "Y")
    assert output.max_capacitance == pytest.approx(char.pass_load()) == pytest.approx(0.01)
    assert cell.dont_use
    text = liberty.text(library)
    assert text.count("dont_use : true;") == 1
    assert "max_capacitance : 0.01;" in text


def test_full_swing_cell_stays_usable():
    cell, library = model()
    assert not cell.dont_use
    assert "dont_use" not in liberty.text(library)


@pytest.mark.parametrize("rise, fall", [(8e-15, -2e-15), (-2e-15, 8e-15)], ids=["rise more", "fall more"])
def test_each_edge_carries_half_of_its_pair(rise, fall):
    for power in powers(model(rise=rise, fall=fall)[0]):
        for found in (power.rise_power, power.fall_power):
            assert found.values[0][0] == pytest.approx(3e-3)
            assert found.values[6][6] == pytest.approx(3e-3)


def test_input_charged_pair_keeps_the_loads_energy():
    # The XOR's inputs charge Y, so a whole cycle's supply energy is all internal.
    for power in powers(model(PASS_NAME, cycle=0.4e-15)[0]):
        assert power.rise_power.values[6][6] == pytest.approx(0.2e-3)
        assert power.fall_power.values[0][6] == pytest.approx(0.2e-3)


def test_pair_that_gives_back_energy_fails():
    # The simulator's charge tolerance at 1.2 V is 0.12 fJ.
    with pytest.raises(char.CharError, match="give back 0.13 fJ"):
        model(rise=-0.5e-15, fall=0.37e-15)


def test_pair_within_the_charge_tolerance_is_zero():
    for power in powers(model(rise=-0.5e-15, fall=0.39e-15)[0]):
        assert power.rise_power.values[3][3] == 0 and power.fall_power.values[3][3] == 0


def test_arcs_carry_their_conditions():
    text = liberty.text(model()[1])
    arcs = [arc for function in plan().functions for arc in logic.arcs(function)]
    assert text.count("timing ()") == len(arcs) == 4
    for arc in arcs:
        assert f'when : "{arc.when()}";' in text
    assert 'sdf_cond : "(B == 1\'b0)";' in text
    assert 'when : "!A&!B";' in text


def test_text_is_undated_and_repeatable():
    text = liberty.text(model()[1])
    assert text == liberty.text(model()[1])
    assert "onpitch char" in text.splitlines()[0] and "make views" in text.splitlines()[0]
    assert not re.search(r"\bdate\b|revision", text, re.IGNORECASE)


@pytest.mark.parametrize("name", [NAME, PASS_NAME])
def test_opensta_reads_the_library(tmp_path, name):
    program = shutil.which("sta")
    if program is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    library = model(name)[1]
    path = tmp_path / f"{library.name}.lib"
    path.write_text(liberty.text(library))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {library.name}/{name}\n")
    result = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    assert f"Cell {name}" in output
    assert output.count("combinational") == 4
