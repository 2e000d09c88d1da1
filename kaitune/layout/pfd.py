# ============================================================================
# pfd.py  Phase detector and lock detector layout from its netlist
# ============================================================================

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.dirname(os.path.dirname(HERE))]
from kaitune.layout import rows

# ----------------------------------------------------------------------------
# Order along the rows
# ----------------------------------------------------------------------------

# Three groups in order along the rows, the upper row running back from right to left: the
# PFD flops with their reset path and output buffers, then the window delays, arbiters and
# flops, then the lock detector with its clock inverter. The netlist lists the lock detector
# in synthesis order, so each group is ordered by the nets its cells share, and a cell that
# comes or goes with the record keeps to its group.
GROUPS = [
    rows.Linked("xtie", "xf[ud]", "xboth", "xr*", "xo[ud]"),
    rows.Linked("xu[rd]", "xw*", "xa[ud]", "xb[ud]", "xi[ud]", "xj[ud]", "xk*", "xg[ud]"),
    rows.Linked("xcb", "xld_*"),
]

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# up and dn run side by side to the edge; a free track on either side keeps the earlier
# output from pulling the later one's edge, which cut the gain near zero error by 15 %.
SPACED = ["up", "dn"]

rows.build("pfd", GROUPS, *rows.inputs(globals(), "pfd"), spaced=SPACED)
