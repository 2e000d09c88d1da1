# ==============================================================================
# tests/test_lock.py         Lock bench: script, post step and netlist
# ==============================================================================

import os
from pathlib import Path

import pytest

from kaitune import bench, lock

CASES = Path(__file__).parent / "cases"

# the mock's healthy loop: precharge ends at 437 ns, the flags fall at 700 ns, lock at 1.134 us
HEALTHY = {"tpre": 437e-9, "tinside": 700e-9, "tlock": 1.134e-6, "vend": 0.68, "tend": 700e-9, "ring": 0,
           "ripple": 0, "glitch": 0, "fout": 1.2e9, "lead": 0}


def run_mock(tmp_path, **changes):
    """The lock deck at 1.2 V on the mock top of tests/cases/lock_mock.spice."""
    params = {**HEALTHY, **changes}
    title, _, body = lock.deck(1.2, 2).partition("\n")
    text = "\n".join([title, *[f".param {name}={value}" for name, value in params.items()],
                      f".include {CASES / 'lock_mock.spice'}", body])
    bench.run_deck(text, tmp_path)
    return lock.compute(tmp_path, 1.2)


# ------------------------------------------------------------------------------
# Outcomes on the mock top
# ------------------------------------------------------------------------------

def test_healthy_loop_locks_and_stops_at_the_next_pause(tmp_path):
    result = run_mock(tmp_path)
    assert result["stop"] == lock.STOPS["lock"]
    assert result["simulated_us"] <= result["end_us"] + lock.CHUNK * 1e6
    assert result["offset_ps"] == pytest.approx(0, abs=1) and result["offset_worst_ps"] < 1
    assert result["time_us"] == pytest.approx(1.124, abs=1e-4)
    assert result["precharge_us"] == pytest.approx(0.427, abs=1e-4)
    # the flags are read just before the next edge: the period from 693.3 ns is still outside
    assert result["inside_us"] == pytest.approx(0.690, abs=1e-4)
    assert result["acquire_us"] + result["detector_us"] + result["precharge_us"] == pytest.approx(result["time_us"])
    assert result["freq_ghz"] == pytest.approx(1.2, rel=1e-6)
    assert result["end_us"] < 1.2
    # the lock came before a whole ring window after arming, so no ring figure is printed
    assert "ring_mv" not in result


def test_runaway_after_precharge_stops_as_no_lock(tmp_path):
    result = run_mock(tmp_path, vend=1.2, tend=1.3e-6, tlock=5e-6)
    assert result["stop"] == lock.STOPS["runaway"]
    assert result["time_us"] == lock.CAP * 1e6
    assert result["end_us"] < 1.1
    assert result["simulated_us"] <= result["end_us"] + lock.CHUNK * 1e6


def test_vctrl_below_the_window_before_precharge_ends_is_no_runaway(tmp_path):
    # vctrl is at 0 V until the precharge ends, as after power-up
    result = run_mock(tmp_path)
    assert result["stop"] == lock.STOPS["lock"]


def test_ringing_stops_as_no_lock(tmp_path):
    result = run_mock(tmp_path, ring=0.05, tlock=5e-6)
    assert result["stop"] == lock.STOPS["ring"]
    assert result["ring_mv"] == pytest.approx(100, abs=1.5)
    assert result["time_us"] == lock.CAP * 1e6
    assert result["simulated_us"] < 1.6


def test_swing_just_under_the_ring_limit_runs_on_to_lock(tmp_path):
    result = run_mock(tmp_path, ring=0.0370, tlock=1.8e-6)
    assert result["ring_mv"] == pytest.approx(74, abs=1)
    assert result["stop"] == lock.STOPS["lock"]


def test_ripple_of_the_vco_and_the_reference_is_no_ring(tmp_path):
    # 60 mV peak to peak at 1.2 GHz on vctrl, and a lock after the ring check is armed
    result = run_mock(tmp_path, ripple=0.03, tlock=1.8e-6)
    assert result["stop"] == lock.STOPS["lock"]
    assert result["ring_mv"] < 5


def test_lock_glitch_during_the_ramp_is_not_a_lock(tmp_path):
    result = run_mock(tmp_path, glitch=0.7)
    assert result["stop"] == lock.STOPS["lock"]
    assert result["time_us"] == pytest.approx(1.124, abs=1e-4)


def test_static_offset_of_the_divider_edge_is_printed(tmp_path):
    result = run_mock(tmp_path, lead=30e-12)
    assert result["offset_ps"] == pytest.approx(-30, abs=1)
    assert result["offset_worst_ps"] == pytest.approx(30, abs=1)


