# ==============================================================================
# tests/test_cells.py        Generated netlists and the project's netlist rules
# ==============================================================================

import re
from pathlib import Path

import pytest

from kaitune import cells, checks, netlist, records
from kaitune.cells import pll

ROOT = Path(__file__).resolve().parent.parent
IDEAL = re.compile(r"^[rclviefghb]\w*\s", re.IGNORECASE)


@pytest.mark.parametrize("cell", cells.CELLS)
def test_committed_netlist_is_generated(cell):
    assert (ROOT / "netlist" / f"{cell}.spice").read_text() == cells.netlist_text(cell)


def with_blocks(cell):
    """The cell's netlist text, and for the top also those of the blocks it holds by name."""
    names = [cell] + (list(pll.BLOCKS) if cell == "pll" else [])
    return "\n".join((ROOT / "netlist" / f"{name}.spice").read_text() for name in names)


def merged_record(cell):
    record = dict(records.load(cell))
    for name in pll.BLOCKS if cell == "pll" else []:
        record.update(records.load(name))
    return record


@pytest.mark.parametrize("cell", cells.CELLS)
def test_netlist_holds_kit_devices_only(cell):
    parsed = netlist.read(with_blocks(cell))
    for subcircuit in parsed.values():
        assert not [card for card in subcircuit.cards if IDEAL.match(card)], subcircuit.name
        for instance in subcircuit.instances:
            if instance.cell in parsed:
                assert "m" not in instance.params, f"m= on {subcircuit.name}.{instance.name}"
    assert netlist.flatten(parsed, cell)


@pytest.mark.parametrize("cell", cells.CELLS)
def test_record_sizes_reach_the_netlist(cell):
    parsed = netlist.read(with_blocks(cell))
    record = merged_record(cell)
    for device in netlist.flatten(parsed, cell):
        if device.cell.startswith(netlist.KIT_CELLS):
            continue
        size = record[device.owner][device.name.split(".")[-1][1:]]
        assert netlist.number(device.params["w"]) == pytest.approx(size["w"] * 1e-6)
        assert netlist.number(device.params["l"]) == pytest.approx(size["l"] * 1e-6)


def test_vco_gate_area_on_vctrl():
    text = (ROOT / "netlist" / "vco.spice").read_text()
    assert checks.vctrl_gate_area(text, "vco") <= checks.VCTRL_GATE_LIMIT_UM2


def test_gate_area_on_the_filter_node_of_vco_and_cp():
    # vctrl of the VCO and cp_out of the charge pump are one node in the loop
    vco = checks.thin_gate_area_um2((ROOT / "netlist" / "vco.spice").read_text(), "vco", "vctrl")
    pump = checks.thin_gate_area_um2((ROOT / "netlist" / "cp.spice").read_text(), "cp", "cp_out")
    assert pump == pytest.approx(1.2)
    assert vco + pump <= checks.VCTRL_GATE_LIMIT_UM2


def test_bent_resistor_is_refused():
    from kaitune.cells import devices

    with pytest.raises(ValueError, match="bent rppd"):
        devices.device("rppd", {"w": 0.5, "l": 37, "b": 3})
