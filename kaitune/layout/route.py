# ============================================================================
# route.py  Row and channel placer and router for analog cells
# ============================================================================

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
TRACK_PITCH    = 0.44   # Metal3 tracks
TRACK_SPACE    = 0.25   # Metal3 between two nets on one track
VIA_REACH      = 0.37   # half the length of a minimum-area Metal3 via pad
TRUNK_PITCH    = 0.45   # Metal4 trunks
TRUNK_MARGIN   = 1.20   # last trunk to the rows
CHANNEL_MARGIN = 1.00   # row top to the first track, last track to the next row
PIN_LENGTH     = 1.00

# TopVia1 over a Metal5 island
TOPVIA_SIZE  = 0.42
TOPVIA_M5    = 0.10
TOPVIA_TM1   = 0.42
STACK        = {"Metal2": "x", "Metal3": "x", "Metal4": "x", "Metal5": "x"}


class Row:
    """One placed row in its own cell, with Metal2 terminals and tap bars in row coordinates."""

    def __init__(self, cell, kind):
        self.cell = cell
        self.kind = kind
        self.terminals = []   # (net, x, y)
        self.taps = []        # (net, box)
        self.height = 0.0
        self.width = 0.0
        self.y = 0.0

    def terminal(self, net, x, y, bottom="Metal1", narrow="x"):
        """Via from bottom to Metal2 at (x, y), the start of a stub."""
        if bottom == "Metal1":
            kit.via(self.cell, x, y, "Metal1", "Metal2", narrow=narrow)
        elif bottom != "Metal2":
            kit.via(self.cell, x, y, "Metal2", bottom, narrow=narrow)
        self.terminals.append((net, kit.snap(x), kit.snap(y)))


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


def _copies(device):
    return int(round(device.params.get("m", 1)))


def mos_row(layout, name, kind, devices):
    """NMOS or PMOS devices on a common Activ top, gates strapped on top, a tap row below."""
    row = Row(layout.create_cell(name), kind)
    fingers = [device.params["w"] / int(device.params.get("ng", 1)) for device in devices]
    top = TAP_GAP + kit.TAP_WIDTH + max(fingers)
    bulk = {device.nets[3] for device in devices}
    if len(bulk) != 1:
        raise ValueError(f"{name}: devices of one row need one bulk net, not {sorted(bulk)}")

    x, actives = 0.0, []
    for device, finger in zip(devices, fingers):
        drain, gate, source = device.nets[:3]
        ng = int(device.params.get("ng", 1))
        for _ in range(_copies(device)):
            placed = kit.place(row.cell, kind, x, top - finger, w=device.params["w"], l=device.params["l"], ng=ng)
            strips = placed.strips
            if len(strips) != ng + 1:
                raise ValueError(f"{device.path}: {len(strips)} strips for ng={ng}")
            for index, strip in enumerate(strips):
                y = strip.top - min(0.30, strip.height() / 2)
                row.terminal(source if index % 2 == 0 else drain, strip.center().x, y)

            # gate bar out to the right of the last strip
            pad = kit.gate_contact(row.cell, placed, "top")
            stub = kit.snap(strips[-1].center().x + GATE_OFFSET)
            kit.rect(row.cell, "Metal1", db.DBox(pad.left, pad.bottom, stub + GATE_BAR_END, pad.top))
            row.terminal(gate, stub, pad.center().y, narrow={"Metal1": "y", "Metal2": "x"})
            actives.append(placed.active)
            x = kit.snap(stub + DEVICE_GAP)

    span = kit.enclose(actives)
    tap = kit.tap_row(row.cell, "p" if kind == "nmos" else "n",
                      db.DBox(span.left - 0.3, 0.0, x - DEVICE_GAP + GATE_BAR_END + 0.1, kit.TAP_WIDTH))
    row.taps.append((bulk.pop(), tap))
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
        for _ in range(_copies(device)):
            placed = kit.place(row.cell, "rppd", 0.0, 0.0, angle=90, w=device.params["w"], l=device.params["l"],
                               b=int(device.params.get("b", 0)))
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
        for _ in range(_copies(device)):
            placed = kit.place(row.cell, "cmim", 0.0, 0.0, w=device.params["w"], l=device.params["l"])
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


BUILDERS = {"nmos": lambda layout, name, devices: mos_row(layout, name, "nmos", devices),
            "pmos": lambda layout, name, devices: mos_row(layout, name, "pmos", devices),
            "rppd": rppd_row,
            "cmim": cmim_row}


def place_rows(layout, prefix, devices, table):
    """Rows of the table [(kind, [path, ...]), ...] from bottom to top.

    A device of the netlist that the table leaves out goes into one more row of its kind at
    the top, and a path the netlist lacks is skipped, so that a device more or less still
    gives a layout; both are printed.
    """
    by_path = {device.path: device for device in devices}
    placed, rows = set(), []
    for kind, paths in table:
        chosen = []
        for path in paths:
            if path not in by_path:
                print(f"note: placement names {path}, which the netlist lacks")
                continue
            if by_path[path].kind != kind:
                raise ValueError(f"{path} is a {by_path[path].kind}, placed in a {kind} row")
            chosen.append(by_path[path])
            placed.add(path)
        if chosen:
            rows.append(BUILDERS[kind](layout, f"{prefix}_row{len(rows)}", chosen))
    for kind in BUILDERS:
        rest = [device for device in devices if device.kind == kind and device.path not in placed]
        if rest:
            print(f"note: {', '.join(device.path for device in rest)} not in the placement, added in a {kind} row")
            rows.append(BUILDERS[kind](layout, f"{prefix}_row{len(rows)}", rest))
    return rows


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------


