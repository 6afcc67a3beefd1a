import json
import math

import pytest

from onpitch import corners
from onpitch.bench import sweep
from onpitch.studies import threshold
from onpitch.studies.threshold import ThresholdError

VT0, GAMMA, PHI = 0.42, 0.29, 0.9
VDD = 1.2


def synthetic(vsb: float) -> float:
    return VT0 + GAMMA * (math.sqrt(PHI + vsb) - math.sqrt(PHI))


# Fit

def test_fit_recovers_known_parameters():
    points = [(vsb, synthetic(vsb)) for vsb in (0.0, 0.15, 0.7, 1.1)]
    found = threshold.fit(points, PHI)
    assert found.vt0 == pytest.approx(VT0, abs=1e-9)
    assert found.gamma == pytest.approx(GAMMA, abs=1e-9)


def test_fit_does_not_depend_on_the_order_of_unequal_points():
    points = [(0.0, 0.41), (0.25, 0.46), (0.9, 0.52)]
    forward = threshold.fit(points, PHI)
    backward = threshold.fit(points[::-1], PHI)
    assert (forward.vt0, forward.gamma) == pytest.approx((backward.vt0, backward.gamma), abs=1e-12)


# Self-consistent level

def test_solve_converges_on_the_fixed_point():
    steps = threshold.solve(synthetic, VDD, VT0)
    level = steps[-1].vt
    assert level == pytest.approx(synthetic(VDD - level), abs=threshold.TOLERANCE)
    assert len(steps) < threshold.ITERATIONS


def test_solve_fails_when_it_cannot_converge():
    # A slope of -1 swaps V and VDD - V for ever around the fixed point VDD / 2
    def swapping(vsb):
        return vsb

    with pytest.raises(ThresholdError, match=f"within {threshold.ITERATIONS} iterations"):
        threshold.solve(swapping, VDD, 0.45)


# Sweep report

def test_missing_sweep_report_fails_with_its_path(tmp_path):
    path = tmp_path / "onp_xor2pt3_1_tt" / "sweep.json"
    with pytest.raises(ThresholdError) as caught:
        threshold.read_levels(path)
    assert str(path) in str(caught.value)


def test_solve_of_a_high_level_converges_on_vdd_less_the_threshold():
    steps = threshold.solve(synthetic, VDD, VDD - VT0, high=True)
    level = steps[-1].following
    assert level == pytest.approx(VDD - synthetic(level), abs=threshold.TOLERANCE)
    assert steps[-1].vsb == pytest.approx(steps[-1].level)


# Degraded and fought readings

def report(tmp_path, cell, readings, name="sweep.json"):
    path = tmp_path / name
    path.write_text(json.dumps({
        "cell": cell, "corner": "tt", "vdd": VDD, "figures": {"energy_fj": 40.0}, "wire_ff": {"Y": 10.0},
        "transitions": [{"to": vector, "energy_fj": {"total": 10.0}} for _, vector, _ in readings],
        "levels": [{"node": "Y", "from": previous, "vector": vector, "volts": volts}
                   for previous, vector, volts in readings]}))
    return path


@pytest.mark.parametrize("order", [1, -1], ids=["weakest first", "weakest last"])
def test_xnor_high_is_the_lowest_reading_at_11_and_the_coupled_one_the_highest(tmp_path, order):
    readings = [("10", "11", 0.759), ("01", "11", 0.760), ("00", "11", 1.291), ("00", "01", 0.114),
                ("10", "01", 0.113)][::order]
    levels = threshold.read_levels(report(tmp_path, threshold.XNOR.cell, readings), threshold.XNOR)
    assert (levels.degraded, levels.degraded_from) == (0.759, "10")
    assert (levels.coupled, levels.coupled_from) == (1.291, "00")
    assert (levels.fought, levels.fought_from) == (0.114, "00")


def test_sweep_report_of_another_cell_fails(tmp_path):
    path = report(tmp_path, threshold.XOR.cell, [("10", "11", 0.76), ("00", "01", 0.11)])
    with pytest.raises(ThresholdError, match="is for onp_xor2pt3_1, not onp_xnor2pt3_1"):
        threshold.read_levels(path, threshold.XNOR)


def test_sweep_report_without_the_degraded_vector_fails(tmp_path):
    path = report(tmp_path, threshold.XNOR.cell, [("00", "01", 0.11)])
    with pytest.raises(ThresholdError, match="no Y reading at 11 or 01"):
        threshold.read_levels(path, threshold.XNOR)


def test_garbled_sweep_report_fails(tmp_path):
    path = tmp_path / "sweep.json"
    path.write_text('{"cell": "onp_xnor2pt3_1", "levels": [')
    with pytest.raises(ThresholdError, match="not readable"):
        threshold.read_levels(path, threshold.XNOR)


# Agreement

@pytest.mark.parametrize("difference, agreeing", [(0.050, True), (0.0501, False), (-0.050, True), (-0.0501, False)])
def test_agreement_holds_up_to_50_mv_either_way(difference, agreeing):
    levels = threshold.Levels(None, "tt", VDD, 0.76, "10", 1.29, "00", 0.11, "00", 40.0, [], [], 10.0)
    step = threshold.Step(0, 0.7, 0.7, 1.26, 0.5, 0.76 + difference)
    outcome = threshold.Outcome(threshold.XNOR, None, levels, None, [step], 0.0, None, 0.0, 0.0, 0.0, 0.0, None, None)
    assert threshold.agrees(outcome) is agreeing


@pytest.mark.parametrize("subject", threshold.SUBJECTS, ids=threshold.CELLS)
@pytest.mark.parametrize("corner", threshold.CORNERS)
def test_hand_calculation_agrees_with_the_sweep(subject, corner, tmp_path):
    path = sweep.EXTRACTED / f"{subject.cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    passing = threshold.devices(subject)[subject.pass_device]
    outcome = threshold.run_corner(subject, corners.read()[corner], passing.width, passing.length,
                                   tmp_path / "sweep", tmp_path / "xor3t")
    assert threshold.agrees(outcome), (outcome.computed, outcome.levels.degraded)
