import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from onpitch import cells, logic
from onpitch.spice.measure import FALL, RISE
from onpitch.spice.netlist import read_netlist
from onpitch.views import arcs, char, lef, liberty, plans

NAME = "onp_xnor2_1"
PASS_NAME = "onp_xor2pt3_1"
XNOR_NAME = "onp_xnor2pt3_1"
MUX_NAME = "onp_mux2pt2_1"
SLICE_NAME = "onp_fa28"
MIXED_NAME = "onp_fa8n"
INTERNAL = 5e-15
# A stated cell's whole cycle, more than the C V^2 of the largest pass load that an arc charged from VDD gives up
CYCLE = 20e-15
# A slice's whole cycle, more than the C V^2 of both outputs at its largest load
SLICE_CYCLE = 1e-12
CAPACITANCE = 4.8e-15
PASS_DELAY_TEMPLATE = f"pass_{liberty.DELAY_TEMPLATE}"
PASS_POWER_TEMPLATE = f"pass_{liberty.POWER_TEMPLATE}"


def corner():
    return {corner.name: corner for corner in plans.read_corners()}["tt"]


def plan(name=NAME):
    """A cell with its schematic's devices, which tell pass pins apart as an extraction's do."""
    path = cells.schematic_path(name)
    schematic = cells.read_schematic(path, name)
    stated = cells.stated_levels(name)
    hold = cells.step_ns(name)
    return plans.Plan(name, Path(f"{name}.spice"), schematic.ports, tuple(schematic.inputs),
                      tuple(schematic.outputs), tuple(cells.functions(name)), 14.5152, stated, hold and hold * 1e-9,
                      read_netlist(path.read_text(), name), lef.is_row_cell(name))


def results(one, where, grid, rise=INTERNAL, fall=INTERNAL, cycle=CYCLE):
    """Made-up measurements in SI units: delays grow with transition and load, energy is flat.

    rise and fall are the supply's energy besides the load's, and cycle that of a whole cycle."""
    found = {}
    for function in one.functions:
        points = arcs.output_grid(one, grid, function.output).points()
        for arc in logic.arcs(function):
            for edge in (RISE, FALL):
                rows = []
                for transition, load in points:
                    delay = (20 + 300 * transition + 4000 * load) * 1e-12
                    slew = (15 + 100 * transition + 6000 * load) * 1e-12
                    # A rising output draws its load's C V^2 from VDD as well, and so may each other output
                    # that the same edge moves.
                    charged = len(one.outputs) * load * 1e-12 * where.vdd ** 2
                    energy = rise + charged if edge == RISE else fall
                    rows.append(plans.Result({function.output: delay}, {function.output: slew}, energy, {}))
                for state in arc.side_states:
                    found["grid", one.name, where.name, arc, state, edge] = rows
            for state in arc.side_states:
                found["cycle", one.name, where.name, arc, state] = [
                    plans.Result({}, {}, cycle, {}) for _ in points]
    found["capacitance", one.name, where.name] = [
        plans.Result({}, {}, 0.0, {pin: CAPACITANCE * where.vdd * (1 if new > old else -1)
                                  for pin, old, new in zip(one.inputs, case.before, case.after) if old != new})
        for case in arcs.capacitance_cases(one, grid)]
    found["leakage", one.name, where.name] = {
        tuple(vector.values()): (100 + 10 * index) * 1e-12 for index, vector in enumerate(logic.vectors(one.inputs))}
    return found


def one_cell(name=NAME, **energies):
    where = corner()
    one = plan(name)
    grid = arcs.cell_grid(one, plans.read_grid(where))
    chosen = {(arc, edge): arc.side_states[0] for function in one.functions for arc in logic.arcs(function)
              for edge in (RISE, FALL)}
    return char.cell_model(one, where, grid, results(one, where, grid, **energies), chosen)


def model(name=NAME, **energies):
    found = one_cell(name, **energies)
    return found, char.library_model(corner(), plans.read_grid(corner()), [found])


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

