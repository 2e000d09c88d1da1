# ==============================================================================
# tests/test_checks.py       Netlist reader and vctrl gate-area rule
# ==============================================================================

from pathlib import Path

import pytest

from kaitune import checks, netlist

CASES = Path(__file__).parent / "cases"
TEXT = (CASES / "gate_area.spice").read_text()


def test_number_forms():
    assert netlist.number("0.13u") == pytest.approx(0.13e-6)
    assert netlist.number("'2u'") == pytest.approx(2e-6)
    assert netlist.number("1.5meg") == pytest.approx(1.5e6)
    assert netlist.number("4") == 4
    with pytest.raises(ValueError):
        netlist.number("abc")


def test_flatten_names_and_nets():
    devices = {device.name: device for device in netlist.flatten(netlist.read(TEXT), "over")}
    assert set(devices) == {"xm1", "xm2", "xs.xa", "xs.xb", "xr"}
    assert devices["xs.xa"].nodes == ["out", "vctrl", "vss", "vss"]
    assert devices["xm2"].params["w"] == "10u"


def test_area_counts_thin_oxide_only():
    # 20u x 0.13u in the top and 7u x 0.2u in the leaf; the hv device does not count
    assert checks.thin_gate_area_um2(TEXT, "over", "vctrl") == pytest.approx(2.6 + 1.4)


def test_area_just_past_the_limit():
    text = TEXT.replace("w=7u l=0.2u", "w=7.1u l=0.2u")
    with pytest.raises(ValueError, match="above 4.0 um2"):
        checks.vctrl_gate_area(text, "over")


def test_area_at_the_limit():
    assert checks.vctrl_gate_area(TEXT, "over") == pytest.approx(4.0)


def test_multiplier_counts():
    text = TEXT.replace("w=20u l=0.13u ng=4", "w=20u l=0.13u ng=4 m=2")
    assert checks.thin_gate_area_um2(text, "over", "vctrl") == pytest.approx(6.6)


@pytest.mark.parametrize("broken", ["xm1 out vctrl vss vss sg13_lv_nmos l=0.13u", "xm1 out vctrl vss vss nosuchcell"])
def test_garbled_netlist(broken):
    text = TEXT.replace("xm1 out vctrl vss vss sg13_lv_nmos w=20u l=0.13u ng=4", broken)
    with pytest.raises(ValueError):
        checks.thin_gate_area_um2(text, "over", "vctrl")


def test_missing_ends():
    with pytest.raises(ValueError, match="no .ends"):
        netlist.read(TEXT.rstrip().removesuffix(".ends"))


def test_nested_subcircuit():
    with pytest.raises(ValueError, match="inside"):
        netlist.read(TEXT.replace(".ends\n.subckt over", ".subckt over", 1))
