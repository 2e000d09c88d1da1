# ============================================================================
# tspc.py  Divider stage-0 TSPC flip-flop as a row cell
# ============================================================================

import math

import klayout.db as db

from kaitune import netlist
from kaitune.layout import kit

NAME   = "divider_tspc"
PORTS  = ["clk", "rst", "q", "qb", "vdd", "vss"]
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# ----------------------------------------------------------------------------
# Row frame, as the kit's sg13g2 cells draw it (um)
# ----------------------------------------------------------------------------

HEIGHT      = 3.78
SITE        = 0.48
RAIL_HALF   = 0.22   # Metal1 rails on y = 0 and y = HEIGHT
TIE_HALF    = 0.15   # Activ of the substrate and NWell ties under the rails
TIE_IMPLANT = 0.18   # half height of the pSD over the substrate tie
TIE_OFFSET  = 0.24   # first tie contact from the left edge, then one a site
IMPLANT_OUT = 0.07   # pSD beyond the cell's sides
WELL_OUT    = 0.24   # NWell beyond the cell's sides
WELL_BOTTOM = 1.75
WELL_TOP    = 4.17
IMPLANT     = (1.76, 3.60)   # pSD band over the pmos row
OUTLINE     = (189, 4)

# ----------------------------------------------------------------------------
# Placement and wiring (um)
# ----------------------------------------------------------------------------

N_BOTTOM     = 0.48   # nmos Activ, its gates 0.30 um above the tie's pSD (pSD.j)
P_TOP        = 3.30   # pmos Activ, so that its PCell's pSD ends with the band at 3.60
EDGE         = 0.12   # content to the cell's sides; the kit keeps 0.105 um or more
PITCH        = 0.51   # least gate pitch, two poly pads 0.21 um apart
ACTIV_SPACE  = 0.21
GATE_TRACK   = 0.26   # Activ edge to the centre of a contact track
TRACK_HALF   = 0.08
PAD_HALF     = 0.15   # poly around a gate contact
CONT_HALF    = 0.08
CONT_END     = 0.13   # Metal1 along a track past a gate contact's centre
BAR_HALF     = 0.065  # poly bars between gates
LANDING_END  = 0.145  # half a via landing along its long axis
LANDING_SIDE = {"Metal1": 0.105, "Metal2": 0.10}
POLY_SPACE   = 0.18
METAL_SPACE  = 0.18
STRIP_HALF   = 0.08
STRAP_WIDE   = 0.13   # an output strap's right side, so that a Via1 fits on it
Y_AREA_HALF  = 0.215  # half length of the y contact's Metal1, for 0.09 um2

# Metal2 stays 0.21 um clear of the rail stacks' pads (rail +/- 0.365) that rows.py may drop
# on any cell's rails.
N_VIA = 0.73
P_VIA = 3.05

# ----------------------------------------------------------------------------
# Devices, left to right
# ----------------------------------------------------------------------------

# Nine gate columns, pmos over nmos. Stage 2 (p3, p4, n2, n3, nr) and stage 1 (p1, p2, n1)
# share diffusion, then stage 3 (p5, n4, n5) and the two output inverters. The drawing is
# made for this topology, so every device's gate and its left diffusion node are checked
# against the netlist; the widths and lengths are the netlist's.
COLUMNS = [
    ("p3", "nr"),
    ("p4", None),
    (None, "n2"),
    ("p2", "n3"),
    ("p1", "n1"),
    ("p5", "n4"),
    (None, "n5"),
    ("pq", "nq"),
    ("pqb", "nqb"),
]
GATES = {"p3": "rst", "nr": "rst", "p4": "clk", "n2": "x", "p2": "clk", "n3": "clk", "p1": "s", "n1": "s",
         "p5": "y", "n4": "clk", "n5": "y", "pq": "s", "nq": "s", "pqb": "q", "nqb": "q"}
LEFT  = {"p3": "vdd", "nr": "vss", "p4": "n5", "n2": "y", "p2": "x", "n3": "n2", "p1": "n1", "n1": "vss",
         "p5": "s", "n4": "s", "n5": "n3", "pq": "q", "nq": "q", "pqb": "vdd", "nqb": "vss"}
SUPPLIES = {"vdd", "vss"}