@pytest.mark.parametrize("name", [PASS_NAME, XNOR_NAME])
def test_pass_output_takes_the_pass_load_and_a_stated_swing_cell_is_dont_use(name):
    cell, library = model(name)
    output = next(pin for pin in cell.pins if pin.name == "Y")
    assert output.max_capacitance == pytest.approx(arcs.pass_load()) == pytest.approx(0.01)
    assert cell.dont_use
    text = liberty.text(library)
    assert text.count("dont_use : true;") == 1
    assert "max_capacitance : 0.01;" in text


def output_pin(cell):
    return next(pin for pin in cell.pins if pin.name == "Y")


def kit_grid():
    return plans.read_grid(corner())


def with_output(cell, **changes):
    return dataclasses.replace(cell, pins=tuple(dataclasses.replace(pin, **changes) if pin.name == "Y" else pin
                                                for pin in cell.pins))


def cell_block(text, name):
    """A cell group's text, up to the next cell or the library's end."""
    start = text.index(f"  cell ({name}) {{")
    following = text.find("\n  cell (", start)
    return text[start:following if following > 0 else text.rindex("\n}")]


@pytest.mark.parametrize("name", [PASS_NAME, XNOR_NAME, MUX_NAME])
def test_pass_cell_tables_end_at_its_max_capacitance(name):
    cell, library = model(name)
    output = output_pin(cell)
    kit = kit_grid()
    tables = liberty.tables(output)
    assert len(tables) == 6 * len(output.timings)
    for table in tables:
        assert table.transitions == kit.transitions
        assert len(table.loads) == len(kit.loads)
        assert table.loads[0] == kit.loads[0]
        assert table.loads[-1] == output.max_capacitance == arcs.pass_load()
    assert (library.transitions, library.loads) == (kit.transitions, kit.loads)


def test_full_swing_cell_keeps_the_kit_grid():
    cell, library = model()
    kit = kit_grid()
    assert all((table.transitions, table.loads) == (kit.transitions, kit.loads)
               for pin in cell.pins for table in liberty.tables(pin))
    assert library.templates == (kit.template,)
    assert "pass_" not in liberty.text(library)


def test_templates_are_written_once_and_referenced():
    models = [one_cell(name) for name in (NAME, PASS_NAME, XNOR_NAME, MUX_NAME)]
    text = liberty.text(char.library_model(corner(), kit_grid(), models))
    for kind, name in (("lu_table_template", liberty.DELAY_TEMPLATE), ("power_lut_template", liberty.POWER_TEMPLATE),
                       ("lu_table_template", PASS_DELAY_TEMPLATE),
                       ("power_lut_template", PASS_POWER_TEMPLATE)):
        assert text.count(f"{kind} ({name}) {{") == 1
    for model_cell in models:
        block = cell_block(text, model_cell.name)
        delay, power = ((PASS_DELAY_TEMPLATE, PASS_POWER_TEMPLATE) if model_cell.name != NAME
                        else (liberty.DELAY_TEMPLATE, liberty.POWER_TEMPLATE))
        arcs = len(output_pin(model_cell).timings)
        assert len(re.findall(rf"\b(cell|rise|fall)_\w+ \({delay}\) {{", block)) == 4 * arcs
        assert len(re.findall(rf"\b(rise|fall)_power \({power}\) {{", block)) == 2 * arcs
        others = {liberty.DELAY_TEMPLATE, liberty.POWER_TEMPLATE, PASS_DELAY_TEMPLATE,
                  PASS_POWER_TEMPLATE} - {delay, power}
        assert not any(f"({other})" in block for other in others)


def test_full_swing_cell_text_is_the_same_beside_pass_cells_and_slices():
    full = one_cell()
    alone = liberty.text(char.library_model(corner(), kit_grid(), [full]))
    beside = liberty.text(char.library_model(corner(), kit_grid(), [one_cell(PASS_NAME), full, one_cell(XNOR_NAME),
                                                                     one_cell(MUX_NAME), one_cell(SLICE_NAME)]))
    assert cell_block(beside, NAME) == cell_block(alone, NAME)


