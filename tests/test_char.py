import pytest

from onpitch import cells, cli, corners, logic
from onpitch.spice import measure, ngspice
from onpitch.spice.measure import FALL, RISE, MeasureError
from onpitch.spice.netlist import Netlist, read_netlist
from onpitch.views import arcs, char, plans, transients

VDD = 1.2
NS = 1e-9


def samples(points, step=0.01):
    """A piecewise-linear waveform from (ns, volts) corners, sampled every step ns."""
    count = round((points[-1][0] - points[0][0]) / step)
    time, volts = [], []
    for index in range(count + 1):
        now = points[0][0] + index * step
        for (start, low), (end, high) in zip(points, points[1:]):
            if start <= now <= end + 1e-12:
                volts.append(low + (high - low) * (now - start) / (end - start))
                break
        time.append(now * NS)
    return time, volts


def corner(name):
    return {corner.name: corner for corner in plans.read_corners()}[name]


def xnor_plan():
    path = plans.EXTRACTED / "onp_xnor2_1.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    return plans.plan("onp_xnor2_1")


# Measurement

# The input rises through 50% at 1.5 ns. The falling output has two slopes, so its 80% point
# is at 1.68 ns and its 20% point at 2.16 ns. A dip ahead of it crosses 80% and 50% both ways.
INPUT = [(0, 0), (1.0, 0), (2.0, VDD), (3.0, VDD)]
FALLING = [(0, VDD), (1.1, VDD), (1.2, 0.3 * VDD), (1.3, VDD), (1.6, VDD), (1.8, 0.5 * VDD), (2.4, 0), (3.0, 0)]
RISING = [(0, 0), (1.7, 0), (2.3, VDD), (3.0, VDD)]


def test_falling_output_delay_and_slew():
    time, source = samples(INPUT)
    _, output = samples(FALLING)
    assert measure.delay(time, source, output, VDD, RISE, FALL) == pytest.approx(0.3 * NS, abs=1e-14)
    assert measure.slew(time, output, VDD, FALL) == pytest.approx(0.48 * NS, abs=1e-14)


def test_rising_output_on_the_same_input_edge():
    time, source = samples(INPUT)
    _, output = samples(RISING)
    assert measure.delay(time, source, output, VDD, RISE, RISE) == pytest.approx(0.5 * NS, abs=1e-14)
    assert measure.slew(time, output, VDD, RISE) == pytest.approx(0.36 * NS, abs=1e-14)


def test_output_ahead_of_a_slow_input_has_a_negative_delay():
    time, source = samples([(0, 0), (1.0, 0), (3.0, VDD), (4.0, VDD)])
    _, output = samples([(0, VDD), (1.5, VDD), (1.7, 0), (4.0, 0)])
    assert measure.delay(time, source, output, VDD, RISE, FALL) == pytest.approx(-0.4 * NS, abs=1e-14)


def test_swapped_output_edge_fails():
    time, source = samples(INPUT)
    _, output = samples(RISING)
    with pytest.raises(MeasureError, match="never falls"):
        measure.delay(time, source, output, VDD, RISE, FALL)


def test_crossing_just_past_the_window_is_missing():
    # The output reaches 0.5988 V, 1.2 mV short of 50%, at the last sample.
    time, source = samples(INPUT)
    _, output = samples([(0, 0), (2.0, 0), (3.0, 0.4990 * VDD)])
    assert measure.crossings(time, output, 0.5 * VDD, RISE) == []
    with pytest.raises(MeasureError, match="never rises"):
        measure.delay(time, source, output, VDD, RISE, RISE)
    with pytest.raises(MeasureError, match="never rises"):
        measure.slew(time, output, VDD, RISE)


def test_charge_leaves_out_the_standing_current():
    # 1 uA for 1 ns on top of a standing 10 nA
    time = [index * 0.1 * NS for index in range(31)]
    amperes = [1e-8 + (1e-6 if 10 <= index <= 20 else 0) for index in range(31)]
    assert measure.charge(time, amperes) == pytest.approx(1.1e-15, rel=1e-9)


