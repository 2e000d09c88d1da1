# ==============================================================================
# tests/test_tune.py         Band coverage and settling of the tune bench
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from kaitune import tune

GHZ = 1e9
MHZ = 1e6
ROOT = Path(__file__).resolve().parent.parent


def test_gap_of_one_megahertz():
    bands = [(0.9 * GHZ, 1.2 * GHZ), (1.2 * GHZ + 1 * MHZ, 1.5 * GHZ)]
    assert tune.cover_pct(bands) == pytest.approx(99.75)
    assert tune.cover_pct(bands) < 100


def test_just_covering():
    bands = [(0.9 * GHZ, 1.2 * GHZ), (1.2 * GHZ, 1.5 * GHZ)]
    assert tune.cover_pct(bands) == pytest.approx(100)


def test_band_edges_in_both_orders():
    rising = [(0.9 * GHZ, 1.25 * GHZ), (1.2 * GHZ, 1.45 * GHZ)]
    falling = [(1.25 * GHZ, 0.9 * GHZ), (1.45 * GHZ, 1.2 * GHZ)]
    assert tune.cover_pct(rising) == tune.cover_pct(falling) == pytest.approx(100)


def test_bands_listed_in_both_orders():
    bands = [(0.9 * GHZ, 1.1 * GHZ), (1.15 * GHZ, 1.3 * GHZ), (1.3 * GHZ, 1.5 * GHZ)]
    assert tune.cover_pct(bands) == tune.cover_pct(bands[::-1]) == pytest.approx(87.5)


def test_overlapping_bands():
    bands = [(1.0 * GHZ, 1.3 * GHZ), (1.1 * GHZ, 1.2 * GHZ), (1.25 * GHZ, 1.35 * GHZ)]
    assert tune.cover_pct(bands) == pytest.approx(87.5)


def test_disjoint_bands():
    bands = [(0.5 * GHZ, 0.8 * GHZ), (1.05 * GHZ, 1.15 * GHZ), (1.3 * GHZ, 2.0 * GHZ)]
    assert tune.cover_pct(bands) == pytest.approx(50)


def test_bands_outside_the_target():
    assert tune.cover_pct([(0.5 * GHZ, 0.9 * GHZ), (1.5 * GHZ, 2 * GHZ)]) == 0


@pytest.mark.parametrize("band", [(None, 1.2 * GHZ), ("1.1e9", 1.2 * GHZ), (float("nan"), 1.2 * GHZ),
                                  (-1.0, 1.2 * GHZ), (1.1 * GHZ,), (True, 1.2 * GHZ)])
def test_garbled_frequency(band):
    with pytest.raises(ValueError):
        tune.cover_pct([(0.9 * GHZ, 1.2 * GHZ), band])


def test_no_bands():
    with pytest.raises(ValueError):
        tune.cover_pct([])


def values(**changes):
    table = {}
    for code in range(8):
        table[f"band{code}_lo"] = 0.8 + 0.1 * code
        table[f"band{code}_hi"] = 1.2 + 0.1 * code
        table[f"swing{code}_lo"] = table[f"swing{code}_hi"] = 99.0
        table[f"drift{code}_lo"] = table[f"drift{code}_hi"] = 0.0
    table.update(changes)
    return table


def test_figures_from_bench_values():
    result = tune.figures(values())
    assert result["cover_pct"] == pytest.approx(100)
    assert result["kvco_min_ghz_v"] == pytest.approx(0.4 / 0.6)


def test_least_swing_in_both_orders():
    assert tune.figures(values(swing2_lo=80.0, swing6_hi=90.0))["swing_min_pct"] == 80.0
    assert tune.figures(values(swing2_lo=90.0, swing6_hi=80.0))["swing_min_pct"] == 80.0


def test_missing_swing_figure():
    table = values()
    del table["swing7_lo"]
    with pytest.raises(ValueError, match="swing7_lo"):
        tune.figures(table)


def test_missing_band_figure():
    table = values()
    del table["band5_hi"]
    with pytest.raises(ValueError, match="band5_hi"):
        tune.figures(table)


@pytest.mark.parametrize("drift", [0.49, -0.49])
def test_drift_just_inside_the_limit(drift):
    assert tune.figures(values(drift3_hi=drift))["cover_pct"] == pytest.approx(100)


@pytest.mark.parametrize("drift", [0.51, -0.51])
def test_drift_just_past_the_limit(drift):
    with pytest.raises(ValueError, match="drift3_hi"):
        tune.figures(values(drift3_hi=drift))


def test_drift_past_the_limit_in_either_of_two_points():
    for first, second in ((0.1, 0.6), (0.6, 0.1)):
        with pytest.raises(ValueError, match="not settled"):
            tune.figures(values(drift0_lo=first, drift7_hi=second))


def test_missing_drift_figure():
    table = values()
    del table["drift6_lo"]
    with pytest.raises(ValueError, match="drift6_lo"):
        tune.figures(table)


@pytest.mark.parametrize("drift", [float("nan"), float("inf"), "0.1", None, True])
def test_garbled_drift_figure(drift):
    with pytest.raises(ValueError, match="drift2_lo"):
        tune.figures(values(drift2_lo=drift))


def post(folder):
    return subprocess.run([sys.executable, "-m", "kaitune.tune", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_post_step_prints_coverage(tmp_path):
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values().items()))
    result = post(tmp_path)
    assert result.returncode == 0
    assert "cover_pct = 100" in result.stdout


def test_post_step_fails_on_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text("band0_lo = 0.8\nband0_hi = \n")
    assert post(tmp_path).returncode != 0


def test_post_step_fails_on_unsettled_point(tmp_path):
    table = values(drift4_lo=-0.8)
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in table.items()))
    result = post(tmp_path)
    assert result.returncode != 0
    assert "drift4_lo" in result.stderr


def test_post_step_fails_on_garbled_drift(tmp_path):
    lines = [f"{name} = {value}\n" for name, value in values().items() if name != "drift1_hi"]
    (tmp_path / "run.log").write_text("".join(lines) + "drift1_hi = 0.1.2\n")
    assert post(tmp_path).returncode != 0


def test_post_step_fails_without_log(tmp_path):
    assert post(tmp_path).returncode != 0


def test_operating_point_nearest_the_middle():
    # band 2 puts 1.2 GHz at 0.6 V, band 3 at 0.45 V; both orders of listing
    table = values(band2_lo=1.0, band2_hi=1.4, band3_lo=1.1, band3_hi=1.5)
    assert tune.operating_point(table) == (2, pytest.approx(0.6))
    table = values(band2_lo=1.1, band2_hi=1.5, band3_lo=1.0, band3_hi=1.4)
    assert tune.operating_point(table) == (3, pytest.approx(0.6))


def test_operating_point_out_of_reach():
    table = {f"band{code}_{level}": 2.0 + code + (level == "hi") for code in range(8) for level in ("lo", "hi")}
    with pytest.raises(ValueError, match="no band reaches"):
        tune.operating_point(table)
