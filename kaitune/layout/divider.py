# ============================================================================
# divider.py  Ripple divider layout from its netlist
# ============================================================================

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.dirname(os.path.dirname(HERE))]
from kaitune.layout import rows, tspc

# ----------------------------------------------------------------------------
# Order along the row
# ----------------------------------------------------------------------------

# The tie cell and the three flops on clk (both synchroniser stages and the TSPC first stage)
# come first, so that the clk track runs from the port on the left edge over them only. The
# TSPC cell has its clk and rst pins at its left edge, next to the synchroniser.
GROUPS = [
    "xtie",
    "xsync*",
    "xt0",
    "xt*",
    "xob",
]

# clk runs at up to 3.5 GHz beside resetb and run, so it keeps a free track on either side.
SPACED = ["clk"]

# Stage 0 is the project's own cell, drawn from the netlist's subcircuit
OWN = {tspc.NAME: tspc.draw}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

rows.build("divider", GROUPS, *rows.inputs(globals(), "divider"), spaced=SPACED, own=OWN)
