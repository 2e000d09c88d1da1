# ==============================================================================
# tests/test_loop.py         Linear loop model and its sizing
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest
from scipy import signal

from kaitune import loop

MHZ = 1e6
GHZ = 1e9
UA = 1e-6
PF = 1e-12


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def test_plan_point_against_hand_calculation(plan):
    # b = C1/C2 = 2 tan(60) (tan(60) + 1/cos(60)) = 2 * 1.7321 * 3.7321 = 12.928
    ratio = 2 * 1.7321 * (1.7321 + 2)
    # wc = 2 pi 4 MHz = 2.5133e7 rad/s, sqrt(1 + b) = 3.7321
    omega = 2 * 3.14159 * 4e6
    root = 3.7321
    # C1 + C2 = Icp KVCO sqrt(1 + b) / (N wc^2) = 50e-6 * 0.8e9 * 3.7321 / (8 * 6.3165e14) = 29.54 pF
    ctotal = 50e-6 * 0.8e9 * root / (8 * omega ** 2)
    # C2 = 29.54 / 13.928 = 2.121 pF, C1 = 12.928 * 2.121 = 27.42 pF
    c2 = ctotal / (1 + ratio)
    c1 = ratio * c2
    # R = sqrt(1 + b) / (wc C1) = 3.7321 / (2.5133e7 * 27.42e-12) = 5416 Ohm
    r = root / (omega * c1)

    assert (ctotal, c1, c2, r) == pytest.approx((29.54 * PF, 27.42 * PF, 2.121 * PF, 5416), rel=1e-3)
    assert (plan.r, plan.c1, plan.c2) == pytest.approx((r, c1, c2), rel=0.02)
    assert (plan.r, plan.c1, plan.c2) == pytest.approx((5.4e3, 27.4 * PF, 2.1 * PF), rel=0.02)


def test_unity_gain_and_phase_margin_at_plan_point(plan):
    assert loop.unity_gain(plan) == pytest.approx(4 * MHZ, rel=0.01)
    assert loop.phase_margin(plan) == pytest.approx(60, abs=0.5)
    assert abs(loop.open_loop(plan, 4 * MHZ)) == pytest.approx(1, rel=1e-6)


def test_phase_margin_over_kvco_and_icp_spread(plan):
    margins = {}
    for kvco in np.linspace(0.5, 1.0, 6) * GHZ:
        for icp in np.linspace(0.75, 1.25, 5) * 50 * UA:
            spread = dataclasses.replace(plan, kvco=kvco, icp=icp)
            margins[kvco, icp] = loop.phase_margin(spread)
    assert (0.5 * GHZ, 37.5 * UA) in margins and (1.0 * GHZ, 62.5 * UA) in margins
    assert min(margins.values()) >= 54

    # Lowest gain is the worst, just above the limit
    assert min(margins, key=margins.get) == (0.5 * GHZ, 37.5 * UA)
    assert margins[0.5 * GHZ, 37.5 * UA] < 55


def test_phase_margin_limits():
    for margin in (0.1, 89.9):
        assert loop.phase_margin(loop.design(4 * MHZ, margin, 50 * UA, 0.8 * GHZ)) == pytest.approx(margin, abs=0.01)
    for margin in (0, 90, -5, 120, math.nan):
        with pytest.raises(ValueError, match="phase margin"):
            loop.design(4 * MHZ, margin, 50 * UA, 0.8 * GHZ)


def test_bandwidth_limit():
    assert loop.unity_gain(loop.design(15 * MHZ, 60, 50 * UA, 0.8 * GHZ)) == pytest.approx(15 * MHZ, rel=1e-6)
    with pytest.raises(ValueError, match="fref/10"):
        loop.design(15.01 * MHZ, 60, 50 * UA, 0.8 * GHZ)


@pytest.mark.parametrize("arguments", [
    (0, 60, 50 * UA, 0.8 * GHZ, 8), (4 * MHZ, 60, 0, 0.8 * GHZ, 8), (4 * MHZ, 60, 50 * UA, -0.8 * GHZ, 8),
    (4 * MHZ, 60, 50 * UA, 0.8 * GHZ, 0), (4 * MHZ, 60, 50 * UA, 0.8 * GHZ, 8.5), (4 * MHZ, "60", 50 * UA, 1, 8),
])
def test_non_positive_or_garbled_targets(arguments):
    with pytest.raises(ValueError):
        loop.design(*arguments)


@pytest.mark.parametrize("change", [{"c1": -27e-12}, {"c2": 0.0}, {"n": 0}, {"r": -1.0}, {"kvco": math.inf},
                                    {"icp": None}, {"fref": -150e6}])
def test_garbled_loop(plan, change):
    with pytest.raises(ValueError):
        dataclasses.replace(plan, **change)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def test_step_response_against_scipy_step(plan):
    times = np.linspace(0, 2e-6, 201)
    _, reference = signal.step(loop.closed_loop(plan), T=times)
    divided = loop.closed_loop_step(plan, times, step=75e3, quantity="divided")
    assert divided == pytest.approx(75e3 * reference, abs=1e-6 * 75e3)

    # Output moves by N times the step and vctrl by that over KVCO
    assert loop.closed_loop_step(plan, [5e-6], step=75e3)[0] == pytest.approx(8 * 75e3, rel=1e-6)
    assert loop.closed_loop_step(plan, [5e-6], step=75e3, quantity="vctrl")[0] == pytest.approx(0.75e-3, rel=1e-6)
    with pytest.raises(ValueError):
        loop.closed_loop_step(plan, times, quantity="phase")


def test_settling_time_against_scan(plan):
    times = np.linspace(0, 1e-6, 2001)
    response = loop.closed_loop_step(plan, times, quantity="divided")
    last = times[np.nonzero(np.abs(response - 1) > 0.01)[0][-1]]
    assert loop.settling_time(plan, 0.01) == pytest.approx(last, abs=times[1])
    assert loop.settling_time(plan, 0.05) < loop.settling_time(plan, 0.01)


def test_no_zero_never_settles(plan):
    unstable = dataclasses.replace(plan, r=0.0)
    assert loop.phase_margin(unstable) == pytest.approx(0, abs=1e-6)
    with pytest.raises(ValueError, match="not stable"):
        loop.settling_time(unstable, 0.01)


@pytest.mark.parametrize("tolerance", [0, 1, -0.01])
def test_settling_tolerance_out_of_range(plan, tolerance):
    with pytest.raises(ValueError):
        loop.settling_time(plan, tolerance)
