# ==============================================================================
# tests/test_proof.py        Loop proof record and the model's side
# ==============================================================================

import re
from pathlib import Path

import pytest

from kaitune import proof, size

CASES = Path(__file__).parent / "cases"


def with_step():
    """The committed record with the step of tests/cases/loop_proof_step.toml where it has none."""
    text = proof.RECORD.read_text()
    return text if "[tt.step]" in text else text + "\n" + (CASES / "loop_proof_step.toml").read_text()


def garbled(tmp_path, change):
    text = change(with_step())
    path = tmp_path / "loop_proof.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_the_committed_record_reads():
    record = proof.read()
    assert set(proof.CORNERS) <= set(record)


def test_a_step_is_fitted_again_from_the_record(tmp_path):
    path = tmp_path / "loop_proof.toml"
    path.write_text(with_step())
    row = {row["corner"]: row for row in proof.bandwidth_rows(proof.read(path))}["tt"]
    if "[tt.step]" not in proof.RECORD.read_text():
        # the case is the model's own answer, so the fit returns the model's loop
        assert row["gain_factor"] == pytest.approx(1, abs=1e-3) and row["r_factor"] == pytest.approx(1, abs=1e-3)
        assert row["fc_sim"] == pytest.approx(row["fc_model"], rel=1e-3)
        assert row["offset_ps"] == pytest.approx(-37, abs=0.01) and row["tail_ps"] == pytest.approx(4, abs=0.01)
    assert row["rms_ps"] < 5


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(proof.ProofError, match="no loop proof record"):
        proof.read(tmp_path / "absent.toml")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[fast_hot]", "[fast_hot_old]"), "no corner fast_hot"),
    (lambda text: re.sub(r"(?m)^time_us.*\n", "", text, count=1), "has no time_us"),
    (lambda text: re.sub(r"(?m)^c1_pf\s*=.*$", "c1_pf        = nan", text, count=1), "not a finite number"),
    (lambda text: re.sub(r"(?m)^r_kohm\s*=.*$", "r_kohm       = -6.1", text, count=1), "not positive"),
    (lambda text: re.sub(r"(?m)^window_ps\s*=.*$", "window_ps    = [67.5]", text, count=1), "two positive values"),
    (lambda text: re.sub(r"(?m)^error_ps\s*=.*$", "error_ps   = [100.0, 90.0]", text, count=1), "8 errors or more"),
    (lambda text: re.sub(r"(?m)^time_ns\s*=\s*\[[^,]*,", "time_ns    = [", text, count=1), "each with its time"),
    (lambda text: text + "\n[tt\n", "not TOML"),
])
def test_a_garbled_record_fails(tmp_path, change, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.read(garbled(tmp_path, change))


def test_filter_values_from_a_values_table():
    values = proof.filter_values(CASES / "proof_values.csv")
    assert values["slow_hot"] == {"r_kohm": 6.862, "c1_pf": 34.48, "c2_pf": 1.55}


def test_a_filter_value_in_another_unit_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "proof_values.csv").read_text().replace("lpf_c2,tt,1.421,pF", "lpf_c2,tt,1421,fF"))
    with pytest.raises(proof.ProofError, match="not pF"):
        proof.filter_values(path)


def test_a_values_table_without_a_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in (CASES / "proof_values.csv").read_text().splitlines()
                              if "fast_cold" not in line))
    with pytest.raises(proof.ProofError, match="fast_cold"):
        proof.filter_values(path)


# ------------------------------------------------------------------------------
# Model side
# ------------------------------------------------------------------------------

def test_model_loop_icp_against_a_hand_calculation():
    # tt: up 49.91 uA at 0.6 V and 48.90 uA at 0.9 V, dn 49.92 and 48.92 uA, read at 0.6771 V:
    # up 49.91 - 0.257 x 1.01 = 49.650 uA, dn 49.92 - 0.257 x 1.00 = 49.663 uA
    entry = {"r_kohm": 6.14, "c1_pf": 31.35, "c2_pf": 1.421}
    model = proof.model_loop("tt", entry)
    assert model.icp == pytest.approx(49.657e-6, rel=2e-4)
    assert model.kvco == pytest.approx(0.6655e9)
    assert model.r == pytest.approx(6140) and model.c1 == pytest.approx(31.35e-12)


def test_lock_rows_split_the_bench_into_its_parts():
    for row in proof.lock_rows(proof.read()):
        assert row["time_sim"] == pytest.approx(row["precharge_sim"] + row["acquire_sim"] + row["detector_sim"],
                                                abs=2e-3)
        assert row["time_model"] == pytest.approx(row["precharge_model"] + row["acquire_model"]
                                                  + row["detector_model"])
        # 63.5 periods of precharge and 64 of detector to the lock register
        assert row["precharge_model"] == pytest.approx(0.42333, abs=1e-5)
        assert row["detector_model"] == pytest.approx(0.42667, abs=1e-5)
        assert row["detector_sim"] == pytest.approx(row["detector_model"], abs=1e-3)


def test_a_model_that_never_locks_fails(tmp_path):
    path = garbled(tmp_path, lambda text: re.sub(r"(?m)^vctrl_pre_v\s*=.*$", "vctrl_pre_v  = 0.05", text, count=1))
    with pytest.raises(proof.ProofError, match="does not lock at tt"):
        proof.lock_rows(proof.read(path))


def test_a_calibration_without_the_corner_fails():
    entry = {"r_kohm": 6.14, "c1_pf": 31.35, "c2_pf": 1.421}
    with pytest.raises(proof.ProofError, match="no corner tt"):
        proof.model_loop("tt", entry, cal={"slow_hot": size.calibration()["slow_hot"]})


# ------------------------------------------------------------------------------
# Window as the loop meets it
# ------------------------------------------------------------------------------

def test_window_edges_from_a_falling_error():
    periods = [(error * 1e-12, error > 45, False) for error in (96, 83, 70, 58, 47, 42, 38, 20, -5, -30)]
    edges = proof.window_edges(periods)
    assert edges["up"] == pytest.approx((42e-12, 47e-12))
    assert edges["dn"] is None


def test_window_edges_in_either_order_and_on_the_dn_side():
    periods = [(-error * 1e-12, False, error > 30) for error in (10, 29, 31, 50, 28, 33)]
    assert proof.window_edges(periods)["dn"] == pytest.approx((29e-12, 31e-12))
    assert proof.window_edges(list(reversed(periods)))["dn"] == pytest.approx((29e-12, 31e-12))


def test_window_edges_show_a_decision_that_moved():
    # a 52 ps error set the flag while a 55 ps one left it low
    periods = [(52e-12, True, False), (55e-12, False, False), (40e-12, False, False), (60e-12, True, False)]
    low, high = proof.window_edges(periods)["up"]
    assert low > high
