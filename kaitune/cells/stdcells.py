# ==============================================================================
# kaitune/cells/stdcells.py  The kit's standard cells as Hdl21 external modules
# ==============================================================================
# The cells are used by reference: only their names and port orders are read, from the
# .subckt lines of the kit's SPICE netlist, so an instance netlists in the kit's order.

import os
import re
from functools import cache
from pathlib import Path

import hdl21 as h

LIBRARY = "sg13g2_stdcell"


def spice_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"


def read_ports(text):
    """{cell: [port, ...]} of every .subckt line of a SPICE text."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line without a name: {line!r}")
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise ValueError("no .subckt line in the standard-cell netlist")
    return ports


@cache
def ports():
    path = spice_path()
    if not path.exists():
        raise FileNotFoundError(f"the kit's standard-cell netlist is missing: {path}")
    return read_ports(path.read_text())


@cache
def cell(name):
    """An Hdl21 external module of the kit cell name (for example sg13g2_dfrbp_1)."""
    if not re.fullmatch(r"sg13g2_\w+", name):
        raise ValueError(f"not a cell of {LIBRARY}: {name}")
    table = ports()
    if name not in table:
        raise ValueError(f"{LIBRARY} has no cell {name}")
    return h.ExternalModule(name=name, domain=LIBRARY, desc=f"{LIBRARY} {name}",
                            port_list=[h.Port(name=port) for port in table[name]])


def logic_module(name, ports_of_cell, instances):
    """A module of kit cells from (instance, cell, {cell port: net}) rows; a cell may also be an
    Hdl21 module of the project's own, or an external module that names another cell. Every port of each cell must be given, VDD and VSS
    included, so no pin is left open by omission."""
    module = h.Module(name=name)
    signals = {port: module.add(h.Port(name=port)) for port in ports_of_cell}

    def signal(net):
        if net not in signals:
            signals[net] = module.add(h.Signal(name=net))
        return signals[net]

    for instance, cell_name, connections in instances:
        if isinstance(cell_name, h.Module):
            external, expected, cell_name = cell_name, set(cell_name.ports), cell_name.name
        elif isinstance(cell_name, h.ExternalModule):
            external, expected = cell_name, {port.name for port in cell_name.port_list}
            cell_name = cell_name.name
        else:
            external, expected = cell(cell_name), set(ports()[cell_name])
        if set(connections) != expected:
            missing, extra = sorted(expected - set(connections)), sorted(set(connections) - expected)
            raise ValueError(f"{name}.{instance} ({cell_name}): missing {missing}, unknown {extra}")
        module.add(external()(**{port: signal(net) for port, net in connections.items()}), name=instance)
    return module


def flop(clock, d, reset, q, qn, supply):
    """Connections of a kit flip-flop with reset, dfrbp_1 or dfrbp_2."""
    return {"CLK": clock, "D": d, "RESET_B": reset, "Q": q, "Q_N": qn, **supply}
