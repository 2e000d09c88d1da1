# ============================================================================
# vco.py  Ring VCO layout from its netlist and sizing record
# ============================================================================

import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(os.path.dirname(HERE))]
import kit
import route

CELL    = "vco"
NETLIST = globals().get("netlist", "netlist/vco.spice")
RECORD  = globals().get("record", "kaitune/records/vco.toml")
OUTPUT  = globals().get("out", "build/gds/vco.gds")

# ----------------------------------------------------------------------------
# Placement, rows from the bottom up
# ----------------------------------------------------------------------------

# Stages in the order s3 s2 s4 s1, so that p2/n2 lie beside the slicers on the left and no
# ring node crosses more than one other stage.
STAGES  = ["s3", "s2", "s4", "s1"]
SLICERS = ["ba", "bb"]
RING_N  = ["mna", "mnla", "mnlb", "mnb"]
RING_P  = ["mpa", "mpla", "mplb", "mpb"]

PLACEMENT = [
    ("cmim", ["cb"]),
    ("rppd", ["rb"]),
    ("rppd", ["rv"]),
    ("nmos", ["mo", "mf", "md0", "md1", "me0", "me1"]),
    ("nmos", ["md2", "me2", "ms0", "ms1", "ms2"]),
    ("nmos", ["mb1", "mb2", "mbr", "msn", "msi", "mv", "mn1", "mn3"]),
    ("pmos", ["mbd", "mbm", "mbn", "msp", "mp1", "mp2", "mp3", "mp4"]),
    ("rppd", ["ba.rf"]),
    ("rppd", ["bb.rf"]),
    ("cmim", [f"{slicer}.cc" for slicer in SLICERS]),
    ("nmos", [f"{slicer}.{name}" for slicer in SLICERS for name in ("mn1", "mn2")]
             + [f"{stage}.{name}" for stage in STAGES for name in RING_N] + ["mk0", "mk1", "mn4"]),
    ("pmos", [f"{slicer}.{name}" for slicer in SLICERS for name in ("mp1", "mp2")]
             + [f"{stage}.{name}" for stage in STAGES for name in RING_P], "flipped"),
]

# vg carries the whole ring current
WIDTHS = {"vg": 3}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

with open(RECORD, "rb") as file:
    record = tomllib.load(file)
ports, devices = route.flatten(NETLIST, CELL, record)

layout, top = kit.new_layout(CELL)
rows = route.place_rows(layout, CELL, devices, PLACEMENT)
size = route.route(top, rows, ports, WIDTHS)
print(f"{CELL}: {len(devices)} devices in {len(rows)} rows, {size.width():.2f} x {size.height():.2f} um")
kit.save(layout, OUTPUT)
