# ==============================================================================
# tests/test_size.py         Loop sizing, filter geometry and corner scoring
# ==============================================================================

from pathlib import Path

import pytest

from kaitune import bench, records, size, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def test_committed_record_is_what_size_writes():
    assert records.path("lpf").read_text() == size.record_text(size.sized_loop())


def test_passive_scales_come_from_the_kit():
    assert size.passive_scales(spec.corner("tt")) == pytest.approx((1.0, 1.0))
    assert size.passive_scales(spec.corner("slow_hot")) == pytest.approx((286 / 260, 1.1))
    assert size.passive_scales(spec.corner("fast_hot")) == pytest.approx((234 / 260, 0.9))


def test_filter_geometry_against_hand_figures():
    # 5.4 kOhm: 70 Ohm of ends, 5330 Ohm of body at 260 Ohm per square of 1.006 um
    assert size.rppd_length(5400) == pytest.approx(5330 / 260 * 1.006, abs=0.01)
    # 27.4 pF in four squares: 6.85 pF each, 1.5 fF/um2 gives about 67.6 um
    side = size.mim_side(27.4e-12, 4)
    assert 4 * (1.5e-3 * side ** 2 + 4 * 40e-6 * side) == pytest.approx(27.4, rel=0.005)
    with pytest.raises(ValueError):
        size.rppd_length(50)


def test_extreme_picks_either_order():
    first, second = {"pm": 50.0, "corner": "a"}, {"pm": 58.0, "corner": "b"}
    for rows in ([first, second], [second, first]):
        assert size.extreme(rows, "pm", min)["corner"] == "a"
        assert size.extreme(rows, "pm", max)["corner"] == "b"
    with pytest.raises(ValueError):
        size.extreme([], "pm", min)


def test_measured_figures_must_be_whole(tmp_path):
    with pytest.raises(ValueError, match="no measured"):
        size.measured(tmp_path / "absent.toml")
    with pytest.raises(ValueError, match="rising bands"):
        size.measured(CASES / "measured_short_band.toml")


def test_scoring_names_the_worst_corner():
    sized, data = size.sized_loop(), size.measured()
    rows = size.score(sized, data)
    assert len(rows) == 4 * 8
    slowest = size.extreme(rows, "bandwidth", min)
    # the least KVCO and the high R and C of wcs make slow_hot the narrowest loop
    assert slowest["corner"] == "slow_hot"
    assert min(row["pm"] for row in rows) > 54


def test_model_lock_time_within_the_row_at_every_corner():
    times = size.lock_times(size.sized_loop(), size.measured())
    assert set(times) == set(spec.corners())
    count = size.TARGET.count / size.TARGET.fref
    for entry in times.values():
        assert entry["time"] is not None and count < entry["time"] < 3.0e-6
        # a calibrated vctrl at the edge of the window lies farther from the precharge
        assert entry["edge"] is not None and entry["time"] <= entry["edge"] * 1.05 < 3.0e-6


def test_precharge_estimate_against_the_transient(tmp_path):
    values = bench.run((ROOT / "benches" / "lpf_pre.sp").read_text(), "slow_hot", tmp_path,
                       netlists=[ROOT / "netlist" / "lpf.spice"], expect=["c1_ns"])
    estimate, _ = size.precharge_estimate(size.switch_width())
    assert estimate * 1e9 == pytest.approx(values["c1_ns"], rel=0.25)


def test_ring_current_estimate_against_the_schematic(tmp_path):
    # band 3 at the tt operating point of the extracted VCO; the schematic runs faster
    values = bench.run((CASES / "vco_ring_current.sp").read_text(), "tt", tmp_path,
                       netlists=[ROOT / "netlist" / "vco.spice"], params={"vc": 0.531, "b0": 1, "b1": 1, "b2": 0},
                       expect=["freq_ghz", "ring_ma"])
    _, current, _ = size.vco_currents("tt", values["freq_ghz"] * 1e9)
    assert current * 1e3 == pytest.approx(values["ring_ma"], rel=0.35)
