# ==============================================================================
# tests/test_cp_startup.py   Charge-pump bias start-up from a supply ramp
# ==============================================================================

from pathlib import Path

import pytest

from kaitune import bench, cp

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "cp.spice"


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold", "fast_hot"])
def test_bias_starts_from_a_10_ns_ramp(tmp_path, corner):
    dc = tmp_path / "dc"
    bench.run((ROOT / "benches" / "cp.sp").read_text(), corner, dc, netlists=[NETLIST])
    settled = cp.figures(dc)["iup_600mv_ua"]
    start = bench.run((ROOT / "benches" / "cp_start.sp").read_text(), corner, tmp_path / "start",
                      netlists=[NETLIST], expect=["iup_start_ua"])
    # a bias left in its zero-current state would give no up current at all
    assert start["iup_start_ua"] == pytest.approx(settled, rel=0.02)