def test_unknown_edge_fails():
    with pytest.raises(MeasureError, match="up"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def held(time, levels, pulses):
    """A standing current that follows (ns, amperes) corners, with (start ns, end ns, amperes) pulses on top."""
    _, standing = samples(levels)
    return [current + sum(amperes for start, end, amperes in pulses if start * NS <= now < end * NS)
            for now, current in zip(time, standing)]


# A fight raises a standing 2 uA to 50 uA over the edge from 0.15 to 0.25 ns, and 1 fC rides on it.
FIGHT_TIME, _ = samples([(0, 0), (1.0, 0)])
FIGHT = held(FIGHT_TIME, [(0, 2e-6), (0.15, 2e-6), (0.25, 50e-6), (1.0, 50e-6)], [(0.1, 0.3, 5e-6)])


def test_held_charge_leaves_out_each_levels_standing_current():
    edges = [(0.15 * NS, 0.25 * NS)]
    assert transients.held_charge(FIGHT_TIME, FIGHT, edges, [2e-6, 50e-6]) == pytest.approx(1e-15, rel=0.02)
    # The current it ends with, taken for the whole window, would count the fight before the edge.
    assert measure.charge(FIGHT_TIME, FIGHT) < -8e-15


def test_held_charge_of_a_cycle_starts_at_its_second_edge():
    edges = [(0.15 * NS, 0.25 * NS), (0.45 * NS, 0.55 * NS), (0.75 * NS, 0.85 * NS)]
    levels = [(0, 1e-6), (0.15, 1e-6), (0.25, 3e-6), (0.45, 3e-6), (0.55, 1e-6), (0.75, 1e-6), (0.85, 3e-6),
              (1.0, 3e-6)]
    # 1 fC on the first edge, which only sets the level the cycle starts from, and 2 fC in the cycle
    amperes = held(FIGHT_TIME, levels, [(0.15, 0.25, 10e-6), (0.45, 0.55, 10e-6), (0.75, 0.85, 10e-6)])
    assert transients.held_charge(FIGHT_TIME, amperes, edges[1:], [3e-6, 1e-6, 3e-6], 0.45 * NS) == pytest.approx(
        2e-15, rel=0.02)
    with pytest.raises(MeasureError, match="needs an edge after it"):
        transients.held_charge(FIGHT_TIME, amperes, edges[1:], [3e-6, 1e-6, 3e-6], 0.5 * NS)


@pytest.mark.parametrize("time, amperes, standing", [
    (FIGHT_TIME, FIGHT[:-1], [2e-6, 50e-6]),
    (FIGHT_TIME, FIGHT, [2e-6]),
    (FIGHT_TIME[:1], FIGHT[:1], [2e-6, 50e-6]),
], ids=["lengths differ", "standing current missing", "one sample"])
def test_held_charge_of_garbled_samples_fails(time, amperes, standing):
    with pytest.raises(MeasureError):
        transients.held_charge(time, amperes, [(0.15 * NS, 0.25 * NS)], standing)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "point0"
    path.write_text(" time v(y)\n 0 1.2\n 1e-9 nan\n")
    with pytest.raises(ngspice.NgspiceError, match="point0"):
        ngspice.read_columns(path)


# Kit grid

KIT_LIBERTY = """library (kit) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (TIMING_DELAY_7x7ds1) { index_1 ("0.1, 0.2, 0.3, 0.4"); index_2 ("0.001, 0.01, 0.02, 0.04"); }
  power_lut_template (POWER_7x7ds1) { index_1 ("0.1, 0.2, 0.3, 0.4"); index_2 (LOADS); }
}
"""


def kit_file(tmp_path, monkeypatch, loads='"0.001, 0.01, 0.02, 0.04"', renamed=None):
    text = KIT_LIBERTY.replace("LOADS", loads)
    if renamed:
        text = text.replace(f"({renamed})", "(other)")
    path = tmp_path / "kit.lib"
    path.write_text(text)
    monkeypatch.setattr(corners, "kit_liberty", lambda corner: path)


def test_kit_grid_comes_from_its_templates(tmp_path, monkeypatch):
    kit_file(tmp_path, monkeypatch)
    grid = plans.read_grid(corner("tt"))
    assert (grid.transitions, grid.loads) == ((0.1, 0.2, 0.3, 0.4), (0.001, 0.01, 0.02, 0.04))


@pytest.mark.parametrize("loads, message", [
    ('"0.001, 0.01, 0.02, 0.041"', "other indices"),
    ('"0.001, 0.01, twenty, 0.04"', "not numeric"),
], ids=["other loads", "garbled"])
def test_kit_templates_that_disagree_or_are_garbled_fail(tmp_path, monkeypatch, loads, message):
    kit_file(tmp_path, monkeypatch, loads)
    with pytest.raises(plans.CharError, match=message):
        plans.read_grid(corner("tt"))


@pytest.mark.parametrize("name", ["TIMING_DELAY_7x7ds1", "POWER_7x7ds1"])
def test_missing_kit_template_fails(tmp_path, monkeypatch, name):
    kit_file(tmp_path, monkeypatch, renamed=name)
    with pytest.raises(plans.CharError, match=name):
        plans.read_grid(corner("tt"))


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("0.1, 0.2, 0.3, 0.4");', "", "no index_1"),
    ('index_2 ("0.001, 0.01, 0.02, 0.04");', "", "no index_2"),
    ('"0.1, 0.2, 0.3, 0.4"', '"0.1, 0.2, 0.3, four"', "index_1 is not numeric"),
    ('"0.1, 0.2, 0.3, 0.4"', '"0.1, 0.2, 0.2, 0.4"', "index_1 .* does not rise"),
    ('"0.001, 0.01, 0.02, 0.04"', '"0.001, 0.02, 0.01, 0.04"', "index_2 .* does not rise"),
], ids=["no index_1", "no index_2", "garbled index_1", "index_1 repeating a point", "index_2 out of order"])
def test_kit_index_missing_or_garbled_in_both_templates_fails(tmp_path, monkeypatch, old, new, message):
    kit_file(tmp_path, monkeypatch)
    path = corners.kit_liberty(corner("tt"))
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(plans.CharError, match=message):
        plans.read_grid(corner("tt"))


# Side states

@pytest.mark.parametrize("order", [1, -1], ids=["slower last", "slower first"])
def test_slowest_side_state_is_chosen(order):
    fast, slow = (("B", 0), ("C", 1)), (("B", 1), ("C", 0))
    delays = [(fast, 101e-12), (slow, 135e-12)][::order]
    assert arcs.slowest(delays) == slow


def three_input_plan():
    function = logic.parse("Y", "A&(B^C)", ("A", "B", "C"))
    ports = ("A", "B", "C", "Y", "VDD", "VSS")
    return plans.Plan("three", plans.EXTRACTED / "three.spice", ports, ("A", "B", "C"), ("Y",), (function,), 1.0,
                      {}, None, Netlist("three", ports, []))


