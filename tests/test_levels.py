import tomllib

import pytest

from onpitch import cells, corners, spec
from onpitch.bench import sweep
from onpitch.decks import erc

STATED = [entry["name"] for entry in tomllib.loads(cells.CONFIG.read_text()).get("cell", [])
          if entry.get("levels")]
CORNERS = corners.read()


@pytest.mark.parametrize("pair, problems", [
    ((0.528, 0.684), 0), ((0.529, 0.684), 1), ((0.528, 0.683), 1), ((0.529, 0.683), 2),
])
def test_stated_swing_bound_at_1v2(pair, problems):
    levels = spec.current()["levels"]
    assert levels["stated_vol_max"] * 1.2 == pytest.approx(0.528)
    assert levels["stated_voh_min"] * 1.2 == pytest.approx(0.684)
    assert len(cells.stated_bound_problems("Y", pair, 1.2)) == problems


@pytest.mark.parametrize("text, level", [
    (0.44, cells.Level(0.44)), ("vdd - 0.44", cells.Level(0.44, True)), ("vdd-.5", cells.Level(0.5, True)),
])
def test_levels_read_in_volts_or_below_vdd(text, level):
    assert cells.read_level(text) == level


@pytest.mark.parametrize("text", ["vdd + 0.44", "0.44 - vdd", "vss - 0.1", "", True, 0, -0.2, "vdd - x"])
def test_garbled_levels_are_refused(text, tmp_path):
    assert cells.read_level(text) is None
    config = tmp_path / "config.toml"
    value = f'"{text}"' if isinstance(text, str) else str(text).lower()
    config.write_text(f'[[cell]]\nname = "cell"\nlevels = {{Y = [{value}, 0.8]}}\n')
    with pytest.raises(cells.CellError, match="levels of cell pin Y"):
        cells.stated_levels("cell", config)


def test_relative_level_follows_each_corners_vdd():
    assert cells.Level(0.44, True).at(1.2) == pytest.approx(0.76)
    assert cells.Level(0.44, True).at(1.08) == pytest.approx(0.64)
    assert cells.Level(0.44).at(1.08) == 0.44


@pytest.mark.parametrize("drop, problems", [(0.464, 0), (0.465, 1)])
def test_relative_high_against_the_bound_at_ss(drop, problems):
    # 0.57 of 1.08 V is 0.6156 V, so a drop of 0.4644 V is the last one inside
    pair = (cells.Level(0.44), cells.Level(drop, True))
    assert len(cells.stated_bound_problems("Y", pair, 1.08)) == problems


def test_levels_out_of_order_are_a_problem():
    assert cells.stated_bound_problems("Y", (cells.Level(0.5), cells.Level(0.7, True)), 1.2)


@pytest.mark.parametrize("level, zero, readings, stated", [
    (cells.Level(0.4), True, [(1.2, 0.455), (1.08, 0.438)], cells.Level(0.46)),
    (cells.Level(0.4), True, [(1.08, 0.438), (1.2, 0.455)], cells.Level(0.46)),
    (cells.Level(0.4), True, [(1.2, 0.46)], cells.Level(0.46)),
    (cells.Level(0.4), True, [(1.2, 0.4601)], cells.Level(0.47)),
    (cells.Level(0.8), False, [(1.2, 0.809), (1.08, 0.775)], cells.Level(0.77)),
    (cells.Level(0.8), False, [(1.08, 0.775), (1.2, 0.809)], cells.Level(0.77)),
    (cells.Level(0.4, True), False, [(1.2, 0.765), (1.08, 0.662)], cells.Level(0.44, True)),
    (cells.Level(0.4, True), False, [(1.08, 0.662), (1.2, 0.765)], cells.Level(0.44, True)),
    (cells.Level(0.4, True), False, [(1.2, 0.76)], cells.Level(0.44, True)),
    (cells.Level(0.4, True), False, [(1.2, 0.7599)], cells.Level(0.45, True)),
    (cells.Level(0.4, True), True, [(1.2, 0.455), (1.08, 0.438)], cells.Level(0.64, True)),
])
def test_levels_round_outward_over_corners(level, zero, readings, stated):
    assert level.outward(readings, zero) == stated


def test_no_reading_states_no_level():
    with pytest.raises(cells.CellError, match="no reading"):
        cells.Level(0.4).outward([], True)


def test_some_cell_states_levels():
    assert STATED, "no [[cell]] states levels, so nothing below runs"


@pytest.mark.parametrize("name", STATED)
def test_stated_levels_lie_inside_the_bound_at_every_corner(name):
    for pin, pair in cells.stated_levels(name).items():
        for corner in CORNERS.values():
            assert cells.stated_bound_problems(pin, pair, corner.vdd) == [], (name, corner.name)


@pytest.mark.parametrize("name", STATED)
def test_stated_outputs_are_flagged_and_confirmed(name, tmp_path):
    path = sweep.EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    report = erc.check_cell(name)
    for pin in cells.stated_levels(name):
        assert pin in report.flags, f"{name}: the ERC does not flag {pin}, yet its swing is stated"
    readings = {pin: ([], []) for pin in cells.stated_levels(name)}
    for corner in CORNERS:
        result = sweep.run(name, corner, environment={}, folder=tmp_path / corner)
        assert set(cells.stated_levels(name)) <= set(result.counts.confirmed), (name, corner)
        for reading in result.readings:
            if reading.node in readings and reading.expected is not None:
                readings[reading.node][reading.expected].append((result.conditions.vdd, reading.volts))

    # The stated swing is the sweep's, rounded outward over both corners
    for pin, (low, high) in cells.stated_levels(name).items():
        zeros, ones = readings[pin]
        assert (low.outward(zeros, zero=True), high.outward(ones, zero=False)) == (low, high), (name, pin)
