# ==============================================================================
# tests/test_cp_charge.py    Charge per pulse from the load capacitor's voltage
# ==============================================================================

from pathlib import Path

import pytest

from kaitune import cp_charge

CASES = Path(__file__).parent / "cases"
CLOAD = 30e-12
START, END = cp_charge.WINDOW


def wave(path, before, after, drift=0.0):
    """A waveform flat at before until the pulse at 500 ns, then at after, plus a linear drift."""
    rows = []
    for time_ns in (0, 400, 499, 500, 501, 502, 550, 600):
        time = time_ns * 1e-9
        value = (before if time_ns <= 500 else after) + drift * time
        rows.append(f" {time:.8e}  {value:.10e} ")
    path.write_text("\n".join(rows) + "\n")


def folder(tmp_path, charges, drift=0.0, short=(15.0, 15.0)):
    """Waveforms of every starting voltage; charges {held: (up, dn, both)} in fC, the rest 50/50/0,
    and the lone 300 ps pulses at 0.6 V."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "cp_charge_cload.txt").write_text(" 1.20000000e+00  3.00000000e+01 \n")
    for volts in cp_charge.HELD:
        up, dn, both = charges.get(volts, (50.0, 50.0, 0.0))
        start = volts / 1000
        wave(tmp_path / f"cp_charge_{volts}_base.txt", start, start, drift)
        wave(tmp_path / f"cp_charge_{volts}_up.txt", start, start + up * 1e-15 / CLOAD, drift)
        wave(tmp_path / f"cp_charge_{volts}_dn.txt", start, start - dn * 1e-15 / CLOAD, drift)
        wave(tmp_path / f"cp_charge_{volts}_both.txt", start, start + both * 1e-15 / CLOAD, drift)
    wave(tmp_path / "cp_charge_600_short_up.txt", 0.6, 0.6 + short[0] * 1e-15 / CLOAD, drift)
    wave(tmp_path / "cp_charge_600_short_dn.txt", 0.6, 0.6 - short[1] * 1e-15 / CLOAD, drift)
    return tmp_path


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_charge_is_c_times_the_step(tmp_path):
    # 30 pF times a step of 1.7000 mV is 51.000 fC; 30 pF times 1.6000 mV is 48.000 fC
    path = tmp_path / "up.txt"
    wave(path, 0.6, 0.6017)
    step_up = cp_charge.step(cp_charge.read_wave(path))
    wave(path, 0.6, 0.5984)
    step_dn = cp_charge.step(cp_charge.read_wave(path))
    charge = cp_charge.charges({"base": 0.0, "up": step_up, "dn": step_dn, "both": 0.0}, CLOAD)
    assert charge["up"] == pytest.approx(51.0e-15, rel=1e-6)
    assert charge["dn"] == pytest.approx(48.0e-15, rel=1e-6)
    # |51 - 48| / 49.5
    assert cp_charge.mismatch_pct(charge["up"], charge["dn"]) == pytest.approx(6.0606, rel=1e-4)


def test_drift_of_the_idle_pump_is_subtracted(tmp_path):
    # 20 kV/s is 0.42 mV across the 21 ns window, 12.6 fC on 30 pF, the same in every run
    result = cp_charge.figures(folder(tmp_path, {600: (51.0, 49.0, 1.0)}, drift=2e4))
    assert result["qup_600mv_fc"] == pytest.approx(51.0, rel=1e-6)
    assert result["qdn_600mv_fc"] == pytest.approx(49.0, rel=1e-6)
    assert result["net_600mv_pct"] == pytest.approx(2.0, rel=1e-6)


# ------------------------------------------------------------------------------
# Mismatch at the limit and the worst of three voltages
# ------------------------------------------------------------------------------

def test_just_past_five_percent(tmp_path):
    # |51.29 - 48.74| / 50.015 = 5.098 %
    result = cp_charge.figures(folder(tmp_path, {300: (51.29, 48.74, 0.0)}))
    assert result["mismatch_pct"] == pytest.approx(5.098, abs=1e-3)
    assert result["mismatch_pct"] > 5


def test_just_inside_five_percent(tmp_path):
    # |51.2 - 48.75| / 49.975 = 4.902 %
    result = cp_charge.figures(folder(tmp_path, {900: (51.2, 48.75, 0.0)}))
    assert result["mismatch_pct"] == pytest.approx(4.902, abs=1e-3)


def test_up_above_dn_and_dn_above_up(tmp_path):
    first = cp_charge.figures(folder(tmp_path / "a", {600: (52.0, 48.0, 0.0)}))
    second = cp_charge.figures(folder(tmp_path / "b", {600: (48.0, 52.0, 0.0)}))
    assert first["mismatch_pct"] == pytest.approx(8.0, rel=1e-6)
    assert second["mismatch_pct"] == pytest.approx(8.0, rel=1e-6)


def test_worst_voltage_in_both_orders(tmp_path):
    low = cp_charge.figures(folder(tmp_path / "a", {300: (53.0, 47.0, 2.0), 900: (51.0, 49.0, -1.0)}))
    high = cp_charge.figures(folder(tmp_path / "b", {300: (51.0, 49.0, -1.0), 900: (53.0, 47.0, 2.0)}))
    assert low["mismatch_pct"] == pytest.approx(12.0, rel=1e-6)
    assert high["mismatch_pct"] == pytest.approx(12.0, rel=1e-6)
    assert low["net_pct"] == pytest.approx(4.0, rel=1e-6)
    assert high["net_pct"] == pytest.approx(4.0, rel=1e-6)


def test_largest_net_charge_keeps_its_sign(tmp_path):
    result = cp_charge.figures(folder(tmp_path, {300: (50.0, 50.0, 1.0), 600: (50.0, 50.0, -3.0)}))
    assert result["net_pct"] == pytest.approx(-6.0, rel=1e-6)


# ------------------------------------------------------------------------------
# Lone short pulses
# ------------------------------------------------------------------------------

def test_short_pulse_share(tmp_path):
    # 12 fC against 0.3 x 50 fC is 80 %; the lesser of the two counts, in either order
    first = cp_charge.figures(folder(tmp_path / "a", {}, short=(12.0, 15.0)))
    second = cp_charge.figures(folder(tmp_path / "b", {}, short=(15.0, 12.0)))
    assert first["short_pct"] == pytest.approx(80.0, rel=1e-6)
    assert second["short_pct"] == pytest.approx(80.0, rel=1e-6)
    assert first["qup_short_fc"] == pytest.approx(12.0, rel=1e-6)


def test_short_pulse_just_past_the_limit(tmp_path):
    # 11.9 fC against 15 fC is 79.33 %, below the 80 % of row cp_short_pulse
    result = cp_charge.figures(folder(tmp_path, {}, short=(15.0, 11.9)))
    assert result["short_pct"] == pytest.approx(79.333, abs=1e-3)


def test_swallowed_short_pulse(tmp_path):
    # 0.1 fC left of a lone 300 ps up pulse, as the former drivers gave at ss and -40 C
    result = cp_charge.figures(folder(tmp_path, {}, short=(0.1, 15.0)))
    assert result["short_pct"] < 1


def test_missing_short_pulse_fails(tmp_path):
    path = folder(tmp_path, {})
    (path / "cp_charge_600_short_dn.txt").unlink()
    with pytest.raises(ValueError, match="no waveform file"):
        cp_charge.figures(path)


# ------------------------------------------------------------------------------
# Wrong sense, missing and garbled input
# ------------------------------------------------------------------------------

def test_up_that_lowers_the_output_fails(tmp_path):
    with pytest.raises(ValueError, match="up must raise"):
        cp_charge.figures(folder(tmp_path, {600: (-50.0, 50.0, 0.0)}))


def test_dn_that_raises_the_output_fails(tmp_path):
    with pytest.raises(ValueError, match="dn must lower"):
        cp_charge.figures(folder(tmp_path, {600: (50.0, -50.0, 0.0)}))


def test_missing_waveform_fails(tmp_path):
    path = folder(tmp_path, {})
    (path / "cp_charge_900_both.txt").unlink()
    with pytest.raises(ValueError, match="no waveform file"):
        cp_charge.figures(path)


def test_missing_load_fails(tmp_path):
    path = folder(tmp_path, {})
    (path / "cp_charge_cload.txt").unlink()
    with pytest.raises(ValueError, match="no load file"):
        cp_charge.figures(path)


def test_garbled_waveform_fails(tmp_path):
    path = folder(tmp_path, {})
    (path / "cp_charge_600_dn.txt").write_text((CASES / "cp_charge_garbled.txt").read_text())
    with pytest.raises(ValueError, match="unparsed waveform line"):
        cp_charge.figures(path)


def test_waveform_that_ends_early_fails(tmp_path):
    path = folder(tmp_path, {})
    lines = (path / "cp_charge_300_up.txt").read_text().splitlines()
    (path / "cp_charge_300_up.txt").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(ValueError, match="outside the waveform"):
        cp_charge.figures(path)


def test_time_that_does_not_rise_fails(tmp_path):
    path = folder(tmp_path, {})
    lines = (path / "cp_charge_300_base.txt").read_text().splitlines()
    (path / "cp_charge_300_base.txt").write_text("\n".join(lines[:3] + lines[2:]) + "\n")
    with pytest.raises(ValueError, match="time does not rise"):
        cp_charge.figures(path)


def test_post_step_exits_non_zero_on_a_missing_folder(tmp_path, capsys):
    assert cp_charge.main([str(tmp_path / "nothing")]) == 1
    assert "cp_charge:" in capsys.readouterr().err