def grid_results(plan, where, grid, delay):
    """Grid results whose delay and slew at each point come from delay(arc, state, edge, index)."""
    found = {}
    for task in char.grid_tasks(plan, where, grid):
        if task.key[0] != "grid":
            continue
        _, _, _, arc, state, edge = task.key
        found[task.key] = [plans.Result({arc.output: delay(arc, state, edge, index)},
                                        {arc.output: 2 * delay(arc, state, edge, index)}, 0.0, {})
                           for index in range(len(task.cases))]
    return found


def test_grid_runs_every_side_state_of_every_arc():
    plan, where = three_input_plan(), corner("tt")
    grid = plans.read_grid(where)
    tasks = {task.key: task for task in char.grid_tasks(plan, where, grid) if task.key[0] == "grid"}
    expected = {("grid", "three", "tt", arc, state, edge) for arc in logic.arcs(plan.functions[0])
                for state in arc.side_states for edge in (RISE, FALL)}
    assert set(tasks) == expected
    arc = logic.arcs(plan.functions[0])[0]
    one, other = arc.side_states
    for state in (one, other):
        rise = tasks["grid", "three", "tt", arc, state, RISE]
        assert [(case.transition, case.load) for case in rise.cases] == grid.points()
        assert {dict(zip(plan.inputs, case.before))["B"] for case in rise.cases} == {dict(state)["B"]}


@pytest.mark.parametrize("first", [150e-12, 90e-12], ids=["first slower", "second slower"])
def test_the_middle_point_chooses_the_energy_state(first):
    plan, where = three_input_plan(), corner("tt")
    grid = plans.read_grid(where)
    arc = logic.arcs(plan.functions[0])[0]
    one, other = arc.side_states
    middle = grid.points().index(grid.middle)

    # The rising output takes its delays in the given order and the falling one the other way round,
    # and every point but the middle says the opposite
    def delay(probed, state, edge, index):
        slow = first if (state == one) == (edge == RISE) else 120e-12
        return slow if index == middle else 240e-12 - slow

    chosen = char.chosen_states(plan, where, grid, grid_results(plan, where, grid, delay))
    slow = one if first > 120e-12 else other
    fast = other if slow == one else one
    assert chosen[arc, RISE] == slow
    assert chosen[arc, FALL] == fast


@pytest.mark.parametrize("order", [1, -1], ids=["first slower at low load", "second slower at low load"])
def test_each_point_takes_the_side_state_slowest_there(order):
    plan, where = three_input_plan(), corner("tt")
    grid = plans.read_grid(where)
    arc = logic.arcs(plan.functions[0])[0]
    states = arc.side_states[::order]
    light = {index for index, (_, load) in enumerate(grid.points()) if load == grid.loads[0]}

    # One state is slower at the lightest load and the other everywhere else
    def delay(probed, state, edge, index):
        if probed != arc:
            return 100e-12
        slower = states[0] if index in light else states[1]
        return (130 if state == slower else 110) * 1e-12 + index * 1e-12

    found = grid_results(plan, where, grid, delay)
    taken = char.slowest_points(arc, RISE, ("three", "tt"), found)
    assert len(taken) == len(grid.points())
    for index, result in enumerate(taken):
        assert result.delays["Y"] == pytest.approx((130 + index) * 1e-12)
        assert result.slews["Y"] == pytest.approx(2 * (130 + index) * 1e-12)


def test_side_states_with_unequal_grids_fail():
    plan, where = three_input_plan(), corner("tt")
    grid = plans.read_grid(where)
    arc = logic.arcs(plan.functions[0])[0]
    found = grid_results(plan, where, grid, lambda probed, state, edge, index: 100e-12)
    found["grid", "three", "tt", arc, arc.side_states[0], RISE].pop()
    with pytest.raises(plans.CharError, match="grid points"):
        char.slowest_points(arc, RISE, ("three", "tt"), found)


def test_arc_conditions():
    function = logic.parse("Y", "A&(B|C)", ("A", "B", "C"))
    arc, = logic.arcs(function)[:1]
    assert arc.pin == "A" and len(arc.side_states) == 3
    assert arcs.sdf_condition(arc) == ("(B == 1'b0 && C == 1'b1) || (B == 1'b1 && C == 1'b0) || "
                                       "(B == 1'b1 && C == 1'b1)")


# Pass cells

MUX = "onp_mux2pt2_1"
ADDER = "onp_fa8n"


def schematic_plan(name, row=True):
    """A cell with its schematic's devices, which tell pass pins apart as an extraction's do."""
    path = cells.schematic_path(name)
    schematic = cells.read_schematic(path, name)
    return plans.Plan(name, path, schematic.ports, tuple(schematic.inputs), tuple(schematic.outputs),
                      tuple(cells.functions(name)), 1.0, cells.stated_levels(name), None,
                      read_netlist(path.read_text(), name), row)


@pytest.mark.parametrize("name, outputs, inputs", [
    (MUX, ("Y",), ("D0", "D1")),
    ("onp_xor2pt3_1", ("Y",), ("A", "B")),
    ("onp_xnor2pt3_1", ("Y",), ("A", "B")),
    # B passes through a transmission gate to an inverter, which drives Y
    ("onp_xor2tg_1", (), ()),
    ("onp_xnor2_1", (), ()),
])
def test_pass_pins(name, outputs, inputs):
    plan = schematic_plan(name)
    assert (plan.pass_outputs, plan.pass_inputs) == (outputs, inputs)


