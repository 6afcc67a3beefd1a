import math

import pytest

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