def test_no_lock_runs_to_the_cap(tmp_path):
    result = run_mock(tmp_path, tlock=5e-6)
    assert result["stop"] == lock.STOPS["cap"]
    assert result["end_us"] == pytest.approx(lock.CAP * 1e6, abs=1e-3)
    assert result["time_us"] == lock.CAP * 1e6


def test_worst_divider_period_is_taken_in_both_orders():
    period = lock.RATIO / lock.TARGET_HZ
    steady = [index * period for index in range(40)]
    fast_last = steady[:-1] + [steady[-2] + period * (1 - 0.002)]
    slow_first = steady[:30] + [time + period * 0.002 for time in steady[30:]]
    assert max(lock.divider_periods(fast_last, 1.0, 16), key=abs) == pytest.approx(0.002, rel=1e-2)
    assert max(lock.divider_periods(slow_first, 1.0, 16), key=abs) == pytest.approx(-0.002, rel=1e-2)


def test_too_few_divider_periods_fail():
    with pytest.raises(lock.LockError, match="fewer than 17"):
        lock.divider_periods([index * 1e-9 for index in range(10)], 1.0, 16)


def test_lock_with_the_output_just_off_fails(tmp_path):
    result = run_mock(tmp_path, fout=1.2e9 * 1.0011)
    assert result["stop"] == lock.STOPS["off_frequency"]
    assert result["time_us"] == lock.CAP * 1e6


def test_lock_with_the_output_just_inside_passes(tmp_path):
    result = run_mock(tmp_path, fout=1.2e9 * 0.9991)
    assert result["stop"] == lock.STOPS["lock"]
    assert result["freq_error_pct"] == pytest.approx(-0.09, abs=1e-3)


# ------------------------------------------------------------------------------
# Post step on garbled or short waves
# ------------------------------------------------------------------------------

def write_waves(folder, header, rows):
    (folder / "lock").write_text("\n".join([header] + [" ".join(map(str, row)) for row in rows]) + "\n")


def test_missing_waves_fail(tmp_path):
    with pytest.raises(ValueError, match="no waveform file"):
        lock.compute(tmp_path, 1.2)


def test_missing_vector_fails(tmp_path):
    write_waves(tmp_path, "time v(ref) v(out)", [(0, 0, 0), (1e-9, 1, 1)])
    with pytest.raises(ValueError, match="no vector"):
        lock.compute(tmp_path, 1.2)


def test_garbled_line_fails(tmp_path):
    header = "time " + " ".join(lock.VECTORS)
    write_waves(tmp_path, header, [(0,) + (0,) * len(lock.VECTORS), ("1e-9",) + ("x",) * len(lock.VECTORS)])
    with pytest.raises(ValueError, match="unparsed"):
        lock.compute(tmp_path, 1.2)