def test_pass_grid_runs_from_the_kits_first_load_to_the_pass_load():
    kit = plans.read_grid(corner("tt"))
    grid = arcs.pass_grid(kit)
    assert grid.transitions == kit.transitions
    assert grid.loads == (0.001, 0.00147, 0.00215, 0.00316, 0.00464, 0.00681, 0.01)
    assert grid.loads[0] == kit.loads[0] and grid.loads[-1] == arcs.pass_load()
    assert (grid.delay_template, grid.power_template) == ("pass_TIMING_DELAY_7x7ds1", "pass_POWER_7x7ds1")


@pytest.mark.parametrize("share", [1.0, 0.5], ids=["at the first load", "below it"])
def test_pass_load_not_above_the_kits_first_load_fails(monkeypatch, share):
    kit = plans.read_grid(corner("tt"))
    monkeypatch.setattr(arcs, "pass_load", lambda: kit.loads[0] * share)
    with pytest.raises(plans.CharError, match="pass_max_capacitance_ff"):
        arcs.pass_grid(kit)


@pytest.mark.parametrize("name, pass_cell", [(MUX, True), ("onp_xor2pt3_1", True), ("onp_xnor2pt3_1", True),
                                             ("onp_xor2tg_1", False), ("onp_xnor2_1", False)])
def test_cells_whose_outputs_all_pass_take_the_pass_grid(name, pass_cell):
    kit = plans.read_grid(corner("tt"))
    grid = arcs.cell_grid(schematic_plan(name), kit)
    assert grid == (arcs.pass_grid(kit) if pass_cell else kit)


def mixed_plan(row=True):
    # B passes to Y while an inverter on A drives Z
    text = (".subckt mixed A B Y Z VDD VSS\nM0 Y A B VSS sg13_lv_nmos W=1u L=0.13u\n"
            "M1 Z A VSS VSS sg13_lv_nmos W=1u L=0.13u\nM2 Z A VDD VDD sg13_lv_pmos W=1u L=0.13u\n.ends\n")
    ports = ("A", "B", "Y", "Z", "VDD", "VSS")
    functions = (logic.parse("Y", "B", ("A", "B")), logic.parse("Z", "!A", ("A", "B")))
    return plans.Plan("mixed", plans.EXTRACTED / "mixed.spice", ports, ("A", "B"), ("Y", "Z"), functions, 1.0, {},
                      None, read_netlist(text, "mixed"), row)


@pytest.mark.parametrize("row", [True, False], ids=["row cell", "slice"])
def test_cell_with_pass_and_driven_outputs_takes_pass_loads_on_its_pass_output_alone(row):
    plan = mixed_plan(row)
    assert plan.pass_outputs == ("Y",)
    kit = plans.read_grid(corner("tt"))
    grid = arcs.cell_grid(plan, kit)
    assert grid == (kit if row else plans.slice_grid(kit))
    assert arcs.output_grid(plan, grid, "Z") == grid
    assert arcs.output_grid(plan, grid, "Y") == arcs.pass_grid(grid)
    assert arcs.output_grid(plan, grid, "Y").loads[-1] == arcs.pass_load()


def test_pass_cell_keeps_its_one_grid_for_every_output():
    plan = schematic_plan(MUX)
    grid = arcs.cell_grid(plan, plans.read_grid(corner("tt")))
    assert arcs.output_grid(plan, grid, "Y") == grid


def test_grid_of_a_pin_that_is_no_output_fails():
    plan = mixed_plan()
    with pytest.raises(plans.CharError, match="mixed: A is not an output"):
        arcs.output_grid(plan, arcs.cell_grid(plan, plans.read_grid(corner("tt"))), "A")


def test_each_output_grids_on_its_own_loads():
    plan, where = mixed_plan(row=False), corner("tt")
    grid = arcs.cell_grid(plan, plans.read_grid(where))
    own = {output: arcs.output_grid(plan, grid, output) for output in plan.outputs}
    tasks = [task for task in char.grid_tasks(plan, where, grid) if task.key[0] == "grid"]
    assert {task.key[3].output for task in tasks} == {"Y", "Z"}
    for task in tasks:
        assert [(case.transition, case.load) for case in task.cases] == own[task.key[3].output].points()


def test_pass_cell_grids_and_cycles_on_its_own_loads():
    plan, where = schematic_plan(MUX), corner("tt")
    grid = arcs.cell_grid(plan, plans.read_grid(where))
    chosen = {key: arc.side_states[0] for function in plan.functions for arc in logic.arcs(function)
              for key in ((arc, RISE), (arc, FALL))}
    tasks = [task for task in char.grid_tasks(plan, where, grid) + char.cycle_tasks(plan, where, grid, chosen)
             if task.key[0] in ("grid", "cycle")]
    assert {task.key[0] for task in tasks} == {"grid", "cycle"}
    assert all({case.load for case in task.cases} == set(grid.loads) for task in tasks)


def test_pass_inputs_carry_the_pass_load_where_the_select_holds_their_channel_on():
    plan = schematic_plan(MUX)
    grid = plans.read_grid(corner("tt"))
    loads = {}
    for case in arcs.capacitance_cases(plan, grid):
        pin = next(name for name, old, new in zip(plan.inputs, case.before, case.after) if old != new)
        select = dict(zip(plan.inputs, case.before))["S"]
        loads.setdefault((pin, select), set()).add(case.load)
    assert loads == {("D0", 0): {arcs.pass_load()}, ("D0", 1): {grid.loads[0]},
                     ("D1", 0): {grid.loads[0]}, ("D1", 1): {arcs.pass_load()},
                     ("S", 0): {grid.loads[0]}, ("S", 1): {grid.loads[0]}}
    assert arcs.pass_load() == pytest.approx(0.01)


