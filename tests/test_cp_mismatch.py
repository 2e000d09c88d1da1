# ==============================================================================
# tests/test_cp_mismatch.py  Charge-pump mismatch from DC sweeps
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from kaitune import cp

ROOT = Path(__file__).resolve().parent.parent
UA = 1e-6


def sweep(source, step=0.05, stop=1.2):
    """(voltages, currents) with current(voltage) in amperes."""
    count = round(stop / step)
    voltages = [round(index * step, 6) for index in range(count + 1)]
    return voltages, [source(voltage) for voltage in voltages]


def flat(current):
    return sweep(lambda voltage: current)


def test_matched_pump():
    assert cp.mismatch_pct(flat(50 * UA), flat(-50 * UA)) == pytest.approx(0)


def test_just_past_five_percent():
    # 51.28 against 48.72 uA is 5.12 % of their mean
    assert cp.mismatch_pct(flat(51.28 * UA), flat(-48.72 * UA)) == pytest.approx(5.12, abs=0.01)


def test_up_above_and_down_above():
    high, low = cp.mismatch_pct(flat(52 * UA), flat(-48 * UA)), cp.mismatch_pct(flat(48 * UA), flat(-52 * UA))
    assert high == pytest.approx(low) == pytest.approx(8.0)


def test_worst_point_at_the_low_end():
    up = sweep(lambda voltage: 50 * UA if voltage > 0.32 else 45 * UA)
    assert cp.mismatch_pct(up, flat(-50 * UA)) == pytest.approx(100 * 5 / 47.5)


def test_worst_point_at_the_high_end():
    down = sweep(lambda voltage: -50 * UA if voltage < 0.88 else -44 * UA)
    assert cp.mismatch_pct(flat(50 * UA), down) == pytest.approx(100 * 6 / 47)


def test_outside_the_window_does_not_count():
    up = sweep(lambda voltage: 50 * UA if 0.25 <= voltage <= 0.95 else 10 * UA)
    assert cp.mismatch_pct(up, flat(-50 * UA)) == pytest.approx(0)


def test_window_ends_are_interpolated():
    # points at 0.28 and 0.32 only; the current at 0.3 V is their mean
    up = ([0.0, 0.28, 0.32, 1.2], [40 * UA, 40 * UA, 60 * UA, 60 * UA])
    assert cp.at(*up, 0.3) == pytest.approx(50 * UA)


def test_sweep_short_of_the_window():
    with pytest.raises(ValueError, match="outside the sweep"):
        cp.mismatch_pct(sweep(lambda voltage: 50 * UA, stop=0.85), flat(-50 * UA))


def test_swapped_sense():
    with pytest.raises(ValueError, match="up must source"):
        cp.mismatch_pct(flat(-50 * UA), flat(50 * UA))


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("0.0 5e-5\n0.1 abc\n", "unparsed"),
    ("0.0 5e-5\n0.1\n", "unparsed"),
    ("0.0 5e-5\n0.1 nan\n", "non-finite"),
    ("0.0 5e-5\n", "fewer than two"),
    ("0.0 5e-5\n0.2 5e-5\n0.1 5e-5\n", "do not rise"),
])
def test_garbled_sweep(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        cp.read_sweep(write(tmp_path / "cp_up.txt", text))


def test_missing_sweep(tmp_path):
    with pytest.raises(ValueError, match="no sweep file"):
        cp.read_sweep(tmp_path / "cp_up.txt")


def wrdata(path, data):
    return write(path, "".join(f" {voltage:.6e}  {current:.6e}\n" for voltage, current in zip(*data)))


def test_post_step(tmp_path):
    wrdata(tmp_path / "cp_up.txt", flat(51 * UA))
    wrdata(tmp_path / "cp_dn.txt", flat(-49 * UA))
    result = subprocess.run([sys.executable, "-m", "kaitune.cp", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "mismatch_pct = 4" in result.stdout
    assert "iup_10mv_ua = 51" in result.stdout and "idn_900mv_ua = 49" in result.stdout


def test_post_step_fails_without_the_down_sweep(tmp_path):
    wrdata(tmp_path / "cp_up.txt", flat(51 * UA))
    result = subprocess.run([sys.executable, "-m", "kaitune.cp", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