# Slices

def test_slice_takes_the_slice_templates_and_a_row_cell_the_kits():
    models = [one_cell(NAME), one_cell(SLICE_NAME)]
    library = char.library_model(corner(), kit_grid(), models)
    text = liberty.text(library)
    kit, grid = kit_grid(), plans.slice_grid(kit_grid())
    for kind, name, index in (("lu_table_template", liberty.DELAY_TEMPLATE, kit),
                              ("power_lut_template", liberty.POWER_TEMPLATE, kit),
                              ("lu_table_template", liberty.SLICE_DELAY_TEMPLATE, grid),
                              ("power_lut_template", liberty.SLICE_POWER_TEMPLATE, grid)):
        assert text.count(f"{kind} ({name}) {{") == 1
        group = text[text.index(f"{kind} ({name}) {{"):]
        assert group.index(f"index_1 ({liberty.index(index.transitions)});") < group.index("}")
        assert group.index(f"index_2 ({liberty.index(index.loads)});") < group.index("}")
    assert 'index_1 ("0.0186, 0.0954, 0.489, 2.5074");' in text
    assert 'index_2 ("0.001, 0.0067, 0.0448, 0.3");' in text

    for model_cell, delay, power in ((models[0], liberty.DELAY_TEMPLATE, liberty.POWER_TEMPLATE),
                                     (models[1], liberty.SLICE_DELAY_TEMPLATE, liberty.SLICE_POWER_TEMPLATE)):
        block = cell_block(text, model_cell.name)
        timings = sum(len(pin.timings) for pin in model_cell.pins)
        assert timings and len(re.findall(rf"\b(cell|rise|fall)_\w+ \({delay}\) {{", block)) == 4 * timings
        assert len(re.findall(rf"\b(rise|fall)_power \({power}\) {{", block)) == 2 * timings
        assert len(re.findall(r"\b(cell|rise|fall)_\w+ \(", block)) == 6 * timings

    # The slice's limits end its own indices, which end where the kit's do
    slice_cell = models[1]
    for pin in slice_cell.pins:
        if pin.direction == "output":
            assert pin.max_capacitance == grid.loads[-1] == kit.loads[-1]
            assert all(table.loads == grid.loads and table.transitions == grid.transitions
                       for table in liberty.tables(pin))
        else:
            assert pin.max_transition == grid.transitions[-1] == kit.transitions[-1]
    assert "default_max_capacitance : 0.3;" in text and "default_max_transition : 2.5074;" in text


@pytest.mark.parametrize("share", [1.00001, 0.99999], ids=["just above", "just below"])
def test_max_capacitance_off_the_tables_last_load_fails(share):
    cell = one_cell(PASS_NAME)
    moved = with_output(cell, max_capacitance=output_pin(cell).max_capacitance * share)
    with pytest.raises(liberty.ModelError, match=rf"pin Y: max_capacitance {liberty.number(0.01 * share)} is not "
                                                 r"the last load 0.01 of its tables"):
        liberty.text(char.library_model(corner(), kit_grid(), [moved]))


def test_max_capacitance_that_differs_beyond_the_written_figures_is_the_last_load():
    cell = one_cell(PASS_NAME)
    moved = with_output(cell, max_capacitance=output_pin(cell).max_capacitance * (1 + 1e-9))
    assert "max_capacitance : 0.01;" in liberty.text(char.library_model(corner(), kit_grid(), [moved]))


def test_cell_on_a_template_the_library_lacks_fails():
    cell, library = model(PASS_NAME)
    with pytest.raises(liberty.ModelError, match="template pass_TIMING_DELAY_7x7ds1 is not among"):
        liberty.text(dataclasses.replace(library, templates=library.templates[:1]))


