# ==============================================================================
# kaitune/checks.py          Design rules the project sets on its netlists
# ==============================================================================

from kaitune import netlist

THIN_OXIDE = {"sg13_lv_nmos", "sg13_lv_pmos"}
VCTRL_GATE_LIMIT_UM2 = 4.0


def thin_gate_area_um2(text, top, net):
    """Thin-oxide gate area whose gate sits on net, in um2, with fingers and multipliers."""
    area = 0.0
    for device in netlist.flatten(netlist.read(text), top):
        if device.cell not in THIN_OXIDE or device.nodes[1] != net:
            continue
        try:
            width, length = netlist.number(device.params["w"]), netlist.number(device.params["l"])
            count = netlist.number(device.params.get("m", "1"))
        except KeyError as missing:
            raise ValueError(f"{device.name} has no {missing.args[0]}") from None
        area += width * length * count * 1e12
    return area


def vctrl_gate_area(text, top):
    area = thin_gate_area_um2(text, top, "vctrl")
    if area > VCTRL_GATE_LIMIT_UM2:
        raise ValueError(f"{top}: {area:.3f} um2 of thin-oxide gate on vctrl, above {VCTRL_GATE_LIMIT_UM2} um2")
    return area