class Device:
    """A transistor of the subcircuit: its nets, size in um and, once placed, its PCell."""

    def __init__(self, name, kind, drain, gate, source, bulk, width, length):
        self.name = name
        self.kind = kind
        self.nets = (drain, source)
        self.gate = gate
        self.bulk = bulk
        self.width = width
        self.length = length
        self.left = self.right = None
        self.pcell = None
        self.x = None

    def orient(self, left):
        if left not in self.nets:
            raise ValueError(f"x{self.name}: drawn with {left} on its left, but its diffusion nets are "
                             f"{', '.join(self.nets)}")
        self.left = left
        self.right = self.nets[1] if self.nets[0] == left else self.nets[0]

    # shapes of the placed PCell, in the cell's coordinates
    @property
    def active(self):
        return self.pcell.active

    def strip(self, side):
        strips = self.pcell.strips
        return strips[0] if side == "left" else strips[-1]

    def sd(self, side):
        return kit.snap(self.strip(side).center().x)

    @property
    def top(self):
        return self.active.top

    @property
    def bottom(self):
        return self.active.bottom


def devices(cells, name=NAME):
    """{p1: Device, ...} of the subcircuit in a parsed netlist, checked against the drawing."""
    if name not in cells:
        raise ValueError(f"the netlist has no .subckt {name}")
    cell = cells[name]
    if cell.ports != PORTS:
        raise ValueError(f"{name}: ports {' '.join(cell.ports)}, but the drawing has {' '.join(PORTS)}")
    found = {}
    for instance in cell.instances:
        local = instance.name[1:] if instance.name.startswith("x") else instance.name
        if instance.cell not in MODELS:
            raise ValueError(f"{name}.{instance.name}: model {instance.cell} has no drawing here")
        if len(instance.nodes) != 4:
            raise ValueError(f"{name}.{instance.name}: {len(instance.nodes)} nodes for a MOS")
        params = {key: netlist.number(value) for key, value in instance.params.items()}
        for key in ("ng", "m"):
            if params.get(key, 1) != 1:
                raise ValueError(f"{name}.{instance.name}: {key} = {params[key]:g}; the cell draws one finger")
        if "w" not in params or "l" not in params:
            raise ValueError(f"{name}.{instance.name}: no w or l")
        drain, gate, source, bulk = instance.nodes
        found[local] = Device(local, MODELS[instance.cell], drain, gate, source, bulk,
                              round(params["w"] * 1e6, 4), round(params["l"] * 1e6, 4))

    # the drawing's topology
    drawn = {name for column in COLUMNS for name in column if name}
    if set(found) != drawn:
        missing, extra = sorted(drawn - set(found)), sorted(set(found) - drawn)
        raise ValueError(f"{name}: devices differ from the drawing (missing {missing}, not drawn {extra})")
    for device in found.values():
        kind = "pmos" if device.name.startswith("p") else "nmos"
        if device.kind != kind:
            raise ValueError(f"x{device.name}: an {device.kind} where the drawing has an {kind}")
        if device.gate != GATES[device.name]:
            raise ValueError(f"x{device.name}: gate on {device.gate}, drawn on {GATES[device.name]}")
        bulk = "vdd" if kind == "pmos" else "vss"
        if device.bulk != bulk:
            raise ValueError(f"x{device.name}: bulk on {device.bulk}, drawn on {bulk}")
        device.orient(LEFT[device.name])
    return found


# ----------------------------------------------------------------------------
# Column positions
# ----------------------------------------------------------------------------


def _shares(first, second):
    """Two neighbours in a row share diffusion when they meet on one net and are the same size."""
    return first.right == second.left and first.width == second.width and first.length == second.length


def positions(rows, extra=None):
    """Gate centres of the columns, from 0, and the pairs of neighbours that share diffusion.

    rows holds, for each row, a list over the columns of (device, activ width, gate offset,
    left and right strip offsets) or None. extra gives a least distance from the previous
    column. A pair that would share diffusion but cannot sit at its shared pitch is split.
    """
    extra = extra or {}
    count = len(rows[0])
    centres, shared = [0.0], set()
    for column in range(1, count):
        need = centres[-1] + max(PITCH, extra.get(column, 0.0))
        wanted = {}
        for row in rows:
            if row[column] is None:
                continue
            previous = next((index for index in range(column - 1, -1, -1) if row[index] is not None), None)
            if previous is None:
                continue
            device, _, gate, left, _ = row[column]
            before, width, before_gate, _, before_right = row[previous]
            gap = centres[previous] + (width - before_gate) + ACTIV_SPACE + gate
            if previous == column - 1 and _shares(before, device):
                wanted[(before.name, device.name)] = (centres[previous] + (before_right - before_gate)
                                                      + (gate - left), gap)
            else:
                need = max(need, gap)
        # shared pairs at one pitch, or split when another row or rule needs more room
        while wanted:
            pitches = {kit.snap(value[0]) for value in wanted.values()}
            if len(pitches) == 1 and min(pitches) >= kit.snap(need):
                need = min(pitches)
                shared.update(wanted)
                break
            pair = min(wanted, key=lambda key: wanted[key][0])
            need = max(need, wanted.pop(pair)[1])
        centres.append(kit.snap(need))
    return centres, shared


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------


