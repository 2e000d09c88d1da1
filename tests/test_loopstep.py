# ==============================================================================
# tests/test_loopstep.py     Loop step bench: deck, reading and fit
# ==============================================================================

import math

import numpy as np
import pytest
from scipy import signal

from kaitune import lock, loop, loopstep

PS = 1e-12
T = lock.PERIOD

# the tt loop of the release run: Icp at the calibrated vctrl, KVCO, extracted filter
NOMINAL = loop.Loop(icp=49.9e-6, kvco=0.6655e9, n=8, r=6140, c1=31.35e-12, c2=1.421e-12, fref=150e6)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def source_lines(text):
    return [line for line in text.splitlines() if line.split()[:1] and line.split()[0] in ("vrefa", "vrefb", "bref")]


def test_phase_step_switches_sources_while_both_are_low():
    text = lock.deck(1.2, 2, phase_step=(235, 100 * PS), until=2.0e-6)
    lines = source_lines(text)
    assert [line.split()[0] for line in lines] == ["vrefa", "vrefb", "bref"]
    switch = float(lines[2].split("time <")[1].split(")")[0])
    first = lock.RAMP + T / 2
    advanced_rise = first + 235 * T - 100 * PS
    earlier_fall = first + 234 * T + T / 2 + lock.EDGE
    assert earlier_fall < switch < advanced_rise
    assert "delay" not in text and "13.233333n" in lines[1]
    # the run goes past lock to the end time, with no stop at lock
    assert "tran 15.000p 2010.000000n" in text
    assert "let released" not in text


def test_the_lock_deck_keeps_one_source_and_its_stop_at_lock():
    text = lock.deck(1.2, 2)
    assert source_lines(text) == []
    assert "let released" in text and "vref ref 0 pulse(" in text


@pytest.mark.parametrize("step", [(0, 100 * PS), (235, 0.0), (235, T / 4), (235.5, 100 * PS)])
def test_a_phase_step_out_of_range_fails(step):
    with pytest.raises(lock.LockError, match="phase step"):
        lock.deck(1.2, 2, phase_step=step, until=2e-6)


def test_step_time_counts_from_the_ramp():
    assert loopstep.step_time(235) == pytest.approx(T / 2 + 235 * T - 100 * PS)
    assert loopstep.step_time(235) * 1e6 == pytest.approx(1.5699, abs=1e-4)


# ------------------------------------------------------------------------------
# Reading the response
# ------------------------------------------------------------------------------

def synthetic(errors_after, offset=-37 * PS, before=45, advance=100 * PS, probe=None):
    """Reference and divider edges around a step at edge `before`, and a probe wave."""
    ref = [T * (index + 1) for index in range(before)]
    at = T * (before + 1) - advance
    ref += [at + T * index for index in range(len(errors_after))]
    feedback = [edge + offset for edge in ref[:before]]
    feedback += [edge + offset + error for edge, error in zip(ref[before:], errors_after)]
    times = list(np.arange(0, ref[-1] + T / 2, T / 50))
    values = [0.68 if probe is None else probe(time - at) for time in times]
    return times, ref, feedback, values, at


def test_response_reads_the_edges_around_the_step():
    decay = [100 * PS * math.exp(-index / 20) for index in range(60)]
    times, ref, feedback, probe, at = synthetic(decay)
    offsets, values, area = loopstep.response(times, ref, feedback, probe, at)
    # the last reference edge is dropped: no divider edge half a period after it
    assert len(values) == loopstep.BEFORE + 59
    assert offsets[0] == pytest.approx(-loopstep.BEFORE * T + 100 * PS)
    assert offsets[loopstep.BEFORE] == 0 and offsets[loopstep.BEFORE + 1] == pytest.approx(T)
    assert values[loopstep.BEFORE - 1] == pytest.approx(-37 * PS)
    assert values[loopstep.BEFORE + 20] == pytest.approx(-37 * PS + 100 * PS / math.e)
    assert abs(area) < 1e-15