def test_garbled_template_fails():
    cell, library = model(PASS_NAME)
    template = cell.template
    loads = template.loads[:2] + template.loads[3:4] + template.loads[2:3] + template.loads[4:]
    garbled = dataclasses.replace(template, loads=loads)
    with pytest.raises(liberty.ModelError, match="index_2 .* does not rise"):
        liberty.text(dataclasses.replace(library, templates=(library.templates[0], garbled),
                                         cells=(dataclasses.replace(cell, template=garbled),)))


def test_two_templates_of_one_name_fail():
    cell, library = model(PASS_NAME)
    renamed = dataclasses.replace(cell.template, delay=liberty.DELAY_TEMPLATE)
    with pytest.raises(liberty.ModelError, match="two templates are named TIMING_DELAY_7x7ds1"):
        liberty.text(dataclasses.replace(library, templates=(library.templates[0], renamed),
                                         cells=(dataclasses.replace(cell, template=renamed),)))


def test_table_off_its_template_fails():
    cell, library = model(PASS_NAME)
    kit = library.templates[0]
    with pytest.raises(liberty.ModelError, match="pin Y: a table's indices are not those of template "
                                                 "TIMING_DELAY_7x7ds1"):
        liberty.text(dataclasses.replace(library, cells=(dataclasses.replace(cell, template=kit),)))


# A slice whose pass output sits beside a driven one

def test_pass_output_beside_a_driven_one_takes_its_own_template():
    cell, library = model(MIXED_NAME, cycle=SLICE_CYCLE)
    kit = kit_grid()
    grid, passed = plans.slice_grid(kit), arcs.pass_grid(plans.slice_grid(kit))
    pins = {pin.name: pin for pin in cell.pins}
    assert cell.template == grid.template and cell.dont_use
    assert pins["S"].template is None and pins["S"].max_capacitance == grid.loads[-1] == kit.loads[-1]
    assert pins["CO"].template == passed.template and pins["CO"].max_capacitance == arcs.pass_load()
    assert all(table.loads == passed.loads for table in liberty.tables(pins["CO"]))
    assert all(table.loads == grid.loads for table in liberty.tables(pins["S"]))
    assert library.templates == (kit.template, grid.template, passed.template)

    text = liberty.text(library)
    s_block, co_block = cell_block(text, MIXED_NAME).split("pin (CO)")
    assert f"cell_rise ({liberty.SLICE_DELAY_TEMPLATE})" in s_block and "pass_" not in s_block.split("pin (S)")[1]
    assert f"cell_rise (pass_{liberty.SLICE_DELAY_TEMPLATE})" in co_block
    assert f"rise_power (pass_{liberty.SLICE_POWER_TEMPLATE})" in co_block


def test_pin_on_a_template_the_library_lacks_fails():
    cell, library = model(MIXED_NAME, cycle=SLICE_CYCLE)
    with pytest.raises(liberty.ModelError, match=f"template pass_{liberty.SLICE_DELAY_TEMPLATE} is not among"):
        liberty.text(dataclasses.replace(library, templates=library.templates[:2]))


def test_pin_table_off_its_own_template_fails():
    cell, library = model(MIXED_NAME, cycle=SLICE_CYCLE)
    moved = dataclasses.replace(cell, pins=tuple(dataclasses.replace(pin, template=None) if pin.name == "CO" else pin
                                                 for pin in cell.pins))
    with pytest.raises(liberty.ModelError, match=f"pin CO: a table's indices are not those of template "
                                                 f"{liberty.SLICE_DELAY_TEMPLATE}"):
        liberty.text(dataclasses.replace(library, cells=(moved,)))


def test_pass_output_beside_a_driven_one_ends_at_the_pass_load():
    cell, library = model(MIXED_NAME, cycle=SLICE_CYCLE)
    moved = dataclasses.replace(cell, pins=tuple(dataclasses.replace(pin, max_capacitance=0.3) if pin.name == "CO"
                                                 else pin for pin in cell.pins))
    with pytest.raises(liberty.ModelError, match="pin CO: max_capacitance 0.3 is not the last load 0.01"):
        liberty.text(dataclasses.replace(library, cells=(moved,)))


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


