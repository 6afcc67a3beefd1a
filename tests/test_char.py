import pytest

from onpitch import cli, logic
from onpitch.spice import measure, ngspice
from onpitch.spice.measure import FALL, RISE, MeasureError
from onpitch.views import char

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
    return {corner.name: corner for corner in char.read_corners()}[name]


def xnor_plan():
    path = char.EXTRACTED / "onp_xnor2_1.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    return char.plan("onp_xnor2_1")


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


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "point0"
    path.write_text(" time v(y)\n 0 1.2\n 1e-9 nan\n")
    with pytest.raises(ngspice.NgspiceError, match="point0"):
        ngspice.read_columns(path)


# Side states

@pytest.mark.parametrize("order", [1, -1], ids=["slower last", "slower first"])
def test_slowest_side_state_is_chosen(order):
    fast, slow = (("B", 0), ("C", 1)), (("B", 1), ("C", 0))
    delays = [(fast, 101e-12), (slow, 135e-12)][::order]
    assert char.slowest(delays) == slow


def three_input_plan():
    function = logic.parse("Y", "A&(B^C)", ("A", "B", "C"))
    return char.Plan("three", char.EXTRACTED / "three.spice", ("A", "B", "C", "Y", "VDD", "VSS"),
                     ("A", "B", "C"), ("Y",), (function,), 1.0, {}, None)


@pytest.mark.parametrize("first", [150e-12, 90e-12], ids=["first slower", "second slower"])
def test_probes_choose_the_grid_state(first):
    plan, where = three_input_plan(), corner("tt")
    grid = char.read_grid(where)
    probes = {task.key: task for task in char.probe_tasks(plan, where, grid)}
    arc = logic.arcs(plan.functions[0])[0]
    one, other = arc.side_states
    # Only A's arc has two side states to choose from.
    assert len(probes) == 2 * 2
    assert probes["probe", "three", "tt", arc, one, RISE].cases[0].transition == grid.transitions[3]

    # The rising output takes its delays in the given order and the falling one the other way round.
    found = {}
    for key in probes:
        _, _, _, probed, state, edge = key
        delay = first if (state == one) == (edge == RISE) else 120e-12
        found[key] = [char.Result({"Y": delay}, {"Y": 50e-12}, 0.0, {})]
    chosen = char.chosen_states(plan, where, found)
    slow = one if first > 120e-12 else other
    fast = other if slow == one else one
    assert chosen[arc, RISE] == slow
    assert chosen[arc, FALL] == fast

    grids = {task.key: task for task in char.grid_tasks(plan, where, grid, chosen)}
    rise = grids["grid", "three", "tt", arc, RISE]
    assert len(rise.cases) == 49
    assert {dict(zip(plan.inputs, case.before))["B"] for case in rise.cases} == {dict(slow)["B"]}


def test_arc_conditions():
    function = logic.parse("Y", "A&(B|C)", ("A", "B", "C"))
    arc, = logic.arcs(function)[:1]
    assert arc.pin == "A" and len(arc.side_states) == 3
    assert char.sdf_condition(arc) == ("(B == 1'b0 && C == 1'b1) || (B == 1'b1 && C == 1'b0) || "
                                       "(B == 1'b1 && C == 1'b1)")


# Failures

def run_cli(tmp_path, monkeypatch, extracted):
    out = tmp_path / "lib"
    out.mkdir()
    (out / "onpitch_tt_1p20V_25C.lib").write_text("older\n")
    monkeypatch.setattr(char, "EXTRACTED", extracted)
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
], ids=["no subcircuit", "port missing"])
def test_garbled_netlist_fails_with_the_cells_name(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "onp_xnor2_1.spice").write_text(text)
    assert run_cli(tmp_path, monkeypatch, tmp_path / "extracted") == 2
    assert "onp_xnor2_1: extracted netlist" in capsys.readouterr().err


def test_ngspice_error_fails_with_the_cells_name(tmp_path, monkeypatch, capsys):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "onp_xnor2_1.spice").write_text(
        ".subckt onp_xnor2_1 A B Y VDD VSS\nX0 Y A VSS VSS nokit_nmos w=1u l=0.13u\n.ends onp_xnor2_1\n")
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
    case = char.Case((0, 0) if rising else (1, 0), (1, 0) if rising else (0, 0), transition, load)
    result, = char.run_cases(plan, corner("tt"), f"single_{edge}", (case,), tmp_path / f"single_{edge}")
    return result


def test_pin_capacitance_against_a_separate_run(tmp_path):
    plan = xnor_plan()
    grid = char.read_grid(corner("tt"))
    transition, load = grid.transitions[0], grid.loads[0]
    ours = abs(characterised(tmp_path, plan, RISE, transition, load).charges["A"]) / VDD
    theirs = -check_run(tmp_path, plan, RISE, transition, load)["charge"] / VDD
    assert 2e-15 < theirs < 20e-15
    assert ours == pytest.approx(theirs, rel=0.02)


def test_delay_against_a_separate_run(tmp_path):
    plan = xnor_plan()
    grid = char.read_grid(corner("tt"))
    transition, load = grid.transitions[2], grid.loads[2]
    falling = check_run(tmp_path, plan, RISE, transition, load)["delay"]
    rising = check_run(tmp_path, plan, FALL, transition, load)["delay"]
    # Rising and falling outputs differ here, so a swapped edge shows.
    assert abs(rising / falling - 1) > 0.1
    assert characterised(tmp_path, plan, RISE, transition, load).delays["Y"] == pytest.approx(falling, rel=0.02)
    assert characterised(tmp_path, plan, FALL, transition, load).delays["Y"] == pytest.approx(rising, rel=0.02)

