# ==============================================================================
# kaitune/cells/divider.py   Divide-by-8 ripple of toggle flip-flops
# ==============================================================================
# Each stage feeds its own Q_N back to D, so no gate sits in the fastest path. Stage 0 is a
# true single-phase-clock flip-flop of the project's own: the kit's fastest flip-flop, a
# dfrbp_2, stopped dividing between 1.56 and 1.72 GHz at slow_hot once extracted, against
# a top band of 1.56 GHz. Stages 1 and 2 are kit flip-flops.
#
# resetb is released into the stages through two flip-flops on the VCO clock. The stages
# restart from the count 6 (b2 b1 b0 = 110), so the output, b2, falls two counted edges
# after the release and rises six: eight VCO edges after resetb rises, two of them in the
# synchroniser. The restart is then in step with the reference edge that released resetb,
# within one VCO period.
#
# Every stage resets to Q = 0, so a bit that restarts at 1 is read from Q_N:
#   b0 = Q0     stage 1 toggles when b0 falls, so its clock is Q_N0
#   b1 = Q_N1   stage 2 toggles when b1 falls, so its clock is Q1
#   b2 = Q_N2   the output, through a buffer

from kaitune.cells.devices import module
from kaitune.cells.stdcells import flop, logic_module

PORTS = ["vvdd", "vss", "clk", "resetb", "out"]

# ------------------------------------------------------------------------------
# Stage 0: TSPC toggle flip-flop
# ------------------------------------------------------------------------------

# s holds Q_N and feeds stage 1 as D. While rst is high, y is held low and its precharge cut,
# so s is high whatever the clock does; y then stays low until the clock falls, so the first
# toggle after rst falls comes at a rising clock edge even where rst falls with the clock high.
TSPC_PORTS = ["clk", "rst", "q", "qb", "vdd", "vss"]
TSPC = [
    ("p1",  "pmos", ["n1", "s", "vdd", "vdd"]),
    ("p2",  "pmos", ["x", "clk", "n1", "vdd"]),
    ("n1",  "nmos", ["x", "s", "vss", "vss"]),

    ("p3",  "pmos", ["n5", "rst", "vdd", "vdd"]),
    ("p4",  "pmos", ["y", "clk", "n5", "vdd"]),
    ("n2",  "nmos", ["y", "x", "n2", "vss"]),
    ("n3",  "nmos", ["n2", "clk", "vss", "vss"]),
    ("nr",  "nmos", ["y", "rst", "vss", "vss"]),

    ("p5",  "pmos", ["s", "y", "vdd", "vdd"]),
    ("n4",  "nmos", ["s", "clk", "n3", "vss"]),
    ("n5",  "nmos", ["n3", "y", "vss", "vss"]),

    ("pq",  "pmos", ["q", "s", "vdd", "vdd"]),
    ("nq",  "nmos", ["q", "s", "vss", "vss"]),
    ("pqb", "pmos", ["qb", "q", "vdd", "vdd"]),
    ("nqb", "nmos", ["qb", "q", "vss", "vss"]),
]


def tspc(sizes):
    return module("divider_tspc", TSPC_PORTS, TSPC, sizes)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def build(record):
    cells = record["divider"]
    first = tspc(record["divider_tspc"])
    supply = {"VDD": "vvdd", "VSS": "vss"}

    instances = [
        ("tie", "sg13g2_tiehi", {"L_HI": "one", **supply}),
        ("sync1", cells["sync"], flop("clk", "one", "resetb", "s1", "s1b", supply)),
        ("sync2", cells["sync"], flop("clk", "s1", "resetb", "run", "runb", supply)),
        ("t0", first, {"clk": "clk", "rst": "runb", "q": "q0", "qb": "q0b", "vdd": "vvdd", "vss": "vss"}),
        ("t1", cells["stage"], flop("q0b", "q1b", "run", "q1", "q1b", supply)),
        ("t2", cells["stage"], flop("q1", "q2b", "run", "q2", "q2b", supply)),
        ("ob", cells["buffer"], {"A": "q2b", "X": "out", **supply}),
    ]
    return logic_module("divider", PORTS, instances)