def test_probe_area_against_a_hand_calculation():
    # 2 mV held for 40 reference periods after the step: 2 mV x 266.67 ns = 5.333e-10 V s
    bump = lambda time: 0.68 + (0.002 if 0 <= time < 40 * T else 0.0)
    times, ref, feedback, probe, at = synthetic([100 * PS] + [0.0] * 59, probe=bump)
    _, _, area = loopstep.response(times, ref, feedback, probe, at)
    assert area == pytest.approx(0.002 * 40 * T, rel=0.02)


def test_a_missing_jump_fails():
    times, ref, feedback, probe, at = synthetic([0.0] * 60)
    with pytest.raises(loopstep.StepError, match="not by the advance"):
        loopstep.response(times, ref, feedback, probe, at)


def test_a_step_the_wrong_way_fails():
    times, ref, feedback, probe, at = synthetic([-100 * PS] * 60)
    with pytest.raises(loopstep.StepError, match="not by the advance"):
        loopstep.response(times, ref, feedback, probe, at)


def test_no_reference_edge_at_the_step_fails():
    times, ref, feedback, probe, at = synthetic([100 * PS] * 60)
    with pytest.raises(loopstep.StepError, match="no reference edge at the step"):
        loopstep.response(times, ref, feedback, probe, at + T / 8)


def test_too_few_edges_before_the_step_fail():
    times, ref, feedback, probe, at = synthetic([100 * PS] * 60, before=30)
    with pytest.raises(loopstep.StepError, match="fewer than 40"):
        loopstep.response(times, ref, feedback, probe, at)


def test_a_lost_divider_edge_fails():
    times, ref, feedback, probe, at = synthetic([100 * PS] * 60)
    del feedback[60:65]
    with pytest.raises(loopstep.StepError, match="no divider edge"):
        loopstep.response(times, ref, feedback, probe, at)


# ------------------------------------------------------------------------------
# Model and fit
# ------------------------------------------------------------------------------

def test_model_error_against_scipy_step_of_the_error_function():
    # a second computation: the step response of 1 / (1 + G) by scipy.signal.step
    times = np.arange(60) * T
    closed = loop.closed_loop(NOMINAL)
    error_function = signal.TransferFunction(np.polysub(closed.den, closed.num), closed.den)
    _, reference = signal.step(error_function, T=times)
    assert loopstep.model_error(NOMINAL, times) == pytest.approx(100 * PS * reference, abs=0.05 * PS)
    # the error starts at the advance, falls through zero and undershoots before it settles
    assert reference[0] == pytest.approx(1) and min(reference) < -0.1


def samples(model, offset=-37 * PS, tail=6 * PS):
    times = np.arange(-loopstep.BEFORE, 68) * T
    values = offset + tail * np.exp(loopstep.slow_pole(model) * times) + loopstep.model_error(model, times)
    return times, values


@pytest.mark.parametrize("gain, resistor", [(1.3, 0.8), (0.8, 1.3)])
def test_fit_recovers_a_known_loop_in_both_orders(gain, resistor):
    truth = loopstep.scaled(NOMINAL, gain, resistor)
    fitted, rms, offset, tail = loopstep.fit(*samples(truth), NOMINAL)
    assert fitted.icp / NOMINAL.icp == pytest.approx(gain, rel=1e-4)
    assert fitted.r / NOMINAL.r == pytest.approx(resistor, rel=1e-4)
    assert loop.unity_gain(fitted) == pytest.approx(loop.unity_gain(truth), rel=1e-4)
    assert offset == pytest.approx(-37 * PS, abs=0.01 * PS) and tail == pytest.approx(6 * PS, abs=0.01 * PS)
    assert rms < 0.01 * PS


def test_the_tail_is_the_loops_slowest_pole():
    # tt: 139 ns, which the release run's acquisition tail matched at about 143 ns
    assert -1 / loopstep.slow_pole(NOMINAL) == pytest.approx(139e-9, rel=0.02)


def test_a_loop_twice_as_fast_is_read_as_twice_the_gain():
    truth = loopstep.scaled(NOMINAL, 2.0, 1.0)
    fitted, *_ = loopstep.fit(*samples(truth), NOMINAL)
    assert loop.unity_gain(fitted) / loop.unity_gain(NOMINAL) > 1.8


