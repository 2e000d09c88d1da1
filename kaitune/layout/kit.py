# ============================================================================
# kit.py  SG13G2 layout primitives for analog cells
# ============================================================================

import math
import os
import tomllib

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":       1,
    "GatPoly":     5,
    "Cont":        6,
    "nSD":         7,
    "Metal1":      8,
    "Metal2":     10,
    "pSD":        14,
    "Via1":       19,
    "Via2":       29,
    "Metal3":     30,
    "NWell":      31,
    "Via3":       49,
    "Metal4":     50,
    "Via4":       66,
    "Metal5":     67,
    "TopVia1":   125,
    "TopMetal1": 126,
}
DRAWING = 0
PIN     = 2
TEXT    = 25

# GDS keeps only numbered properties, so the device name goes under attribute 100.
# Magic reads 61, 98 and 99 as instance names and array limits.
DEVICE_PROPERTY = 100
DUMMY           = "dummy"

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]

# ----------------------------------------------------------------------------
# Rules (um, um2)
# ----------------------------------------------------------------------------

GRID = 0.005

MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20,  "Metal3": 0.20,  "Metal4": 0.20,  "Metal5": 0.20,  "TopMetal1": 1.64}
MIN_SPACE = {"Metal1": 0.18, "Metal2": 0.21,  "Metal3": 0.21,  "Metal4": 0.21,  "Metal5": 0.21,  "TopMetal1": 1.64}
MIN_AREA  = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144, "TopMetal1": 0.0}

CONT_SIZE       = 0.16
CONT_SPACE      = 0.18
CONT_ENCLOSURE  = 0.07   # Activ and GatPoly around Cont
GATE_ENDCAP     = 0.18
GATE_PAD_GAP    = 0.22   # Activ edge to gate pad, the Metal1 space of a wide wire
GATE_PAD        = 0.30   # gate pad height
GATE_PAD_HALF   = 0.16   # half the width of a one-contact pad, for 0.09 um2
METAL_ENDCAP    = 0.05   # Metal1 around Cont, any metal around a via, on one axis
METAL_SIDE      = 0.01   # on the other axis, Metal1
VIA_SIDE        = 0.005  # on the other axis, Metal2 to Metal5

VIA_SIZE        = 0.19
VIA_SPACE       = 0.22
VIA_SPACE_ARRAY = 0.29   # arrays of more than 3 by 3

PSD_ENCLOSURE   = 0.03   # of a substrate tie
NWELL_PACTIV    = 0.31   # enclosure of P+ Activ, and space to N+ Activ
NWELL_TIE       = 0.24   # enclosure of an NWell tie, and space to a substrate tie
TAP_WIDTH       = 0.30   # one contact with its Activ enclosure
PTAP_MIN_LENGTH = 0.70   # pSD area of 0.25 um2 on a 0.36 um wide implant

# ----------------------------------------------------------------------------
# Layout and shapes
# ----------------------------------------------------------------------------


