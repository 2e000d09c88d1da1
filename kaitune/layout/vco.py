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

STAGES  = ["s1", "s2", "s3", "s4"]
SLICERS = ["ba", "bb"]

PLACEMENT = [
    ("cmim", ["cb"] + [f"{slicer}.cc" for slicer in SLICERS]),
    ("rppd", ["ba.rf"]),
    ("rppd", ["bb.rf"]),
    ("rppd", ["rb"]),
    ("rppd", ["rv"]),
    ("nmos", ["mo", "mf", "md0", "md1", "me0", "me1"]),
    ("nmos", ["md2", "me2", "ms0", "ms1", "ms2"]),
    ("nmos", ["mb1", "mb2", "mbr", "msn", "msi", "mk0", "mk1", "mv", "mn1", "mn3", "mn4"]),
    ("pmos", ["mbd", "mbm", "mbn", "msp", "mp1", "mp2", "mp3", "mp4"]),
    ("nmos", [f"{stage}.{name}" for stage in STAGES for name in ("mna", "mnb", "mnla", "mnlb")]),
    ("pmos", [f"{stage}.{name}" for stage in STAGES for name in ("mpa", "mpb", "mpla", "mplb")]),
    ("nmos", [f"{slicer}.{name}" for slicer in SLICERS for name in ("mn1", "mn2")]),
    ("pmos", [f"{slicer}.{name}" for slicer in SLICERS for name in ("mp1", "mp2")]),
]

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

with open(RECORD, "rb") as file:
    record = tomllib.load(file)
ports, devices = route.flatten(NETLIST, CELL, record)

layout, top = kit.new_layout(CELL)
rows = route.place_rows(layout, CELL, devices, PLACEMENT)
size = route.route(top, rows, ports)
print(f"{CELL}: {len(devices)} devices in {len(rows)} rows, {size.width():.2f} x {size.height():.2f} um")
kit.save(layout, OUTPUT)