def test_run_cut_short_with_no_decided_outcome_fails(tmp_path):
    result_folder = tmp_path / "short"
    result_folder.mkdir()
    run_mock(result_folder, tlock=5e-6)
    columns = (result_folder / "lock").read_text().splitlines()
    (result_folder / "lock").write_text("\n".join(columns[:len(columns) // 2]) + "\n")
    with pytest.raises(lock.LockError, match="no lock, runaway, ring or cap"):
        lock.compute(result_folder, 1.2)


def test_precharge_that_never_ends_fails(tmp_path):
    with pytest.raises(lock.LockError, match="precharge never ended"):
        run_mock(tmp_path, tpre=5e-6, tend=6e-6, tinside=5e-6, tlock=5e-6)


# ------------------------------------------------------------------------------
# Ring swing, window start and deck inputs
# ------------------------------------------------------------------------------

def test_ring_swing_takes_the_greatest_window_in_both_orders():
    times = [index * 10e-9 for index in range(200)]
    early = [0.6 + (0.05 if 20 <= index < 25 else 0) for index in range(200)]
    late = [0.6 + (0.05 if 150 <= index < 155 else 0) - (0.03 if 160 <= index < 165 else 0) for index in range(200)]
    assert lock.ring_swing(times, early, 0, times[-1]) == pytest.approx(0.05)
    assert lock.ring_swing(times, late, 0, times[-1]) == pytest.approx(0.08)


def test_ring_swing_ignores_a_window_shorter_than_the_span():
    times = [index * 10e-9 for index in range(20)]
    values = [0.6 + 0.2 * (index == 10) for index in range(20)]
    assert lock.ring_swing(times, values, 0, times[-1]) is None


def test_inside_start_restarts_after_a_period_outside():
    """The flag of the comparison at edge 3 is high from just after that edge to just after
    the next, so the run inside starts at edge 4."""
    period = lock.PERIOD
    edges = [index * period for index in range(10)]
    times = [index * period / 10 for index in range(100)]
    fup = [1.0 if 31 <= index < 41 else 0.0 for index in range(100)]
    fdn = [0.0] * 100
    assert lock.inside_start(edges, times, fup, fdn, 0.5, period / 2, 9.5 * period) == edges[4]
    assert lock.inside_start(edges, times, fdn, fup, 0.5, period / 2, 9.5 * period) == edges[4]


def test_unknown_corner_has_no_band():
    with pytest.raises(lock.LockError, match="no calibrated band for corner nocorner"):
        lock.band("nocorner")


def test_garbled_band_fails(tmp_path):
    record = tmp_path / "calibration.toml"
    record.write_text("[tt]\nband = 9\n")
    with pytest.raises(lock.LockError, match="not a 3-bit code"):
        lock.band("tt", record)


def test_calibrated_band_drives_the_band_inputs():
    text = lock.deck(1.08, lock.band("slow_hot"))
    assert "vb2 band2 0 pwl(0 0 10.000000n 1.0800)" in text
    assert "vb0 band0 0 pwl(0 0 10.000000n 0.0000)" in text


def test_unknown_solver_fails():
    with pytest.raises(lock.LockError, match="unknown solver"):
        lock.deck(1.2, 2, solver="sparse")


# ------------------------------------------------------------------------------
# Netlist: extracted blocks in place of the schematic ones
# ------------------------------------------------------------------------------

SCHEMATIC = """* pll
.subckt vco_stage a b
m1 a b 0 0 sg13_lv_nmos
.ends
.subckt vco vdd vss vctrl band0 band1 band2 out outb
x1 out outb vco_stage
.ends
.subckt cp vdd vss up dn cp_out
.ends
.subckt lpf vdd vss vctrl pre dis
.ends
.subckt divider vvdd vss clk resetb out
.ends
.subckt pfd vvdd vss ref div resetb up dn ld
.ends
.subckt pll vdd vss
xvco vdd vss vctrl b0 b1 b2 out outb vco
.ends
"""


def extracted_folder(tmp_path, first_line="* {cell}, extracted by Magic"):
    for cell in lock.BLOCKS:
        (tmp_path / f"{cell}.spice").write_text(f"{first_line.format(cell=cell)}\n.subckt {cell} a b\n.ends\n")
    return tmp_path


def test_blocks_are_replaced_by_their_extracted_netlists(tmp_path):
    text = lock.top_netlist(SCHEMATIC, extracted_folder(tmp_path))
    assert text.count(".subckt vco ") == 1 and ".subckt vco a b" in text
    assert ".subckt pll vdd vss" in text and ".subckt vco_stage a b" in text
    assert "x1 out outb vco_stage" not in text


def test_a_schematic_in_place_of_an_extracted_block_fails(tmp_path):
    with pytest.raises(lock.LockError, match="does not say that it was extracted"):
        lock.top_netlist(SCHEMATIC, extracted_folder(tmp_path, "* {cell}"))


def test_a_missing_extracted_block_fails(tmp_path):
    folder = extracted_folder(tmp_path)
    os.remove(folder / "pfd.spice")
    with pytest.raises(lock.LockError, match="no extracted netlist of pfd"):
        lock.top_netlist(SCHEMATIC, folder)


def test_a_netlist_without_the_top_fails(tmp_path):
    with pytest.raises(lock.LockError, match="no .subckt pll"):
        lock.top_netlist(SCHEMATIC.replace(".subckt pll ", ".subckt pl "), extracted_folder(tmp_path))


def test_the_committed_top_takes_the_extracted_blocks(tmp_path):
    text = lock.top_netlist(lock.SCHEMATIC.read_text(), extracted_folder(tmp_path))
    assert all(text.count(f".subckt {cell} a b") == 1 for cell in lock.BLOCKS)


def test_unterminated_subckt_fails():
    with pytest.raises(lock.LockError, match="no .ends"):
        lock.drop_subckts(".subckt vco a\nm1 a 0 0 0 n\n", {"vco"})


def test_extraction_of_a_missing_configuration_fails(tmp_path):
    with pytest.raises(lock.LockError, match="signoff extract exited"):
        lock.extract_blocks(tmp_path, tmp_path / "nothing.toml")


def test_unknown_integration_method_fails():
    with pytest.raises(lock.LockError, match="unknown integration method"):
        lock.deck(1.2, 2, method="euler")


def test_blocks_extracted_by_signoff_fill_the_top(tmp_path):
    folder = lock.extract_blocks(tmp_path)
    text = lock.top_netlist(lock.SCHEMATIC.read_text(), folder)
    assert all(f".subckt {cell} " in text for cell in lock.BLOCKS)
    assert text.count("extracted by Magic") == len(lock.BLOCKS)
