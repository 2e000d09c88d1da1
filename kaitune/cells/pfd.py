# ==============================================================================
# kaitune/cells/pfd.py       Tri-state PFD with reset delay and its lock detector
# ==============================================================================
# Two flip-flops with D tied high set up on the reference edge and dn on the divider edge;
# once both are high a nand2, the reset delay and an and2 with resetb clear both. up and
# dn are active high, driven to the charge pump by inverters from Q_N. Driven from Q, the
# nand2's Miller load on the later flop slowed its edge by about 1 ps whenever the other flop
# had already set, which raised the gain at 10 ps errors by 10 %. The window flags take up and
# dn as driven to the pump, so that Q carries only the nand2 on a short wire; with Q also routed to the
# window flops, its edge took 0.5 ns at slow_hot and the lagging edge moved with the leading
# one, which cut the gain near zero error to 0.7.
#
# Lock window: each flag is an arbiter of two cross-coupled nand2, which tells which of two
# rising edges came first with no setup time of its own. up and dn each pass a buffer first,
# so that the arbiters see sharp edges alike rather than the slow edges of the pump's inputs.
# The up side's arbiter takes buffered up delayed by the window chain against buffered dn,
# the dn side's the delayed dn against up, so a flag is high when its output rose more than
# the window chain's delay before the other, that is when the phase error exceeds it. Both
# edges come through a phase flop and an output inverter alike, so the window holds neither
# the phase flops' clock to output nor the reset path, which slow more than a delay chain at
# the low supply and cold, nor a flop's setup time, which is about the window's size. Each
# arbiter output drives one inverter, so that both load it alike; the other inverter's
# output is left open. A flop takes each arbiter's answer on the other buffered output delayed
# by the capture chain, once the arbiter has settled and before the pulses end. The
# count of kaitune/logic/lockdet.v, clocked on the falling reference edge, half a period
# after each comparison, asserts ld after 64 comparisons in a row with both flags low; one
# flag high clears it.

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


def instances(record):
    """[(name, cell, {pin: net})] of the PFD and its lock detector but the mapped count."""
    cells = record["pfd"]
    supply = {"VDD": "vvdd", "VSS": "vss"}
    return [
        ("tie", "sg13g2_tiehi", {"L_HI": "one", **supply}),
        ("fu", cells["phase_flop"], flop("ref", "one", "rst", "upi", "upib", supply)),
        ("fd", cells["phase_flop"], flop("div", "one", "rst", "dni", "dnib", supply)),
        ("both", "sg13g2_nand2_1", {"A": "upi", "B": "dni", "Y": "bothb", **supply}),
        *(chain("rd", cells["reset_delay"], "bothb", "rdly", supply) if cells["reset_delay"] else []),
        ("rs", "sg13g2_and2_1", {"A": "rdly" if cells["reset_delay"] else "bothb", "B": "resetb", "X": "rst",
                                 **supply}),
        ("ou", cells["up_inverter"], {"A": "upib", "Y": "up", **supply}),
        ("od", cells["dn_inverter"], {"A": "dnib", "Y": "dn", **supply}),
        ("ur", cells["sharpen_up"], {"A": "up", "X": "upb", **supply}),
        ("ud", cells["sharpen_dn"], {"A": "dn", "X": "dnb", **supply}),
        *chain("wr", cells["window_up"], "upb", "upw", supply),
        *chain("wd", cells["window_dn"], "dnb", "dnw", supply),
        ("au", "sg13g2_nand2_1", {"A": "upw", "B": "arbu_n", "Y": "arbu", **supply}),
        ("bu", "sg13g2_nand2_1", {"A": "dnb", "B": "arbu", "Y": "arbu_n", **supply}),
        ("ad", "sg13g2_nand2_1", {"A": "dnw", "B": "arbd_n", "Y": "arbd", **supply}),
        ("bd", "sg13g2_nand2_1", {"A": "upb", "B": "arbd", "Y": "arbd_n", **supply}),
        *chain("ku", cells["capture"], "dnb", "cku", supply),
        *chain("kd", cells["capture"], "upb", "ckd", supply),
        ("iu", "sg13g2_inv_1", {"A": "arbu", "Y": "wonu", **supply}),
        ("ju", "sg13g2_inv_1", {"A": "arbu_n", "Y": "lostu", **supply}),
        ("id", "sg13g2_inv_1", {"A": "arbd", "Y": "wond", **supply}),
        ("jd", "sg13g2_inv_1", {"A": "arbd_n", "Y": "lostd", **supply}),
        ("gu", cells["flop"], flop("cku", "wonu", "resetb", "fup", "fupb", supply)),
        ("gd", cells["flop"], flop("ckd", "wond", "resetb", "fdn", "fdnb", supply)),
        ("cb", cells["clock_inverter"], {"A": "ref", "Y": "refc", **supply}),
    ]


def build(record):
    count = mapped("lockdet", "lockdet", "ld_", {"clk": "refc", "rstn": "resetb", "fup": "fup", "fdn": "fdn",
                                                 "ld": "ld"}, ("vvdd", "vss"))
    return logic_module("pfd", PORTS, instances(record) + list(count))
