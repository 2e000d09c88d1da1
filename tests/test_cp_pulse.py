# ==============================================================================
# tests/test_cp_pulse.py     DC currents against charge per PFD pulse
# ==============================================================================

from pathlib import Path

import pytest

from kaitune import bench, cp

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "cp.spice"
WIDTH = 1e-9


def test_charge_per_pulse_matches_the_dc_currents(tmp_path):
    dc = tmp_path / "dc"
    bench.run((ROOT / "benches" / "cp.sp").read_text(), "tt", dc, netlists=[NETLIST])
    currents = cp.figures(dc)
    pulse = bench.run((ROOT / "benches" / "cp_pulse.sp").read_text(), "tt", tmp_path / "pulse", netlists=[NETLIST],
                      expect=["qup_fc", "qdn_fc"])

    # charge delivered into the output: up positive, dn negative
    expected_up = currents["iup_600mv_ua"] * 1e-6 * WIDTH * 1e15
    expected_dn = -currents["idn_600mv_ua"] * 1e-6 * WIDTH * 1e15
    assert pulse["qup_fc"] == pytest.approx(expected_up, rel=0.2)
    assert pulse["qdn_fc"] == pytest.approx(expected_dn, rel=0.2)

    # the transient mismatch stays near the DC one (0.1 % at tt)
    mean = 0.5 * (pulse["qup_fc"] - pulse["qdn_fc"])
    assert abs(pulse["qup_fc"] + pulse["qdn_fc"]) / mean < 0.02