def new_layout(top_name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(top_name)


def record(cell_name):
    """The sizing record kaitune/records/CELL.toml of a cell."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "records", f"{cell_name}.toml")
    with open(path, "rb") as file:
        return tomllib.load(file)


def save(layout, path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(path)


def layer(layout, name, purpose=DRAWING):
    return layout.layer(LAYERS[name], purpose)


def snap(value):
    return round(value / GRID) * GRID


def _floor(value):
    return math.floor(value / GRID + 1e-6) * GRID


def snap_box(box):
    return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


def rect(cell, name, box, purpose=DRAWING):
    box = snap_box(box)
    cell.shapes(layer(cell.layout(), name, purpose)).insert(box)
    return box


def enclose(boxes, margin=0.0):
    total = db.DBox()
    for box in boxes:
        total += box
    return total.enlarged(margin, margin)


def _cuts(cell, name, box, size, space):
    """Fill box with a centred array of square cuts; returns the array's extent."""
    pitch = size + space
    columns = max(1, int((box.width() - size) / pitch + 1e-6) + 1)
    rows = max(1, int((box.height() - size) / pitch + 1e-6) + 1)
    x0 = box.left + _floor((box.width() - (columns - 1) * pitch - size) / 2)
    y0 = box.bottom + _floor((box.height() - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(cell, name, db.DBox(x, y, x + size, y + size))
    return db.DBox(x0, y0, x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------


class Device:
    """A placed SG13_dev PCell and its shapes in the parent's coordinates."""

    def __init__(self, instance, kind):
        self.instance = instance
        self.kind = kind

    @property
    def box(self):
        return self.instance.dbbox()

    def move(self, dx, dy):
        self.instance.transform(db.DCplxTrans(dx, dy))

    def boxes(self, name, purpose=DRAWING):
        """Extents of the merged shapes on one layer, sorted by x, then y."""
        layout = self.instance.cell.layout()
        master = layout.cell(self.instance.cell_index)
        region = db.Region(master.begin_shapes_rec(layer(layout, name, purpose)))
        region.transform(self.instance.cplx_trans)
        found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    @property
    def active(self):
        return enclose(self.boxes("Activ"))

    @property
    def strips(self):
        """Metal1 source and drain strips of a MOS, or the two ends of a resistor."""
        return self.boxes("Metal1")

    @property
    def gates(self):
        return self.boxes("GatPoly")


LENGTHS = {"w", "l", "ws", "ps"}


def _parameter(key, value):
    if key in LENGTHS and isinstance(value, (int, float)):
        return f"{value:g}u"
    return value if isinstance(value, str) else str(value)


def place(cell, kind, x=0.0, y=0.0, angle=0, mirror=False, name=None, **params):
    """Place an SG13_dev PCell at (x, y); numbers given for w, l, ws and ps are in um.

    name (a device path such as "mup.u3", or "dummy") is stored on the instance under
    DEVICE_PROPERTY, where the centroid checker finds it in the GDS.
    """
    values = {key: _parameter(key, value) for key, value in params.items()}
    layout = cell.layout()
    master = layout.create_cell(kind, "SG13_dev", values)
    if master is None:
        raise ValueError(f"SG13_dev has no PCell {kind}")
    trans = db.DCplxTrans(1.0, angle, mirror, x, y)
    instance = cell.insert(db.DCellInstArray(master.cell_index(), trans))
    if name is not None:
        instance.set_property(DEVICE_PROPERTY, name)
    return Device(instance, kind)


def gate_contact(cell, device, side="top"):
    """Strap every gate of a MOS with vertical fingers beyond its Activ; returns the Metal1 pad.

    The pad keeps 0.22 um from the Activ edge, where the source and drain strips end, so
    those strips can only leave on the other side or through vias.
    """
    active, gates = device.active, device.gates
    if any(gate.height() <= active.height() for gate in gates):
        raise ValueError("gate_contact needs vertical gate fingers")
    centres = [snap(gate.center().x) for gate in gates]
    half = CONT_SIZE / 2
    if side == "top":
        edge, sign = active.top, 1
    elif side == "bottom":
        edge, sign = active.bottom, -1
    else:
        raise ValueError(f"gate side {side}")

    # poly bar from the finger ends, then contacts and pad; a finger narrower than its
    # contacted source and drain ends short of the usual endcap past the wider Activ
    ends = [gate.top if side == "top" else gate.bottom for gate in gates]
    poly_near = edge + sign * GATE_ENDCAP
    poly_near = min(poly_near, min(ends)) if side == "top" else max(poly_near, max(ends))
    metal_near = edge + sign * GATE_PAD_GAP
    metal_far = metal_near + sign * GATE_PAD
    cut_centre = (metal_near + metal_far) / 2
    poly_far = cut_centre + sign * (half + CONT_ENCLOSURE)
    left = min(min(gate.left for gate in gates), centres[0] - half - CONT_ENCLOSURE)
    right = max(max(gate.right for gate in gates), centres[-1] + half + CONT_ENCLOSURE)
    rect(cell, "GatPoly", db.DBox(left, min(poly_near, poly_far), right, max(poly_near, poly_far)))
    for centre in centres:
        rect(cell, "Cont", db.DBox(centre - half, cut_centre - half, centre + half, cut_centre + half))
    pad = db.DBox(centres[0] - GATE_PAD_HALF, min(metal_near, metal_far),
                  centres[-1] + GATE_PAD_HALF, max(metal_near, metal_far))
    return rect(cell, "Metal1", pad)


# ----------------------------------------------------------------------------
# Vias and wires
# ----------------------------------------------------------------------------


def _pad(array, metal, narrow):
    """Enclosure of a cut array on one metal, grown along its long axis to the minimum area."""
    side = METAL_SIDE if metal == "Metal1" else VIA_SIDE
    side_x = side if narrow == "x" else METAL_ENDCAP
    side_y = side if narrow == "y" else METAL_ENDCAP
    pad = array.enlarged(side_x, side_y)
    area = MIN_AREA[metal] + 0.001
    if pad.area() < area:
        if narrow == "y":
            grow = snap(area / pad.height() + GRID) - pad.width()
            pad = pad.enlarged(grow / 2, 0)
        else:
            grow = snap(area / pad.width() + GRID) - pad.height()
            pad = pad.enlarged(0, grow / 2)
    pad = pad.enlarged(max(0, MIN_WIDTH[metal] - pad.width()) / 2, max(0, MIN_WIDTH[metal] - pad.height()) / 2)
    return snap_box(pad)


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1, narrow=None, space=None):
    """A via array centred at (x, y) on every level from bottom to top; returns {metal: pad}.

    narrow "x" or "y" (or a dict of them by metal) keeps a pad to its side enclosure on that
    axis, so that a single via is as wide as a minimum wire (0.21 um on Metal1, 0.20 um above).
    Such a pad grows along the other axis to the minimum area. space overrides the cut space.
    """
    first, last = METALS.index(bottom), METALS.index(top)
    if last <= first:
        raise ValueError(f"via from {bottom} to {top}")
    if space is None:
        space = VIA_SPACE_ARRAY if columns > 3 and rows > 3 else VIA_SPACE
    pitch = VIA_SIZE + space
    width, height = (columns - 1) * pitch + VIA_SIZE, (rows - 1) * pitch + VIA_SIZE
    x0, y0 = snap(x - width / 2), snap(y - height / 2)
    array = db.DBox(x0, y0, x0 + width, y0 + height)
    pads = {}
    for level in range(first, last):
        for column in range(columns):
            for row in range(rows):
                left, bottom_edge = x0 + column * pitch, y0 + row * pitch
                rect(cell, VIAS[level], db.DBox(left, bottom_edge, left + VIA_SIZE, bottom_edge + VIA_SIZE))
    for level in range(first, last + 1):
        metal = METALS[level]
        axis = narrow.get(metal) if isinstance(narrow, dict) else narrow
        pads[metal] = rect(cell, metal, _pad(array, metal, axis))
    return pads


def wire(cell, metal, points, width=None):
    """A Manhattan wire through points, with square ends half its width beyond them."""
    width = snap(width or MIN_WIDTH[metal])
    if width < MIN_WIDTH[metal] - 1e-9:
        raise ValueError(f"{metal} wire of {width} um is under {MIN_WIDTH[metal]} um")
    points = [db.DPoint(snap(px), snap(py)) for px, py in points]
    for start, end in zip(points, points[1:]):
        if start.x != end.x and start.y != end.y:
            raise ValueError(f"{metal} wire from {start} to {end} is not Manhattan")
    path = db.DPath(points, width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), metal)).insert(path.polygon())
    return path.bbox()


def elbow(cell, metal, start, end, width=None, first="x"):
    """An L-shaped wire from start to end, running along first, then the other axis."""
    corner = (end[0], start[1]) if first == "x" else (start[0], end[1])
    return wire(cell, metal, [start, corner, end], width)


def pin(cell, metal, box, name):
    """A port: the metal, its pin shape and its label, all in cell (the top cell)."""
    box = rect(cell, metal, box)
    rect(cell, metal, box, PIN)
    label = db.DText(name, db.DTrans(db.DVector(snap(box.center().x), snap(box.center().y))))
    cell.shapes(layer(cell.layout(), metal, TEXT)).insert(label)
    return box


# ----------------------------------------------------------------------------
# Taps, wells and rings
# ----------------------------------------------------------------------------


def tap_row(cell, kind, box):
    """A substrate ("p") or NWell ("n") tie of Activ, Cont and Metal1 filling box; returns the Metal1.

    Use it in place of the ntap1 PCell, whose nBuLay must keep 3.2 um from the nBuLay of
    any other net (NBL.c).
    """
    if min(box.width(), box.height()) < TAP_WIDTH - 1e-9:
        raise ValueError(f"tap narrower than {TAP_WIDTH} um")
    if kind == "p" and max(box.width(), box.height()) < PTAP_MIN_LENGTH - 1e-9:
        raise ValueError(f"substrate tap shorter than {PTAP_MIN_LENGTH} um")
    box = rect(cell, "Activ", box)
    _cuts(cell, "Cont", box.enlarged(-CONT_ENCLOSURE, -CONT_ENCLOSURE), CONT_SIZE, CONT_SPACE)
    if kind == "p":
        rect(cell, "pSD", box.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE))
    return rect(cell, "Metal1", box)


