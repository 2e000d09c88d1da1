# ==============================================================================
# tests/test_bench.py        ngspice runner and figure parsing
# ==============================================================================

from pathlib import Path

import pytest

from kaitune import bench, spec

CASES = Path(__file__).parent / "cases"


def deck(name):
    return (CASES / name).read_text()


def test_figures_at_tt(tmp_path):
    values = bench.run(deck("bench_ok.sp"), "tt", tmp_path / "ok", expect=["id_ua", "delay"])
    assert 50 < values["id_ua"] < 2000
    # half of the step after ln 2 times 1k by 1p
    assert values["delay"] == pytest.approx(0.693e-9, rel=0.05)
    assert (tmp_path / "ok" / "run.sp").read_text().startswith("* nmos drain current")


def test_slow_corner_gives_less_current(tmp_path):
    typical = bench.run(deck("bench_ok.sp"), "tt", tmp_path / "tt", expect=["id_ua"])
    slow = bench.run(deck("bench_ok.sp"), "slow_hot", tmp_path / "ss", expect=["id_ua"])
    assert slow["id_ua"] < typical["id_ua"]


def test_failed_run(tmp_path):
    with pytest.raises(bench.BenchError, match="exited") as error:
        bench.run(deck("bench_unknown_cell.sp"), "tt", tmp_path / "unknown")
    assert str(tmp_path / "unknown") in str(error.value)


def test_ngspice_error(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice error"):
        bench.run(deck("bench_error.sp"), "tt", tmp_path / "error")


def test_missing_vector(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice error"):
        bench.run(deck("bench_missing_vector.sp"), "tt", tmp_path / "vector")


def test_failed_measure(tmp_path):
    with pytest.raises(bench.BenchError, match="measure never failed"):
        bench.run(deck("bench_failed_measure.sp"), "tt", tmp_path / "measure")


def test_missing_measure(tmp_path):
    with pytest.raises(bench.BenchError, match="missing measure: gain_db"):
        bench.run(deck("bench_ok.sp"), "tt", tmp_path / "missing", expect=["id_ua", "gain_db"])


def test_unparsed_value(tmp_path):
    with pytest.raises(bench.BenchError, match="unparsed value line: gain = abc"):
        bench.run(deck("bench_garbled.sp"), "tt", tmp_path / "garbled")


@pytest.mark.parametrize("line", ["gain = nan", "gain = 1.5 volts", "gain = 1e3x"])
def test_garbled_lines(line):
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.parse(line, "folder")


def test_measure_extras_are_kept():
    text = "period              =  8.330000e-10 targ=  1.2e-08 trig=  1.1e-08\nDoing analysis at TEMP = 25.0"
    assert bench.parse(text, "folder") == {"period": 8.33e-10}


def test_unknown_corner_name(tmp_path):
    with pytest.raises(bench.BenchError, match="corner 'nokit'"):
        bench.run(deck("bench_ok.sp"), "nokit", tmp_path / "name")


def test_corner_the_kit_lacks(tmp_path):
    corner = spec.Corner("nokit", "nokit", 1.2, 25)
    with pytest.raises(bench.BenchError, match="no section mos_nokit"):
        bench.run(deck("bench_ok.sp"), corner, tmp_path / "kit")
