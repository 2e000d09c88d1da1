# ============================================================================
# route.py  Row and channel placer and router for analog cells
# ============================================================================

import tomllib

import klayout.db as db

import kit
from kaitune import netlist

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
LENGTH = {"w", "l"}


class Primitive:
    """A primitive of the flattened netlist: its path (s1.mpa), cell, kind, nets and sizes in um."""

    def __init__(self, path, cell, local, kind, nets, params):
        self.path = path
        self.cell = cell
        self.local = local
        self.kind = kind
        self.nets = nets
        self.params = params


def _local(name):
    return name[1:] if name.startswith("x") else name


def flatten(path, top, record):
    """Ports of top and its primitives with hierarchical names; sizes come from the record."""
    with open(path) as file:
        cells = netlist.read(file.read())
    devices = []
    for device in netlist.flatten(cells, top):
        if device.cell not in MODELS:
            raise ValueError(f"{device.name}: model {device.cell} has no layout")
        name = ".".join(_local(part) for part in device.name.split("."))
        local = name.split(".")[-1]
        params = {}
        for key, text in device.params.items():
            value = netlist.number(text)
            params[key] = value * 1e6 if key in LENGTH else value
        sizes = record.get(device.owner, {}).get(local)
        if sizes is None:
            raise ValueError(f"{name}: no size in the record's table {device.owner}")
        for key, value in sizes.items():
            if key in params and abs(params[key] - value) > 1e-6 * max(1.0, abs(value)):
                raise ValueError(f"{name}: {key} is {value:g} in the record and {params[key]:g} in the netlist")
        params.update(sizes)
        devices.append(Primitive(name, device.owner, local, MODELS[device.cell], device.nodes, params))
    return cells[top].ports, devices


# ----------------------------------------------------------------------------
# Rules of the router (um)
# ----------------------------------------------------------------------------

STUB_PITCH     = 0.42   # least distance between Metal2 stubs of one row
GATE_OFFSET    = 0.51   # last S/D strip to the gate stub
GATE_BAR_END   = 0.25   # gate stub to the end of its Metal1 bar
DEVICE_GAP     = 0.60   # gate stub to the next device's Activ
TAP_GAP        = 0.60   # tap row to the lowest Activ of its row
RES_GAP        = 1.00   # between resistors
CAP_GAP        = 2.00   # between Metal5 plates, for the TopMetal1 space
TRACK_PITCH    = 0.56   # Metal3 tracks
TRACK_SPACE    = 0.25   # Metal3 between two nets on one track
VIA_REACH      = 0.37   # half the length of a minimum-area Metal3 via pad
TRUNK_PITCH    = 0.45   # Metal4 trunks and risers
RISER_REACH    = 3      # most rows a riser may cross before a net takes a trunk
RISER_ROOM     = 3.00   # least range of x for a riser
RISER_CLEAR    = 0.50   # beyond the ends of a riser or Metal4 stub, for its two-cut via pads
TRUNK_MARGIN   = 2.80   # last trunk to the rows, beyond the rail link
CHANNEL_MARGIN = 0.20   # row top to the first track
ROW_SPACE      = 0.50   # between rows with no channel, for the NWell to substrate tie space
CHANNEL_TOP    = 0.85   # last track to the next row, whose gate terminal pads reach into the channel
PIN_LENGTH     = 1.00
RAIL_WIDTH     = 2.00   # the ring's tail current runs along it
RAIL_SPACE     = 0.30   # rail to the Metal2 of other nets, over the wide-metal space
RAIL_Y         = 0.25 + RAIL_SPACE + RAIL_WIDTH / 2   # clear of the Metal2 pads of the tap's vias
RAIL_LINK_X    = -1.20  # Metal2 link between the rails of one net, between the rows and the trunks
RAIL_LINK      = 2.00   # carries the whole ring current
TERMINAL_DROP  = 0.95   # top of a strip to the bottom of its two-cut Metal2 terminal pad
RAIL_M3_INSET  = 0.10   # Metal3 rail inside the Metal2 one, over the wide-metal space from the tap stacks
RING_MARGIN    = 1.00   # cell content to the inner edge of a guard ring

# TopVia1 over a Metal5 island
TOPVIA_SIZE  = 0.42
TOPVIA_M5    = 0.10
TOPVIA_TM1   = 0.42
STACK        = {"Metal2": "x", "Metal3": "x", "Metal4": "x", "Metal5": "x"}

