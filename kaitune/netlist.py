# ==============================================================================
# kaitune/netlist.py         SPICE subcircuit reader and flattener
# ==============================================================================

import re
from dataclasses import dataclass, field

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "rhigh",
               "cap_cmim", "cap_rfcmim"}
KIT_CELLS = "sg13g2_"   # the kit's standard cells, leaves of a netlist like its devices


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict = field(default_factory=dict)
    owner: str = ""


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    cards: list = field(default_factory=list)


def number(text):
    """A SPICE number such as 0.13u, 4, 1.2e-6 or '2u'."""
    text = text.strip("'\"").lower()
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read(text):
    """{name: Subcircuit} of every .subckt in the text."""
    cells = {}
    current = None
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} inside .subckt {current.name}")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif current is None:
            continue
        elif keyword.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value.strip("'\"")
            current.instances.append(Instance(keyword, positional[:-1], positional[-1], params, current.name))
        else:
            current.cards.append(line)
    if current is not None:
        raise ValueError(f".subckt {current.name} has no .ends")
    return cells


def flatten(cells, top):
    """Kit devices and standard cells of top with hierarchical names and top-level nets."""
    devices = []

    def walk(cell, prefix, nets):
        for instance in cell.instances:
            mapped = [nets.get(node, f"{prefix}{node}") for node in instance.nodes]
            if instance.cell in cells:
                child = cells[instance.cell]
                if len(child.ports) != len(mapped):
                    raise ValueError(f"{prefix}{instance.name}: {len(mapped)} nodes for {len(child.ports)} ports")
                walk(child, f"{prefix}{instance.name}.", dict(zip(child.ports, mapped)))
            elif instance.cell in KIT_DEVICES or instance.cell.startswith(KIT_CELLS):
                devices.append(Instance(prefix + instance.name, mapped, instance.cell, instance.params, cell.name))
            else:
                raise ValueError(f"{prefix}{instance.name}: unknown cell {instance.cell}")

    walk(cells[top], "", {port: port for port in cells[top].ports})
    return devices