def test_pass_input_that_no_state_turns_on_fails():
    # A's only channel to Y is a device whose gate is on VSS
    text = (".subckt odd A Y VDD VSS\nM0 Y VSS A VSS sg13_lv_nmos W=1u L=0.13u\n"
            "M1 Y A VSS VSS sg13_lv_nmos W=1u L=0.13u\n.ends\n")
    ports = ("A", "Y", "VDD", "VSS")
    plan = plans.Plan("odd", plans.EXTRACTED / "odd.spice", ports, ("A",), ("Y",), (logic.parse("Y", "!A", ("A",)),),
                      1.0, {}, None, read_netlist(text, "odd"))
    assert (plan.pass_outputs, plan.pass_inputs) == (("Y",), ("A",))
    with pytest.raises(plans.CharError, match="no state of the other inputs turns on a channel from pass input A"):
        arcs.capacitance_cases(plan, plans.read_grid(corner("tt")))


def test_pass_input_whose_edge_switches_its_own_channel_carries_the_pass_load():
    # A's only channel to Y is its own diode-connected device, on while A is high
    text = (".subckt odd A Y VDD VSS\nM0 Y A A VSS sg13_lv_nmos W=1u L=0.13u\n"
            "M1 Y A VSS VSS sg13_lv_nmos W=1u L=0.13u\n.ends\n")
    ports = ("A", "Y", "VDD", "VSS")
    plan = plans.Plan("odd", plans.EXTRACTED / "odd.spice", ports, ("A",), ("Y",), (logic.parse("Y", "!A", ("A",)),),
                      1.0, {}, None, read_netlist(text, "odd"))
    assert {case.load for case in arcs.capacitance_cases(plan, plans.read_grid(corner("tt")))} == {arcs.pass_load()}


def test_pass_inputs_end_at_the_first_input_on_the_way_to_a_pass_output():
    # In the 3T XNOR adder B reaches CO only through A, whose driver holds it
    plan = schematic_plan(ADDER)
    assert (plan.pass_outputs, plan.pass_inputs) == (("CO",), ("A", "CI"))


def test_adder_inputs_carry_the_pass_load_where_a_channel_joins_them_to_co():
    plan = schematic_plan(ADDER)
    grid = arcs.cell_grid(plan, plans.read_grid(corner("tt")))
    loads = {}
    for case in arcs.capacitance_cases(plan, grid):
        pin = next(name for name, old, new in zip(plan.inputs, case.before, case.after) if old != new)
        side = tuple(value for name, value in zip(plan.inputs, case.before) if name != pin)
        loads.setdefault(pin, {})[side] = case.load
    # The mux passes A while A equals B, which one of A's levels always gives, and CI while A and B
    # differ. At (0, 1) the first XNOR fights, so H and the mux select are undecided at switch level.
    assert set(loads["A"].values()) == {arcs.pass_load()}
    assert set(loads["B"].values()) == {grid.loads[0]}
    assert loads["CI"] == {(0, 0): grid.loads[0], (0, 1): grid.loads[0], (1, 0): arcs.pass_load(),
                           (1, 1): grid.loads[0]}


@pytest.mark.parametrize("name, vector, feeding", [
    (MUX, (0, 1, 1), ("D1",)),
    (MUX, (1, 0, 0), ("D0",)),
    # A reaches Y through the pass device while the inverter on A pulls Y to VSS
    ("onp_xor2pt3_1", (1, 0), ("A",)),
    ("onp_xor2pt3_1", (0, 1), ("B",)),
    # Both NMOS pass a 1, and at (0,0) the inverter's PMOS alone charges Y
    ("onp_xnor2pt3_1", (1, 1), ("A", "B")),
    ("onp_xnor2pt3_1", (0, 0), ()),
    ("onp_xnor2_1", (1, 1), ()),
])
def test_the_input_at_the_outputs_level_charges_a_pass_output(name, vector, feeding):
    plan = schematic_plan(name)
    assert plan.levels(vector)["Y"] == 1
    assert arcs.feeding_inputs(plan, "Y", vector) == feeding


@pytest.mark.parametrize("name, fighting", [
    # The inverter's PMOS and the pass NMOS join VDD to A at (0,1)
    ("onp_xnor2pt3_1", [(0, 1)]),
    # The 3T XOR fights between A and VSS, and VDD only biases its wells
    ("onp_xor2pt3_1", []),
    (MUX, []),
    ("onp_xnor2_1", []),
])
def test_supply_fights_where_vdd_reaches_an_input_at_0(name, fighting):
    plan = schematic_plan(name)
    vectors = [tuple(values.values()) for values in logic.vectors(plan.inputs)]
    assert [vector for vector in vectors if arcs.supply_fights(plan, vector)] == fighting


@pytest.mark.parametrize("order", [1, -1], ids=["largest last", "largest first"])
def test_largest_charge_of_the_states_is_published(order):
    plan = schematic_plan(MUX)
    grid = plans.read_grid(corner("tt"))
    cases = arcs.capacitance_cases(plan, grid)
    charges = [1e-15 * (2 + index) for index in range(len(cases))][::order]
    results = [plans.Result({}, {}, 0.0, {pin: charge * VDD * (1 if new > old else -1)
                                         for pin, old, new in zip(plan.inputs, case.before, case.after) if old != new})
               for case, charge in zip(cases, charges)]
    found = char.pin_capacitances(plan, grid, VDD, results)
    for pin in plan.inputs:
        for rising, published in zip((1, 0), found[pin]):
            moved = [charge for case, charge in zip(cases, charges)
                     if case.after[plan.inputs.index(pin)] == rising and case.before != case.after
                     and case.before[plan.inputs.index(pin)] != rising]
            assert published == pytest.approx(max(moved) * 1e12)
    with pytest.raises(plans.CharError, match="capacitance results"):
        char.pin_capacitances(plan, grid, VDD, results[1:])


