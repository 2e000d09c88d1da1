# ==============================================================================
# kaitune/cells/pfd.py       Tri-state PFD with reset delay and its lock detector
# ==============================================================================
# Two flip-flops with D tied high set up on the reference edge and dn on the divider edge;
# once both are high a nand2, the reset delay and an and2 with resetb clear both. up and
# dn are active high, driven to the charge pump by inverters from Q_N. Driven from Q, the
# nand2's Miller load on the later flop slowed its edge by about 1 ps whenever the other flop
# had already set, which raised the gain at 10 ps errors by 10 %. The window flags sample the
# driven outputs, so that Q carries only the nand2 on a short wire; with Q also routed to the
# window flops, its edge took 0.5 ns at slow_hot and the lagging edge moved with the leading
# one, which cut the gain near zero error to 0.7.
#
# Lock window: flag fup samples up one window delay after the reference edge and fdn samples
# dn one window delay after the divider edge. A flag is high when the pulse outlasted the
# window delay, that is when the phase error plus the reset path exceeds it. The count of
# kaitune/logic/lockdet.v, on the reference clock, asserts ld after 64 comparisons in a row
# with both flags low; one flag high clears it.

from kaitune.cells.stdcells import flop, logic_module
from kaitune.cells.synth import mapped

# The lock detector's count is mapped from Verilog by yosys (kaitune.cells.synth).
SOURCES = ["kaitune/logic/lockdet.v mapped by yosys to sg13g2_stdcell at 1.2 V, 25 C"]

PORTS = ["vvdd", "vss", "ref", "div", "resetb", "up", "dn", "ld"]


def chain(prefix, cells, first, last, supply):
    if not cells:
        raise ValueError(f"the delay chain {prefix} is empty")
    if sum(cell.startswith("sg13g2_inv") for cell in cells) % 2:
        raise ValueError(f"the delay chain {prefix} inverts")
    nets = [first] + [f"{prefix}{index}" for index in range(1, len(cells))] + [last]
    return [(f"{prefix}{index}", cell, {"A": nets[index], ("Y" if cell.startswith("sg13g2_inv") else "X"): nets[index + 1],
                                         **supply})
            for index, cell in enumerate(cells)]


def build(record):
    cells = record["pfd"]
    supply = {"VDD": "vvdd", "VSS": "vss"}

    instances = [
        ("tie", "sg13g2_tiehi", {"L_HI": "one", **supply}),
        ("fu", cells["phase_flop"], flop("ref", "one", "rst", "upi", "upib", supply)),
        ("fd", cells["phase_flop"], flop("div", "one", "rst", "dni", "dnib", supply)),
        ("both", "sg13g2_nand2_1", {"A": "upi", "B": "dni", "Y": "bothb", **supply}),
        *(chain("rd", cells["reset_delay"], "bothb", "rdly", supply) if cells["reset_delay"] else []),
        ("rs", "sg13g2_and2_1", {"A": "rdly" if cells["reset_delay"] else "bothb", "B": "resetb", "X": "rst",
                                 **supply}),
        ("ou", cells["up_inverter"], {"A": "upib", "Y": "up", **supply}),
        ("od", cells["dn_inverter"], {"A": "dnib", "Y": "dn", **supply}),
        *chain("wr", cells["window_up"], "ref", "refw", supply),
        *chain("wd", cells["window_dn"], "div", "divw", supply),
        ("gu", cells["flop"], flop("refw", "up", "resetb", "fup", "fupb", supply)),
        ("gd", cells["flop"], flop("divw", "dn", "resetb", "fdn", "fdnb", supply)),
        ("cb", cells["clock_buffer"], {"A": "ref", "X": "refc", **supply}),
        *mapped("lockdet", "lockdet", "ld_", {"clk": "refc", "rstn": "resetb", "fup": "fup", "fdn": "fdn",
                                              "ld": "ld"}, ("vvdd", "vss")),
    ]
    return logic_module("pfd", PORTS, instances)
