# ==============================================================================
# kaitune/cells/lpf.py       Loop filter with its precharge switches
# ==============================================================================

from kaitune.cells.devices import module, units

PORTS = ["vdd", "vss", "vctrl", "pre"]


# ------------------------------------------------------------------------------
# Filter: series R to C1, shunt C2
# ------------------------------------------------------------------------------

def chain(sizes, prefix, first, last):
    """rppd segments of the record in series from first to last."""
    segments = units(sizes, prefix, "rppd", [])
    nets = [first] + [f"{prefix}n{index}" for index in range(1, len(segments))] + [last]
    return [(name, kind, [nets[index], nets[index + 1], "vss"]) for index, (name, kind, _) in enumerate(segments)]


def filter_devices(sizes):
    return [
        *chain(sizes, "rz", "vctrl", "c1"),
        *units(sizes, "cz", "cmim", ["c1", "vss"]),
        *units(sizes, "cs", "cmim", ["vctrl", "vss"]),
    ]


# ------------------------------------------------------------------------------
# Precharge: gated mid-rail divider and two nmos T-switches
# ------------------------------------------------------------------------------

# While pre is low the middle node of each T-switch is pulled to vdd, so the device on the
# filter side sees its gate below both of its terminals and its channel leakage is cut by
# the negative Vgs, at every vctrl of the working range.
PRECHARGE = [
    ("ip",  "pmos", ["preb", "pre", "vdd", "vdd"]),
    ("in",  "nmos", ["preb", "pre", "vss", "vss"]),

    ("ph",  "pmos", ["rtop", "preb", "vdd", "vdd"]),
    ("nf",  "nmos", ["rbot", "pre", "vss", "vss"]),

    ("sva", "nmos", ["mid", "pre", "tv", "vss"]),
    ("svb", "nmos", ["tv", "pre", "vctrl", "vss"]),
    ("hv",  "pmos", ["tv", "pre", "vdd", "vdd"]),
    ("sca", "nmos", ["mid", "pre", "tc", "vss"]),
    ("scb", "nmos", ["tc", "pre", "c1", "vss"]),
    ("hc",  "pmos", ["tc", "pre", "vdd", "vdd"]),
]


def build(record):
    sizes = record["lpf"]
    devices = filter_devices(sizes) + PRECHARGE
    devices += chain(sizes, "rt", "rtop", "mid") + chain(sizes, "rb", "mid", "rbot")
    return module("lpf", PORTS, devices, sizes)
