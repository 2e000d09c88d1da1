# ==============================================================================
# tests/test_lpf.py          Loop filter values, leakage and precharge
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from kaitune import bench, lpf, records

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "netlist" / "lpf.spice"

# kit values at res_typ and cap_typ
SHEET_RPPD = 260.0       # Ohm per square
END_RPPD   = 35.0        # Ohm um, each end
WIDTH_BIAS = 0.006       # um added to the drawn width
MIM_AREA   = 1.5e-15     # F/um2
MIM_EDGE   = 40e-18      # F/um


def write_admittance(path, frequencies, values):
    lines = [f"{f:.8e} {y.real:.8e} {f:.8e} {y.imag:.8e}" for f, y in zip(frequencies, values)]
    path.write_text("\n".join(lines) + "\n")


FREQUENCIES = np.logspace(4, 7.6, 19)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_fit_recovers_a_known_filter(tmp_path):
    values = lpf.admittance(FREQUENCIES, 5.4e3, 27.4e-12, 2.1e-12, 250.0)
    write_admittance(tmp_path / "lpf_ac.txt", FREQUENCIES, values)
    figures = lpf.figures(tmp_path)
    assert figures["r_kohm"] == pytest.approx(5.4, rel=1e-3)
    assert figures["c1_pf"] == pytest.approx(27.4, rel=1e-3)
    assert figures["c2_pf"] == pytest.approx(2.1, rel=1e-3)
    assert figures["c2_wiring_ohm"] == pytest.approx(250, rel=1e-2)


def test_fit_tells_c1_from_c2_whatever_their_ratio():
    for c1, c2 in ((27.4e-12, 2.1e-12), (2.1e-12, 27.4e-12)):
        values = lpf.admittance(FREQUENCIES, 5.4e3, c1, c2)
        r, fitted_c1, fitted_c2, _ = lpf.fit(FREQUENCIES, values)
        assert (fitted_c1, fitted_c2) == pytest.approx((c1, c2), rel=1e-3)


@pytest.mark.parametrize("ripple, fits", [(0.01, True), (0.03, False)])
def test_fit_error_limit(ripple, fits):
    # an alternating error the four elements cannot follow, under and over the 2 % limit
    values = lpf.admittance(FREQUENCIES, 5.4e3, 27.4e-12, 2.1e-12)
    values = values * (1 + ripple * (-1) ** np.arange(len(values)))
    if fits:
        assert lpf.fit(FREQUENCIES, values)[0] == pytest.approx(5.4e3, rel=0.05)
    else:
        with pytest.raises(ValueError, match="relative error"):
            lpf.fit(FREQUENCIES, values)


def test_a_capacitor_alone_is_not_a_filter():
    values = 2j * np.pi * FREQUENCIES * 10e-12
    with pytest.raises(ValueError):
        lpf.fit(FREQUENCIES, values)


def test_garbled_missing_and_short_files_fail(tmp_path):
    with pytest.raises(ValueError, match="unparsed"):
        lpf.read_admittance(CASES / "lpf_ac_garbled.txt")
    with pytest.raises(ValueError, match="no admittance file"):
        lpf.figures(tmp_path)
    write_admittance(tmp_path / "lpf_ac.txt", FREQUENCIES[:4], lpf.admittance(FREQUENCIES[:4], 5e3, 2e-11, 2e-12))
    with pytest.raises(ValueError, match="fewer than six"):
        lpf.figures(tmp_path)


# ------------------------------------------------------------------------------
# Schematic against the drawn sizes
# ------------------------------------------------------------------------------

def hand_values():
    """R from squares and end resistance, C from plate area and edge."""
    sizes = records.load("lpf")["lpf"]
    resistance = sum(SHEET_RPPD * size["l"] / (size["w"] + WIDTH_BIAS) + 2 * END_RPPD / size["w"]
                     for name, size in sizes.items() if name.startswith("rz"))

    def capacitance(prefix):
        return sum(MIM_AREA * size["w"] * size["l"] + MIM_EDGE * 2 * (size["w"] + size["l"])
                   for name, size in sizes.items() if name.startswith(prefix))

    return resistance, capacitance("cz"), capacitance("cs")


def test_schematic_filter_matches_the_drawn_sizes(tmp_path):
    values = bench.run((ROOT / "benches" / "lpf.sp").read_text(), "tt", tmp_path, netlists=[NETLIST],
                       expect=["leak_na"])
    figures = lpf.figures(tmp_path)
    resistance, c1, c2 = hand_values()
    assert figures["r_kohm"] * 1e3 == pytest.approx(resistance, rel=0.02)
    assert figures["c1_pf"] * 1e-12 == pytest.approx(c1, rel=0.01)
    # the two off switches on vctrl add their junctions to C2, about 70 fF at 120 um
    assert c2 < figures["c2_pf"] * 1e-12 < c2 + 0.1e-12
    assert values["leak_na"] < 0.1


def test_off_switches_leak_within_their_share_at_fast_hot(tmp_path):
    values = bench.run((ROOT / "benches" / "lpf.sp").read_text(), "fast_hot", tmp_path, netlists=[NETLIST],
                       expect=["leak_na", "leak_na_300"])
    assert values["leak_na"] < 2.0
    # at 0.3 V the pulled-up middle nodes push current into vctrl
    assert values["leak_na_300"] > 0


def test_precharge_settles_within_the_count_at_slow_hot(tmp_path):
    values = bench.run((ROOT / "benches" / "lpf_pre.sp").read_text(), "slow_hot", tmp_path, netlists=[NETLIST],
                       expect=["precharge_ns", "vmid_v", "release_mv"])
    assert 0 < values["precharge_ns"] < 64 / 150e6 * 1e9
    assert 0.45 < values["vmid_v"] < 0.75
    assert abs(values["release_mv"]) < 10