def test_cycle_deck_ramps_three_edges_and_keeps_cases_apart():
    plan = schematic_plan("onp_xor2pt3_1")
    where = corner("tt")
    arc = logic.arcs(plan.functions[0])[0]
    cycle = arcs.cycle_case(plan, arc, arc.side_states[0], 0.0186, 0.001)
    assert cycle.path == ((1, 0), (0, 0), (1, 0), (0, 0))
    deck = transients.transient_deck(plan, where, "cycle", (cycle,))
    assert "$&finish3 $&level3 $&stop $&level3 ]" in deck and "finish4" not in deck
    single = plans.Case((0, 0), (1, 0), 0.0186, 0.001)
    with pytest.raises(plans.CharError, match="cases of \\[2, 4\\] levels in one deck"):
        transients.transient_deck(plan, where, "mixed", (single, cycle))


# Slice grid

SLICE = "onp_fa28"


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_slice_grid_spans_the_kits_range_in_a_constant_ratio(name):
    kit = plans.read_grid(corner(name))
    grid = plans.slice_grid(kit)
    assert grid.transitions == (0.0186, 0.0954, 0.489, 2.5074)
    assert grid.loads == (0.001, 0.0067, 0.0448, 0.3)
    for index, kit_index in ((grid.transitions, kit.transitions), (grid.loads, kit.loads)):
        assert len(index) == plans.SLICE_POINTS
        assert (index[0], index[-1]) == (kit_index[0], kit_index[-1])
        assert all(low < high for low, high in zip(index, index[1:]))
        # Each point within rounding to four decimals of its place at a constant ratio
        ratio = (index[-1] / index[0]) ** (1 / (len(index) - 1))
        assert all(abs(value - index[0] * ratio ** step) <= 0.5e-4 for step, value in enumerate(index))
    assert (grid.delay_template, grid.power_template) == ("slice_TIMING_DELAY_4x4", "slice_POWER_4x4")


@pytest.mark.parametrize("transitions, loads, message", [
    ((0.1, 0.4), (0.0, 0.04), "loads run from 0 to 0.04"),
    ((0.0001, 0.0002), (0.001, 0.04), "input transitions from 0.0001 to 0.0002 are too close"),
], ids=["load from zero", "points that round together"])
def test_kit_range_that_no_slice_grid_spans_fails(transitions, loads, message):
    with pytest.raises(plans.CharError, match=message):
        plans.slice_grid(plans.Grid(transitions, loads))


@pytest.mark.parametrize("count, index", [(7, 3), (4, 2), (1, 0)])
def test_middle_point_is_the_upper_of_two_middles(count, index):
    assert plans.middle_index(count) == index


@pytest.mark.parametrize("name, row", [(SLICE, False), ("onp_xnor2_1", True)])
def test_plan_reads_whether_a_cell_sits_in_a_row(name, row):
    if not (plans.EXTRACTED / f"{name}.spice").is_file():
        pytest.fail(f"{name}.spice is missing: run `make extract` first")
    assert plans.plan(name).row is row


@pytest.mark.parametrize("name, row", [(SLICE, False), ("onp_xnor2_1", True)])
def test_a_slice_takes_the_slice_grid_and_a_row_cell_the_kits(name, row):
    kit = plans.read_grid(corner("tt"))
    grid = arcs.cell_grid(schematic_plan(name, row), kit)
    assert grid == (kit if row else plans.slice_grid(kit))


def test_pass_slice_takes_pass_loads_on_the_slice_grid():
    kit = plans.read_grid(corner("tt"))
    grid = arcs.cell_grid(schematic_plan(MUX, row=False), kit)
    assert grid.transitions == plans.slice_grid(kit).transitions
    assert grid.loads == (0.001, 0.00215, 0.00464, 0.01)
    assert (grid.delay_template, grid.power_template) == ("pass_slice_TIMING_DELAY_4x4", "pass_slice_POWER_4x4")


def test_slice_runs_its_whole_grid_for_every_side_state():
    plan, where = schematic_plan(SLICE, row=False), corner("tt")
    grid = arcs.cell_grid(plan, plans.read_grid(where))
    tasks = [task for task in char.grid_tasks(plan, where, grid) if task.key[0] == "grid"]
    arcs_of = [arc for function in plan.functions for arc in logic.arcs(function)]
    assert len(tasks) == sum(2 * len(arc.side_states) for arc in arcs_of)
    for task in tasks:
        _, _, _, arc, state, edge = task.key
        assert [(case.transition, case.load) for case in task.cases] == grid.points()
        assert len(task.cases) == 16
        assert {case.before for case in task.cases} == {arcs.arc_case(plan, arc, state, edge, *grid.middle).before}


# Failures

def run_cli(tmp_path, monkeypatch, extracted):
    out = tmp_path / "lib"
    out.mkdir()
    (out / "onpitch_tt_1p20V_25C.lib").write_text("older\n")
    monkeypatch.setattr(plans, "EXTRACTED", extracted)
    monkeypatch.setattr(char, "WORK", tmp_path / "char")
    code = cli.main(["char", "onp_xnor2_1", "--out", str(out)])
    assert sorted(path.name for path in out.iterdir()) == ["onpitch_tt_1p20V_25C.lib"]
    assert (out / "onpitch_tt_1p20V_25C.lib").read_text() == "older\n"
    return code


