import dataclasses
import itertools
import re
from types import SimpleNamespace

import pytest

from onpitch import cells, corners, kit, libparse, spec
from onpitch.bench import schematic, sweep
from onpitch.decks import erc
from onpitch.spice.netlist import KINDS, value

VDD = 1.2
CELL = "onp_xnor2_1"


def every_pair(inputs):
    vectors = list(itertools.product((0, 1), repeat=inputs))
    return {(before, after) for before in vectors for after in vectors if before != after}


@pytest.fixture(scope="module")
def xnor(tmp_path_factory):
    path = sweep.EXTRACTED / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    return sweep.run(CELL, "tt", environment={}, folder=tmp_path_factory.mktemp("sweep"))


# Level judgement

JUST_BELOW, AT, JUST_ABOVE = -0.001, 0.0, 0.001


@pytest.mark.parametrize("bound, offset, expected, bad", [
    ("vol_max", JUST_BELOW, 0, False), ("vol_max", AT, 0, False), ("vol_max", JUST_ABOVE, 0, True),
    ("voh_min", JUST_BELOW, 1, True), ("voh_min", AT, 1, False), ("voh_min", JUST_ABOVE, 1, False),
    ("vol_max", JUST_BELOW, 1, True), ("vol_max", AT, 1, True), ("vol_max", JUST_ABOVE, 1, True),
    ("voh_min", JUST_BELOW, 0, True), ("voh_min", AT, 0, True), ("voh_min", JUST_ABOVE, 0, True),
])
def test_level_is_judged_against_its_expected_value(bound, offset, expected, bad):
    share = spec.current()["levels"][bound] + offset
    assert sweep.out_of_band(share * VDD, expected, VDD) is bad


@pytest.mark.parametrize("bound, offset, expected, wrong", [
    ("vol_max", AT, 0, False), ("vol_max", JUST_ABOVE, 0, True),
    ("voh_min", AT, 1, False), ("voh_min", JUST_BELOW, 1, True),
])
def test_a_full_swing_output_is_wrong_outside_its_band(bound, offset, expected, wrong):
    share = spec.current()["levels"][bound] + offset
    assert sweep.wrong_level(share * VDD, expected, VDD, stated=False) is wrong


@pytest.mark.parametrize("offset, expected, wrong", [
    (JUST_BELOW, 0, False), (AT, 0, True), (JUST_ABOVE, 0, True),
    (JUST_BELOW, 1, True), (AT, 1, True), (JUST_ABOVE, 1, False),
])
def test_a_stated_swing_output_is_wrong_on_the_far_side_of_half_vdd(offset, expected, wrong):
    assert sweep.wrong_level(VDD / 2 + offset, expected, VDD, stated=True) is wrong


@pytest.mark.parametrize("stated", [False, True])
def test_a_wrong_level_needs_a_known_expected_value(stated):
    with pytest.raises(sweep.SweepError, match="neither 0 nor 1"):
        sweep.wrong_level(0.0, 2, VDD, stated)


def test_wrong_levels_are_outputs_read_against_their_own_swing():
    readings = [
        sweep.Reading("S", (0, 0), (0, 1), 0.20, 0),
        sweep.Reading("S", (0, 1), (1, 1), 1.15, 1),
        sweep.Reading("CO", (0, 0), (0, 1), 0.20, 0),
        sweep.Reading("CO", (0, 1), (1, 1), 0.59, 1),
        sweep.Reading("CO", (1, 1), (1, 0), 0.61, 0),
        sweep.Reading("h", (0, 0), (1, 1), 0.10, 1),
        sweep.Reading("CO", (1, 0), (0, 0), 0.60, None, erc.FIGHT),
    ]
    wrong = sweep.wrong_levels(readings, ("S", "CO"), {"CO"}, VDD)
    assert [(reading.node, reading.vector) for reading in wrong] == [("S", (0, 1)), ("CO", (1, 1)), ("CO", (1, 0))]
    assert len(sweep.wrong_levels(readings, ("S", "CO"), set(), VDD)) == 4


def test_the_fa8n_carry_is_its_one_stated_output():
    assert set(cells.stated_levels("onp_fa8n")) == {"CO"}


# Walk

@pytest.mark.parametrize("inputs, transitions", [(2, 12), (3, 56)])
def test_walk_takes_every_ordered_pair_once(inputs, transitions):
    walk = sweep.walk_for(inputs)
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == transitions
    assert set(pairs) == every_pair(inputs)


