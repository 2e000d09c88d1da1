# ==============================================================================
# tests/test_pll.py          Connections of the top
# ==============================================================================

from pathlib import Path

from kaitune import netlist
from kaitune.cells import pll

ROOT = Path(__file__).resolve().parent.parent


def top():
    cells = netlist.read((ROOT / "netlist" / "pll.spice").read_text())
    return cells, {instance.name: instance for instance in cells["pll"].instances}


def pins(instance, ports):
    return dict(zip(ports, instance.nodes))


def test_loop_is_closed_through_every_block():
    _, instances = top()
    vco = pins(instances["xvco"], pll.BLOCKS["vco"])
    cp = pins(instances["xcp"], pll.BLOCKS["cp"])
    lpf = pins(instances["xlpf"], pll.BLOCKS["lpf"])
    divider = pins(instances["xdiv"], pll.BLOCKS["divider"])
    pfd = pins(instances["xpfd"], pll.BLOCKS["pfd"])
    assert vco["vctrl"] == cp["cp_out"] == lpf["vctrl"]
    assert divider["clk"] == vco["outb"] and vco["out"] == "out"
    assert pfd["div"] == divider["out"] and pfd["ref"] == "ref"
    assert (pfd["up"], pfd["dn"]) == (cp["up"], cp["dn"])
    assert [vco[f"band{bit}"] for bit in range(3)] == ["band0", "band1", "band2"]


def test_controller_drives_precharge_and_resets():
    _, instances = top()
    controller = pins(instances["xctrl"], pll.CONTROLLER_PORTS)
    lpf = pins(instances["xlpf"], pll.BLOCKS["lpf"])
    assert (controller["pre"], controller["dis"]) == (lpf["pre"], lpf["dis"])
    assert controller["pfd_rstn"] == pins(instances["xpfd"], pll.BLOCKS["pfd"])["resetb"]
    assert controller["div_rstn"] == pins(instances["xdiv"], pll.BLOCKS["divider"])["resetb"]
    assert controller["ld"] == pins(instances["xpfd"], pll.BLOCKS["pfd"])["ld"]
    assert (controller["rstn"], controller["lock"], controller["sleep"]) == ("resetb", "lock", "sleep")


def test_gated_domain_on_vdd_until_the_headers_arrive():
    _, instances = top()
    assert pins(instances["xpfd"], pll.BLOCKS["pfd"])["vvdd"] == "vdd"
    assert pins(instances["xdiv"], pll.BLOCKS["divider"])["vvdd"] == "vdd"
    assert not any("vdd_logic" in instance.nodes for instance in instances.values())


def test_controller_is_kit_cells_only():
    cells, _ = top()
    kinds = {instance.cell for instance in cells["pll_ctrl"].instances}
    assert kinds and all(kind.startswith(netlist.KIT_CELLS) for kind in kinds)