def test_missing_netlist_fails_with_the_cells_name(tmp_path, monkeypatch, capsys):
    (tmp_path / "extracted").mkdir()
    assert run_cli(tmp_path, monkeypatch, tmp_path / "extracted") == 2
    assert "onp_xnor2_1: extracted netlist" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "* no subcircuit here\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n",
    ".subckt onp_xnor2_1 A B Y VDD\nX0 Y A VDD VDD sg13_lv_nmos w=1u l=0.13u\n.ends onp_xnor2_1\n",
    ".subckt onp_xnor2_1 A B Y VDD VSS\nX0 Y A VSS VSS nokit_nmos w=1u l=0.13u\n.ends onp_xnor2_1\n",
], ids=["no subcircuit", "port missing", "foreign device"])
def test_garbled_netlist_fails_with_the_cells_name(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "onp_xnor2_1.spice").write_text(text)
    assert run_cli(tmp_path, monkeypatch, tmp_path / "extracted") == 2
    assert "onp_xnor2_1: extracted netlist" in capsys.readouterr().err


def test_ngspice_error_fails_with_the_cells_name(tmp_path, monkeypatch, capsys):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "onp_xnor2_1.spice").write_text(
        ".subckt onp_xnor2_1 A B Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nC0 Y VSS nokit_cap\n"
        ".ends onp_xnor2_1\n")
    assert run_cli(tmp_path, monkeypatch, tmp_path / "extracted") == 2
    error = capsys.readouterr().err
    assert "onpitch char: onp_xnor2_1 at" in error and "ngspice" in error


# Cross-checks against separate ngspice runs

CHECK_DECK = """onp_xnor2_1 cross-check, A {edge} with B at 0
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include "{netlist}"
.temp 25
.option klu method=gear reltol=1e-5
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 {start} 100p {start} {end_ramp}p {finish})
vb b 0 0
xcell a b y vdd vss onp_xnor2_1
cload y 0 {load}p
.control
tran 0.5p 3n
meas tran charge integ i(va) from=0 to=3n
meas tran delay trig v(a) val=0.6 {edge}=1 targ v(y) val=0.6 {output}=1
.endc
.end
"""


def check_run(tmp_path, plan, edge, transition, load):
    """Charge and delay of onp_xnor2_1 with A moving and B at 0, by ngspice's own measures."""
    rising = edge == RISE
    text = CHECK_DECK.format(edge=edge, output=FALL if rising else RISE, netlist=plan.netlist.resolve(),
                             start=0 if rising else VDD, finish=VDD if rising else 0,
                             end_ramp=100 + transition * 1000 / 0.6, load=load)
    deck = tmp_path / f"check_{edge}.sp"
    deck.write_text(text)
    return ngspice.run(deck, tmp_path / f"check_{edge}", expected=["charge", "delay"])


def characterised(tmp_path, plan, edge, transition, load):
    rising = edge == RISE
    case = plans.Case((0, 0) if rising else (1, 0), (1, 0) if rising else (0, 0), transition, load)
    result, = transients.run_cases(plan, corner("tt"), f"single_{edge}", (case,), tmp_path / f"single_{edge}")
    return result


def test_pin_capacitance_against_a_separate_run(tmp_path):
    plan = xnor_plan()
    grid = plans.read_grid(corner("tt"))
    transition, load = grid.transitions[0], grid.loads[0]
    ours = abs(characterised(tmp_path, plan, RISE, transition, load).charges["A"]) / VDD
    theirs = -check_run(tmp_path, plan, RISE, transition, load)["charge"] / VDD
    assert 2e-15 < theirs < 20e-15
    assert ours == pytest.approx(theirs, rel=0.02)


def test_delay_against_a_separate_run(tmp_path):
    plan = xnor_plan()
    grid = plans.read_grid(corner("tt"))
    transition, load = grid.transitions[2], grid.loads[2]
    falling = check_run(tmp_path, plan, RISE, transition, load)["delay"]
    rising = check_run(tmp_path, plan, FALL, transition, load)["delay"]
    # Rising and falling outputs differ here, so a swapped edge shows.
    assert abs(rising / falling - 1) > 0.1
    assert characterised(tmp_path, plan, RISE, transition, load).delays["Y"] == pytest.approx(falling, rel=0.02)
    assert characterised(tmp_path, plan, FALL, transition, load).delays["Y"] == pytest.approx(rising, rel=0.02)



# The 2T mux against a hand calculation: D1 rises while S holds the NMOS on, with the largest
# pass load on Y, which follows D1 up to the stated lowest 1

EPSILON_OXIDE = 3.9 * 8.854e-12

# The kit's PSP parameters at tt (sg13g2_moslv_parm.lib): overlap oxide thickness, overlap length
# less its reduction in an extracted layout, and zero-bias junction capacitance of a diffusion's
# bottom (F/m2), its STI edge and its gate edge (F/m). Zero-bias figures are a little high at
# the reverse biases that the nodes here see.
KIT = {
    "nmos": {"oxide": 2.2404e-9, "overlap": 29.423e-9 - 9e-9, "bottom": 0.97636e-3, "edge": 2.5279e-11,
             "gate_edge": 3e-11},
    "pmos": {"oxide": 1.9704e-9, "overlap": 25.254e-9 - 8.85e-9, "bottom": 0.86306e-3, "edge": 3.1915e-11,
             "gate_edge": 2.7474e-11},
}
UNITS = {"p": 1e-12, "u": 1e-6}


def mux_netlist():
    path = plans.EXTRACTED / f"{MUX}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    return path.read_text()


