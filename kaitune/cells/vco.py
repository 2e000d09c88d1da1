# ==============================================================================
# kaitune/cells/vco.py       Four-stage differential ring VCO with band DAC
# ==============================================================================

from kaitune.cells.devices import module

PORTS = ["vdd", "vss", "vctrl", "band0", "band1", "band2", "out", "outb"]

# ------------------------------------------------------------------------------
# Ring stage: two inverters on the tail node vg, latched by a weak pair
# ------------------------------------------------------------------------------

STAGE_PORTS = ["vdd", "vg", "vss", "ina", "inb", "outa", "outb"]
STAGE = [
    ("mpa",  "pmos", ["outa", "ina", "vdd", "vdd"]),
    ("mna",  "nmos", ["outa", "ina", "vg", "vss"]),
    ("mpb",  "pmos", ["outb", "inb", "vdd", "vdd"]),
    ("mnb",  "nmos", ["outb", "inb", "vg", "vss"]),
    ("mpla", "pmos", ["outa", "outb", "vdd", "vdd"]),
    ("mnla", "nmos", ["outa", "outb", "vg", "vss"]),
    ("mplb", "pmos", ["outb", "outa", "vdd", "vdd"]),
    ("mnlb", "nmos", ["outb", "outa", "vg", "vss"]),
]

# ------------------------------------------------------------------------------
# Output slicer: AC coupled, self-biased inverter, then a driver
# ------------------------------------------------------------------------------

SLICER_PORTS = ["vdd", "vss", "in", "out"]
SLICER = [
    ("cc",  "cmim", ["in", "gate"]),
    ("rf",  "rppd", ["mid", "gate", "vss"]),
    ("mp1", "pmos", ["mid", "gate", "vdd", "vdd"]),
    ("mn1", "nmos", ["mid", "gate", "vss", "vss"]),
    ("mp2", "pmos", ["out", "mid", "vdd", "vdd"]),
    ("mn2", "nmos", ["out", "mid", "vss", "vss"]),
]

# ------------------------------------------------------------------------------
# Top: bias with start-up, V-to-I, band DAC, mirrors, ring and buffers
# ------------------------------------------------------------------------------

TOP = [
    # bias, Vgs over R
    ("mb1", "nmos", ["bx", "by", "vss", "vss"]),
    ("mb2", "nmos", ["bd", "bx", "by", "vss"]),
    ("mbd", "pmos", ["bd", "bd", "vdd", "vdd"]),
    ("mbm", "pmos", ["bx", "bd", "vdd", "vdd"]),
    ("rb",  "rppd", ["by", "vss", "vss"]),
    ("mbn", "pmos", ["nb", "bd", "vdd", "vdd"]),
    ("mbr", "nmos", ["nb", "nb", "vss", "vss"]),
    ("cb",  "cmim", ["bx", "vss"]),

    # start-up
    ("msp", "pmos", ["st", "vss", "vdd", "vdd"]),
    ("msn", "nmos", ["st", "bx", "vss", "vss"]),
    ("msi", "nmos", ["bd", "st", "vss", "vss"]),

    # V-to-I converter
    ("mv",  "nmos", ["sum", "vctrl", "vs", "vss"]),
    ("rv",  "rppd", ["vs", "vss", "vss"]),

    # band DAC, fixed offset and a V-to-I copy per bit
    ("mo",  "nmos", ["bsum", "nb", "vss", "vss"]),
    ("mf",  "nmos", ["bsum", "ni", "vss", "vss"]),
    ("md0", "nmos", ["bsum", "nb", "s0", "vss"]),
    ("md1", "nmos", ["bsum", "nb", "s1", "vss"]),
    ("md2", "nmos", ["bsum", "nb", "s2", "vss"]),
    ("me0", "nmos", ["bsum", "ni", "s0", "vss"]),
    ("me1", "nmos", ["bsum", "ni", "s1", "vss"]),
    ("me2", "nmos", ["bsum", "ni", "s2", "vss"]),
    ("ms0", "nmos", ["s0", "band0", "vss", "vss"]),
    ("ms1", "nmos", ["s1", "band1", "vss", "vss"]),
    ("ms2", "nmos", ["s2", "band2", "vss", "vss"]),

    # mirrors and ring tail
    ("mp1", "pmos", ["sum", "sum", "vdd", "vdd"]),
    ("mp2", "pmos", ["ni", "sum", "vdd", "vdd"]),
    ("mn1", "nmos", ["ni", "ni", "vss", "vss"]),
    ("mp3", "pmos", ["bsum", "bsum", "vdd", "vdd"]),
    ("mp4", "pmos", ["nd", "bsum", "vdd", "vdd"]),
    ("mn3", "nmos", ["nd", "nd", "vss", "vss"]),
    ("mn4", "nmos", ["vg", "nd", "vss", "vss"]),

    # ring, one twist at the last stage
    ("s1", "vco_stage", ["vdd", "vg", "vss", "p0", "n0", "p1", "n1"]),
    ("s2", "vco_stage", ["vdd", "vg", "vss", "p1", "n1", "p2", "n2"]),
    ("s3", "vco_stage", ["vdd", "vg", "vss", "p2", "n2", "p3", "n3"]),
    ("s4", "vco_stage", ["vdd", "vg", "vss", "p3", "n3", "n0", "p0"]),

    # output buffers
    ("ba", "vco_slicer", ["vdd", "vss", "p2", "out"]),
    ("bb", "vco_slicer", ["vdd", "vss", "n2", "outb"]),
]


def build(record):
    stage = module("vco_stage", STAGE_PORTS, STAGE, record["vco_stage"])
    slicer = module("vco_slicer", SLICER_PORTS, SLICER, record["vco_slicer"])
    children = {"vco_stage": stage, "vco_slicer": slicer}
    return module("vco", PORTS, TOP, record["vco"], children)
