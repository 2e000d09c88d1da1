# ==============================================================================
# tests/test_calibrate.py    Band and vctrl search for 1.2 GHz
# ==============================================================================

import pytest

from kaitune import bench, calibrate

GHZ = 1e9


def linear(bands):
    """A simulator of straight bands {code: (GHz at 0.6 V, GHz/V)}; other codes run far below."""
    calls = []

    def simulate(points):
        calls.append(list(points))
        result = []
        for code, volts in points:
            start, slope = bands.get(code, (0.3 + 0.01 * code, 0.5))
            result.append(((start + slope * (volts - 0.6)) * GHZ, 1e-3 + code * 1e-4))
        return result

    simulate.calls = calls
    return simulate


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def test_nearer_band_below_wins():
    # band 3 reaches 1.2 GHz at 0.65 V, band 4 at 0.5167 V
    result = calibrate.calibrate(linear({3: (1.17, 0.6), 4: (1.25, 0.6)}))
    assert result["band"] == 3
    assert result["vctrl_v"] == pytest.approx(0.65, abs=0.002)
    assert result["freq_ghz"] == pytest.approx(1.2, rel=calibrate.TOLERANCE)


def test_nearer_band_above_wins():
    # band 3 reaches 1.2 GHz at 0.70 V, band 4 at 0.5667 V
    result = calibrate.calibrate(linear({3: (1.14, 0.6), 4: (1.22, 0.6)}))
    assert result["band"] == 4
    assert result["vctrl_v"] == pytest.approx(0.5667, abs=0.002)


def test_local_kvco_and_current():
    result = calibrate.calibrate(linear({5: (1.23, 0.8), 6: (1.5, 0.8)}))
    assert result["band"] == 5
    # 0.8 GHz/V from runs 50 mV either side, 1 mA plus 0.1 mA a code
    assert result["kvco_ghz_v"] == pytest.approx(0.8, rel=1e-6)
    assert result["idd_ma"] == pytest.approx(1.5, rel=1e-6)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_no_band_reaches_the_target_fails():
    with pytest.raises(calibrate.CalibrationError, match="nokit_corner: no band reaches 1.2 GHz.*nearest code 7"):
        calibrate.calibrate(linear({}), "nokit_corner")


def test_band_outside_the_window_fails():
    # the only band that reaches 1.2 GHz does so at 0.8 V, within reach but outside 0.45 V to 0.75 V
    with pytest.raises(calibrate.CalibrationError, match="at 0.800 V, outside 0.45 V to 0.75 V; nearest code 2"):
        calibrate.calibrate(linear({2: (1.1, 0.5)}), "slow_hot")


def test_window_edge_just_inside():
    result = calibrate.calibrate(linear({2: (1.1, 0.6757)}))
    assert result["vctrl_v"] == pytest.approx(0.748, abs=0.002)


def test_search_that_does_not_converge_fails():
    # band 4 jumps by 20 MHz across 0.6 V, so it never comes within 0.2 % of 1.2 GHz
    def simulate(points):
        result = []
        for code, volts in points:
            step = 0.01 if volts >= 0.6 else -0.01
            result.append(((1.2 + step + 0.05 * (volts - 0.6)) * GHZ if code == 4 else 0.5 * GHZ, 1e-3))
        return result

    with pytest.raises(calibrate.CalibrationError, match="did not reach 1.2 GHz within 0.2 % in 4 runs"):
        calibrate.calibrate(simulate, "tt", max_rounds=4)


def test_wrong_count_of_readings_fails():
    with pytest.raises(calibrate.CalibrationError, match="8 points asked for, 7 read"):
        calibrate.calibrate(lambda points: [(1.2e9, 1e-3)] * (len(points) - 1))


def test_non_finite_reading_fails():
    with pytest.raises(calibrate.CalibrationError, match="read nan Hz"):
        calibrate.calibrate(lambda points: [(float("nan"), 1e-3)] * len(points))


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_missing_figure_fails(tmp_path):
    values = {"ghz0": 1.2, "idd0": 1.3, "drift0": 0.1, "ghz1": 1.3, "drift1": 0.0}
    with pytest.raises(bench.BenchError, match="printed no idd1"):
        calibrate.readings(values, [(2, 0.6), (3, 0.6)], tmp_path)


def test_unsettled_point_fails(tmp_path):
    values = {"ghz0": 1.2, "idd0": 1.3, "drift0": 0.7}
    with pytest.raises(bench.BenchError, match="has not settled"):
        calibrate.readings(values, [(2, 0.6)], tmp_path)


def test_garbled_output_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unparsed value line"):
        bench.parse("ghz0 = 1.2x\n", tmp_path)


def test_deck_lists_the_points():
    body = calibrate.deck_body([(3, 0.55), (4, 0.6)])
    assert "compose codes values 3 4" in body
    assert "compose volts values 0.550000 0.600000" in body
    assert "CODES" not in body and "VOLTS" not in body


# ------------------------------------------------------------------------------
# A calibrated point simulated again
# ------------------------------------------------------------------------------

def test_calibrated_point_simulated_again(tmp_path):
    result = calibrate.calibrate(calibrate.Runner("tt", tmp_path / "search"), "tt")
    again = calibrate.Runner("tt", tmp_path / "again")([(result["band"], result["vctrl_v"])])
    assert again[0][0] == pytest.approx(1.2e9, rel=0.005)
    assert calibrate.WINDOW[0] <= result["vctrl_v"] <= calibrate.WINDOW[1]


# ------------------------------------------------------------------------------
# Record lookup
# ------------------------------------------------------------------------------

def test_recorded_corner_is_read(tmp_path):
    path = tmp_path / "calibration.toml"
    path.write_text("[tt]\nband = 2\nvctrl_v = 0.677\n")
    assert calibrate.point("tt", None, path)["band"] == 2


def test_corner_without_an_entry_is_calibrated(tmp_path):
    path = tmp_path / "calibration.toml"
    path.write_text("[tt]\nband = 2\nvctrl_v = 0.677\n")
    assert calibrate.point("tt_sample_3", linear({3: (1.17, 0.6), 4: (1.25, 0.6)}), path)["band"] == 3


def test_corner_without_an_entry_or_simulator_fails(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="no calibration entry"):
        calibrate.point("fast_hot", None, tmp_path / "absent.toml")
