# ==============================================================================
# tests/test_waves.py        wrdata columns and edge times
# ==============================================================================

from pathlib import Path

import pytest

from kaitune import waves

CASES = Path(__file__).parent / "cases"


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_columns_and_crossings(tmp_path):
    path = write(tmp_path / "wave", ["time", "v(a)"], [(0, 0), (1e-9, 0), (2e-9, 1.2), (3e-9, 1.2), (4e-9, 0)])
    columns = waves.read_columns(path)
    assert waves.crossings(columns["time"], columns["v(a)"], 0.6, 1) == pytest.approx([1.5e-9])
    assert waves.crossings(columns["time"], columns["v(a)"], 0.6, -1) == pytest.approx([3.5e-9])
    (start, end), = waves.pulses(columns["time"], columns["v(a)"], 0.6)
    assert (start, end) == (pytest.approx(1.5e-9), pytest.approx(3.5e-9))


def test_pulse_cut_by_the_end_is_dropped(tmp_path):
    path = write(tmp_path / "wave", ["time", "v(a)"], [(0, 0), (1e-9, 1.2), (2e-9, 1.2)])
    columns = waves.read_columns(path)
    assert waves.pulses(columns["time"], columns["v(a)"], 0.6) == []


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_no_header.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(ValueError):
        waves.read_columns(CASES / name)


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(ValueError, match="no waveform file"):
        waves.read_columns(tmp_path / "absent")
    path = write(tmp_path / "wave", ["time", "v(a)"], [(0, 0), (1e-9, 1)])
    with pytest.raises(ValueError, match="no vector"):
        waves.column(waves.read_columns(path), "v(b)")


def test_time_running_backwards_fails(tmp_path):
    path = write(tmp_path / "wave", ["time", "v(a)"], [(0, 0), (2e-9, 1), (1e-9, 1)])
    with pytest.raises(ValueError, match="backwards"):
        waves.read_columns(path)


def test_bad_direction_fails():
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], 0.5, 0)
