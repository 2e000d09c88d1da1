# ==============================================================================
# tests/test_vco_startup.py  Ring escape from its common-mode latch state
# ==============================================================================

from pathlib import Path

import pytest

from kaitune import bench

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_hot"])
def test_ring_leaves_the_common_mode_latch(tmp_path, corner):
    deck = (ROOT / "benches" / "vco_latch.sp").read_text()
    values = bench.run(deck, corner, tmp_path / corner, netlists=[ROOT / "netlist" / "vco.spice"],
                       expect=["split_pp"])
    # an oscillating stage swings its two sides apart by most of the supply
    assert values["split_pp"] > 0.5
