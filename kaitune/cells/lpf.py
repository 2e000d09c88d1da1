# ==============================================================================
# kaitune/cells/lpf.py       Loop filter with its precharge switches
# ==============================================================================

from kaitune.cells.devices import module, units

PORTS = ["vdd", "vss", "vctrl", "pre", "dis"]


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
# the negative Vgs, at every vctrl of the working range. The switch gates are driven by a
# small buffer that slows their edges to about 2 ns. dis pulls the mid rail to vss at the start of precharge: an nmos
# switch whose source sits on the mid rail has too little drive to pull a filter charged
# above it down within the count at ss and -40 C.
PRECHARGE = [
    ("ip",  "pmos", ["preb", "pre", "vdd", "vdd"]),
    ("in",  "nmos", ["preb", "pre", "vss", "vss"]),
    ("gp",  "pmos", ["pg", "preb", "vdd", "vdd"]),
    ("gn",  "nmos", ["pg", "preb", "vss", "vss"]),

    ("ph",  "pmos", ["rtop", "preb", "vdd", "vdd"]),
    ("nf",  "nmos", ["rbot", "pre", "vss", "vss"]),
    ("nd",  "nmos", ["mid", "dis", "vss", "vss"]),

    ("sva", "nmos", ["mid", "pg", "tv", "vss"]),
    ("svb", "nmos", ["tv", "pg", "vctrl", "vss"]),
    ("hv",  "pmos", ["tv", "pg", "vdd", "vdd"]),
    ("sca", "nmos", ["mid", "pg", "tc", "vss"]),
    ("scb", "nmos", ["tc", "pg", "c1", "vss"]),
    ("hc",  "pmos", ["tc", "pg", "vdd", "vdd"]),
]


def build(record):
    sizes = record["lpf"]
    devices = filter_devices(sizes) + PRECHARGE
    devices += chain(sizes, "rt", "rtop", "mid") + chain(sizes, "rb", "mid", "rbot")
    return module("lpf", PORTS, devices, sizes)
