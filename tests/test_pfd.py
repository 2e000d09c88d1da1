# ==============================================================================
# tests/test_pfd.py          PFD transfer, shortest pulse and turn-on
# ==============================================================================

import pytest

from kaitune import pfd, waves

PS = 1e-12


def case(error_ps, up_ps, dn_ps):
    return {"error": error_ps * PS, "up": up_ps * PS, "dn": dn_ps * PS}


def ideal(errors, reset=300.0, offset=0.0):
    return [case(error, reset + max(error, 0) + offset, reset + max(-error, 0)) for error in errors]


ERRORS = [-6000, -1000, -100, -10, 0, 10, 100, 1000, 6000]


def test_ideal_transfer():
    result = pfd.transfer(ideal(ERRORS, offset=2.0))
    assert result["gain_min"] == pytest.approx(1.0)
    assert result["gain_max"] == pytest.approx(1.0)
    assert result["monotonic"] == 1.0
    assert result["offset_ps"] == pytest.approx(2.0)
    assert result["min_pulse_ps"] == pytest.approx(300.0)


@pytest.mark.parametrize("error", [-10, 10])
def test_gain_of_one_case_is_reported_both_ways(error):
    cases = ideal(ERRORS)
    for item in cases:
        if item["error"] == error * PS:
            item["up"] += 1.2 * PS
    result = pfd.transfer(cases)
    high = 1 + 1.2 / 10 if error > 0 else 1 - 1.2 / 10
    assert (result["gain_max"] if error > 0 else result["gain_min"]) == pytest.approx(high)
    assert (result["gain_min"] if error > 0 else result["gain_max"]) == pytest.approx(1.0)


def test_just_outside_the_gain_bound_is_reported():
    cases = ideal(ERRORS)
    cases[5]["up"] += 1.01 * PS   # 10 ps case, 10.1 % high
    assert pfd.transfer(cases)["gain_max"] > pfd.GAIN_BOUNDS[1]


def test_flat_step_is_not_monotonic():
    cases = ideal(ERRORS)
    cases[5]["up"] -= 10 * PS    # the 10 ps case reads as zero error
    assert pfd.transfer(cases)["monotonic"] == 0.0


@pytest.mark.parametrize("longer", ["up", "dn"])
def test_shortest_pulse_is_the_lesser(longer):
    cases = ideal(ERRORS)
    zero = cases[4]
    zero[longer] += 50 * PS
    result = pfd.transfer(cases)
    assert result["min_pulse_ps"] == pytest.approx(300.0)


def test_missing_zero_case_fails():
    with pytest.raises(ValueError, match="zero error"):
        pfd.transfer([item for item in ideal(ERRORS) if item["error"] != 0])


def test_case_under_ten_picoseconds_fails():
    with pytest.raises(ValueError, match="10 ps"):
        pfd.transfer(ideal([-100, -5, 0, 100]))


TIMES = [0, 1e-10, 2e-10, 3e-10, 4e-10, 6e-10, 9e-10, 1.0e-9, 1.1e-9, 1.5e-9]
CURRENT = [0, 20e-6, 45e-6, 60e-6, 52e-6, 50e-6, 50e-6, 50e-6, 90e-6, 0]


def test_turn_on_time_reads_the_level_before_the_other_pulse():
    assert pfd.turn_on(TIMES, CURRENT, (0.0, 1.4e-9), 1.0e-9, 1) == pytest.approx(2e-10)
    negative = [-value for value in CURRENT]
    assert pfd.turn_on(TIMES, negative, (0.0, 1.4e-9), 1.0e-9, -1) == pytest.approx(2e-10)


def test_turn_on_with_the_wrong_sign_fails():
    with pytest.raises(ValueError, match="wrong sign"):
        pfd.turn_on(TIMES, [-value for value in CURRENT], (0.0, 1.4e-9), 1.0e-9, 1)


def test_turn_on_of_a_short_lone_pulse_fails():
    with pytest.raises(ValueError, match="too short"):
        pfd.turn_on(TIMES, CURRENT, (0.0, 1.4e-9), 0.4e-9, 1)


def test_supply_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_VDD"):
        pfd.supply()
    monkeypatch.setenv("SIGNOFF_VDD", "one volt")
    with pytest.raises(ValueError):
        pfd.supply()


def test_comparison_from_waves(tmp_path):
    vdd = 1.2
    times = [0, 1e-9, 1.05e-9, 1.1e-9, 1.15e-9, 1.5e-9, 1.55e-9, 3e-9]
    ref = [0, 0, vdd, vdd, vdd, vdd, vdd, vdd]
    div = [0, 0, 0, vdd, vdd, vdd, vdd, vdd]
    up = [0, 0, 0, vdd, vdd, vdd, 0, 0]
    dn = [0, 0, 0, 0, vdd, vdd, 0, 0]
    lines = ["time v(ref) v(div) v(up) v(dn)"] + [" ".join(f"{value:.6e}" for value in row)
                                                 for row in zip(times, ref, div, up, dn)]
    (tmp_path / "transfer0").write_text("\n".join(lines) + "\n")
    result = pfd.comparison(waves.read_columns(tmp_path / "transfer0"), vdd)
    assert result["error"] == pytest.approx(0.05e-9, rel=1e-6)
    assert result["up"] - result["dn"] == pytest.approx(0.05e-9, rel=1e-3)