def _box(x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    return db.DBox(x - half_x, y - half_y, x + half_x, y + half_y)


def _contact(cell, x, y):
    """A gate contact: poly pad and cut; the Metal1 is the caller's."""
    kit.rect(cell, "GatPoly", _box(x, y, PAD_HALF))
    kit.rect(cell, "Cont", _box(x, y, CONT_HALF))


def _track(cell, left, right, y, half=TRACK_HALF):
    kit.rect(cell, "Metal1", db.DBox(left, y - half, right, y + half))


def _via(cell, x, y, metal1="x", metal2="y"):
    """Via1 at (x, y); metal1 and metal2 name the axis along which each landing takes its end."""
    kit.rect(cell, "Via1", _box(x, y, kit.VIA_SIZE / 2))
    for metal, axis in (("Metal1", metal1), ("Metal2", metal2)):
        side = LANDING_SIDE[metal]
        half_x, half_y = (LANDING_END, side) if axis == "x" else (side, LANDING_END)
        kit.rect(cell, metal, _box(x, y, half_x, half_y))


def _wire2(cell, x0, y0, x1, y1):
    """Metal2 of minimum width from (x0, y0) to (x1, y1), one of them equal."""
    half = kit.MIN_WIDTH["Metal2"] / 2
    kit.rect(cell, "Metal2", db.DBox(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                                     max(y0, y1) + half))


def _poly(cell, left, bottom, right, top):
    kit.rect(cell, "GatPoly", db.DBox(left, bottom, right, top))


def _frame(cell, width):
    """Outline, rails, ties and the well and implant bands at the kit cells' places."""
    layout = cell.layout()
    cell.shapes(layout.layer(*OUTLINE)).insert(db.DBox(0, 0, width, HEIGHT))
    for y in (0.0, HEIGHT):
        kit.rect(cell, "Metal1", db.DBox(0, y - RAIL_HALF, width, y + RAIL_HALF))
        kit.rect(cell, "Activ", db.DBox(0, y - TIE_HALF, width, y + TIE_HALF))
        for index in range(round(width / SITE)):
            kit.rect(cell, "Cont", _box(TIE_OFFSET + index * SITE, y, CONT_HALF))
    kit.rect(cell, "pSD", db.DBox(-IMPLANT_OUT, -TIE_IMPLANT, width + IMPLANT_OUT, TIE_IMPLANT))
    kit.rect(cell, "pSD", db.DBox(-IMPLANT_OUT, IMPLANT[0], width + IMPLANT_OUT, IMPLANT[1]))
    kit.rect(cell, "NWell", db.DBox(-WELL_OUT, WELL_BOTTOM, width + WELL_OUT, WELL_TOP))


def _pin(cell, box, name):
    kit.rect(cell, "Metal1", box)
    kit.rect(cell, "Metal1", box, kit.PIN)
    label = db.DText(name, db.DTrans(db.DVector(kit.snap(box.center().x), kit.snap(box.center().y))))
    cell.shapes(kit.layer(cell.layout(), "Metal1", kit.TEXT)).insert(label)


# ----------------------------------------------------------------------------
# The cell
# ----------------------------------------------------------------------------


def draw(layout, cells, name=NAME):
    """Draw the subcircuit name of the parsed netlist into layout as a row cell; returns it."""
    found = devices(cells, name)
    if layout.has_cell(name):
        raise ValueError(f"the layout already holds a cell {name}")
    cell = layout.create_cell(name)

    # PCells at the rows' heights, measured for their pitch
    for device in found.values():
        device.pcell = kit.place(cell, device.kind, w=device.width, l=device.length, ng=1)
        active = device.active
        y = N_BOTTOM - active.bottom if device.kind == "nmos" else P_TOP - active.top
        device.pcell.move(-active.left, y)
    rows = []
    for level in (0, 1):
        row = []
        for column in COLUMNS:
            device = found[column[level]] if column[level] else None
            if device is None:
                row.append(None)
                continue
            active, gate = device.active, device.pcell.gates[0].center().x
            row.append((device, active.width(), gate, device.sd("left"), device.sd("right")))
        rows.append(row)

    # stage 3 and the inverters keep room for the clk and s contacts beside their straps
    index = {column[0] or column[1]: number for number, column in enumerate(COLUMNS)}
    extra = {index["p5"]: _clear_of_gate(found["p1"]) + _beside_strap(found["p5"]),
             index["pq"]: _clear_of_gate(found["n5"]) + _beside_strap(found["pq"])}
    centres, shared = positions(rows, extra)

    # columns into place, centred in a whole number of sites
    first = [entry for entry in (rows[0][0], rows[1][0]) if entry]
    last = [entry for entry in (rows[0][-1], rows[1][-1]) if entry]
    left = min(centres[0] - entry[2] for entry in first)
    right = max(centres[-1] - entry[2] + entry[1] for entry in last)
    width = math.ceil((right - left + 2 * EDGE) / SITE - 1e-6) * SITE
    offset = kit.snap((width - (right - left)) / 2 - left)
    for row in rows:
        for column, entry in enumerate(row):
            if entry:
                device, _, gate, _, _ = entry
                device.x = kit.snap(centres[column] + offset)
                device.pcell.move(device.x - (device.active.left + gate), 0)
    width = kit.snap(width)
    _frame(cell, width)
    content = db.DBox(kit.snap(left + offset), 0, kit.snap(right + offset), HEIGHT)

    _wire(cell, found, shared, content, width)
    return cell


def _clear_of_gate(device):
    """Gate centre to the centre of a poly pad beside it."""
    return device.length / 2 + POLY_SPACE + PAD_HALF


def _beside_strap(device):
    """A contact's centre to the gate of a device whose left strip is a strap, with the
    contact's Metal1 clear of the strap."""
    gate = device.pcell.gates[0].center().x
    return CONT_END + METAL_SPACE + STRIP_HALF + (gate - device.strip("left").center().x)


def _check_clear(found, box, net, name):
    """box on Metal1 keeps the Metal1 space from every diffusion strip of another net."""
    for device in found.values():
        for side, other in (("left", device.left), ("right", device.right)):
            if other == net:
                continue
            strip = device.strip(side)
            dx = max(strip.left - box.right, box.left - strip.right, 0.0)
            dy = max(strip.bottom - box.top, box.bottom - strip.top, 0.0)
            if math.hypot(dx, dy) < METAL_SPACE - 1e-9:
                raise ValueError(f"{NAME}: the {name} pin comes within {math.hypot(dx, dy):.3f} um of "
                                 f"x{device.name}'s {side} diffusion")


def levels(n_top, p_bottom):
    """Heights of the wiring between the rows, from the top of the widest nmos and the bottom of
    the widest pmos; raises where they do not fit."""
    low, high = kit.snap(n_top + GATE_TRACK), kit.snap(p_bottom - GATE_TRACK)
    found = {
        "clk": low,
        "s":   high,
        "rst": kit.snap(low + 2 * LANDING_SIDE["Metal1"] + METAL_SPACE),
        "x":   kit.snap(low + TRACK_HALF + METAL_SPACE + LANDING_SIDE["Metal1"]),
        "y":   kit.snap(high - TRACK_HALF - METAL_SPACE - LANDING_SIDE["Metal1"]),
        "q":   kit.snap((low + high) / 2),
    }
    needs = [
        ("the y poly bar over the n4 jog", found["y"] - found["clk"], 2 * BAR_HALF + POLY_SPACE),
        ("the rst pin under the pmos row", p_bottom - found["rst"], LANDING_SIDE["Metal1"] + METAL_SPACE),
        ("the x landing under the pmos row", p_bottom - found["x"], LANDING_SIDE["Metal1"] + METAL_SPACE),
        ("the y landing over the nmos row", found["y"] - n_top, LANDING_SIDE["Metal1"] + METAL_SPACE),
    ]
    for what, room, need in needs:
        if room < need - 1e-9:
            raise ValueError(f"{NAME}: {room:.3f} um for {what}, {need:.3f} um needed; the rows are "
                             f"{p_bottom - n_top:.3f} um apart")
    return found


def _wire(cell, found, shared, content, width):
    n_top = max(device.top for device in found.values() if device.kind == "nmos")
    p_bottom = min(device.bottom for device in found.values() if device.kind == "pmos")
    level = levels(n_top, p_bottom)
    low, high = level["clk"], level["s"]

    def x(name):
        return found[name].x

    def gate(name):
        return found[name].pcell.gates[0]

    def gate_to(name, y):
        """Poly from a gate of one row to y."""
        box = gate(name)
        if found[name].kind == "pmos":
            _poly(cell, box.left, y - BAR_HALF, box.right, box.bottom)
        else:
            _poly(cell, box.left, box.top, box.right, y + BAR_HALF)

    # supplies to the rails, split neighbours joined in their row
    for device in found.values():
        for side, net in (("left", device.left), ("right", device.right)):
            strip = device.strip(side)
            if net == "vdd":
                kit.rect(cell, "Metal1", db.DBox(strip.left, strip.top, strip.right, HEIGHT))
            elif net == "vss":
                kit.rect(cell, "Metal1", db.DBox(strip.left, 0.0, strip.right, strip.bottom))
    for row in ([found[column[0]] for column in COLUMNS if column[0]],
                [found[column[1]] for column in COLUMNS if column[1]]):
        for before, after in zip(row, row[1:]):
            if before.right == after.left and before.right not in SUPPLIES \
                    and (before.name, after.name) not in shared:
                one, two = before.strip("right"), after.strip("left")
                kit.rect(cell, "Metal1", db.DBox(one.left, max(one.bottom, two.bottom), two.right,
                                                 min(one.top, two.top)))

    # gates of both rows
    for top_name, bottom_name in COLUMNS:
        if top_name and bottom_name and found[top_name].gate == found[bottom_name].gate:
            top, bottom = gate(top_name), gate(bottom_name)
            _poly(cell, max(top.left, bottom.left), bottom.top, min(top.right, bottom.right), top.bottom)

    # rst: pin out to the left edge
    _contact(cell, x("p3"), level["rst"])
    pad = _box(0, level["rst"], 0, LANDING_SIDE["Metal1"])
    pad = db.DBox(content.left, pad.bottom, x("p3") + CONT_END, pad.top)
    _check_clear(found, pad, "rst", "rst")
    _pin(cell, pad, "rst")

    # clk: p4 and the p2/n3 column on one track, n4 through a poly jog under the s strap
    gate_to("p4", low)
    _contact(cell, x("p4"), low)
    _contact(cell, x("p2"), low)
    jog = kit.snap(x("p1") + _clear_of_gate(found["p1"]))
    gate_to("n4", low)
    _poly(cell, jog, low - BAR_HALF, gate("n4").right, low + BAR_HALF)
    _contact(cell, jog, low)
    pad = db.DBox(content.left, low - LANDING_SIDE["Metal1"], x("p4"), low + LANDING_SIDE["Metal1"])
    _check_clear(found, pad, "clk", "clk")
    _pin(cell, pad, "clk")
    _track(cell, content.left, jog + CONT_END, low)

    # x: n1's drain by Metal2 along the nmos row, p2's drain down to n2's gate
    gate_to("n2", level["x"])
    _contact(cell, x("n2"), level["x"])
    x_strap = found["p2"].sd("left")
    strip = found["p2"].strip("left")
    kit.rect(cell, "Metal1", db.DBox(strip.left, level["x"], strip.right, strip.bottom))
    _track(cell, x("n2") - CONT_END, x_strap, level["x"])
    _via(cell, x_strap, level["x"], "x", "y")
    x_drain = found["n1"].sd("right")
    _via(cell, x_drain, N_VIA, "y", "x")
    _wire2(cell, x_strap, N_VIA, x_strap, level["x"])
    _wire2(cell, x_strap, N_VIA, x_drain, N_VIA)

    # y: p4 and n2 drains, nr's drain along the nmos row, over the pmos row by Metal2 to stage 3.
    # The contact's pad overlaps n5's gate and is filled over to p5's, leaving no poly notch.
    y_drain = found["n2"].sd("left")
    if abs(found["p4"].sd("right") - y_drain) > 1e-6:
        raise ValueError(f"{NAME}: the p4 and n2 drains do not line up")
    _via(cell, y_drain, N_VIA, "y", "y")
    _via(cell, y_drain, P_VIA, "y", "y")
    y_contact = kit.snap(gate("n5").center().x - PAD_HALF)
    _wire2(cell, y_drain, N_VIA, y_drain, P_VIA)
    _wire2(cell, y_drain, P_VIA, y_contact, P_VIA)
    _wire2(cell, y_contact, P_VIA, y_contact, level["y"])
    gate_to("p5", level["y"])
    gate_to("n5", level["y"])
    _poly(cell, gate("p5").left, level["y"] - BAR_HALF, gate("n5").right, level["y"] + BAR_HALF)
    _poly(cell, gate("p5").left, level["y"] - BAR_HALF, y_contact, level["y"] + PAD_HALF)
    _contact(cell, y_contact, level["y"])
    _via(cell, y_contact, level["y"], "x", "y")
    _track(cell, y_contact - Y_AREA_HALF, y_contact + Y_AREA_HALF, level["y"], LANDING_SIDE["Metal1"])
    jog_top = low + BAR_HALF
    pad_left, pad_bottom = y_contact - PAD_HALF, level["y"] - PAD_HALF
    if math.hypot(max(pad_left - gate("n4").right, 0.0), pad_bottom - jog_top) < POLY_SPACE - 1e-9:
        raise ValueError(f"{NAME}: the y contact comes too near n4's gate")

    # s: p5 and n4 drains straight, the p1/n1 gate on the high track, the inverter through a poly bar
    s_strap = found["p5"].sd("left")
    if abs(found["n4"].sd("left") - s_strap) > 1e-6:
        raise ValueError(f"{NAME}: the p5 and n4 drains do not line up")
    kit.rect(cell, "Metal1", db.DBox(s_strap - STRIP_HALF, found["n4"].top, s_strap + STRIP_HALF,
                                     found["p5"].bottom))
    _contact(cell, x("p1"), high)
    bar = kit.snap(x("n5") + _clear_of_gate(found["n5"]))
    _contact(cell, bar, high)
    _poly(cell, bar, high - BAR_HALF, gate("pq").right, high + BAR_HALF)
    _track(cell, x("p1") - CONT_END, bar + CONT_END, high)

    # q: pq and nq drains straight, over to the pqb/nqb gate
    q_strap = found["pq"].sd("left")
    q_box = db.DBox(q_strap - STRIP_HALF, found["nq"].top, q_strap + STRAP_WIDE, found["pq"].bottom)
    _pin(cell, q_box, "q")
    qb_strap = found["pqb"].sd("right")
    contact = kit.snap(qb_strap - STRIP_HALF - METAL_SPACE - CONT_HALF)
    if contact - PAD_HALF < gate("pq").right + POLY_SPACE - 1e-9:
        raise ValueError(f"{NAME}: no room for the q contact between pq and pqb")
    _contact(cell, contact, level["q"])
    _track(cell, q_strap, contact + CONT_HALF, level["q"])
    kit.rect(cell, "Metal1", _box(contact, level["q"], CONT_HALF, CONT_END))

    # qb: pqb and nqb drains straight
    _pin(cell, db.DBox(qb_strap - STRIP_HALF, found["nqb"].top, qb_strap + STRAP_WIDE, found["pqb"].bottom),
         "qb")

    # supply pins on the rails
    _pin(cell, db.DBox(0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF), "vdd")
    _pin(cell, db.DBox(0, -RAIL_HALF, width, RAIL_HALF), "vss")
    _fill_area(cell)


def _fill_area(cell):
    """Widen each piece of Metal1 under the minimum area, such as the strip of a narrow
    transistor's inner node; Metal1 may lie over the gates beside it."""
    layout = cell.layout()
    layer = kit.layer(layout, "Metal1")
    metal = db.Region(cell.begin_shapes_rec(layer)).merged()
    area = kit.MIN_AREA["Metal1"] / layout.dbu ** 2
    space, step = round(METAL_SPACE / layout.dbu), round(kit.GRID / layout.dbu)
    added = db.Region()
    for polygon in metal.each():
        if polygon.area() >= area:
            continue
        box = polygon.bbox()
        grow = math.ceil((area / box.height() - box.width()) / 2 / step) * step
        wider = box.enlarged(grow, 0)
        others = (metal - db.Region(polygon)) + added
        if not others.interacting(db.Region(wider.enlarged(space - 1, space - 1))).is_empty():
            where = box.to_dtype(layout.dbu)
            raise ValueError(f"{NAME}: no room to bring the Metal1 at {where} to {kit.MIN_AREA['Metal1']} um2")
        cell.shapes(layer).insert(wider)
        added.insert(wider)