def _left_edge(intervals):
    """Left-edge track assignment of {net: (left, right)}; returns {net: track}."""
    ends, tracks = [], {}
    for net, (left, right) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for track, end in enumerate(ends):
            if end + TRACK_SPACE <= left:
                ends[track] = right
                tracks[net] = track
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def route(top, rows, ports):
    """Stack the rows with a channel above each, route every net and label the ports.

    Terminals reach Metal3 tracks of their row's channel by Metal2 stubs. A net in more than
    one channel, a tapped supply and a port also get a Metal4 trunk beside the rows.
    Returns the size of the cell's routing in um.
    """
    for row in rows:
        xs = sorted(x for _, x, _ in row.terminals)
        for first, second in zip(xs, xs[1:]):
            if second - first < STUB_PITCH - 1e-6:
                raise ValueError(f"{row.cell.name}: stubs at {first} and {second} are too close")

    # nets by channel
    channels = []
    for row in rows:
        nets = {}
        for net, x, _ in row.terminals:
            nets.setdefault(net, []).append(x)
        channels.append(nets)
    spread = {}
    for index, nets in enumerate(channels):
        for net in nets:
            spread.setdefault(net, set()).add(index)
    tapped = {net for row in rows for net, _ in row.taps}
    trunk_nets = sorted(net for net in spread if len(spread[net]) > 1)
    trunk_nets += sorted((tapped | set(ports)) - set(trunk_nets))

    # trunks left of the rows for supplies and nets that lie mostly left, right of them for the rest
    width = max(row.width for row in rows)
    trunks, sides = {}, {"left": 0, "right": 0}
    for net in trunk_nets:
        xs = [x for nets in channels for x in nets.get(net, [])]
        side = "left" if net in tapped or not xs or sum(xs) / len(xs) < width / 2 else "right"
        offset = TRUNK_MARGIN + sides[side] * TRUNK_PITCH
        trunks[net] = kit.snap(-offset if side == "left" else width + offset)
        sides[side] += 1
    for net, where in spread.items():
        if len(where) == 1 and net not in trunks and len(channels[min(where)][net]) < 2:
            print(f"note: net {net} has a single terminal")

    # tracks per channel
    assignments = []
    for nets in channels:
        intervals = {}
        for net, xs in nets.items():
            left, right = min(xs), max(xs)
            if net in trunks:
                left, right = min(left, trunks[net]), max(right, trunks[net])
            elif len(xs) < 2:
                continue
            intervals[net] = (left - VIA_REACH, right + VIA_REACH)
        assignments.append((_left_edge(intervals), intervals))

    # rows and channels from the bottom up
    y, track_y = 0.0, []
    for row, (tracks, _) in zip(rows, assignments):
        row.y = y
        top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0, kit.snap(y))))
        base = y + row.height + CHANNEL_MARGIN
        track_y.append([kit.snap(base + track * TRACK_PITCH) for track in range(max(tracks.values(), default=-1) + 1)])
        y = (track_y[-1][-1] if track_y[-1] else y + row.height) + CHANNEL_MARGIN

    # stubs, tracks and their trunk vias
    reach = {}
    narrow = {"Metal2": "x", "Metal3": "y", "Metal4": "x"}
    for row, (tracks, intervals), levels in zip(rows, assignments, track_y):
        for net, x, y_terminal in row.terminals:
            if net not in tracks:
                continue
            level = levels[tracks[net]]
            kit.wire(top, "Metal2", [(x, row.y + y_terminal), (x, level)])
            kit.via(top, x, level, "Metal2", "Metal3", narrow=narrow)
        for net, track in tracks.items():
            left, right = intervals[net]
            level = levels[track]
            kit.wire(top, "Metal3", [(left + VIA_REACH, level), (right - VIA_REACH, level)])
            if net in trunks:
                kit.via(top, trunks[net], level, "Metal3", "Metal4", narrow=narrow)
                reach.setdefault(net, []).append(level)

    # tap rows out to their supply trunk
    for row in rows:
        for net, box in row.taps:
            level = kit.snap(row.y + box.center().y)
            kit.wire(top, "Metal1", [(trunks[net], level), (box.left + 0.2, level)], box.height())
            kit.via(top, trunks[net], level, "Metal1", "Metal4",
                    narrow={"Metal1": "y", "Metal2": "x", "Metal3": "x", "Metal4": "x"})
            reach.setdefault(net, []).append(level)

    # trunks, ports at their top ends
    height = y
    for net, x in trunks.items():
        levels = reach.get(net, [])
        if net in ports:
            levels = levels + [height + PIN_LENGTH]
        if len(levels) < 2:
            continue
        kit.wire(top, "Metal4", [(x, min(levels)), (x, max(levels))])
        if net in ports:
            half = kit.MIN_WIDTH["Metal4"] / 2
            kit.pin(top, "Metal4", db.DBox(x - half, height, x + half, height + PIN_LENGTH), net)
    return top.dbbox()