# Supplies: a TopMetal1 trunk per tapped net left of the rows, a Metal5 strap over each tap
# row, and two-cut stacks from the tap up to the strap. Cuts keep the array space, because
# Magic merges cuts that lie closer and extracts them as one.
SUPPLY_WIDTH = 3.00
SUPPLY_SPACE = 2.00     # between the trunks, over the TopMetal1 space
SUPPLY_CLEAR = 1.20     # last Metal4 trunk to the first supply trunk
SUPPLY_PIN   = 2.00
STRAP_WIDTH  = 1.60     # least strap, and its TopVia1 enclosure by the trunk
TM1_STRAP    = 1.80     # TopMetal1 over the inner supply's straps, beyond the TopMetal1 width
STRAP_PITCH  = 2.50     # tap stacks along a row
STRAP_START  = 1.00     # tap's left end to the first stack, clear of the rail link
CUT_SPACE    = 0.29
CUT_PITCH    = 0.48     # VIA_SIZE + CUT_SPACE
TWO_CUTS     = 1.00     # least strip length for a terminal of two cuts
TAP_STACK    = {"Metal1": "y", "Metal2": "y", "Metal3": "x", "Metal4": "x", "Metal5": "x"}


class Row:
    """One placed row in its own cell, with Metal2 terminals and tap bars in row coordinates."""

    def __init__(self, cell, kind):
        self.cell = cell
        self.kind = kind
        self.terminals = []   # (net, x, y)
        self.taps = []        # (net, box)
        self.rails = []       # (net, box) on Metal2
        self.places = {}      # left x of each device path
        self.stacks = []      # x of via stacks that hold Metal4
        self.doubled = {}     # x of terminals with two cuts: -1 if the second is below, 1 if above
        self.height = 0.0
        self.width = 0.0
        self.y = 0.0
        self.flipped = False  # mirrored, terminals reach down into the channel below

    def terminal(self, net, x, y, bottom="Metal1", narrow="x", cuts=1, up=False):
        """Via from bottom to Metal2 at (x, y), the start of a stub; a second cut goes below, or above if up."""
        if bottom == "Metal1":
            sign = 1 if up else -1
            kit.via(self.cell, x, y + sign * (cuts - 1) * CUT_PITCH / 2, "Metal1", "Metal2", rows=cuts,
                    narrow=narrow, space=CUT_SPACE)
            if cuts > 1:
                self.doubled[kit.snap(x)] = sign
        elif bottom != "Metal2":
            kit.via(self.cell, x, y, "Metal2", bottom, narrow=narrow)
            if kit.METALS.index(bottom) >= kit.METALS.index("Metal4"):
                self.stacks.append(kit.snap(x))
        self.terminals.append((net, kit.snap(x), kit.snap(y)))

    def shift(self, dx):
        """Move the row's content dx along x."""
        if self.rails:
            raise ValueError(f"{self.cell.name}: a row with a rail keeps its place at the link")
        self.cell.transform(db.DTrans(db.DVector(dx, 0)))
        self.terminals = [(net, kit.snap(x + dx), y) for net, x, y in self.terminals]
        self.taps = [(net, box.moved(dx, 0)) for net, box in self.taps]
        self.stacks = [kit.snap(x + dx) for x in self.stacks]
        self.doubled = {kit.snap(x + dx): sign for x, sign in self.doubled.items()}
        self.places = {path: x + dx for path, x in self.places.items()}
        self.width += dx


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


def _copies(device):
    return int(round(device.params.get("m", 1)))