def test_xnor_pair_loses_the_loads_energy_only_where_vdd_charges_y():
    # VDD charges Y through the inverter's PMOS at (0,0), and A and B charge it through the NMOS at (1,1)
    load = arcs.pass_load() * 1e-12 * corner().vdd ** 2
    found = {power.when: power for power in powers(model(XNOR_NAME)[0])}
    assert sorted(found) == ["!A", "!B", "A", "B"]
    for when, power in found.items():
        expected = CYCLE / 2 if when in ("A", "B") else (CYCLE - load) / 2
        assert power.rise_power.values[0][6] == pytest.approx(expected * 1e12)
        assert power.fall_power.values[6][6] == pytest.approx(expected * 1e12)


def xnor_with_cycles(cycles):
    """The 3T XNOR with each arc's whole cycle given by its condition."""
    where, one = corner(), plan(XNOR_NAME)
    grid = arcs.cell_grid(one, plans.read_grid(where))
    found = results(one, where, grid)
    chosen = {}
    for function in one.functions:
        for arc in logic.arcs(function):
            for state in arc.side_states:
                found["cycle", one.name, where.name, arc, state] = [
                    plans.Result({}, {}, cycles[arc.when()], {}) for _ in grid.points()]
            chosen |= {(arc, edge): arc.side_states[0] for edge in (RISE, FALL)}
    return char.cell_model(one, where, grid, found, chosen)


def test_pair_through_a_fight_of_vdd_keeps_its_sign():
    # VDD fights A at (0,1), which A when B and B when !A pass through
    load = arcs.pass_load() * 1e-12 * corner().vdd ** 2
    found = {power.when: power for power in powers(xnor_with_cycles({"B": -2e-15, "!A": -2e-15, "!B": CYCLE,
                                                                      "A": CYCLE}))}
    assert found["B"].rise_power.values[6][6] == pytest.approx(-1e-3)
    assert found["!A"].fall_power.values[0][6] == pytest.approx((-2e-15 - load) / 2 * 1e12)
    assert found["!B"].rise_power.values[0][0] > 0


def test_pair_without_a_fight_that_gives_back_energy_fails():
    # (0,0) and (1,0) hold no channel from VDD to an input at 0
    with pytest.raises(plans.CharError, match="A to Y when !B and its other edge give back"):
        xnor_with_cycles({"B": CYCLE, "!A": CYCLE, "!B": -2e-15, "A": CYCLE})


def test_pair_that_gives_back_energy_fails():
    # The simulator's charge tolerance at 1.2 V is 0.12 fJ.
    with pytest.raises(plans.CharError, match="give back 0.13 fJ"):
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


@pytest.mark.parametrize("names", [(NAME,), (PASS_NAME,), (XNOR_NAME,), (NAME, PASS_NAME, XNOR_NAME, MUX_NAME),
                                   (NAME, SLICE_NAME), (NAME, SLICE_NAME, MIXED_NAME)],
                         ids=["full swing", "pass", "pass with a supply", "both grids", "row cell and slice",
                              "pass and driven outputs"])
def test_opensta_reads_the_library(tmp_path, names):
    program = shutil.which("sta")
    if program is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    models = [one_cell(name, cycle=SLICE_CYCLE) if name == MIXED_NAME else one_cell(name) for name in names]
    library = char.library_model(corner(), kit_grid(), models)
    path = tmp_path / f"{library.name}.lib"
    path.write_text(liberty.text(library))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n" + "".join(f"report_lib_cell {library.name}/{name}\n" for name in names))
    result = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    for name in names:
        assert f"Cell {name}" in output
    assert output.count("combinational") == sum(len(pin.timings) for model_cell in models for pin in model_cell.pins)
