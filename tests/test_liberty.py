import re
import shutil
import subprocess
from pathlib import Path

import pytest

from onpitch import cells, logic
from onpitch.spice.measure import RISE
from onpitch.views import char, liberty

NAME = "onp_xnor2_1"
INTERNAL = 5e-15
CAPACITANCE = 4.8e-15


def corner():
    return {corner.name: corner for corner in char.read_corners()}["tt"]


def plan():
    schematic = cells.read_schematic(cells.schematic_path(NAME), NAME)
    return char.Plan(NAME, Path(f"{NAME}.spice"), schematic.ports, tuple(schematic.inputs),
                     tuple(schematic.outputs), tuple(cells.functions(NAME)), 14.5152, {}, None)


def results(one, where, grid):
    """Made-up measurements in SI units: delays grow with transition and load, energy is flat."""
    found = {}
    for function in one.functions:
        for arc in logic.arcs(function):
            for edge in (RISE, "fall"):
                rows = []
                for transition, load in grid.points():
                    delay = (20 + 300 * transition + 4000 * load) * 1e-12
                    slew = (15 + 100 * transition + 6000 * load) * 1e-12
                    # A rising output draws its load's C V^2 from VDD as well.
                    energy = INTERNAL + (load * 1e-12 * where.vdd ** 2 if edge == RISE else 0)
                    rows.append(char.Result({function.output: delay}, {function.output: slew}, energy, {}))
                found["grid", one.name, where.name, arc, edge] = rows
    found["capacitance", one.name, where.name] = [
        char.Result({}, {}, 0.0, {pin: CAPACITANCE * where.vdd * (1 if new > old else -1)
                                  for pin, old, new in zip(one.inputs, case.before, case.after) if old != new})
        for case in char.capacitance_cases(one, grid)]
    found["leakage", one.name, where.name] = {
        tuple(vector.values()): (100 + 10 * index) * 1e-12 for index, vector in enumerate(logic.vectors(one.inputs))}
    return found


def model():
    where = corner()
    grid = char.read_grid(where)
    one = plan()
    cell = char.cell_model(one, where, grid, results(one, where, grid))
    return cell, char.library_model(where, grid, [cell])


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
    assert cell.cell_leakage_power == pytest.approx(115)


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


def test_opensta_reads_the_library(tmp_path):
    program = shutil.which("sta")
    if program is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    library = model()[1]
    path = tmp_path / f"{library.name}.lib"
    path.write_text(liberty.text(library))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {library.name}/{NAME}\n")
    result = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    assert f"Cell {NAME}" in output
    assert output.count("combinational") == 4