def mos_row(layout, name, kind, devices, rail=None):
    """NMOS or PMOS devices on a common Activ top, gates strapped on top, a tap row below.

    Strips on the net rail drop onto a Metal2 rail that runs between the Activ and the tap row.
    """
    row = Row(layout.create_cell(name), kind)
    fingers = [device.params["w"] / int(device.params.get("ng", 1)) for device in devices]
    top = TAP_GAP + kit.TAP_WIDTH + max(fingers)
    if rail:
        top = max(top, kit.snap(RAIL_Y + RAIL_WIDTH / 2 + RAIL_SPACE + TERMINAL_DROP))
    bulk = {device.nets[3] for device in devices}
    if len(bulk) != 1:
        raise ValueError(f"{name}: devices of one row need one bulk net, not {sorted(bulk)}")
    bulk_net = next(iter(bulk))

    quiet = {bulk_net, rail}
    x, actives, drops = 0.0, [], []
    for device, finger in zip(devices, fingers):
        drain, gate, source = device.nets[:3]
        ng = int(device.params.get("ng", 1))
        row.places[device.path] = x
        for _ in range(_copies(device)):
            placed = kit.place(row.cell, kind, x, top - finger, name=device.path, w=device.params["w"],
                               l=device.params["l"], ng=ng)
            strips = placed.strips
            if len(strips) != ng + 1:
                raise ValueError(f"{device.path}: {len(strips)} strips for ng={ng}")
            # With an odd finger count the strip next to the gate stub is a drain; swap source and
            # drain when the source needs no stub, so that no stub runs beside the gate stub.
            ends = (drain, source) if ng % 2 == 1 and source in (bulk_net, rail) else (source, drain)
            nets = [ends[index % 2] for index in range(len(strips))]

            # a strip on the bulk net drops straight onto the tap, one on the rail net onto the rail
            for strip, net in zip(strips, nets):
                if net == bulk_net:
                    kit.rect(row.cell, "Metal1", db.DBox(strip.left, kit.TAP_WIDTH / 2, strip.right, strip.bottom))
                elif net == rail:
                    kit.rect(row.cell, "Metal1", db.DBox(strip.left, RAIL_Y, strip.right, strip.bottom))
                    kit.via(row.cell, strip.center().x, RAIL_Y, "Metal1", "Metal2", rows=3,
                            narrow={"Metal1": "x", "Metal2": "y"}, space=CUT_SPACE)
                    drops.append(strip.center().x)

            # strips of one net with only tapped or railed strips between them share one stub
            y = strips[0].top - min(0.30, strips[0].height() / 2)
            cuts = 2 if strips[0].height() >= TWO_CUTS else 1
            for net in dict.fromkeys(net for net in nets if net not in quiet):
                chosen = [index for index, other in enumerate(nets) if other == net]
                xs = [strips[index].center().x for index in chosen]
                if len(xs) > 1 and all(other in quiet | {net} for other in nets[chosen[0]:chosen[-1] + 1]):
                    middle = xs[len(xs) // 2]
                    for x_strip in xs:
                        if x_strip != middle:
                            kit.via(row.cell, x_strip, y - (cuts - 1) * CUT_PITCH / 2, "Metal1", "Metal2", rows=cuts,
                                    narrow="x", space=CUT_SPACE)
                    kit.wire(row.cell, "Metal2", [(xs[0], y), (xs[-1], y)])
                    xs = [middle]
                for x_strip in xs:
                    row.terminal(net, x_strip, y, cuts=cuts)

            # gate bar out to the right of the last strip; a shorted dummy ties it to that strip
            pad = kit.gate_contact(row.cell, placed, "top")
            stub = kit.snap(strips[-1].center().x + GATE_OFFSET)
            kit.rect(row.cell, "Metal1", db.DBox(pad.left, pad.bottom, stub + GATE_BAR_END, pad.top))
            if {drain, gate, source} == {bulk_net}:
                kit.rect(row.cell, "Metal1", db.DBox(strips[-1].left, strips[-1].top, strips[-1].right, pad.bottom))
            else:
                row.terminal(gate, stub, pad.center().y, narrow={"Metal1": "y", "Metal2": "x"}, cuts=2, up=True)
            actives.append(placed.active)
            x = kit.snap(stub + DEVICE_GAP)

    span = kit.enclose(actives)
    tap = kit.tap_row(row.cell, "p" if kind == "nmos" else "n",
                      db.DBox(span.left - 0.3, 0.0, x - DEVICE_GAP + GATE_BAR_END + 0.1, kit.TAP_WIDTH))
    row.taps.append((bulk_net, tap))

    if drops:
        half = RAIL_WIDTH / 2
        box = kit.rect(row.cell, "Metal2", db.DBox(RAIL_LINK_X - RAIL_LINK / 2, RAIL_Y - half,
                                                   max(drops) + 0.4, RAIL_Y + half))
        row.rails.append((rail, box))
        # a Metal3 rail over it, joined over every drop, halves the rail's resistance
        kit.rect(row.cell, "Metal3", db.DBox(box.left, box.bottom + RAIL_M3_INSET, box.right, box.top))
        for x_drop in drops:
            kit.via(row.cell, x_drop, RAIL_Y + RAIL_M3_INSET / 2, "Metal2", "Metal3", rows=3,
                    narrow={"Metal2": "y", "Metal3": "y"}, space=CUT_SPACE)
    if kind == "pmos":
        kit.nwell(row.cell, actives, [tap])
    row.height = top + 0.80
    row.width = tap.right
    return row


def rppd_row(layout, name, devices):
    """Resistors lying along x, one after another, each end a terminal."""
    row = Row(layout.create_cell(name), "rppd")
    x = 0.0
    for device in devices:
        row.places[device.path] = x
        for _ in range(_copies(device)):
            placed = kit.place(row.cell, "rppd", 0.0, 0.0, angle=90, name=device.path, w=device.params["w"],
                               l=device.params["l"], b=int(device.params.get("b", 0)))
            box = placed.box
            placed.move(x - box.left, -box.bottom)
            ends = placed.strips
            for net, end in zip(device.nets[:2], ends):
                row.terminal(net, end.center().x, end.center().y)
            row.height = max(row.height, placed.box.top + 0.5)
            x = kit.snap(placed.box.right + RES_GAP)
    row.width = x - RES_GAP
    return row


def top_via(cell, x, y):
    """TopVia1 at (x, y) with its Metal5 enclosure; the TopMetal1 is the caller's."""
    half = TOPVIA_SIZE / 2
    kit.rect(cell, "TopVia1", db.DBox(x - half, y - half, x + half, y + half))
    return kit.rect(cell, "Metal5", db.DBox(x - half - TOPVIA_M5, y - half - TOPVIA_M5,
                                            x + half + TOPVIA_M5, y + half + TOPVIA_M5))


def cmim_row(layout, name, devices):
    """MIM capacitors with both plates brought down to Metal2 above their top edge."""
    row = Row(layout.create_cell(name), "cmim")
    x = 0.0
    for device in devices:
        row.places[device.path] = x
        for _ in range(_copies(device)):
            placed = kit.place(row.cell, "cmim", 0.0, 0.0, name=device.path, w=device.params["w"], l=device.params["l"])
            bottom = placed.boxes("Metal5")[0]
            placed.move(x - bottom.left, -bottom.bottom)
            bottom = placed.boxes("Metal5")[0]
            plate = placed.boxes("TopMetal1")[0]
            top_net, bottom_net = device.nets[:2]

            # bottom plate: a Metal5 tab at the top left corner
            tab = kit.rect(row.cell, "Metal5",
                           db.DBox(bottom.left, bottom.top - 0.2, bottom.left + 0.8, bottom.top + 1.0))
            row.terminal(bottom_net, tab.center().x, bottom.top + 0.5, "Metal5", narrow=STACK)

            # top plate: a TopMetal1 strap up to TopVia1 on a Metal5 island beside the tab
            centre = kit.snap(plate.center().x)
            via_y = bottom.top + 0.8
            island = kit.rect(row.cell, "Metal5",
                              db.DBox(centre - 0.5, bottom.top + 0.3, centre + 1.3, bottom.top + 1.3))
            top_via(row.cell, centre, via_y)
            half = kit.MIN_WIDTH["TopMetal1"] / 2
            kit.rect(row.cell, "TopMetal1",
                     db.DBox(centre - half, plate.top - 1.0, centre + half, via_y + TOPVIA_SIZE / 2 + TOPVIA_TM1))
            row.terminal(top_net, centre + 0.9, via_y, "Metal5", narrow=STACK)
            row.height = max(row.height, island.top + 0.9)
            x = kit.snap(bottom.right + CAP_GAP)
    row.width = x - CAP_GAP
    return row


BUILDERS = {"nmos": lambda layout, name, devices, **options: mos_row(layout, name, "nmos", devices, **options),
            "pmos": lambda layout, name, devices, **options: mos_row(layout, name, "pmos", devices, **options),
            "rppd": rppd_row,
            "cmim": cmim_row}


def _dummy(kind, paths, position, by_path):
    """A layout-only unit at paths[position], sized as the nearest real device of its row,
    with every terminal on the row's bulk net."""
    order = sorted(range(len(paths)), key=lambda index: abs(index - position))
    for index in order:
        neighbour = by_path.get(paths[index])
        if neighbour is not None and paths[index] != kit.DUMMY:
            break
    else:
        raise ValueError(f"a {kind} row of dummies alone has no size to copy")
    sizes = {key: neighbour.params[key] for key in ("w", "l", "ng") if key in neighbour.params}
    return Primitive(kit.DUMMY, None, kit.DUMMY, kind, [neighbour.nets[3]] * 4, sizes)


def place_rows(layout, prefix, devices, table):
    """Rows of the table [(kind, [path, ...]), ...] from bottom to top.

    An entry (kind, paths, "flipped") gives a mirrored row that shares the channel below it, and
    a dict among the options goes to the row builder, for example {"rail": "vg"} for a MOS row,
    except {"under": path}, which moves the row to start at the left edge of that device.
    A device of the netlist that the table leaves out goes into one more row of its kind at
    the top, and a path the netlist lacks is skipped, so that a device more or less still
    gives a layout; both are printed. The path "dummy" in a MOS row places a layout-only unit
    of the nearest device's size with every terminal on the row's bulk net.
    """
    by_path = {device.path: device for device in devices}
    placed, rows, anchors = set(), [], []
    for kind, paths, *options in table:
        settings = {key: value for option in options if isinstance(option, dict) for key, value in option.items()}
        anchor = settings.pop("under", None)
        chosen = []
        for position, path in enumerate(paths):
            if path == kit.DUMMY and kind in ("nmos", "pmos"):
                chosen.append(_dummy(kind, paths, position, by_path))
                continue
            if path not in by_path:
                print(f"note: placement names {path}, which the netlist lacks")
                continue
            if by_path[path].kind != kind:
                raise ValueError(f"{path} is a {by_path[path].kind}, placed in a {kind} row")
            chosen.append(by_path[path])
            placed.add(path)
        if any(device.path != kit.DUMMY for device in chosen):
            rows.append(BUILDERS[kind](layout, f"{prefix}_row{len(rows)}", chosen, **settings))
            rows[-1].flipped = "flipped" in options
            if anchor:
                anchors.append((rows[-1], anchor))
    for kind in BUILDERS:
        rest = [device for device in devices if device.kind == kind and device.path not in placed]
        if rest:
            print(f"note: {', '.join(device.path for device in rest)} not in the placement, added in a {kind} row")
            rows.append(BUILDERS[kind](layout, f"{prefix}_row{len(rows)}", rest))

    # rows placed under a device of another row
    lefts = {path: x for row in rows for path, x in row.places.items()}
    for row, anchor in anchors:
        if anchor not in lefts:
            print(f"note: {row.cell.name} goes under {anchor}, which the netlist lacks")
            continue
        row.shift(kit.snap(lefts[anchor]))
    return rows


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------


def _left_edge(intervals, sizes):
    """Left-edge track assignment of {net: (left, right)}, a net taking sizes[net] adjacent tracks."""
    ends, tracks = [], {}
    for net, (left, right) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        size = sizes.get(net, 1)
        track = 0
        while any(track + k < len(ends) and ends[track + k] + TRACK_SPACE > left for k in range(size)):
            track += 1
        ends += [-1e9] * (track + size - len(ends))
        for k in range(size):
            ends[track + k] = right
        tracks[net] = track
    return tracks, len(ends)


def _track_width(size):
    return kit.MIN_WIDTH["Metal3"] + (size - 1) * TRACK_PITCH


def _cuts_across(widths, net):
    """Cuts of a via across a track: as many as its width holds at the cut pitch that Magic keeps apart."""
    return max(1, int((_track_width(widths.get(net, 1)) - kit.VIA_SIZE - 2 * kit.VIA_SIDE) / CUT_PITCH) + 1)


def _riser_x(net, low, high, bottom, top, obstacles):
    """The x in [low, high] where a Metal4 riser from bottom to top clears every obstacle
    (net, x, bottom, top) by a trunk pitch, or lands exactly on one of its own net.

    A stub of the net itself is taken first, so the riser runs on in its line and adds no
    Metal4 beside another net; otherwise the free x nearest the middle.
    """
    near = [(other, x) for other, x, lower, upper in obstacles if lower < top and bottom < upper]
    middle = kit.snap((low + high) / 2)

    def clear(x):
        return all(abs(x - spot) >= TRUNK_PITCH - 1e-6 or (other == net and abs(x - spot) < 1e-6)
                   for other, spot in near)

    own = sorted({spot for other, spot in near if other == net and low <= spot <= high},
                 key=lambda spot: abs(spot - middle))
    for x in own:
        if clear(x):
            return x
    for step in range(int((high - low) / 2 / kit.GRID) + 2):
        for x in (middle - step * kit.GRID, middle + step * kit.GRID):
            x = kit.snap(min(max(x, low), high))
            if clear(x):
                return x
    raise ValueError(f"no room for a riser between x {low} and {high}, y {bottom} and {top}")


def route(top, rows, ports, widths=None, ring=None, apart=None):
    """Stack the rows with a channel above each, route every net and label the ports.

    Terminals reach Metal3 tracks of their row's channel by Metal2 stubs, those of a flipped
    row reach the channel below by Metal4 stubs. A net in two channels up to RISER_REACH rows
    apart joins them by a Metal4 riser at an x inside both channels' spans. Tapped supplies get
    a TopMetal1 trunk left of the rows, a Metal5 strap over each tap row with TopVia1 cuts
    under the trunk, and the inner supply a TopMetal1 strap over its Metal5 straps. Ports and
    other nets that span farther get a Metal4 trunk beside the rows. The Metal2 rails of
    one net in several rows are joined by a link left of the rows. widths gives a net the width
    of that many tracks. ring names a tapped net (vss) that gets a closed substrate tie around
    the whole cell, joined to the bottom of its trunk. apart gives a trunk that many empty trunk
    places before it, away from its neighbour. Returns the size of the cell in um.
    """
    widths = widths or {}
    apart = apart or {}
    for index, row in enumerate(rows):
        if row.flipped and (index == 0 or rows[index - 1].flipped):
            raise ValueError(f"{row.cell.name}: a flipped row needs an unflipped row below it")
    for row in rows:
        xs = sorted(x for _, x, _ in row.terminals)
        for first, second in zip(xs, xs[1:]):
            if second - first < STUB_PITCH - 1e-6:
                raise ValueError(f"{row.cell.name}: stubs at {first} and {second} are too close")

    # nets by channel, and whether they come from the row below or the flipped row above
    channels, sources = [{} for _ in rows], {}
    for index, row in enumerate(rows):
        channel = index - 1 if row.flipped else index
        for net, x, _ in row.terminals:
            channels[channel].setdefault(net, []).append(x)
            sources.setdefault((channel, net), set()).add(row.flipped)
    spread = {}
    for index, nets in enumerate(channels):
        for net in nets:
            spread.setdefault(net, set()).add(index)
    tapped = {net for row in rows for net, _ in row.taps}

    # risers between channels that lie close, trunks for the rest
    trunk_nets = sorted(tapped | set(ports))
    hops = {}
    for net in sorted(spread):
        order = sorted(spread[net])
        if net in trunk_nets or len(order) < 2:
            continue
        if any(upper - lower > RISER_REACH for lower, upper in zip(order, order[1:])):
            trunk_nets.append(net)
        else:
            hops[net] = list(zip(order, order[1:]))

    # riser ranges: the overlap of both spans, or the gap between them, at least RISER_ROOM wide;
    # both tracks reach over the range
    risers, extents = [], {}
    for net, pairs in hops.items():
        for lower, upper in pairs:
            spans = [(min(channels[index][net]), max(channels[index][net])) for index in (lower, upper)]
            low, high = max(span[0] for span in spans), min(span[1] for span in spans)
            low, high = min(low, high), max(low, high)
            spare = max(0.0, RISER_ROOM - (high - low)) / 2
            low, high = kit.snap(low - spare), kit.snap(high + spare)
            risers.append((lower, upper, low, high, net))
            for index in (lower, upper):
                extents.setdefault((index, net), []).extend([low, high])

    # Metal4 trunks left of the rows for nets that lie mostly left, right of them for the rest;
    # supplies on TopMetal1 beyond the left ones
    width = max(row.width for row in rows)
    trunks, sides = {}, {"left": 0, "right": 0}
    supplies = sorted(tapped)
    for net in trunk_nets:
        if net in tapped:
            continue
        xs = [x for nets in channels for x in nets.get(net, [])]
        side = "left" if not xs or sum(xs) / len(xs) < width / 2 else "right"
        sides[side] += apart.get(net, 0)
        offset = TRUNK_MARGIN + sides[side] * TRUNK_PITCH
        trunks[net] = kit.snap(-offset if side == "left" else width + offset)
        sides[side] += 1
    inner = -(TRUNK_MARGIN + max(0, sides["left"] - 1) * TRUNK_PITCH) - SUPPLY_CLEAR - SUPPLY_WIDTH / 2
    for order, net in enumerate(supplies):
        trunks[net] = kit.snap(inner - order * (SUPPLY_WIDTH + SUPPLY_SPACE))
    for net in trunk_nets:
        for index in spread.get(net, ()):
            extents.setdefault((index, net), []).append(trunks[net])
    for net, where in spread.items():
        if len(where) == 1 and net not in trunks and len(channels[min(where)][net]) < 2:
            print(f"note: net {net} has a single terminal")

    # tracks per channel
    assignments = []
    for index, nets in enumerate(channels):
        intervals = {}
        for net, xs in nets.items():
            reach = extents.get((index, net), [])
            if len(xs) + len(reach) < 2:
                continue
            margin = max(VIA_REACH, _track_width(widths.get(net, 1)) / 2)
            intervals[net] = (min(xs + reach) - margin, max(xs + reach) + margin)

        # nets of the row below on the lowest tracks, those of a flipped row above on the highest
        tracks, count = {}, 0
        for group in ({False}, {False, True}, {True}):
            chosen = {net: span for net, span in intervals.items() if sources.get((index, net), {False}) == group}
            group_tracks, group_count = _left_edge(chosen, widths)
            tracks.update({net: track + count for net, track in group_tracks.items()})
            count += group_count
        assignments.append((tracks, count, intervals))

    # rows and channels from the bottom up
    y, levels = 0.0, []
    for row, (tracks, count, _) in zip(rows, assignments):
        row.y = y
        if row.flipped:
            placement = db.DTrans(db.DTrans.M0, db.DVector(0, kit.snap(y + row.height)))
        else:
            placement = db.DTrans(0, kit.snap(y))
        top.insert(db.DCellInstArray(row.cell.cell_index(), placement))
        base = y + row.height + CHANNEL_MARGIN
        levels.append({net: kit.snap(base + (track + (widths.get(net, 1) - 1) / 2) * TRACK_PITCH)
                       for net, track in tracks.items()})
        y = base + (count - 1) * TRACK_PITCH + CHANNEL_TOP if count else y + row.height + ROW_SPACE

    # stubs down from flipped rows and up from the others
    reach = {}
    narrow = {"Metal2": "x", "Metal3": "y", "Metal4": "x"}
    stack = {"Metal2": "x", "Metal3": "x", "Metal4": "x"}
    for index, row in enumerate(rows):
        tracks, level_of = assignments[index - 1][0], levels[index - 1]
        for net, x, y_terminal in row.terminals:
            if not row.flipped or net not in tracks:
                continue
            y_placed = row.y + row.height - y_terminal
            sign = row.doubled.get(x, 0)
            kit.via(top, x, y_placed - sign * CUT_PITCH / 2, "Metal2", "Metal4", rows=2 if sign else 1, narrow=stack,
                    space=CUT_SPACE)
            kit.wire(top, "Metal4", [(x, y_placed), (x, level_of[net])])
            kit.via(top, x, level_of[net], "Metal3", "Metal4", rows=_cuts_across(widths, net), narrow=narrow,
                    space=CUT_SPACE)
    for row, (tracks, _, _), level_of in zip(rows, assignments, levels):
        for net, x, y_terminal in row.terminals:
            if row.flipped or net not in tracks:
                continue
            level = level_of[net]
            kit.wire(top, "Metal2", [(x, row.y + y_terminal), (x, level)])
            kit.via(top, x, level, "Metal2", "Metal3", rows=_cuts_across(widths, net), narrow=narrow, space=CUT_SPACE)

    # risers, longest first, clear of via stacks, Metal4 stubs and each other
    landed = {}
    obstacles = [(None, x, row.y, row.y + row.height) for row in rows for x in row.stacks]
    for index, row in enumerate(rows):
        if row.flipped:
            obstacles += [(net, x, levels[index - 1][net] - RISER_CLEAR,
                           row.y + row.height - y_terminal + CUT_PITCH + RISER_CLEAR)
                          for net, x, y_terminal in row.terminals if net in levels[index - 1]]
    for lower, upper, low, high, net in sorted(risers, key=lambda riser: (riser[0] - riser[1], riser[0], riser[4])):
        bottom, top_level = levels[lower][net], levels[upper][net]
        x = _riser_x(net, low, high, bottom - RISER_CLEAR, top_level + RISER_CLEAR, obstacles)
        obstacles.append((net, x, bottom - RISER_CLEAR, top_level + RISER_CLEAR))
        for index in (lower, upper):
            landed.setdefault((index, net), []).append(x)
        for level in (bottom, top_level):
            kit.via(top, x, level, "Metal3", "Metal4", rows=_cuts_across(widths, net), narrow=narrow, space=CUT_SPACE)
        kit.wire(top, "Metal4", [(x, bottom), (x, top_level)])

    # two-cut stacks from each tap up to its strap, every STRAP_PITCH where no Metal4 passes
    half = (kit.VIA_SIZE + CUT_SPACE) / 2
    for row in rows:
        for net, box in row.taps:
            centre = kit.snap(row.y + (row.height - box.center().y if row.flipped else box.center().y))
            near = [x for _, x, lower, upper in obstacles
                    if lower < centre + RISER_CLEAR and centre - RISER_CLEAR < upper]
            x_stack = kit.snap(box.left + STRAP_START)
            while x_stack + half + 0.4 <= box.right:
                for step in range(int(STRAP_PITCH / 2 / kit.GRID)):
                    x = kit.snap(x_stack + step * kit.GRID)
                    if all(abs(x - spot) >= half + TRUNK_PITCH for spot in near) and x + half + 0.4 <= box.right:
                        kit.via(top, x, centre, "Metal1", "Metal5", columns=2, narrow=TAP_STACK, space=CUT_SPACE)
                        break
                x_stack = kit.snap(x_stack + STRAP_PITCH)

    # tracks from end to end of what they join, which may be shorter than the span they hold
    for index, (tracks, _, _) in enumerate(assignments):
        for net in tracks:
            xs = channels[index][net] + landed.get((index, net), []) + ([trunks[net]] if net in trunks else [])
            level = levels[index][net]
            track_width = _track_width(widths.get(net, 1))
            kit.wire(top, "Metal3", [(min(xs), level), (max(xs), level)], track_width)
            if net in supplies:
                kit.via(top, trunks[net], level, "Metal3", "Metal5", narrow={"Metal3": "y", "Metal4": "x",
                                                                               "Metal5": "x"})
                top_via(top, trunks[net], level)
                reach.setdefault(net, []).append(level)
            elif net in trunks:
                kit.via(top, trunks[net], level, "Metal3", "Metal4", rows=_cuts_across(widths, net), narrow=narrow,
                        space=CUT_SPACE)
                reach.setdefault(net, []).append(level)

    # Metal5 strap over each tap row, out to its supply trunk. The inner supply's straps, which
    # cross no other trunk, get a TopMetal1 strap over them where the TopMetal1 space allows,
    # joined along their length, so that the far end of a long row is not fed through Metal5 alone.
    inner_net = supplies[0]
    layer_tm1 = kit.layer(top.layout(), "TopMetal1")
    others = db.Region(top.begin_shapes_rec(layer_tm1))
    for row in rows:
        for net, box in row.taps:
            strap = min(STRAP_WIDTH, row.height / 2)
            bottom = row.y + row.height - strap if row.flipped else row.y
            left = trunks[net] - SUPPLY_WIDTH / 2
            kit.rect(top, "Metal5", db.DBox(left, bottom, box.right, bottom + strap))
            room = db.DBox(left + TOPVIA_TM1, bottom + TOPVIA_M5, left + SUPPLY_WIDTH - TOPVIA_TM1,
                           bottom + strap - TOPVIA_M5)
            kit._cuts(top, "TopVia1", room, TOPVIA_SIZE, TOPVIA_SIZE)
            reach.setdefault(net, []).append(kit.snap(bottom + strap / 2))
            if net != inner_net:
                continue
            lower, upper = (bottom + strap - TM1_STRAP, bottom + strap) if row.flipped else (bottom, bottom + TM1_STRAP)
            band = db.DBox(left, lower, box.right, upper)
            clear = band.enlarged(kit.MIN_SPACE["TopMetal1"], kit.MIN_SPACE["TopMetal1"])
            if not (others & db.Region(clear.to_itype(top.layout().dbu))).is_empty():
                print(f"note: no TopMetal1 strap over {row.cell.name}, for the TopMetal1 space")
                continue
            kit.rect(top, "TopMetal1", band)
            cuts = db.DBox(left + SUPPLY_WIDTH + TOPVIA_TM1, bottom + TOPVIA_M5, box.right - TOPVIA_TM1,
                           bottom + strap - TOPVIA_M5)
            cuts = cuts & db.DBox(cuts.left, lower + TOPVIA_TM1, cuts.right, upper - TOPVIA_TM1)
            if not cuts.empty() and cuts.height() >= TOPVIA_SIZE:
                kit._cuts(top, "TopVia1", cuts, TOPVIA_SIZE, TOPVIA_SIZE)

    # rails of one net joined left of the rows
    rails = {}
    for row in rows:
        for net, box in row.rails:
            if net in spread or net in trunks:
                raise ValueError(f"net {net} has a rail and terminals, which the router does not join")
            rails.setdefault(net, []).append(kit.snap(row.y + (row.height - box.center().y if row.flipped
                                                               else box.center().y)))
    for net, levels_of_net in rails.items():
        if len(levels_of_net) > 1:
            kit.wire(top, "Metal2", [(RAIL_LINK_X, min(levels_of_net)), (RAIL_LINK_X, max(levels_of_net))], RAIL_LINK)
            # and on Metal4 beside it, which no track crosses
            kit.wire(top, "Metal4", [(RAIL_LINK_X, min(levels_of_net)), (RAIL_LINK_X, max(levels_of_net))], RAIL_LINK)
            for level in levels_of_net:
                kit.via(top, RAIL_LINK_X, level, "Metal2", "Metal4", columns=3, rows=3, space=CUT_SPACE)

    # guard ring, its bottom side up to the supply trunk
    height = y
    if ring:
        if ring not in supplies or not reach.get(ring):
            raise ValueError(f"guard ring net {ring} has no supply trunk")
        inner = top.dbbox().enlarged(RING_MARGIN, RING_MARGIN)
        kit.ptap_ring(top, inner)
        level = kit.snap(inner.bottom - kit.TAP_WIDTH / 2)
        kit.via(top, trunks[ring], level, "Metal1", "Metal5", columns=4, narrow=TAP_STACK, space=CUT_SPACE)
        for offset in (-0.5, 0.5):
            top_via(top, kit.snap(trunks[ring] + offset * (TOPVIA_SIZE + TOPVIA_TM1) * 2), level)
        reach[ring].append(level)

    # trunks, ports at their top ends
    for net, x in trunks.items():
        levels_of_net = reach.get(net, [])
        metal, half, length = "Metal4", kit.MIN_WIDTH["Metal4"] / 2, PIN_LENGTH
        if net in supplies:
            metal, half, length = "TopMetal1", SUPPLY_WIDTH / 2, SUPPLY_PIN
        if net in ports:
            levels_of_net = levels_of_net + [height + length]
        if len(levels_of_net) < 2:
            continue
        if net in supplies:
            end = STRAP_WIDTH / 2 + TOPVIA_TM1
            kit.rect(top, metal, db.DBox(x - half, min(levels_of_net) - end, x + half, max(levels_of_net) + end))
        else:
            kit.wire(top, metal, [(x, min(levels_of_net)), (x, max(levels_of_net))])
        if net in ports:
            kit.pin(top, metal, db.DBox(x - half, height, x + half, height + length), net)
    return top.dbbox()


# ----------------------------------------------------------------------------
# A whole cell
# ----------------------------------------------------------------------------


def inputs(namespace, cell):
    """Netlist, record and GDS paths, from -rd arguments or the project's defaults."""
    return (namespace.get("netlist", f"netlist/{cell}.spice"), namespace.get("record", f"kaitune/records/{cell}.toml"),
            namespace.get("out", f"build/gds/{cell}.gds"))


def build(cell, placement, netlist_path, record_path, output, ring=None, apart=None):
    with open(record_path, "rb") as file:
        record = tomllib.load(file)
    ports, devices = flatten(netlist_path, cell, record)
    layout, top = kit.new_layout(cell)
    rows = place_rows(layout, cell, devices, placement)
    size = route(top, rows, ports, ring=ring, apart=apart)
    print(f"{cell}: {len(devices)} devices in {len(rows)} rows, {size.width():.2f} x {size.height():.2f} um")
    kit.save(layout, output)
