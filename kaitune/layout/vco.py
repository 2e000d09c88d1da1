# ============================================================================
# vco.py  Ring VCO layout from its netlist and sizing record
# ============================================================================

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(os.path.dirname(HERE))]
import route

# ----------------------------------------------------------------------------
# Placement, rows from the bottom up
# ----------------------------------------------------------------------------

# The ring is a 2 x 2 block, s1 s2 over s4 s3, each pair of stages an nmos row under a flipped
# pmos row. p1/n1 and p3/n3 stay in one channel, p0/n0 and p2/n2 rise between the two at the
# left and right ends. The slicers and their caps sit under s3, which p2/n2 drive.
# vg never enters a channel: the ring nmos sources and the mn4 drains drop onto Metal2 rails,
# joined left of the rows.
UPPER   = ["s1", "s2"]
LOWER   = ["s4", "s3"]
SLICERS = ["ba", "bb"]
RING_N  = ["mna", "mnla", "mnlb", "mnb"]
RING_P  = ["mpa", "mpla", "mplb", "mpb"]


def stages(names, devices):
    return [f"{stage}.{name}" for stage in names for name in devices]


def slicers(devices):
    return [f"{slicer}.{name}" for slicer in SLICERS for name in devices]


PLACEMENT = [
    ("cmim", ["cb"]),
    ("rppd", ["rb"]),
    ("rppd", ["rv"]),
    ("nmos", ["mo", "mf", "md0", "md1", "me0", "me1"]),
    ("nmos", ["md2", "me2", "ms0", "ms1", "ms2"]),
    ("nmos", ["mb1", "mb2", "mbr", "msn", "msi", "mv", "mn1", "mn3", "mn4"], {"rail": "vg"}),
    ("pmos", ["mbd", "mbm", "mbn", "msp", "mp1", "mp2", "mp3", "mp4"]),
    ("rppd", ["ba.rf"]),
    ("rppd", ["bb.rf"]),
    ("nmos", slicers(["mn1", "mn2"]), {"under": "s3.mna"}),
    ("pmos", slicers(["mp1", "mp2"]), "flipped", {"under": "s3.mna"}),
    ("cmim", slicers(["cc"]), {"under": "s3.mna"}),
    ("nmos", stages(LOWER, RING_N), {"rail": "vg"}),
    ("pmos", stages(LOWER, RING_P), "flipped"),
    ("nmos", stages(UPPER, RING_N), {"rail": "vg"}),
    ("pmos", stages(UPPER, RING_P), "flipped"),
]

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

route.build("vco", PLACEMENT, *route.inputs(globals(), "vco"))