def test_sample_above_the_pair_limit_is_a_fixed_walk():
    inputs = spec.current()["energy"]["all_pairs_max_inputs"] + 2
    walk = sweep.walk_for(inputs)
    assert len(walk) - 1 == spec.current()["energy"]["sample_transitions"]
    assert all(before != after for before, after in zip(walk, walk[1:]))
    assert walk == sweep.walk_for(inputs)


def test_periods_are_connected_and_the_settling_period_is_not_counted():
    walk = sweep.walk_for(3)
    periods = sweep.timeline(walk, 2e-9)
    assert not periods[0].counted
    assert periods[0].vector == walk[0] and periods[0].previous != walk[0]
    counted = [period for period in periods if period.counted]
    assert [(period.previous, period.vector) for period in counted] == list(zip(walk, walk[1:]))
    for earlier, later in zip(periods, periods[1:]):
        assert later.previous == earlier.vector
        assert later.start == pytest.approx(earlier.end)


# Fixture

def test_cell_pins_hold_each_vector_at_the_end_of_its_period(xnor):
    assert len(xnor.periods) == len(xnor.pins) == 13
    for period, pins in zip(xnor.periods, xnor.pins):
        for pin, bit in zip(xnor.inputs, period.vector):
            assert pins[pin] == pytest.approx(bit * VDD, abs=0.01 * VDD), (pin, period)


def test_every_gate_node_is_read_once_for_each_pair(xnor):
    pairs = {(reading.node, reading.previous, reading.vector) for reading in xnor.readings}
    assert len(pairs) == len(xnor.readings) == 12 * 2
    assert xnor.figures["out_of_band"] == 0 and len(xnor.energies) == 12


# Counting

def test_counts_of_flagged_confirmed_and_missed_nodes():
    flags = {
        "floats": SimpleNamespace(kinds={"floating"}, vectors=[(0, 1)]),
        "weak": SimpleNamespace(kinds={"weak"}, vectors=[(1, 1)]),
        "in_band": SimpleNamespace(kinds={"weak"}, vectors=[(1, 0)]),
        "fought": SimpleNamespace(kinds={"fight"}, vectors=[(0, 0)]),
    }
    readings = [
        sweep.Reading("floats", (0, 0), (0, 1), 0.02, None, erc.FLOATING),
        sweep.Reading("floats", (0, 1), (1, 1), 1.19, 1),
        sweep.Reading("weak", (0, 1), (1, 1), 0.90, 1),
        sweep.Reading("in_band", (0, 0), (1, 0), 1.15, 1),
        sweep.Reading("fought", (1, 1), (0, 0), 0.60, None, erc.FIGHT),
        sweep.Reading("missed", (1, 1), (0, 1), 0.50, 0),
        sweep.Reading("clean", (1, 1), (0, 1), 0.01, 0),
    ]
    counts = sweep.count(flags, readings, VDD)
    assert counts.flagged == ["floats", "fought", "in_band", "weak"]
    assert counts.confirmed == ["floats", "weak"]
    assert counts.missed == ["missed"]
    assert counts.out_of_band == ["floats", "missed", "weak"]


# Energy against C V^2

def devices(text, name):
    """Drain, gate, source, bulk, kind and sizes (m, m2) of each MOS of one subcircuit."""
    body = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)[0]
    found = []
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and words[5] in KINDS:
            sizes = {key: value(number, line) for key, number in (word.lower().split("=") for word in words[6:])}
            found.append((*[word.lower() for word in words[1:5]], KINDS[words[5]], sizes))
    return found


