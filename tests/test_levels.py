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
    for corner in CORNERS:
        result = sweep.run(name, corner, environment={}, folder=tmp_path / corner)
        assert set(cells.stated_levels(name)) <= set(result.counts.confirmed), (name, corner)
