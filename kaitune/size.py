# ==============================================================================
# kaitune/size.py            Loop and filter sizing scored per corner
# ==============================================================================

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kaitune import acquire, bench, devices, loop, records, spec, tune

MEASURED = records.FOLDER / "measured.toml"
COMMAND = "kaitune size"

# ------------------------------------------------------------------------------
# Target
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Target:
    bandwidth: float = 4e6        # Hz, open-loop unity gain
    phase_margin: float = 60.0    # deg
    icp: float = 50e-6            # A, the charge pump's current
    n: int = 8
    fref: float = 150e6           # Hz
    kvco_range: tuple = (0.5e9, 1.0e9)
    icp_spread: float = 0.25
    pm_floor: float = 54.0        # deg over the KVCO range and Icp spread
    count: int = 64               # reference periods of precharge after resetb
    settle_mv: float = 5.0        # precharge within this of the mid rail


TARGET = Target()

# ------------------------------------------------------------------------------
# Kit passives
# ------------------------------------------------------------------------------

SHEET_TYPICAL = 260.0     # Ohm per square of rppd, res_typ
END_RPPD      = 35.0      # Ohm um at each end of an rppd
WIDTH_BIAS    = 0.006     # um added to the drawn width of an rppd
MIM_AREA      = 1.5e-3    # pF/um2, cap_typ
MIM_EDGE      = 40e-6     # pF/um
R_WIDTH       = 1.0       # um
R_WIRING      = 110.0     # Ohm of extracted wiring in series with R, at tt
C2_WIRING     = 0.14e-12  # F of switch junctions and wiring on vctrl, at tt
C1_UNITS      = 4
GRID          = 0.05      # um, capacitor sides


def _kit_parameter(library, section, name):
    """A .param of one section of the kit's corner library, such as rsh_rppd in res_wcs."""
    text = (bench.MODELS / library).read_text(errors="replace")
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"the kit's {library} has no section {section}")
    value = re.search(rf"{name}\s*=\s*([-\d.eE+*]+)", match.group(1))
    if not value:
        raise ValueError(f"section {section} of {library} sets no {name}")
    factors = value.group(1).split("*")
    return math.prod(float(factor) for factor in factors)


def passive_scales(corner):
    """(R, C) of a corner over their typical values, read from the kit."""
    sheet = _kit_parameter("cornerRES.lib", f"res_{corner.res}", "rsh_rppd")
    area = _kit_parameter("cornerCAP.lib", f"cap_{corner.cap}", "cap_carea")
    return sheet / SHEET_TYPICAL, area / (MIM_AREA * 1e-12)


# ------------------------------------------------------------------------------
# Measured blocks
# ------------------------------------------------------------------------------


def measured(path=MEASURED):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no measured figures {path}")
    with open(path, "rb") as file:
        data = tomllib.load(file)
    for name in spec.corners():
        entry = data.get(name)
        if entry is None:
            raise ValueError(f"{path.name} has no corner {name}")
        bands = entry.get("bands", [])
        if len(bands) != tune.BANDS or any(len(band) != 2 or not 0 < band[0] < band[1] for band in bands):
            raise ValueError(f"{path.name}: corner {name} needs {tune.BANDS} rising bands of two frequencies")
        for side in ("iup", "idn"):
            if len(entry.get(side, [])) != 3 or min(entry[side]) <= 0:
                raise ValueError(f"{path.name}: corner {name} needs three positive {side} currents")
    icp = data.get("crossings", {}).get("icp", [])
    if len(icp) != 2 or min(icp) <= 0:
        raise ValueError(f"{path.name}: crossings need the lowest and highest Icp")
    return data


def band_kvco(band):
    """Secant KVCO in Hz/V of a band given in GHz at 0.3 V and 0.9 V."""
    return (band[1] - band[0]) * 1e9 / (tune.VCTRL_HIGH - tune.VCTRL_LOW)


def operating_band(bands):
    """Band code and vctrl that put 1.2 GHz nearest mid-range, as tune.operating_point."""
    values = {f"band{code}{level}": band[index] for code, band in enumerate(bands)
              for index, level in enumerate(("_lo", "_hi"))}
    return tune.operating_point(values)