def nwell(cell, pmos_boxes, tie_boxes=()):
    """An NWell box around P+ Activ and NWell ties at their enclosures; returns it."""
    well = enclose([box.enlarged(NWELL_PACTIV, NWELL_PACTIV) for box in pmos_boxes]
                   + [box.enlarged(NWELL_TIE, NWELL_TIE) for box in tie_boxes])
    return rect(cell, "NWell", well)


def ptap_ring(cell, inner, width=TAP_WIDTH):
    """A closed substrate tie around inner (Activ, pSD, Cont, Metal1); returns the outer edge.

    The pSD reaches 0.03 um beyond the ring, so N+ Activ must stay 0.21 um inside inner,
    NFET gates 0.33 um and NWell 0.24 um.
    """
    if width < TAP_WIDTH - 1e-9:
        raise ValueError(f"ring narrower than {TAP_WIDTH} um")
    inner = snap_box(inner)
    outer = inner.enlarged(width, width)
    layout = cell.layout()
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(layer(layout, "Activ")).insert(ring)
    cell.shapes(layer(layout, "Metal1")).insert(ring)
    implant = db.Region(outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE).to_itype(layout.dbu)) \
        - db.Region(inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE).to_itype(layout.dbu))
    cell.shapes(layer(layout, "pSD")).insert(implant)

    # rows along the bottom and top, columns between them
    inset = CONT_ENCLOSURE
    clear = CONT_SPACE - CONT_ENCLOSURE
    for y in (outer.bottom, inner.top):
        _cuts(cell, "Cont", db.DBox(outer.left + inset, y + inset, outer.right - inset, y + width - inset),
              CONT_SIZE, CONT_SPACE)
    for x in (outer.left, inner.right):
        _cuts(cell, "Cont", db.DBox(x + inset, inner.bottom + clear, x + width - inset, inner.top - clear),
              CONT_SIZE, CONT_SPACE)
    return outer
