# ==============================================================================
# kaitune/cells/devices.py   Kit devices and modules built from tables
# ==============================================================================

import re

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.primitives import primitives as kit


TERMINALS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "hvnmos": ("d", "g", "s", "b"),
    "hvpmos": ("d", "g", "s", "b"),
    "rppd": ("p", "n", "b"),
    "cmim": ("p", "n"),
}


def device(kind, size):
    """An Hdl21 call of a kit device, sizes in um from a record entry."""
    width, length = size["w"] * µ, size["l"] * µ
    if kind in ("nmos", "pmos"):
        model = kit.LV_NMOS if kind == "nmos" else kit.LV_PMOS
        return model(kit.IhpMosParams(w=width, l=length, ng=int(size.get("ng", 1))))
    if kind in ("hvnmos", "hvpmos"):
        model = kit.HV_NMOS if kind == "hvnmos" else kit.HV_PMOS
        return model(kit.IhpMosHvParams(w=width, l=length, ng=int(size.get("ng", 1))))
    if kind == "rppd":
        # ihp-hdl21's rppd has no bend count, and the layout rows draw straight resistors
        if size.get("b", 0):
            raise ValueError("a bent rppd is not supported; give straight segments in series")
        return kit.RPPD(kit.IhpResParams(w=width, l=length))
    if kind == "cmim":
        return kit.CAP_CMIM(kit.IhpCapParams(w=width, l=length))
    raise ValueError(f"unknown device kind {kind}")


def module(name, ports, instances, sizes, children=None):
    """A module from (instance, kind or child module name, nets) rows; sizes by instance name."""
    children = children or {}
    cell = h.Module(name=name)
    signals = {}
    for port in ports:
        signals[port] = cell.add(h.Port(name=port))

    def signal(net):
        if net not in signals:
            signals[net] = cell.add(h.Signal(name=net))
        return signals[net]

    for instance, kind, nets in instances:
        if kind in children:
            child = children[kind]
            terminals = [port.name for port in child.ports.values()]
            call = child()
        else:
            if instance not in sizes:
                raise ValueError(f"{name}.{instance}: no size in the record")
            terminals = TERMINALS[kind]
            call = device(kind, sizes[instance])
        if len(nets) != len(terminals):
            raise ValueError(f"{name}.{instance}: {len(nets)} nets for {len(terminals)} terminals")
        cell.add(call(**{terminal: signal(net) for terminal, net in zip(terminals, nets)}), name=instance)
    return cell


def units(sizes, prefix, kind, nets):
    """One row per unit device of an array, as many as the record lists under prefix0, prefix1, ..."""
    names = sorted((name for name in sizes if re.fullmatch(rf"{prefix}\d+", name)), key=lambda name: int(name[len(prefix):]))
    if not names:
        raise ValueError(f"the record has no units {prefix}0, {prefix}1, ...")
    return [(name, kind, nets) for name in names]
