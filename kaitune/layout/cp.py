# ============================================================================
# cp.py  Charge pump layout from its netlist and sizing record
# ============================================================================

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(os.path.dirname(HERE))]
import kit
import route

# ----------------------------------------------------------------------------
# Mirror arrays
# ----------------------------------------------------------------------------

# Each mirror holds three groups of four units, laid out A B C C B A twice so that all three
# share one centre, with a shorted dummy at each end of a row. The pmos mirror is one row with
# the four bias units at its centre; the longer nmos units take two rows, one above the other.
UP       = [["pu0", "pu1", "pu2", "pu3"], ["pu4", "pu5", "pu6", "pu7"]]
UP_REP   = ["pr0", "pr1", "pr2", "pr3"]
DOWN     = [["nd0", "nd1", "nd2", "nd3"], ["nd4", "nd5", "nd6", "nd7"]]
DOWN_REP = ["nr0", "nr1", "nr2", "nr3"]
BIAS     = ["bias.pc0", "bias.pa0", "bias.pb0", "bias.pd0"]


def symmetric(first, second, third, left, right):
    """A B C C B A from units left and right of each group."""
    return [first[left], second[left], third[left], third[right], second[right], first[right]]


# ----------------------------------------------------------------------------
# Placement, rows from the bottom up
# ----------------------------------------------------------------------------

# The output switches share a channel with a mirror row, so psw and nsw stay short. The nmos
# switch row is flipped above the upper nmos mirror row, the pmos mirror above the pmos switches.
OTA_N = ["mn1", "mn2", "ndp0", "ndn0", "nxp0", "no0"]
OTA_P = ["pdp0", "pdn0", "pxn0", "po0", "tp0"]


def amplifiers(devices):
    return [f"{amplifier}.{name}" for amplifier in ("err", "buf") for name in devices]


PLACEMENT = [
    ("cmim", ["cer", "cbf", "cdv"]),
    ("rppd", ["bias.rdeg0", "bias.rdeg1"]),
    ("rppd", ["bias.rdeg2", "bias.rdeg3"]),
    ("nmos", ["bias.nb0", "bias.nf0", "bias.na0", "bias.na1", "bias.nv0", "bias.su1", "bias.su2",
              "err.tn0", "buf.tn0"]),
    ("nmos", [f"bon{index}" for index in range(10)]),
    ("nmos", amplifiers(OTA_N)),
    ("pmos", ["err.mp1", "err.mp2"]),
    ("pmos", ["buf.mp1", "buf.mp2"]),
    ("pmos", amplifiers(OTA_P) + ["bias.su0", "bop0", "bop1"]),
    ("nmos", [kit.DUMMY] + symmetric(*DOWN, DOWN_REP, 0, 1) + [kit.DUMMY]),
    ("nmos", [kit.DUMMY] + symmetric(*DOWN, DOWN_REP, 2, 3) + [kit.DUMMY]),
    ("nmos", ["sdn0", "sdn1", "sds0", "sds1", "srn0"], "flipped"),
    ("pmos", ["sup0", "sup1", "sus0", "sus1", "srp0"]),
    ("nmos", ["iu1n", "iu2n", "tun", "iu3n", "iu4n", "id1n", "id2n", "tdn", "id3n", "id4n"]),
    ("pmos", ["iu1p", "iu2p", "tup", "iu3p", "iu4p", "id1p", "id2p", "tdp", "id3p", "id4p"]),
    ("pmos", [kit.DUMMY] + symmetric(*UP, UP_REP, 0, 1) + BIAS + symmetric(*UP, UP_REP, 2, 3) + [kit.DUMMY],
     "flipped"),
]

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# The up and dn trunks run the height of the cell side by side, so up keeps two trunk places
# clear of dn: 5 fF between them let the PFD's earlier edge pull the later one.
route.build("cp", PLACEMENT, *route.inputs(globals(), "cp"), ring="vss", apart={"up": 2})