def diffusions(text):
    """Area and perimeter of each device's drain and source, as the extraction gives them."""
    found = {}
    for words in map(str.split, text.splitlines()):
        if words and words[0][0] in "Xx":
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = {key: float(sizes[key][:-1]) * UNITS[sizes[key][-1]] for key in ("ad", "pd", "as", "ps")}
    return found


def wiring(text):
    return [(words[1], words[2], float(words[3])) for words in map(str.split, text.splitlines())
            if words and words[0].lower().startswith("cw")]


def node_capacitance(netlist, sizes, net):
    """Junctions and gate overlaps of the diffusions on net; the junctions of PMOS diffusions go to VDD."""
    total = to_supply = 0.0
    for device in netlist.devices:
        kit = KIT[device.kind]
        for side, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            if getattr(device, side) != net:
                continue
            junction = (kit["bottom"] * sizes[device.name][area] + kit["edge"] * sizes[device.name][perimeter]
                        + kit["gate_edge"] * device.width)
            total += junction + EPSILON_OXIDE / kit["oxide"] * kit["overlap"] * device.width
            to_supply += junction if device.kind == "pmos" else 0.0
    return total, to_supply


def mux_hand_figures(vdd):
    """(charge from D1, energy from VDD) as D1 rises by vdd and Y by its stated lowest 1."""
    text = mux_netlist()
    netlist = read_netlist(text, MUX)
    sizes, wires = diffusions(text), wiring(text)
    swing = cells.stated_levels(MUX)["Y"][1].at(vdd)
    load = arcs.pass_load() * 1e-12

    # The on NMOS loses its inversion charge as Y reaches vdd less its threshold, the stated level
    nmos = KIT["nmos"]
    channel = sum(EPSILON_OXIDE / nmos["oxide"] * device.width * (device.length - 2 * nmos["overlap"])
                  for device in netlist.devices
                  if device.kind == "nmos" and {device.drain, device.source} == {"D1", "Y"})
    data, data_supply = node_capacitance(netlist, sizes, "D1")
    output, output_supply = node_capacitance(netlist, sizes, "Y")
    data += sum(farads for one, other, farads in wires if "D1" in (one, other) and "Y" not in (one, other))
    output += sum(farads for one, other, farads in wires if "Y" in (one, other) and "D1" not in (one, other))
    data_supply += sum(farads for one, other, farads in wires if {one, other} == {"D1", "VDD"})
    output_supply += sum(farads for one, other, farads in wires if {one, other} == {"Y", "VDD"})

    charge = data * vdd + (output + load + channel) * swing
    # Y and D1 rise against the n-well and wires at VDD, whose charge flows back into the supply
    supply = -vdd * (output_supply * swing + data_supply * vdd)
    return charge, supply


@pytest.fixture(scope="module")
def mux_capacitance(tmp_path_factory):
    mux_netlist()
    plan, where = plans.plan(MUX), corner("tt")
    grid = plans.read_grid(where)
    cases = arcs.capacitance_cases(plan, grid)
    return plan, grid, cases, transients.run_cases(plan, where, "capacitance", cases, tmp_path_factory.mktemp("mux"))


def test_pass_input_capacitance_against_a_hand_calculation(mux_capacitance):
    plan, grid, _, results = mux_capacitance
    rise, _ = char.pin_capacitances(plan, grid, VDD, results)["D1"]
    charge, _ = mux_hand_figures(VDD)
    # About 10 fF, most of it the pass load seen through the channel
    assert 8e-3 < charge / VDD * 1e12 < 13e-3
    assert rise == pytest.approx(charge / VDD * 1e12, rel=0.25)


def test_pass_transition_energy_against_the_switching_nodes_cv2(mux_capacitance):
    _, _, cases, results = mux_capacitance
    result, = [result for case, result in zip(cases, results) if (case.before, case.after) == ((0, 0, 1), (0, 1, 1))]
    charge, supply = mux_hand_figures(VDD)
    # D1's source gives the C V^2 of D1, Y and the load; the supply only takes back what the
    # n-well and wires at VDD give up, far short of the load's C V^2
    assert VDD * result.charges["D1"] == pytest.approx(VDD * charge, rel=0.25)
    assert supply < 0 and supply * 1.5 < result.energy < supply / 1.5
    assert abs(result.energy) < 0.05 * arcs.pass_load() * 1e-12 * VDD ** 2


@pytest.mark.parametrize("name, before, after, outputs", [
    ("onp_fa28", (1, 0, 0), (1, 0, 1), 2),
    ("onp_fa28", (1, 0, 1), (1, 0, 0), 2),
    ("onp_fa28", (0, 0, 0), (0, 0, 1), 1),
    ("onp_fa28", (1, 1, 1), (1, 1, 0), 1),
    ("onp_xnor2_1", (0, 0), (1, 0), 1),
    ("onp_mux2pt2_1", (0, 0, 1), (0, 1, 1), 0),
    ("onp_xnor2pt3_1", (1, 0), (0, 0), 1),
    ("onp_xnor2pt3_1", (1, 0), (1, 1), 0),
    # CI carries CO through the mux while A and B differ, and the S inverter charges S
    ("onp_fa8n", (1, 0, 0), (1, 0, 1), 1),
    ("onp_fa8n", (0, 0, 0), (0, 0, 1), 1),
])
def test_every_output_that_the_supply_charges_is_counted(name, before, after, outputs):
    plan = plans.plan(name)
    case = plans.Case(before, after, 0.1, 0.01)
    assert char.supplied_outputs(plan, case) == outputs