def _interpolated(points, values):
    def current(voltage):
        if voltage <= points[0]:
            return values[0]
        for index in range(1, len(points)):
            if voltage <= points[index]:
                share = (voltage - points[index - 1]) / (points[index] - points[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]
    return current


# ------------------------------------------------------------------------------
# Loop values and their corners
# ------------------------------------------------------------------------------


PM_STEP  = 0.5    # deg
PM_STEPS = 40


def centre_kvco(target=TARGET):
    """KVCO that puts the nominal loop gain at the geometric centre of the KVCO range and
    the Icp spread, so the crossover moves equally far down and up."""
    low, high = target.kvco_range
    spread = math.sqrt((1 - target.icp_spread) * (1 + target.icp_spread))
    return math.sqrt(low * high) * spread


def sized_loop(target=TARGET, data=None):
    """The loop of the target at the centred KVCO, its phase margin raised in steps until
    the worst corner of the box and of the crossings' Icp keeps the floor; a count of
    steps bounds the search."""
    data = measured() if data is None else data
    kvco = centre_kvco(target)
    margin = target.phase_margin
    for _ in range(PM_STEPS):
        sized = loop.design(target.bandwidth, margin, target.icp, kvco, target.n, target.fref)
        worst = min(box(sized, target)["pm"], extreme(crossings(sized, data), "pm", min)["pm"])
        if worst >= target.pm_floor:
            return sized
        margin += PM_STEP
    raise ValueError(f"no phase margin from {target.phase_margin:g} to {margin:g} deg keeps "
                     f"{target.pm_floor:g} deg at the worst corner")


def at_corner(sized, corner, icp, kvco):
    r_scale, c_scale = passive_scales(corner)
    return loop.Loop(icp=icp, kvco=kvco, n=sized.n, r=sized.r * r_scale, c1=sized.c1 * c_scale,
                     c2=sized.c2 * c_scale, fref=sized.fref)


def score(sized, data):
    """One row per corner and band code: the loop with that corner's passives, Icp at 0.6 V
    (mean of up and down) and that band's KVCO."""
    rows = []
    for name, corner in spec.corners().items():
        entry = data[name]
        icp = 0.5 * (entry["iup"][1] + entry["idn"][1]) * 1e-6
        for code, band in enumerate(entry["bands"]):
            model = at_corner(sized, corner, icp, band_kvco(band))
            rows.append({"corner": name, "band": code, "icp": icp, "kvco": model.kvco,
                         "bandwidth": loop.unity_gain(model), "pm": loop.phase_margin(model)})
    return rows


def extreme(rows, key, pick):
    """The row with the least (pick=min) or greatest (pick=max) value of key."""
    if not rows:
        raise ValueError("no rows to score")
    return pick(rows, key=lambda row: row[key])


def box(sized, target=TARGET):
    """Least phase margin over the KVCO range, Icp spread and wcs and bcs passives."""
    worst = None
    for name, corner in spec.corners().items():
        for kvco in target.kvco_range:
            for share in (1 - target.icp_spread, 1 + target.icp_spread):
                model = at_corner(sized, corner, target.icp * share, kvco)
                row = {"corner": name, "kvco": kvco, "icp": model.icp, "pm": loop.phase_margin(model),
                       "bandwidth": loop.unity_gain(model)}
                if worst is None or row["pm"] < worst["pm"]:
                    worst = row
    return worst


def crossings(sized, data):
    """Least phase margin with the Icp of the crossings and the extreme band KVCOs."""
    kvcos = [band_kvco(band) for name in spec.corners() for band in data[name]["bands"]]
    rows = []
    for name, corner in spec.corners().items():
        for icp in data["crossings"]["icp"]:
            for kvco in (min(kvcos), max(kvcos)):
                model = at_corner(sized, corner, icp * 1e-6, kvco)
                rows.append({"corner": name, "icp": icp * 1e-6, "kvco": kvco,
                             "pm": loop.phase_margin(model), "bandwidth": loop.unity_gain(model)})
    return rows


CALIBRATED_WINDOW = (0.45, 0.75)   # V, where calibration may leave 1.2 GHz


def lock_times(sized, data, target=TARGET):
    """Model lock time per corner from a precharge to vdd/2.

    "band" runs at the band calibration would pick on the measured bands, "edge" puts
    1.2 GHz at either end of the calibrated window with that band's KVCO, and keeps the
    longer. The precharge lasts the controller's count; the bias settles within it, so no
    further settling time is added. The divider starts in step with the reference and
    half a period late, and the longer time is kept."""
    result = {}
    count_time = target.count / target.fref
    output = target.n * target.fref
    for name, corner in spec.corners().items():
        entry = data[name]
        code, _ = operating_band(entry["bands"])
        low, high = (value * 1e9 for value in entry["bands"][code])
        kvco = (high - low) / (tune.VCTRL_HIGH - tune.VCTRL_LOW)
        icp = 0.5 * (entry["iup"][1] + entry["idn"][1]) * 1e-6
        model = at_corner(sized, corner, icp, kvco)
        points = [0.3, 0.6, 0.9]
        up = _interpolated(points, [value * 1e-6 for value in entry["iup"]])
        down = _interpolated(points, [value * 1e-6 for value in entry["idn"]])

        def longest(f0, v0):
            vco = acquire.linear_vco(model, f0=f0, v0=v0,
                                     band=(f0 - kvco * v0, f0 + kvco * (corner.vdd - v0)), vdd=corner.vdd)
            times = []
            for skew in (0.0, 0.5 / target.fref):
                time, _ = acquire.lock_time(model, count_time, settle=0.0, vctrl=corner.vdd / 2, vco=vco,
                                            up=up, down=down, skew=skew, vdd=corner.vdd)
                if time is None:
                    return None
                times.append(time)
            return max(times)

        edges = [longest(output, edge) for edge in CALIBRATED_WINDOW]
        result[name] = {"band": code, "kvco": kvco, "time": longest(low, tune.VCTRL_LOW),
                        "edge": None if None in edges else max(edges)}
    return result


# ------------------------------------------------------------------------------
# Filter geometry
# ------------------------------------------------------------------------------


def rppd_length(resistance, width=R_WIDTH):
    """Drawn length in um of a straight rppd of width um at res_typ."""
    body = resistance - 2 * END_RPPD / width
    if body <= 0:
        raise ValueError(f"{resistance:.4g} Ohm is below the two ends of a {width} um rppd")
    return round(body * (width + WIDTH_BIAS) / SHEET_TYPICAL, 2)


def mim_side(capacitance, units=1):
    """Side in um of each of units square cmim that together give capacitance (F)."""
    share = capacitance * 1e12 / units
    side = (-4 * MIM_EDGE + math.sqrt((4 * MIM_EDGE) ** 2 + 4 * MIM_AREA * share)) / (2 * MIM_AREA)
    return round(round(side / GRID) * GRID, 3)


# ------------------------------------------------------------------------------
# Precharge switch width from the device tables
# ------------------------------------------------------------------------------

SWITCH_FINGER  = 5.0      # um
SWITCH_STEP    = 10.0     # um
SWITCH_STEPS   = 20
COUNT_SHARE    = 0.5      # of the precharge count, for the estimate at slow_hot
SWITCH_LENGTH  = 0.13
SWITCH_VDS     = 0.05     # V across an on switch near the end of precharge
DIVIDER        = {"rt0": {"w": 2, "l": 15}, "rb0": {"w": 2, "l": 15}}


def switch_width(target=TARGET):
    """Narrowest T-switch, in steps of 10 um, whose estimated precharge at slow_hot takes at
    most half the count; the other half covers the slower crossings and extraction."""
    width = SWITCH_STEP
    for _ in range(SWITCH_STEPS):
        if precharge_estimate(width, target)[0] <= COUNT_SHARE * target.count / target.fref:
            return width
        width += SWITCH_STEP
    raise ValueError(f"no T-switch up to {width:g} um precharges C1 within the count")


def precharge_estimate(width, target=TARGET, corner_name="slow_hot"):
    """(estimated precharge time in s, on-resistance of one device in Ohm) of C1 through
    the divider and the two devices of a T-switch, at the corner's passives."""
    corner = spec.corner(corner_name)
    r_scale, c_scale = passive_scales(corner)
    middle = corner.vdd / 2
    table = devices.table("sg13_lv_nmos", corner_name, SWITCH_LENGTH)
    current = table.lookup("id_w", corner.vdd - middle, SWITCH_VDS)
    on = SWITCH_VDS / current / width
    sides = [SHEET_TYPICAL * r_scale * size["l"] / (size["w"] + WIDTH_BIAS) + 2 * END_RPPD / size["w"]
             for size in DIVIDER.values()]
    thevenin = sides[0] * sides[1] / (sides[0] + sides[1])
    tau = (thevenin + 2 * on) * sized_loop(target).c1 * c_scale
    return tau * math.log(middle / (target.settle_mv * 1e-3)), on


# ------------------------------------------------------------------------------
# VCO ring currents from the device tables
# ------------------------------------------------------------------------------

WIRING_FF = 13.0      # fF per ring node, from the extracted layout
VG        = 0.25      # V on the ring's virtual ground
SINK_GM_ID = 8.0      # 1/V of the ring's sink mn4


def _gate_per_um(table, vgs, vds):
    return table.lookup("gm_id", vgs, vds) * table.lookup("id_w", vgs, vds) / (2 * math.pi * table.lookup("ft", vgs, vds))


def vco_currents(corner_name, frequency):
    """(node capacitance F, ring current A at frequency, sink width um) of the record's ring.

    Each of the eight ring nodes is charged once a period through the swing vdd - vg, so
    I = 8 C V f. A node carries the gates of the next stage's inverter and of its own
    stage's latch, drains taken as half the gates on it, and its wiring."""
    corner = spec.corner(corner_name)
    stage = records.load("vco")["vco_stage"]
    half = corner.vdd / 2
    nmos = devices.table("sg13_lv_nmos", corner_name, 0.13)
    pmos = devices.table("sg13_lv_pmos", corner_name, 0.13)
    gates = (stage["mna"]["w"] + stage["mnlb"]["w"]) * _gate_per_um(nmos, half, half) \
        + (stage["mpa"]["w"] + stage["mplb"]["w"]) * _gate_per_um(pmos, half, half)
    node = 1.5 * gates + WIRING_FF * 1e-15
    swing = corner.vdd - VG
    current = 8 * node * swing * frequency
    sink = devices.table("sg13_lv_nmos", corner_name, 0.5)
    vgs = sink.vgs_for("gm_id", SINK_GM_ID, VG)
    return node, current, current / sink.lookup("id_w", vgs, VG)


# ------------------------------------------------------------------------------
# KVCO and Icp from the device tables, against ngspice
# ------------------------------------------------------------------------------

VI_VDS     = 0.5      # V across the V-to-I device mv, drain on the mp1 diode
BIAS_VDS   = 0.5      # V across the charge pump's reference device nv0
CALIBRATION = Path(__file__).resolve().parent / "records" / "calibration.toml"


def rppd_ohm(size, corner):
    r_scale, _ = passive_scales(corner)
    return SHEET_TYPICAL * r_scale * size["l"] / (size["w"] + WIDTH_BIAS) + 2 * END_RPPD / size["w"]


def _width_at(size, length):
    """Width of a device of the table's length that carries the same current, long-channel scaled."""
    return size["w"] * length / size["l"]


def vi_current(corner_name, vctrl):
    """(current A, small-signal transconductance S) of the degenerated V-to-I device mv."""
    corner = spec.corner(corner_name)
    record = records.load("vco")["vco"]
    table = devices.table("sg13_lv_nmos", corner_name, 0.13)
    width = _width_at(record["mv"], 0.13)
    resistance = rppd_ohm(record["rv"], corner)
    low, high = 0.0, vctrl / resistance
    for _ in range(60):
        current = 0.5 * (low + high)
        vgs = vctrl - current * resistance
        if vgs <= table.vgs[0] or table.lookup("id_w", vgs, VI_VDS) * width < current:
            high = current
        else:
            low = current
    current = 0.5 * (low + high)
    gm = table.lookup("gm_id", vctrl - current * resistance, VI_VDS) * current
    return current, gm / (1 + gm * resistance)


def kvco_model(corner_name, band, vctrl):
    """Local KVCO in Hz/V at vctrl: the V-to-I slope, through its mirrors into the ring's tail,
    over 8 C V of the ring (vco_currents)."""
    record = records.load("vco")["vco"]
    _, slope = vi_current(corner_name, vctrl)
    ratio = record["mp2"]["w"] / record["mp1"]["w"]
    copies = record["mf"]["w"] + sum(record[f"me{bit}"]["w"] for bit in range(3) if band >> bit & 1)
    ratio *= copies / record["mn1"]["w"]
    ratio *= record["mp4"]["w"] / record["mp3"]["w"] * record["mn4"]["w"] / record["mn3"]["w"]
    node, _, _ = vco_currents(corner_name, 1.2e9)
    swing = spec.corner(corner_name).vdd - VG
    return ratio * slope / (8 * node * swing)


def icp_model(corner_name):
    """Icp in A from the pump's Vgs-over-R reference: nv0 carries half of the reference current
    (nf0 and the two na units mirror it), and its Vgs sits across the four rdeg segments. The
    eight pu units copy the pa0 diode."""
    corner = spec.corner(corner_name)
    bias = records.load("cp")["cp_bias"]
    pump = records.load("cp")["cp"]
    resistance = sum(rppd_ohm(bias[f"rdeg{index}"], corner) for index in range(4))
    table = devices.table("sg13_lv_nmos", corner_name, 2.0)
    width = _width_at(bias["nv0"], 2.0)
    low, high = 0.0, corner.vdd / resistance
    for _ in range(60):
        current = 0.5 * (low + high)
        vgs = current * resistance
        if vgs > table.vgs[-1] or table.lookup("id_w", vgs, BIAS_VDS) * width > current / 2:
            high = current
        else:
            low = current
    reference = 0.5 * (low + high)
    units = sum(1 for name in pump if re.fullmatch(r"pu\d+", name))
    return reference * units * pump["pu0"]["w"] / bias["pa0"]["w"]


def _pm_and_bandwidth(model):
    return {"pm": loop.phase_margin(model), "fc": loop.unity_gain(model)}


def calibration(path=CALIBRATION):
    if not Path(path).is_file():
        raise ValueError(f"no calibration record {path}; run kaitune calibrate --write")
    return tomllib.loads(Path(path).read_text())


def model_proof(data=None, cal=None):
    """One row per corner: the model's KVCO at the calibrated point and Icp at 0.6 V against
    the calibrate and cp benches on the extracted cells."""
    data = data or measured()
    cal = cal or calibration()
    rows = []
    for name in spec.corners():
        if name not in cal:
            raise ValueError(f"the calibration record has no corner {name}")
        point = cal[name]
        kvco = kvco_model(name, int(point["band"]), float(point["vctrl_v"]))
        icp = icp_model(name)
        measured_icp = 0.5 * (data[name]["iup"][1] + data[name]["idn"][1]) * 1e-6
        rows.append({"corner": name, "band": int(point["band"]), "vctrl": float(point["vctrl_v"]),
                     "kvco_model": kvco, "kvco_sim": float(point["kvco_ghz_v"]) * 1e9,
                     "icp_model": icp, "icp_sim": measured_icp})
    return rows


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------


def lpf_record(sized):
    """The lpf sizing record, read by kaitune/cells/lpf.py and kaitune/layout/lpf.py."""
    c1_side = mim_side(sized.c1, C1_UNITS)
    # the extracted cell adds wiring to R and junctions and wiring to C2 (lpf bench at tt)
    c2_side = mim_side(sized.c2 - C2_WIRING)
    sizes = {"rz0": {"w": R_WIDTH, "l": rppd_length(sized.r - R_WIRING)}}
    sizes.update({f"cz{index}": {"w": c1_side, "l": c1_side} for index in range(C1_UNITS)})
    sizes["cs0"] = {"w": c2_side, "l": c2_side}
    sizes.update(DIVIDER)
    width = switch_width()
    switch = {"w": width, "l": SWITCH_LENGTH, "ng": int(round(width / SWITCH_FINGER))}
    sizes.update({
        "ip":  {"w": 1, "l": 0.13, "ng": 1},
        "in":  {"w": 0.5, "l": 0.13, "ng": 1},
        "gp":  {"w": 1, "l": 0.13, "ng": 1},
        "gn":  {"w": 0.5, "l": 0.13, "ng": 1},
        "ph":  {"w": 20, "l": 0.13, "ng": 4},
        "nf":  {"w": 10, "l": 0.13, "ng": 2},
        "nd":  {"w": 20, "l": 0.13, "ng": 4},
        "sva": switch, "svb": switch, "sca": switch, "scb": switch,
        "hv":  {"w": 0.3, "l": 1, "ng": 1},
        "hc":  {"w": 0.3, "l": 1, "ng": 1},
    })
    return sizes


def _size_text(size):
    return "{" + ", ".join(f"{key} = {value:g}" for key, value in size.items()) + "}"


def record_text(sized, target=TARGET):
    lines = [
        "# " + "=" * 78,
        "# kaitune/records/lpf.toml  Sizing record of the loop filter, sizes in um",
        "# " + "=" * 78,
        f"# Generated by kaitune.size ({COMMAND}) from its default target; do not edit.",
        "",
        "[loop]",
        f"bandwidth_mhz = {target.bandwidth / 1e6:g}",
        f"phase_margin  = {loop.phase_margin(sized):.2f}",
        f"icp_ua        = {sized.icp * 1e6:g}",
        f"kvco_ghz_v    = {sized.kvco / 1e9:g}",
        f"n             = {sized.n}",
        f"r_kohm        = {sized.r / 1e3:.4f}",
        f"c1_pf         = {sized.c1 * 1e12:.4f}",
        f"c2_pf         = {sized.c2 * 1e12:.4f}",
        "",
        "[lpf]",
    ]
    for name, size in lpf_record(sized).items():
        lines.append(f"{name:<3} = {_size_text(size)}")
    return "\n".join(lines) + "\n"


def write_record(sized, target=TARGET):
    path = records.path("lpf")
    path.write_text(record_text(sized, target))
    return path


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def _verdict(margin, target):
    word = "holds" if margin >= target.pm_floor else "BELOW"
    return f"{word} the {target.pm_floor:g} deg floor"


def report(sized, data, target=TARGET):
    lines = ["loop values"]
    lines.append(f"  R {sized.r / 1e3:.3f} kOhm   C1 {sized.c1 * 1e12:.2f} pF   C2 {sized.c2 * 1e12:.3f} pF   "
                 f"Icp {sized.icp * 1e6:g} uA   KVCO {sized.kvco / 1e9:.3f} GHz/V   N {sized.n}")
    lines.append(f"  unity gain {loop.unity_gain(sized) / 1e6:.3f} MHz   phase margin {loop.phase_margin(sized):.2f} deg")

    rows = score(sized, data)
    lines.append("measured corners and bands (extracted VCO and charge pump, passives of the corner)")
    lines.append(f"  {'figure':<22}{'least':>10}  {'at':<18}{'greatest':>10}  {'at':<18}")
    for key, label, scale, unit in (("pm", "phase margin", 1, "deg"), ("bandwidth", "unity gain", 1e-6, "MHz"),
                                    ("kvco", "KVCO", 1e-9, "GHz/V"), ("icp", "Icp", 1e6, "uA")):
        low, high = extreme(rows, key, min), extreme(rows, key, max)
        lines.append(f"  {label + ', ' + unit:<22}{low[key] * scale:>10.3f}  {low['corner'] + ' band ' + str(low['band']):<18}"
                     f"{high[key] * scale:>10.3f}  {high['corner'] + ' band ' + str(high['band']):<18}")

    worst = box(sized, target)
    lines.append(f"  least phase margin over KVCO {target.kvco_range[0] / 1e9:g} to {target.kvco_range[1] / 1e9:g} GHz/V, "
                 f"Icp +/-{target.icp_spread * 100:g} %: {worst['pm']:.2f} deg at {worst['corner']} "
                 f"(KVCO {worst['kvco'] / 1e9:g} GHz/V, Icp {worst['icp'] * 1e6:.1f} uA), "
                 f"{_verdict(worst['pm'], target)}")
    cross = crossings(sized, data)
    low = extreme(cross, "pm", min)
    lines.append(f"  least phase margin at the crossings' Icp {data['crossings']['icp'][0]:g} to "
                 f"{data['crossings']['icp'][1]:g} uA: {low['pm']:.2f} deg at {low['corner']} passives "
                 f"(Icp {low['icp'] * 1e6:.1f} uA, KVCO {low['kvco'] / 1e9:.3f} GHz/V), {_verdict(low['pm'], target)}")

    lines.append("model lock time from the end of the supply ramp (precharge count included), at the "
                 "calibrated band and with 1.2 GHz at either end of the calibrated window")
    for name, entry in lock_times(sized, data, target).items():
        times = ["no lock" if entry[key] is None else f"{entry[key] * 1e6:.3f} us" for key in ("time", "edge")]
        lines.append(f"  {name:<10} band {entry['band']}  KVCO {entry['kvco'] / 1e9:.3f} GHz/V  {times[0]:>9}  "
                     f"window edge {times[1]:>9}")

    width = switch_width(target)
    estimate, on = precharge_estimate(width, target)
    lines.append(f"precharge switches {width:g} um: {on:.0f} Ohm each at slow_hot, "
                 f"C1 settles in about {estimate * 1e9:.0f} ns (count {target.count / target.fref * 1e9:.0f} ns)")

    try:
        proof = model_proof(data)
    except ValueError as error:
        lines.append(f"model against ngspice: not run, {error}")
    else:
        lines.append("model against ngspice (calibrate and cp benches on the extracted cells)")
        lines.append(f"  {'corner':<10}{'band':>5}{'vctrl':>8}{'KVCO model':>12}{'ngspice':>9}{'ratio':>7}"
                     f"{'Icp model':>11}{'ngspice':>9}{'ratio':>7}")
        for row in proof:
            lines.append(f"  {row['corner']:<10}{row['band']:>5}{row['vctrl']:>8.3f}{row['kvco_model'] / 1e9:>12.3f}"
                         f"{row['kvco_sim'] / 1e9:>9.3f}{row['kvco_model'] / row['kvco_sim']:>7.2f}"
                         f"{row['icp_model'] * 1e6:>11.2f}{row['icp_sim'] * 1e6:>9.2f}{row['icp_model'] / row['icp_sim']:>7.2f}")
        measured_rows = [{"corner": row["corner"],
                          **_pm_and_bandwidth(at_corner(sized, spec.corner(row["corner"]), row["icp_sim"], row["kvco_sim"]))}
                         for row in proof]
        worst = extreme(measured_rows, "pm", min)
        lines.append("loop at each corner's calibrated point, measured local KVCO and Icp")
        for row in measured_rows:
            lines.append(f"  {row['corner']:<10} phase margin {row['pm']:.2f} deg  unity gain {row['fc'] / 1e6:.3f} MHz")
        lines.append(f"  worst: {worst['corner']}, {worst['pm']:.2f} deg")

    record = records.load("vco")["vco"]
    lines.append("VCO ring from the device tables (record's ring devices)")
    lines.append(f"  {'corner':<10}{'node fF':>9}{'I at 1.2 GHz, mA':>18}{'I at 1.47 GHz, mA':>19}{'sink W, um':>12}")
    for name in spec.corners():
        node, current, _ = vco_currents(name, 1.2e9)
        _, top, width = vco_currents(name, 1.47e9)
        lines.append(f"  {name:<10}{node * 1e15:>9.1f}{current * 1e3:>18.3f}{top * 1e3:>19.3f}{width:>12.0f}")
    lines.append(f"  record: sink mn4 {record['mn4']['w']:g} um")
    return "\n".join(lines)


def main(arguments=None):
    data = measured()
    sized = sized_loop(data=data)
    path = write_record(sized)
    print(report(sized, data))
    print(f"wrote {path.relative_to(records.FOLDER.parent.parent)}")
    return 0
