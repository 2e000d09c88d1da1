# ==============================================================================
# tests/test_acquire.py      Acquisition model and lock time
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from kaitune import acquire, loop

MHZ = 1e6
GHZ = 1e9
UA = 1e-6
PS = 1e-12
NS = 1e-9


# ------------------------------------------------------------------------------
# Against the linear model
# ------------------------------------------------------------------------------

def test_small_reference_step_against_linear_model(plan):
    step = 5e-4 * plan.fref
    run = acquire.run(plan, reference=plan.fref + step, periods=300, stop=False)
    period = 1 / (plan.fref + step)

    # The step starts at the first reference edge (t = T), so the linear time is t - T.
    # Each period's mean is taken by Simpson's rule to match the model's mean divided frequency.
    starts = run.times - period
    points = np.concatenate([starts, starts + period / 2, starts + period])
    linear = loop.closed_loop_step(plan, points, step=step, quantity="divided").reshape(3, -1)
    mean = (linear[0] + 4 * linear[1] + linear[2]) / 6
    difference = (run.divided - plan.fref - mean) / step

    # The PFD acts only at reference edges, so the run's first period sees no correction
    # and trails the continuous-time model by 1.5 % of the step. The lag decays within
    # ten periods, after which the two agree within 0.5 %. Twice the loop gain would
    # differ by more than 30 % of the step.
    assert np.abs(difference).max() < 0.02
    assert np.abs(difference[10:]).max() < 0.006
    assert (run.divided - plan.fref).max() / step == pytest.approx(1.19, abs=0.01)
    assert run.vctrl[-1] - acquire.MIDDLE == pytest.approx(8 * step / plan.kvco, rel=0.01)


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def test_locked_start_stays_locked(plan):
    run = acquire.run(plan)
    period = 1 / plan.fref
    assert run.reason == "locked"
    assert run.lock_time == pytest.approx(65 * period)
    assert run.first_inside == pytest.approx(period)
    assert np.abs(run.phase_error).max() < 1 * PS


def test_far_start_locks_later(plan):
    near, far = acquire.run(plan, vctrl=0.58, skew=3 * NS), acquire.run(plan, vctrl=0.3, skew=3 * NS)
    assert near.lock_time is not None and far.lock_time is not None
    assert 65 / plan.fref < near.lock_time < far.lock_time < 3e-6
    assert near.first_inside < far.first_inside < far.lock_time - 64 / plan.fref + 1 * PS
    assert far.vctrl[0] == pytest.approx(0.3) and abs(far.vctrl[-1] - 0.6) < 1e-3


@pytest.mark.parametrize("skew", [1 * NS, -1 * NS])
def test_skew_sets_the_first_phase_error(plan, skew):
    assert acquire.run(plan, skew=skew, periods=1).phase_error[0] == pytest.approx(skew, rel=0.01)


def test_count_and_window_are_parameters(plan):
    assert acquire.run(plan, count=10).lock_time == pytest.approx(11 / plan.fref)

    # Static offset of 16.7 ps against windows just above and just below it
    weak = {"up": 45 * UA, "down": 50 * UA}
    assert acquire.run(plan, window=17.5 * PS, **weak).lock_time is not None
    late = acquire.run(plan, window=16 * PS, **weak)
    assert late.lock_time is None and late.reason == "no lock within 450 reference periods"


def test_a_window_pair_judges_each_side_on_its_own(plan):
    # the weak up pump leaves the divider edge 16.7 ps late, which the up side (above) judges
    weak = {"up": 45 * UA, "down": 50 * UA}
    assert acquire.run(plan, window=(5 * PS, 17.5 * PS), **weak).lock_time is not None
    assert acquire.run(plan, window=(17.5 * PS, 16 * PS), **weak).lock_time is None


@pytest.mark.parametrize("window", [(1 * PS,), (1 * PS, 2 * PS, 3 * PS), (0, 50 * PS), (50 * PS, "wide")])
def test_a_garbled_window_pair_fails(plan, window):
    with pytest.raises(ValueError, match="lock window"):
        acquire.run(plan, window=window)


@pytest.mark.parametrize("band, high", [((0.8 * GHZ, 1.1 * GHZ), True), ((1.3 * GHZ, 1.6 * GHZ), False)])
def test_vco_out_of_reach_never_locks(plan, band, high):
    run = acquire.run(plan, vco=acquire.linear_vco(plan, band=band))
    assert run.lock_time is None
    assert run.reason.startswith("runaway: vctrl reached")
    level = float(run.reason.split()[3])
    assert level > 1.05 if high else level < 0.15


def test_no_zero_does_not_lock(plan):
    run = acquire.run(dataclasses.replace(plan, r=0.0), vctrl=0.55)
    assert run.lock_time is None
    assert run.reason == "no lock within 450 reference periods"
    assert len(run.times) == 450


def test_lock_time_adds_settle_and_precharge(plan):
    total, run = acquire.lock_time(plan, 427 * NS, vctrl=0.5)
    assert total == pytest.approx(200 * NS + 427 * NS + run.lock_time)
    missing, _ = acquire.lock_time(plan, 427 * NS, periods=64, vctrl=0.3)
    assert missing is None


# ------------------------------------------------------------------------------
# Charge-pump mismatch
# ------------------------------------------------------------------------------

# In lock the charge per period is zero, so the weaker current's pulse is longer by
# |e| = td |Iup - Idn| / min(Iup, Idn) = 150 ps * 5 / 45 = 16.67 ps, with the reference
# leading (e > 0) when up is the weaker.
@pytest.mark.parametrize("up, down, offset", [
    (45 * UA, 50 * UA, 16.67 * PS),
    (50 * UA, 45 * UA, -16.67 * PS),
    (lambda vctrl: 45 * UA, lambda vctrl: 50 * UA, 16.67 * PS),
])
def test_static_phase_offset(plan, up, down, offset):
    run = acquire.run(plan, up=up, down=down, stop=False, periods=300)
    assert run.phase_error[-1] == pytest.approx(offset, rel=0.01)
    assert run.vctrl[-1] == pytest.approx(0.6, abs=1e-3)


def test_matched_pump_has_no_offset(plan):
    run = acquire.run(plan, vctrl=0.5, stop=False, periods=300)
    assert abs(run.phase_error[-1]) < 0.05 * PS


# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [{"c1": -27e-12}, {"n": 0}])
def test_garbled_loop(plan, change):
    with pytest.raises(ValueError):
        acquire.run(dataclasses.replace(plan, **change))


@pytest.mark.parametrize("options", [
    {"window": 0}, {"count": 0}, {"periods": 0}, {"skew": 7 * NS}, {"reference": -150 * MHZ},
    {"vctrl": 1.3}, {"vctrl": -0.1}, {"up": -50 * UA}, {"up": lambda vctrl: -50 * UA},
    {"down": lambda vctrl: float("nan")}, {"vco": lambda vctrl: 0.0}, {"vco": 1.2 * GHZ},
    {"reset_delay": 4 * NS}, {"runaway": (1.05, 0.15)}, {"vco": lambda vctrl: "1.2e9"},
])
def test_garbled_options(plan, options):
    with pytest.raises(ValueError):
        acquire.run(plan, **{"vctrl": 0.55, **options})


def test_garbled_lock_time_arguments(plan):
    with pytest.raises(ValueError):
        acquire.lock_time(plan, -1 * NS)
    with pytest.raises(ValueError):
        acquire.run(None)