@pytest.mark.parametrize("values", [[100 * PS] * 5, [math.nan] * 68])
def test_a_fit_of_too_few_or_garbled_samples_fails(values):
    with pytest.raises(loopstep.StepError, match="a fit needs"):
        loopstep.fit(np.arange(len(values)) * T, values, NOMINAL)


def test_a_fit_that_runs_to_a_bound_fails():
    # an error that never decays cannot come from any loop near the nominal one
    times = np.arange(-loopstep.BEFORE, 68) * T
    with pytest.raises(loopstep.StepError, match="bound|converge"):
        loopstep.fit(times, np.where(times >= 0, 100 * PS, 0.0), NOMINAL)


def test_a_corner_without_a_step_edge_fails(tmp_path, capsys):
    assert loopstep.main(["fast_cold", "--out", str(tmp_path / "run"), "--blocks", str(tmp_path)]) == 1
    assert "no step edge for corner fast_cold" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


# ------------------------------------------------------------------------------
# Post step on written waves
# ------------------------------------------------------------------------------

def write_waves(folder, model, edge=60, lock_fall=None, vdd=1.2):
    """A wrdata file of ref, the divider, lock and the probe around a step at reference edge
    `edge`, the divider's errors from the model, the probe flat but for the model's vctrl."""
    at = lock.RAMP + loopstep.step_time(edge)
    first = lock.RAMP + T / 2
    ref = [first + index * T for index in range(edge)]
    ref += [at + index * T for index in range(70)]
    offsets = np.array([edge_time - at for edge_time in ref])
    errors = -37 * PS + 4 * PS * np.exp(loopstep.slow_pole(model) * offsets) + loopstep.model_error(model, offsets)
    feedback = [edge_time + error for edge_time, error in zip(ref, errors)]
    # vctrl from the divider's own periods: N fref (T / period - 1) / KVCO over each period
    periods = np.diff(np.array(feedback))
    level = model.n * model.fref * (T / periods - 1) / model.kvco
    times = np.arange(0, ref[-1] + T, 10 * PS)

    def ramped(edges):
        # 40 ps linear edges, centred on each edge time, so that the crossings read exactly
        edges = np.array(edges)
        index = np.clip(np.searchsorted(edges, times + 20 * PS, side="right") - 1, 0, None)
        since = times - edges[index]
        rise = np.clip(since / (40 * PS) + 0.5, 0, 1)
        fall = np.clip((since - T / 2) / (40 * PS) + 0.5, 0, 1)
        return vdd * np.where(since < -20 * PS, 0.0, rise - fall)

    index = np.clip(np.searchsorted(np.array(feedback), times, side="right") - 1, 0, len(periods) - 1)
    probe = 0.68 + level[index]
    lock_wave = np.where(times < (lock_fall or 1.0), vdd, 0.0) if lock_fall else np.zeros_like(times)
    lines = ["time v(ref) v(xdut.fb) v(lock) v(ring)"]
    for row in zip(times, ramped(ref), ramped(feedback), lock_wave, probe):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lock").write_text("\n".join(lines) + "\n")


def test_compute_reads_a_known_loop_from_written_waves(tmp_path):
    truth = loopstep.scaled(NOMINAL, 1.2, 0.9)
    write_waves(tmp_path, truth)
    result = loopstep.compute(tmp_path, 1.2, 60, NOMINAL)
    assert result["gain_factor"] == pytest.approx(1.2, rel=0.02)
    assert result["r_factor"] == pytest.approx(0.9, rel=0.02)
    assert result["offset_ps"] == pytest.approx(-37, abs=0.5)
    assert result["rms_ps"] < 0.5
    # the probe's area against N (advance - remaining) fref / KVCO, which the divider's periods set
    assert result["area_ratio"] == pytest.approx(1, abs=0.05)


def test_a_lock_that_falls_during_the_answer_fails(tmp_path):
    at = lock.RAMP + loopstep.step_time(60)
    write_waves(tmp_path, NOMINAL, lock_fall=at + 20 * T)
    with pytest.raises(loopstep.StepError, match="lock fell"):
        loopstep.compute(tmp_path, 1.2, 60, NOMINAL)
