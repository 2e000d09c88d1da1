# ==============================================================================
# kaitune/cells/pll.py       Top of the loop with its first controller states
# ==============================================================================
# The blocks are instantiated by name, so that sign-off fills them with their extracted
# netlists. Until the power cell arrives, the gated domain's supply is tied to vdd and
# vdd_logic, which will feed the headers, has no load. wake and resynch are not read yet,
# and the controller holds sleep low.

import hdl21 as h

from kaitune import records
from kaitune.cells import cp, divider, lpf, pfd, vco
from kaitune.cells.stdcells import logic_module
from kaitune.cells.synth import mapped

SOURCES = ["kaitune/logic/pllctrl.v mapped by yosys to sg13g2_stdcell at 1.2 V, 25 C"]

PORTS = ["vdd", "vss", "vdd_logic", "ref", "resetb", "band0", "band1", "band2", "wake", "resynch",
         "out", "lock", "sleep"]
BLOCKS = {"vco": vco.PORTS, "cp": cp.PORTS, "lpf": lpf.PORTS, "divider": divider.PORTS, "pfd": pfd.PORTS}
CONTROLLER_PORTS = ["vdd", "vss", "clk", "rstn", "ld", "pre", "dis", "pfd_rstn", "div_rstn", "lock", "sleep"]


def block(name):
    return h.ExternalModule(name=name, desc=f"the project's {name} cell", port_list=[h.Port(name=port) for port in BLOCKS[name]])


def controller(counts):
    parameters = {"PRECHARGE": counts["precharge_periods"], "DISCHARGE": counts["discharge_periods"]}
    ports = {port: port for port in CONTROLLER_PORTS if port not in ("vdd", "vss")}
    rows = mapped("pllctrl", "pllctrl", "c_", ports, ("vdd", "vss"), parameters)
    return logic_module("pll_ctrl", CONTROLLER_PORTS, rows)


def build(record):
    supply = {"VDD": "vdd", "VSS": "vss"}
    instances = [
        ("vco", block("vco"), {"vdd": "vdd", "vss": "vss", "vctrl": "vctrl", "band0": "band0", "band1": "band1",
                               "band2": "band2", "out": "out", "outb": "outb"}),
        ("cp", block("cp"), {"vdd": "vdd", "vss": "vss", "up": "up", "dn": "dn", "cp_out": "vctrl"}),
        ("lpf", block("lpf"), {"vdd": "vdd", "vss": "vss", "vctrl": "vctrl", "pre": "pre", "dis": "dis"}),
        ("div", block("divider"), {"vvdd": "vdd", "vss": "vss", "clk": "outb", "resetb": "div_rstn", "out": "fb"}),
        ("pfd", block("pfd"), {"vvdd": "vdd", "vss": "vss", "ref": "ref", "div": "fb", "resetb": "pfd_rstn",
                               "up": "up", "dn": "dn", "ld": "ld"}),
        ("rb", record["controller"]["clock_buffer"], {"A": "ref", "X": "refc", **supply}),
        ("ctrl", controller(record["controller"]), {"vdd": "vdd", "vss": "vss", "clk": "refc", "rstn": "resetb",
                                                    "ld": "ld", "pre": "pre", "dis": "dis", "pfd_rstn": "pfd_rstn",
                                                    "div_rstn": "div_rstn", "lock": "lock", "sleep": "sleep"}),
    ]
    return logic_module("pll", PORTS, instances)