def junction_coefficients(kind):
    """Zero-bias bottom (F/m2), STI-edge and gate-edge (F/m) junction capacitance of the kit's PSP card."""
    text = (kit.root() / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    card = re.search(rf"\.model sg13g2_lv_{kind}_psp .*?(?=\.model|\Z)", text, re.S)[0]
    return [float(re.search(rf"{name}\s*=\s*'?([-+\d.eE]+)", card)[1]) for name in ("cjorbot", "cjorsti", "cjorgat")]


def junction(kind, area, perimeter, width):
    bottom, edge, gate_edge = junction_coefficients(kind)
    return bottom * area + edge * perimeter + gate_edge * width


def supplied_energy(capacitors, swings, vdd):
    """Each rising node draws C dV from a supply through every capacitor to a node that does not rise with it."""
    charge = 0.0
    for first, second, farads in capacitors:
        for near, far in ((first, second), (second, first)):
            if swings.get(near, 0) > 0:
                charge += farads * (swings[near] - swings.get(far, 0)) * vdd
    return charge * vdd


def test_one_transition_costs_the_c_v2_of_its_rising_nodes(xnor):
    stimulus = spec.current()["stimulus"]
    text = sweep.EXTRACTED.joinpath(f"{CELL}.spice").read_text()
    inverter_text = kit.stdcell_spice().read_text()
    inverter = devices(inverter_text, stimulus["driver"])
    liberty = libparse.read(corners.kit_liberty(corners.typical()))
    input_farads = float(liberty.child("cell", stimulus["load"]).child("pin", "A").attributes["capacitance"]) * 1e-12

    # Gate capacitance per width, from the kit inverter's input capacitance and its two gates
    gate_per_metre = input_farads / sum(sizes["w"] for *_, sizes in inverter)
    bulk = {"nmos": "vss", "pmos": "vdd"}

    capacitors = [(words[1].lower(), words[2].lower(), value(words[3], line))
                  for line in text.splitlines() if (words := line.split()) and words[0].startswith("Cw")]
    for drain, gate, source, _, kind, sizes in devices(text, CELL):
        capacitors += [(gate, "vss", gate_per_metre * sizes["w"]),
                       (drain, bulk[kind], junction(kind, sizes["ad"], sizes["pd"], sizes["w"])),
                       (source, bulk[kind], junction(kind, sizes["as"], sizes["ps"], sizes["w"]))]
    for output, _, _, _, kind, sizes in inverter:
        assert output == "y"
        capacitors += [(net, bulk[kind], junction(kind, sizes["ad"], sizes["pd"], sizes["w"]))
                       for net in ("a", "b", "load_y")]
    capacitors += [("y", "vss", input_farads), ("y", "vss", stimulus["load_wire_ff"] * 1e-15)]

    # From (A,B) = (0,1) to (1,1) A and Y rise, n1 and the load's output fall, and m, x and p keep their levels
    index = [(period.previous, period.vector) for period in xnor.periods if period.counted].index(((0, 1), (1, 1)))
    levels = {reading.node: reading.volts for reading in xnor.readings if reading.vector == (1, 1)
              and reading.previous == (0, 1)}
    assert levels["Y"] > 0.9 * VDD and levels["n1"] < 0.1 * VDD
    estimate = supplied_energy(capacitors, {"a": 1, "y": 1, "n1": -1, "load_y": -1}, VDD)
    simulated = xnor.energies[index]["total"]

    # The estimate leaves out the short-circuit current and takes the junctions at zero bias
    assert 0.75 < simulated / estimate < 1.33, (simulated, estimate)


# Failures

def signoff_environment(folder, netlist, models=None):
    models = models or kit.root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    header = folder / "header.spice"
    header.write_text(f".lib {models} mos_tt\n.temp 25\n.param vdd=1.2\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}


@pytest.mark.parametrize("text", [
    None,
    "",
    f".subckt {CELL} A B Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=0.74u\n.ends\n",
    f".subckt {CELL} A B Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u\nQ1 Y A VSS npn\n.ends\n",
], ids=["missing", "empty", "no length", "garbled line"])
def test_unreadable_netlist_fails_with_the_cells_name(tmp_path, capsys, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    assert sweep.main(CELL, environment=signoff_environment(tmp_path, netlist)) != 0
    printed = capsys.readouterr()
    assert CELL in printed.err and printed.out == ""


def test_failed_simulation_fails_with_the_cells_name(tmp_path, capsys):
    path = sweep.EXTRACTED / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    environment = signoff_environment(tmp_path, path, models=tmp_path / "nokit.lib")
    assert sweep.main(CELL, environment=environment) != 0
    assert f"{CELL} at tt" in capsys.readouterr().err


def test_untimed_it_prints_every_figure_but_the_delay(capsys):
    path = sweep.EXTRACTED / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    assert sweep.main(CELL, "tt", environment={}, timed=False) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(sweep.FIGURES) - {"delay_ps"}
    assert printed["wrong_levels"] == "0"


def test_corner_is_needed_outside_signoff(capsys):
    assert sweep.main(CELL, environment={}) != 0
    assert "--corner" in capsys.readouterr().err


def test_the_walk_keeps_to_the_legal_vectors_and_takes_every_pair_of_them():
    allowed = [(0, 1, 0, 1), (0, 1, 1, 0), (1, 0, 0, 1), (1, 0, 1, 0)]
    walk = sweep.walk_for(4, allowed)
    pairs = set(zip(walk, walk[1:]))
    assert set(walk) == set(allowed)
    assert pairs == {(a, b) for a in allowed for b in allowed if a != b}
    with pytest.raises(sweep.SweepError, match="fewer than two"):
        sweep.walk_for(4, [(0, 1, 0, 1)])


@pytest.mark.parametrize("volts, between", [
    (0.1199, False), (0.1201, True), (1.0799, True), (1.0801, False), (0.6, True), (0.0, False), (1.2, False),
])
def test_a_held_reading_is_good_in_either_band(volts, between):
    levels = {"vol_max": 0.1, "voh_min": 0.9}
    assert sweep.between_bands(volts, 1.2, levels) is between
    held = sweep.Reading("Q", (0,), (1,), volts, None, erc.HELD)
    assert sweep.reads_out_of_band(held, 1.2, levels) is between
    assert sweep.count({}, [held], 1.2, levels).missed == (["Q"] if between else [])


# Loads and edges of a comparison

def test_a_stuck_output_has_no_delay_where_edges_are_not_required():
    period = sweep.Period(1, (0,), (1,), 0.0, 2e-9, True)
    time = [index * 0.1e-9 for index in range(21)]
    columns = {"time": time, "v(a)": [0.0 if moment < 1e-9 else VDD for moment in time], "v(y)": [0.0] * 21}

    def expected(pin, vector):
        return vector[0]

    with pytest.raises(sweep.SweepError, match="output Y never rises"):
        sweep.period_delays(period, ("A",), ("Y",), expected, columns, VDD)
    assert sweep.period_delays(period, ("A",), ("Y",), expected, columns, VDD, edges_required=False) == {}


def test_a_pass_output_carries_the_stimulus_load_without_the_pass_load(tmp_path):
    case = erc.read_case(spec.ROOT / "tests/cases/erc/xor3t.sp")
    netlist = tmp_path / "xor3t.spice"
    netlist.write_text(schematic.convert(case.path.read_text(), case.name))
    found = {}
    for pass_load in (True, False):
        conditions = sweep.conditions_for(case.name, "tt", environment={}, folder=tmp_path / str(pass_load))
        conditions = dataclasses.replace(conditions, netlist=netlist)
        result = sweep.simulate(case.name, conditions, cells.read_schematic(case.path, case.name), functions=[],
                                timed=False, pass_load=pass_load)
        found[pass_load] = result.wires_ff["Y"]
    liberty, stimulus = spec.current()["liberty"], spec.current()["stimulus"]
    assert found == {True: liberty["pass_max_capacitance_ff"], False: stimulus["load_wire_ff"]}


# Held current

def test_held_current_is_each_supplys_current_at_the_end_of_each_period(tmp_path):
    case = erc.read_case(spec.ROOT / "tests/cases/erc/xor3t.sp")
    netlist = tmp_path / "xor3t.spice"
    netlist.write_text(schematic.convert(case.path.read_text(), case.name))
    conditions = dataclasses.replace(sweep.conditions_for(case.name, "tt", environment={}, folder=tmp_path),
                                     netlist=netlist)
    result = sweep.simulate(case.name, conditions, cells.read_schematic(case.path, case.name), functions=[],
                            timed=False, pass_load=False)
    counted = [period for period in result.periods if period.counted]
    assert len(result.held) == len(counted) == 12
    for period, held in zip(counted, result.held):
        assert set(held) == set(sweep.SUPPLIES)
        if period.vector == (1, 0):
            # The pass PMOS fights the inverter's NMOS on A's driver's current
            assert held["drivers"] > 10e-6, (period, held)
        else:
            # A weak 0 on Y may half open the load's PMOS, so the loads' supply is left out
            assert abs(held["cell"]) < 0.1e-6 and abs(held["drivers"]) < 0.1e-6, (period, held)
    report = sweep.report_json(result)
    assert [transition["held_ua"] for transition in report["transitions"]] == pytest.approx(
        [{supply: current * 1e6 for supply, current in held.items()} for held in result.held])
