# ==============================================================================
# kaitune/cells/cp.py        Replica-matched charge pump with its own bias
# ==============================================================================

from kaitune.cells.devices import module, units

PORTS = ["vdd", "vss", "up", "dn", "cp_out"]


# ------------------------------------------------------------------------------
# Bias: constant-current reference with start-up
# ------------------------------------------------------------------------------

BIAS_PORTS = ["vdd", "vss", "vbp", "vnb"]


def bias(sizes):
    return [
        ("pa0",  "pmos", ["vbp", "vbp", "vdd", "vdd"]),
        ("pc0",  "pmos", ["vfb", "vbp", "vdd", "vdd"]),
        ("pd0",  "pmos", ["vref", "vbp", "vdd", "vdd"]),
        ("pb0",  "pmos", ["vnb", "vbp", "vdd", "vdd"]),
        ("nb0",  "nmos", ["vnb", "vnb", "vss", "vss"]),
        ("nf0",  "nmos", ["vfb", "vfb", "vss", "vss"]),
        *units(sizes, "na", "nmos", ["vbp", "vfb", "vss", "vss"]),
        ("nv0",  "nmos", ["vfb", "vref", "vss", "vss"]),

        # the reference resistor in four straight segments, which the layout lays in rows
        ("rdeg0", "rppd", ["vref", "r1", "vss"]),
        ("rdeg1", "rppd", ["r1", "r2", "vss"]),
        ("rdeg2", "rppd", ["r2", "r3", "vss"]),
        ("rdeg3", "rppd", ["r3", "vss", "vss"]),

        # start-up
        ("su0",  "pmos", ["start", "vss", "vdd", "vdd"]),
        ("su1",  "nmos", ["start", "vnb", "vss", "vss"]),
        ("su2",  "nmos", ["vbp", "start", "vss", "vss"]),
    ]


# ------------------------------------------------------------------------------
# Amplifier: complementary input pairs folded into shared mirrors
# ------------------------------------------------------------------------------

OTA_PORTS = ["vdd", "vss", "inp", "inn", "out", "vbp", "vnb"]
OTA = [
    ("mn1",  "nmos", ["pdp", "inp", "tn", "vss"]),
    ("mn2",  "nmos", ["pdn", "inn", "tn", "vss"]),
    ("mp1",  "pmos", ["ndp", "inp", "tp", "tp"]),
    ("mp2",  "pmos", ["ndn", "inn", "tp", "tp"]),
    ("tn0",  "nmos", ["tn", "vnb", "vss", "vss"]),
    ("tp0",  "pmos", ["tp", "vbp", "vdd", "vdd"]),
    ("pdp0", "pmos", ["pdp", "pdp", "vdd", "vdd"]),
    ("pdn0", "pmos", ["pdn", "pdn", "vdd", "vdd"]),
    ("ndp0", "nmos", ["ndp", "ndp", "vss", "vss"]),
    ("ndn0", "nmos", ["ndn", "ndn", "vss", "vss"]),
    ("pxn0", "pmos", ["ndp", "pdn", "vdd", "vdd"]),
    ("nxp0", "nmos", ["pdp", "ndn", "vss", "vss"]),
    ("po0",  "pmos", ["out", "pdp", "vdd", "vdd"]),
    ("no0",  "nmos", ["out", "ndp", "vss", "vss"]),
]


# ------------------------------------------------------------------------------
# Pump: drivers, mirror arrays, switches, replica and idle-node buffer
# ------------------------------------------------------------------------------

def inverter(name, source, target):
    return [(f"{name}p", "pmos", [target, source, "vdd", "vdd"]), (f"{name}n", "nmos", [target, source, "vss", "vss"])]


def delay_gate(name, source, target):
    """A transmission gate held on, which matches an inverter's delay without inverting."""
    return [(f"{name}p", "pmos", [target, "vss", source, "vdd"]), (f"{name}n", "nmos", [target, "vdd", source, "vss"])]


def pump(sizes):
    return [
        ("bias", "cp_bias", ["vdd", "vss", "vbp", "vnb"]),

        # switch drivers, up and dn with the same stages: true and complement
        # outputs both pass two stages, one of them a held-on transmission gate
        *inverter("iu1", "up", "upa"), *inverter("iu2", "upa", "upt"),
        *delay_gate("tu", "upa", "upc"),
        *inverter("iu3", "upt", "upb"), *inverter("iu4", "upc", "upd"),
        *inverter("id1", "dn", "dna"), *inverter("id2", "dna", "dnt"),
        *delay_gate("td", "dna", "dnc"),
        *inverter("id3", "dnt", "dnb"), *inverter("id4", "dnc", "dnd"),

        # mirror arrays that set Iup and Idn
        *units(sizes, "pu", "pmos", ["psw", "vbp", "vdd", "vdd"]),
        *units(sizes, "nd", "nmos", ["nsw", "vbn", "vss", "vss"]),

        # output and steering switches
        *units(sizes, "sup", "pmos", ["cp_out", "upb", "psw", "vdd"]),
        *units(sizes, "sus", "pmos", ["vbuf", "upd", "psw", "vdd"]),
        *units(sizes, "sdn", "nmos", ["cp_out", "dnd", "nsw", "vss"]),
        *units(sizes, "sds", "nmos", ["vbuf", "dnb", "nsw", "vss"]),

        # replica branch, its node forced to cp_out by the error amplifier
        *units(sizes, "pr", "pmos", ["prep", "vbp", "vdd", "vdd"]),
        ("srp0", "pmos", ["rep", "vss", "prep", "vdd"]),
        ("srn0", "nmos", ["rep", "vdd", "nrep", "vss"]),
        *units(sizes, "nr", "nmos", ["nrep", "vbn", "vss", "vss"]),
        ("err",  "cp_ota", ["vdd", "vss", "rep", "cp_out", "vbn", "vbp", "vnb"]),
        ("cer",  "cmim", ["vbn", "rep"]),

        # idle-node buffer following the replica node
        ("buf",  "cp_ota", ["vdd", "vss", "vbuf", "rep", "obuf", "vbp", "vnb"]),
        *units(sizes, "bop", "pmos", ["vbuf", "obuf", "vdd", "vdd"]),
        *units(sizes, "bon", "nmos", ["vbuf", "vnb", "vss", "vss"]),
        ("cbf",  "cmim", ["obuf", "vbuf"]),
        ("cdv",  "cmim", ["vbuf", "vss"]),
    ]


def build(record):
    children = {
        "cp_bias": module("cp_bias", BIAS_PORTS, bias(record["cp_bias"]), record["cp_bias"]),
        "cp_ota": module("cp_ota", OTA_PORTS, OTA, record["cp_ota"]),
    }
    return module("cp", PORTS, pump(record["cp"]), record["cp"], children)
