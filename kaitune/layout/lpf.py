# ============================================================================
# lpf.py  Loop filter layout from its netlist and sizing record
# ============================================================================

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(os.path.dirname(HERE))]
import route

# ----------------------------------------------------------------------------
# Placement, rows from the bottom up
# ----------------------------------------------------------------------------

# C1 is split into equal units in two rows with C2 at the end of the upper one. The T-switches
# sit in one nmos row, each pair beside its own pull-up in the pmos row above.
PLACEMENT = [
    ("cmim", ["cz0", "cz1"]),
    ("cmim", ["cz2", "cz3", "cs0"]),
    ("rppd", ["rz0", "rt0", "rb0"]),
    ("nmos", ["in", "gn", "nf", "nd", "sva", "svb", "sca", "scb"]),
    ("pmos", ["ip", "gp", "ph", "hv", "hc"]),
]

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

route.build("lpf", PLACEMENT, *route.inputs(globals(), "lpf"), ring="vss")
