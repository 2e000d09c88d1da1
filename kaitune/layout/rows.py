# ============================================================================
# rows.py  Standard-cell row placer and router
# ============================================================================

import bisect
import fnmatch
import math
import os

import klayout.db as db

from kaitune import netlist
from kaitune.layout import kit

# ----------------------------------------------------------------------------
# The kit's library
# ----------------------------------------------------------------------------

LIBRARY = "sg13g2_stdcell"
NWELL   = (31, 0)
OUTLINE = (189, 4)   # prBoundary, as the kit's cells draw it


def library_file(kind, suffix):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", LIBRARY, kind, f"{LIBRARY}.{suffix}")


# ----------------------------------------------------------------------------
# Rules of the router (um)
# ----------------------------------------------------------------------------

STUB_GRID     = 0.005
STUB_PITCH    = 0.48   # the kit's Metal2 pitch, between stubs of one row
COLUMN        = 0.48   # the cells' site width, which the margin beside the rows keeps to
TRACK_PITCH   = 0.42   # Metal3
TRACK_SPACE   = 0.25   # Metal3 between two nets on one track
TRACK_LOW     = 0.45   # row top to the first track, over the rail stacks' Metal3 pads
TRACK_HIGH    = 0.75   # last track to the next row, under its rail stacks' Metal2 pads
TRACK_TOP     = 0.50   # last track of the top channel to the cell's edge
TRACK_LENGTH  = 0.75   # least Metal3 piece, for the minimum area
CUT_HALF      = kit.VIA_SIZE / 2
CUT_END       = kit.METAL_ENDCAP + CUT_HALF   # via centre to the end of its wire
ROW_LIMIT     = 150.0  # longest row before the cells are split over more rows
FANOUT_LIMIT  = 8      # nets with more pins are left out of the greedy linked order
RISER_COST    = 4.0    # a riser in the wiring estimate, about a row's height
STACK_PITCH   = 3.84   # rail stacks along a row
STACK_END     = 0.50   # row end to the nearest stack
STRAP_WIDTH   = 0.80   # Metal5 over each rail
SPINE_WIDTH   = 0.60   # Metal4 joining the straps of one supply, beside the rows
SPINE_INSET   = 0.20   # cell edge to the spine
NWELL_MARGIN  = 1.00   # NWell to the cell's edge, over the 0.62 um NWell space
BOTTOM_MARGIN = 0.60   # lowest rail to the cell's edge
PIN_LENGTH    = 1.00

# Metal1 around a Via1 on a pin, 0.05 um on two opposite sides and 0.01 um on the others
PIN_ENCLOSURES = ((kit.METAL_SIDE, kit.METAL_ENDCAP), (kit.METAL_ENDCAP, kit.METAL_SIDE))

# Stacks from a rail to its strap are one cut wide. Metal2 and Metal4 stand upright, in a
# column of their own between the stubs and risers; Metal3 lies along the rail, under the tracks.
RAIL_STACK = {"Metal1": "y", "Metal2": "x", "Metal3": "y", "Metal4": "x", "Metal5": "x"}


def _nm(value):
    return int(round(value * 1000))


# ----------------------------------------------------------------------------
# LEF and SPICE of the library
# ----------------------------------------------------------------------------


class Macro:
    """A cell of the LEF, or one drawn here: size in um, the Metal1 rectangles of each pin and of
    its obstructions in nm (left, bottom, right, top), and the Metal2 that stubs must clear."""

    def __init__(self, name):
        self.name = name
        self.width = None
        self.height = None
        self.pins = {}
        self.uses = {}
        self.obstructions = []
        self.metal2 = []

    @property
    def supplies(self):
        return {pin for pin, use in self.uses.items() if use in ("POWER", "GROUND")}


OPENERS = {"MACRO", "PIN", "SITE"}
BARE_OPENERS = {"PORT", "OBS", "PROPERTYDEFINITIONS"}


def _numbers(words, count, number, line):
    if len(words) != count:
        raise ValueError(f"LEF line {number}: expected {count - 1} values: {line!r}")
    try:
        return [float(word) for word in words[1:]]
    except ValueError:
        raise ValueError(f"LEF line {number}: not a number in {line!r}") from None


def read_lef(text):
    """{macro: Macro} of a cell LEF; an unreadable or unbalanced line raises ValueError."""
    macros, blocks = {}, []
    macro = pin = layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0].upper()

        # blocks
        if keyword == "END":
            if len(words) > 2:
                raise ValueError(f"LEF line {number}: {line!r}")
            if len(words) == 2 and words[1] == "LIBRARY" and not blocks:
                continue
            if not blocks:
                raise ValueError(f"LEF line {number}: END with no open block")
            kind, name = blocks.pop()
            if (words[1] if len(words) == 2 else None) != name:
                raise ValueError(f"LEF line {number}: {line!r} closes {kind} {name or ''}".rstrip())
            if kind == "MACRO":
                if macro.width is None:
                    raise ValueError(f"LEF line {number}: macro {name} has no SIZE")
                macros[name] = macro
                macro = None
            elif kind == "PIN":
                pin = None
            elif kind in ("PORT", "OBS"):
                layer = None
            continue
        if keyword in OPENERS and not line.endswith(";"):
            if len(words) != 2:
                raise ValueError(f"LEF line {number}: {line!r}")
            blocks.append((keyword, words[1]))
            if keyword == "MACRO":
                macro = Macro(words[1])
            elif keyword == "PIN":
                if macro is None:
                    raise ValueError(f"LEF line {number}: PIN outside a macro")
                pin = words[1]
                macro.pins[pin] = []
            continue
        if keyword in BARE_OPENERS and len(words) == 1:
            blocks.append((keyword, keyword if keyword == "PROPERTYDEFINITIONS" else None))
            continue

        # statements
        if words[-1] != ";":
            if not line.endswith(";"):
                raise ValueError(f"LEF line {number}: no ';' at the end of {line!r}")
            words = line[:-1].split() + [";"]
        words = words[:-1]
        inside = blocks[-1][0] if blocks else None
        if keyword == "SIZE" and inside == "MACRO":
            if len(words) != 4 or words[2].upper() != "BY":
                raise ValueError(f"LEF line {number}: {line!r}")
            macro.width, macro.height = _numbers([words[0], words[1], words[3]], 3, number, line)
        elif keyword == "USE" and inside == "PIN":
            macro.uses[pin] = words[1].upper() if len(words) == 2 else ""
        elif keyword == "LAYER" and inside in ("PORT", "OBS"):
            if len(words) != 2:
                raise ValueError(f"LEF line {number}: {line!r}")
            layer = words[1]
        elif keyword == "RECT" and inside in ("PORT", "OBS"):
            left, bottom, right, top = _numbers(words, 5, number, line)
            if right <= left or top <= bottom:
                raise ValueError(f"LEF line {number}: empty rectangle {line!r}")
            if layer == "Metal1":
                box = (_nm(left), _nm(bottom), _nm(right), _nm(top))
                (macro.pins[pin] if inside == "PORT" else macro.obstructions).append(box)
        elif keyword in ("POLYGON", "PATH") and inside == "PORT":
            raise ValueError(f"LEF line {number}: {keyword} pin shapes are not read: {line!r}")
    if blocks:
        kind, name = blocks[-1]
        raise ValueError(f"LEF ends inside {kind} {name or ''}".rstrip())
    if not macros:
        raise ValueError("no MACRO in the LEF")
    return macros


def read_ports(text):
    """{cell: [PORT, ...]} from the .subckt lines of the library's SPICE, in upper case as the LEF has them."""
    return {name: [port.upper() for port in cell.ports] for name, cell in netlist.read(text).items()}


# ----------------------------------------------------------------------------
# Cells drawn here
# ----------------------------------------------------------------------------


def _rectangles(shapes, name):
    found = []
    for shape in shapes:
        polygon = shape.polygon
        if polygon is None or not polygon.is_box():
            raise ValueError(f"{name}: a Metal1 pin shape that is not a rectangle")
        box = polygon.bbox()
        found.append((box.left, box.bottom, box.right, box.top))
    return found


def read_cell(layout, name, ports):
    """A Macro of a cell drawn in the layout, in place of the LEF's.

    Its size is its outline's. Each port's pins are the Metal1 pin shapes under a label of the
    port's name in the cell itself; the pin over the top edge on the full width is the power
    pin and the one over the bottom edge the ground pin. The rest of the cell's Metal1 makes
    the obstructions, and all of its Metal2 is kept clear by stubs. A port without a label, a
    label off every pin shape or a pin shape without a label raises ValueError.
    """
    if not layout.has_cell(name):
        raise ValueError(f"the layout has no cell {name}")
    cell = layout.cell(name)
    outline = db.Region(cell.begin_shapes_rec(layout.layer(*OUTLINE))).bbox()
    if outline.empty() or outline.left != 0 or outline.bottom != 0:
        raise ValueError(f"{name}: no outline from the origin on {OUTLINE[0]}/{OUTLINE[1]}")
    macro = Macro(name)
    macro.width, macro.height = round(outline.width() * layout.dbu, 6), round(outline.height() * layout.dbu, 6)

    # labels, each on one pin shape
    known = {port.lower(): port for port in ports}
    labels = []
    for shape in cell.shapes(kit.layer(layout, "Metal1", kit.TEXT)).each():
        if not shape.is_text():
            continue
        text, point = shape.text.string, shape.text.trans.disp
        if text.lower() not in known:
            raise ValueError(f"{name}: label {text} is not one of its ports {' '.join(ports)}")
        labels.append((known[text.lower()], point))
    shapes = _rectangles(cell.shapes(kit.layer(layout, "Metal1", kit.PIN)).each(), name)

    def under(point):
        return [box for box in shapes if box[0] <= point.x <= box[2] and box[1] <= point.y <= box[3]]

    for port, point in labels:
        if not under(point):
            raise ValueError(f"{name}: label {port} at ({point.x}, {point.y}) nm lies on no Metal1 pin shape")
    for box in shapes:
        names = {port for port, point in labels if box in under(point)}
        if not names:
            raise ValueError(f"{name}: the Metal1 pin shape {box} (nm) has no label")
        if len(names) > 1:
            raise ValueError(f"{name}: the Metal1 pin shape {box} (nm) has the labels {', '.join(sorted(names))}")
        macro.pins.setdefault(names.pop(), []).append(box)
    missing = [port for port in ports if port not in macro.pins]
    if missing:
        raise ValueError(f"{name}: no pin label for {', '.join(missing)}")

    # supplies on the rails
    width, height = outline.width(), outline.height()
    for port, boxes in macro.pins.items():
        macro.uses[port] = "SIGNAL"
        for left, bottom, right, top in boxes:
            if left <= 0 and right >= width and bottom < height < top:
                macro.uses[port] = "POWER"
            elif left <= 0 and right >= width and bottom < 0 < top:
                macro.uses[port] = "GROUND"

    # the rest of the Metal1, and the Metal2
    pins = db.Region([db.Box(*box) for box in shapes])
    metal = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()
    for polygon in metal.not_interacting(pins).each():
        box = polygon.bbox()
        macro.obstructions.append((box.left, box.bottom, box.right, box.top))
    for polygon in db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal2"))).each():
        box = polygon.bbox()
        macro.metal2.append((box.left, box.bottom, box.right, box.top))
    return macro


# ----------------------------------------------------------------------------
# Stubs
# ----------------------------------------------------------------------------


class Spot:
    """A Via1 on a pin at y (nm), with the Metal1 around it and whether that needs a patch."""

    def __init__(self, y, box, patch):
        self.y = y
        self.box = box
        self.patch = patch


def _inside(box, rects):
    return any(r[0] <= box[0] and r[1] <= box[1] and box[2] <= r[2] and box[3] <= r[3] for r in rects)


def _clear(box, rects, space):
    return all(box[0] >= r[2] + space or r[0] >= box[2] + space or box[1] >= r[3] + space or r[1] >= box[3] + space
               for r in rects)


def spots(rects, name="pin", others=(), width=None):
    """{x: Spot} where a Via1 fits on a pin's rectangles, at the highest y for each x, in nm.

    x runs on the STUB_GRID from the cell's origin. A pin on which no cut has its Metal1
    enclosure takes a patch of Metal1 around a cut that lies on the pin, where the patch keeps
    the Metal1 space from others (the cell's other Metal1) and half of it from the cell's sides.
    """
    step, half = _nm(STUB_GRID), _nm(CUT_HALF)
    space = _nm(kit.MIN_SPACE["Metal1"])
    inside, patched = {}, {}
    for left, bottom, right, top in rects:
        if top - bottom < 2 * half:
            continue
        for side_x, side_y in PIN_ENCLOSURES:
            side_x, side_y = _nm(side_x), _nm(side_y)
            y = max(top - side_y - half, bottom + side_y + half)
            low, high = -(-(left + half) // step), (right - half) // step
            for x in range(low * step, high * step + 1, step):
                box = (x - half - side_x, y - half - side_y, x + half + side_x, y + half + side_y)
                if _inside(box, rects):
                    if x not in inside or y > inside[x].y:
                        inside[x] = Spot(y, box, False)
                elif width is not None and box[0] >= space // 2 and box[2] <= _nm(width) - space // 2 \
                        and _clear(box, others, space):
                    if x not in patched or y > patched[x].y:
                        patched[x] = Spot(y, box, True)
    if not inside and not patched:
        raise ValueError(f"{name}: no Via1 fits on the pin, nor a Metal1 patch clear of the cell's other Metal1")
    return inside or patched


def clear_of(options, metal2, name="pin"):
    """The spots of options whose stub, Metal2 from under the cut straight up, keeps the Metal2
    space from a cell's own Metal2 (boxes in nm); raises ValueError when none is left."""
    if not metal2:
        return options
    half, space, below = _nm(kit.MIN_WIDTH["Metal2"]) // 2, _nm(kit.MIN_SPACE["Metal2"]), _nm(CUT_END)
    kept = {x: spot for x, spot in options.items()
            if all(x + half + space <= left or right + space <= x - half or top + space <= spot.y - below
                   for left, _, right, top in metal2)}
    if not kept:
        raise ValueError(f"{name}: no Via1 on the pin whose stub clears the cell's own Metal2")
    return kept


def assign_stubs(requests, pitch=STUB_PITCH, limit=100000):
    """{key: x} for {key: {x: y}} in nm, with the chosen x at least pitch (um) apart.

    Keys whose choices lie within a pitch of each other form a cluster. In each cluster the keys
    are tried in every order from left to right, each at its leftmost x after the last, which is
    exact: a cluster only fails when no assignment exists. An order is cut as soon as it passes
    the last x of a key still to come.
    """
    gap = _nm(pitch)
    choices = {}
    for key, options in requests.items():
        if not options:
            raise ValueError(f"{key}: no place for a stub")
        choices[key] = sorted(options)

    keys = sorted(choices, key=lambda key: (choices[key][0], choices[key][-1], str(key)))
    clusters, reach = [], None
    for key in keys:
        if reach is None or choices[key][0] >= reach + gap:
            clusters.append([])
            reach = choices[key][-1]
        clusters[-1].append(key)
        reach = max(reach, choices[key][-1])

    chosen = {}
    for cluster in clusters:
        visited, failed = [0], set()

        def search(rest, last):
            if not rest:
                return {}
            state = (rest, last)
            if state in failed:
                return None
            visited[0] += 1
            if visited[0] > limit:
                raise ValueError(f"stub search of {len(cluster)} pins gave up: {', '.join(map(str, cluster))}")
            earliest = {}
            for key in rest:
                options = choices[key]
                index = bisect.bisect_left(options, last + gap) if last is not None else 0
                if index == len(options):
                    failed.add(state)
                    return None
                earliest[key] = options[index]
            deadlines = sorted((choices[key][-1], str(key)) for key in rest)
            for key in sorted(rest, key=lambda key: (earliest[key], choices[key][-1], str(key))):
                other = next((end for end, name in deadlines if name != str(key)), None)
                if other is not None and earliest[key] + gap > other:
                    continue
                found = search(rest - {key}, earliest[key])
                if found is not None:
                    found[key] = earliest[key]
                    return found
            failed.add(state)
            return None

        found = search(frozenset(cluster), None)
        if found is None:
            raise ValueError(f"no stubs {pitch} um apart for all of {', '.join(map(str, cluster))}")
        chosen.update(found)
    return chosen


# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------


def left_edge(intervals, space=TRACK_SPACE, sizes=None):
    """Left-edge track assignment of {net: (left, right)}, a net taking sizes[net] adjacent tracks;
    returns ({net: its lowest track}, track count)."""
    sizes = sizes or {}
    ends, tracks = [], {}
    for net, (left, right) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        if right < left:
            raise ValueError(f"{net}: interval from {left} to {right}")
        size = sizes.get(net, 1)
        track = 0
        while any(track + step < len(ends) and ends[track + step] + space > left + 1e-9 for step in range(size)):
            track += 1
        ends += [-math.inf] * (track + size - len(ends))
        for step in range(size):
            ends[track + step] = right
        tracks[net] = track
    return tracks, len(ends)


def extent(xs, low=None, high=None):
    """Metal3 from the first to the last via on a track, at least TRACK_LENGTH long."""
    left, right = min(xs) - CUT_END, max(xs) + CUT_END
    if low is not None:
        left = low
    if high is not None:
        right = high
    short = TRACK_LENGTH - (right - left)
    if short > 0:
        left, right = left - short / 2, right + short / 2
    return kit.snap(left), kit.snap(right)


# ----------------------------------------------------------------------------
# Netlist and order
# ----------------------------------------------------------------------------


class Instance:
    """A kit cell of the netlist: name, cell, {PIN: net} and, once placed, row and x in um."""

    def __init__(self, name, cell, nets):
        self.name = name
        self.cell = cell
        self.nets = nets
        self.row = None
        self.x = None


def instances(path, top, ports):
    """Ports of top and its kit cells, in netlist order."""
    with open(path) as file:
        cells = netlist.read(file.read())
    if top not in cells:
        raise ValueError(f"{path} has no .subckt {top}")
    found = []
    for instance in cells[top].instances:
        if instance.cell not in ports:
            raise ValueError(f"{instance.name}: {instance.cell} is not a cell of {LIBRARY} nor one drawn here")
        names = ports[instance.cell]
        if len(names) != len(instance.nodes):
            raise ValueError(f"{instance.name}: {len(instance.nodes)} nets for the {len(names)} ports "
                             f"of {instance.cell}")
        found.append(Instance(instance.name, instance.cell, dict(zip(names, instance.nodes))))
    return cells[top].ports, found


class Linked:
    """A group of the order, from one or more name patterns, whose instances are ordered by the
    nets they share rather than as listed."""

    def __init__(self, *patterns):
        self.patterns = patterns


def _linked(chosen, placed, ignored):
    """Greedy linear order of chosen after placed: each next instance shares the most nets with
    the last ones, weighted by their nearness."""
    sequence, rest = list(placed), list(chosen)
    while rest:
        def score(candidate):
            nets = set(candidate.nets.values()) - ignored
            return sum(len(nets & set(other.nets.values())) / (len(sequence) - index)
                       for index, other in enumerate(sequence))
        best = max(rest, key=lambda candidate: (score(candidate), -rest.index(candidate)))
        sequence.append(best)
        rest.remove(best)
    return sequence[len(placed):]


def positions(sequence, widths, limit=ROW_LIMIT):
    """{name: (row, x of its centre)} of a sequence in rows, odd rows from right to left, and the longest row."""
    sizes = [widths[instance.name] for instance in sequence]
    spans = split(sizes, limit)
    length = max(sum(sizes[start:end]) for start, end in spans)
    found = {}
    for row, (start, end) in enumerate(spans):
        x = 0.0 if row % 2 == 0 else length
        for instance, size in zip(sequence[start:end], sizes[start:end]):
            x += size / 2 if row % 2 == 0 else -size / 2
            found[instance.name] = (row, x)
            x += size / 2 if row % 2 == 0 else -size / 2
    return found, length


def wiring(sequence, widths, ports=(), supplies=(), riser=RISER_COST, limit=ROW_LIMIT):
    """An estimate of the tracks' length in um: the span of each net's cells in each row, the gap
    between those spans, a riser between rows, and for a port the way to the nearer edge."""
    places, length = positions(sequence, widths, limit)
    nets = {}
    for instance in sequence:
        for net in instance.nets.values():
            if net not in supplies:
                nets.setdefault(net, []).append(places[instance.name])
    total = 0.0
    for net, found in nets.items():
        if len(found) < 2 and net not in ports:
            continue
        rows = {}
        for row, x in found:
            rows.setdefault(row, []).append(x)
        total += sum(max(xs) - min(xs) for xs in rows.values()) + riser * (len(rows) - 1)
        spans = sorted((min(xs), max(xs)) for xs in rows.values())
        total += sum(max(0.0, later[0] - max(earlier[1] for earlier in spans[:index + 1]))
                     for index, later in enumerate(spans[1:]))
        if net in ports:
            total += min(min(min(xs), length - max(xs)) for xs in rows.values())
    return total


def _improve(sequence, start, end, measure):
    """Move single instances within sequence[start:end] while the measure falls."""
    sequence = list(sequence)
    best, better = measure(sequence), True
    while better:
        better = False
        for instance in list(sequence[start:end]):
            index = sequence.index(instance)
            rest = sequence[:index] + sequence[index + 1:]
            choice = (best, index)
            for place in range(start, end):
                value = measure(rest[:place] + [instance] + rest[place:])
                if value < choice[0] - 1e-6:
                    choice = (value, place)
            sequence = rest[:choice[1]] + [instance] + rest[choice[1]:]
            if choice[0] < best - 1e-6:
                best, better = choice[0], True
    return sequence


def order(found, groups, widths=None, ports=(), supplies=frozenset()):
    """Instances in the order of the groups' name patterns; those that no pattern takes go last.

    A Linked group is ordered greedily by shared nets, then improved by moving single instances
    within it while the wiring estimate falls, which needs widths {name: um}.
    """
    pins = {}
    for instance in found:
        for net in instance.nets.values():
            pins[net] = pins.get(net, 0) + 1
    ignored = set(supplies) | {net for net, count in pins.items() if count > FANOUT_LIMIT}
    sequence, taken, blocks = [], set(), []
    for group in groups:
        chosen = []
        for pattern in group.patterns if isinstance(group, Linked) else [group]:
            matched = [instance for instance in found if instance.name not in taken and instance not in chosen
                       and fnmatch.fnmatchcase(instance.name, pattern)]
            if not matched:
                print(f"note: no instance matches {pattern}")
            chosen += matched
        if not chosen:
            continue
        if isinstance(group, Linked):
            chosen = _linked(chosen, sequence, ignored)
            blocks.append((len(sequence), len(sequence) + len(chosen)))
        sequence += chosen
        taken.update(instance.name for instance in chosen)
    rest = [instance for instance in found if instance.name not in taken]
    if rest:
        print(f"note: {', '.join(instance.name for instance in rest)} match no group, placed last")
    sequence += rest
    if blocks and widths is None:
        raise ValueError("a Linked group needs the cells' widths")
    for start, end in blocks:
        sequence = _improve(sequence, start, end, lambda trial: wiring(trial, widths, ports, supplies))
    return sequence


def split(widths, limit=ROW_LIMIT):
    """Cut a sequence of widths into the fewest rows of at most about limit, of near-equal length."""
    total = sum(widths)
    count = max(1, math.ceil(total / limit - 1e-9))
    rows, start, done = [], 0, 0.0
    for row in range(1, count):
        target = total * row / count
        end, length = start, done
        while end < len(widths) and abs(length + widths[end] - target) <= abs(length - target):
            length += widths[end]
            end += 1
        rows.append((start, end))
        start, done = end, length
    rows.append((start, len(widths)))
    return [row for row in rows if row[1] > row[0]]


# ----------------------------------------------------------------------------
# Kit cells and placement
# ----------------------------------------------------------------------------


def _supplies(found, macros):
    """The power and ground nets of the cells' rails, one each."""
    rails = {}
    for instance in found:
        macro = macros.get(instance.cell)
        if macro is None:
            raise ValueError(f"{instance.name}: the LEF has no macro {instance.cell}")
        missing = set(instance.nets) - set(macro.pins)
        if missing:
            raise ValueError(f"{instance.name}: the LEF's {instance.cell} lacks {', '.join(sorted(missing))}")
        for pin in macro.supplies:
            rails.setdefault(macro.uses[pin], set()).add(instance.nets[pin])
    if sorted(rails) != ["GROUND", "POWER"] or any(len(nets) != 1 for nets in rails.values()):
        raise ValueError(f"the cells need one power and one ground net, not {rails}")
    return next(iter(rails["POWER"])), next(iter(rails["GROUND"]))


def _kit_cells(layout, names, macros):
    """Row height, and how far the cells' NWell reaches beyond their sides and top, in um."""
    heights, side, top = set(), 0.0, 0.0
    for name in names:
        if not layout.has_cell(name):
            raise ValueError(f"the kit's GDS has no cell {name}")
        cell = layout.cell(name)
        outline = db.Region(cell.begin_shapes_rec(layout.layer(*OUTLINE))).bbox().to_dtype(layout.dbu)
        if abs(outline.width() - macros[name].width) > 1e-6 or abs(outline.height() - macros[name].height) > 1e-6:
            raise ValueError(f"{name}: the GDS outline {outline} and the LEF size differ")
        heights.add(macros[name].height)
        well = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).bbox().to_dtype(layout.dbu)
        if not well.empty():
            side = max(side, -well.left, well.right - macros[name].width)
            top = max(top, well.top - macros[name].height)
    if len(heights) != 1:
        raise ValueError(f"cells of several heights: {sorted(heights)}")
    return heights.pop(), side, top


def _place(sequence, macros, margin):
    """Rows of the sequence from the bottom up, odd rows from right to left; sets each
    instance's row and x and returns the rows and the longest one's length."""
    widths = [macros[instance.cell].width for instance in sequence]
    rows = [sequence[start:end] for start, end in split(widths)]
    length = max(sum(macros[instance.cell].width for instance in row) for row in rows)
    for index, row in enumerate(rows):
        x = margin if index % 2 == 0 else margin + length
        for instance in row:
            size = macros[instance.cell].width
            if index % 2:
                x -= size
            instance.row, instance.x = index, kit.snap(x)
            if index % 2 == 0:
                x += size
    return rows, length


def _metal1(layout, name):
    return db.Region(layout.cell(name).begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()


def _stubs(layout, found, macros, ports, supplies, count):
    """Stubs (row, net, x, y) and Metal1 patches (row, box) in um, y from the row's base, for
    every signal pin of a net with two pins or more, or of a port."""
    requests, places = [{} for _ in range(count)], {}
    pins = {}
    for instance in found:
        for net in instance.nets.values():
            pins[net] = pins.get(net, 0) + 1
    for instance in found:
        macro = macros[instance.cell]
        for pin, net in instance.nets.items():
            if pin in macro.supplies:
                continue
            if net in supplies:
                raise ValueError(f"{instance.name}.{pin} is on the supply {net}, which the router does not reach")
            if pins[net] < 2 and net not in ports:
                continue
            others = macro.obstructions + [box for other, boxes in macro.pins.items() if other != pin for box in boxes]
            options = spots(macro.pins[pin], f"{instance.name}.{pin}", others, macro.width)
            options = clear_of(options, macro.metal2, f"{instance.name}.{pin}")
            key = (instance.name, pin)
            requests[instance.row][key] = {_nm(instance.x) + x: spot.y for x, spot in options.items()}
            places[key] = (instance, net, options)

    # Via1 and patches checked against the drawn Metal1, since the LEF could differ from the GDS
    drawn = {name: _metal1(layout, name) for name in {instance.cell for instance in found}}
    space, half = _nm(kit.MIN_SPACE["Metal1"]), _nm(CUT_HALF)
    stubs, patches = [], []
    for index, row_requests in enumerate(requests):
        for key, x in sorted(assign_stubs(row_requests).items(), key=lambda item: item[1]):
            instance, net, options = places[key]
            local = x - _nm(instance.x)
            spot, metal = options[local], drawn[instance.cell]
            cut = db.Region(db.Box(local - half, spot.y - half, local + half, spot.y + half))
            box = db.Region(db.Box(*spot.box))
            if not (cut - metal).is_empty() or not spot.patch and not (box - metal).is_empty():
                raise ValueError(f"{key[0]}.{key[1]}: the LEF pin is not drawn on Metal1 in the GDS")
            if spot.patch:
                if not (box.sized(space - 1) & (metal - metal.interacting(cut))).is_empty():
                    raise ValueError(f"{key[0]}.{key[1]}: its Metal1 patch comes too near the cell's other Metal1")
                patches.append((index, db.DBox(*[value / 1000 for value in spot.box]).moved(instance.x, 0)))
            stubs.append((index, net, x / 1000, spot.y / 1000))
    return stubs, patches


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------


def _free(target, busy, low, high, pitch=STUB_PITCH):
    """The x in [low, high] nearest target that keeps pitch from every x in busy, or None."""
    step = _nm(STUB_GRID)
    centre, low, high = _nm(target), _nm(low), _nm(high)
    taken = [_nm(x) for x in busy]
    for offset in range(0, max(centre - low, high - centre) + step, step):
        for x in (centre - offset, centre + offset):
            x = x // step * step
            if low <= x <= high and all(abs(x - other) >= _nm(pitch) for other in taken):
                return x / 1000
    return None


def _risers(channels, low, high):
    """Metal4 risers (net, x, lower, upper) between the channels of each net, nearest the middle
    of its spans, and the riser's x added to both channels."""
    spread = {}
    for index, nets in enumerate(channels):
        for net in nets:
            spread.setdefault(net, []).append(index)
    risers = []
    for net in sorted(spread):
        for lower, upper in zip(spread[net], spread[net][1:]):
            spans = [(min(channels[index][net]), max(channels[index][net])) for index in (lower, upper)]
            middle = (max(span[0] for span in spans) + min(span[1] for span in spans)) / 2
            busy = [x for _, x, bottom, top in risers if bottom <= upper and lower <= top]
            x = _free(middle, busy, low, high)
            if x is None:
                raise ValueError(f"{net}: no room for a riser")
            risers.append((net, x, lower, upper))
            for index in (lower, upper):
                channels[index][net].append(x)
    return risers


def _edges(channels, ports, width):
    """{port: (channel, "left" or "right")}, the track of each port that lies nearest an edge."""
    edges = {}
    for net in ports:
        options = []
        for index, nets in enumerate(channels):
            if net in nets:
                options += [(min(nets[net]), index, "left"), (width - max(nets[net]), index, "right")]
        if not options:
            raise ValueError(f"port {net} reaches no cell pin")
        _, index, edge = min(options)
        edges[net] = (index, edge)
    return edges


def _cut(cell, name, x, y):
    kit.rect(cell, name, db.DBox(x - CUT_HALF, y - CUT_HALF, x + CUT_HALF, y + CUT_HALF))


def _rails(top, rows, macros, bases, height, width, nets, stubs, risers):
    """One-cut stacks from each rail to a Metal5 strap over it, clear of the row's stubs and of
    risers; returns {net: [strap, ...]}."""
    straps = {net: [] for net in nets}
    for index, row in enumerate(rows):
        left = min(instance.x for instance in row)
        right = max(instance.x + macros[instance.cell].width for instance in row)
        busy = [x for row_index, _, x, _ in stubs if row_index == index]
        busy += [x for _, x, lower, upper in risers if lower <= index <= upper]
        for net, rail in zip(nets, (bases[index] + height, bases[index])):
            placed = []
            target = left + STACK_END
            while target <= right - STACK_END + 1e-9:
                x = _free(target, busy + placed, max(left + STACK_END, target - STACK_PITCH / 2),
                          min(right - STACK_END, target + STACK_PITCH / 2))
                if x is not None:
                    kit.via(top, x, rail, "Metal1", "Metal5", narrow=RAIL_STACK)
                    placed.append(x)
                target += STACK_PITCH
            if not placed:
                raise ValueError(f"row {index}: no room for a stack on the {net} rail")
            straps[net].append(kit.rect(top, "Metal5", db.DBox(0.0, rail - STRAP_WIDTH / 2, width,
                                                                rail + STRAP_WIDTH / 2)))
    return straps


def _spines(top, straps, width, room):
    """Supply pins on the lowest strap of each net, ground at the left edge and power at the
    right, and a Metal4 spine at that edge where a net has several straps."""
    for (net, boxes), edge in zip(straps.items(), ("right", "left")):
        lowest = min(boxes, key=lambda box: box.bottom)
        end = 0.0 if edge == "left" else width - PIN_LENGTH
        kit.pin(top, "Metal5", db.DBox(end, lowest.bottom, end + PIN_LENGTH, lowest.top), net)
        if len(boxes) < 2:
            continue
        if SPINE_INSET + SPINE_WIDTH > room:
            raise ValueError(f"no room for the {net} spine beside the rows")
        x = SPINE_INSET + SPINE_WIDTH / 2 if edge == "left" else width - SPINE_INSET - SPINE_WIDTH / 2
        highest = max(boxes, key=lambda box: box.top)
        kit.rect(top, "Metal4", db.DBox(x - SPINE_WIDTH / 2, lowest.bottom, x + SPINE_WIDTH / 2, highest.top))
        for box in boxes:
            kit.via(top, x, box.center().y, "Metal4", "Metal5", rows=2)


# ----------------------------------------------------------------------------
# A whole cell
# ----------------------------------------------------------------------------


def build(cell_name, groups, netlist_path, output, spaced=(), own=None):
    """Place the netlist's kit cells in rows, route them and write the GDS; returns the outline
    and the Metal3 length of each net. The nets in spaced keep a free track on either side.

    own maps a subcircuit of the netlist to a function (layout, parsed netlist) that draws it
    into the layout as a row cell; its instances are placed like kit cells, with the pins read
    from the drawn cell.
    """
    own = own or {}
    with open(library_file("lef", "lef")) as file:
        macros = read_lef(file.read())
    with open(library_file("spice", "spice")) as file:
        library = read_ports(file.read())
    with open(netlist_path) as file:
        cells = netlist.read(file.read())
    for name in own:
        if name in library:
            raise ValueError(f"{name} is a cell of {LIBRARY}, so it cannot be drawn here too")
        if name in cells:
            library[name] = cells[name].ports
    ports, found = instances(netlist_path, cell_name, library)

    layout, top = kit.new_layout(cell_name)
    layout.read(library_file("gds", "gds"))
    for name, draw in own.items():
        if not any(instance.cell == name for instance in found):
            print(f"note: no instance of {name}, which is not drawn")
            continue
        draw(layout, cells)
        macros[name] = read_cell(layout, name, library[name])
    vdd, vss = _supplies(found, macros)
    signals = [net for net in ports if net not in (vdd, vss)]
    height, side, well_top = _kit_cells(layout, sorted({instance.cell for instance in found}), macros)
    margin = math.ceil(_nm(side + NWELL_MARGIN) / _nm(COLUMN)) * COLUMN

    # placement
    widths = {instance.name: macros[instance.cell].width for instance in found}
    sequence = order(found, groups, widths, signals, {vdd, vss})
    rows, length = _place(sequence, macros, margin)
    width = kit.snap(length + 2 * margin)

    # routing, each row's channel above it
    stubs, patches = _stubs(layout, found, macros, signals, {vdd, vss}, len(rows))
    channels = [{} for _ in rows]
    for index, net, x, _ in stubs:
        channels[index].setdefault(net, []).append(x)
    unknown = set(spaced) - {net for nets in channels for net in nets}
    if unknown:
        raise ValueError(f"{cell_name}: {', '.join(sorted(unknown))} has no track to keep free tracks beside")
    risers = _risers(channels, margin, margin + length)
    edges = _edges(channels, signals, width)
    assignments = []
    for index, nets in enumerate(channels):
        intervals = {}
        for net, xs in nets.items():
            if len(xs) < 2 and edges.get(net, (None,))[0] != index:
                raise ValueError(f"net {net} has a single stub in channel {index} and nothing to join it to")
            low = 0.0 if edges.get(net) == (index, "left") else None
            high = width if edges.get(net) == (index, "right") else None
            intervals[net] = extent(xs, low, high)
        sizes = {net: 3 for net in spaced if net in intervals}
        tracks, total = left_edge(intervals, sizes=sizes)
        assignments.append(({net: track + (sizes.get(net, 1) - 1) // 2 for net, track in tracks.items()},
                            total, intervals))

    # rows and channels from the bottom up
    y, levels, bases = 0.0, [], []
    for index, (tracks, total, _) in enumerate(assignments):
        bases.append(y)
        first = y + height + TRACK_LOW
        levels.append({net: kit.snap(first + track * TRACK_PITCH) for net, track in tracks.items()})
        last = first + max(0, total - 1) * TRACK_PITCH
        if index + 1 < len(rows):
            y = kit.snap(last + TRACK_HIGH)
        else:
            y = kit.snap(max(last + TRACK_TOP, y + height + well_top + NWELL_MARGIN))
    outline = db.DBox(0.0, -BOTTOM_MARGIN, width, y)
    for instance in found:
        cell = layout.cell(instance.cell)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(instance.x, bases[instance.row]))))

    # patches, stubs, tracks and risers
    for index, box in patches:
        kit.rect(top, "Metal1", box.moved(0, bases[index]))
    half = kit.MIN_WIDTH["Metal2"] / 2
    for index, net, x, y_pin in stubs:
        level = levels[index][net]
        y_pin += bases[index]
        _cut(top, "Via1", x, y_pin)
        kit.wire(top, "Metal2", [(x, y_pin - CUT_END + half), (x, level + CUT_END - half)])
        _cut(top, "Via2", x, level)
    half = kit.MIN_WIDTH["Metal3"] / 2
    for index, (tracks, _, intervals) in enumerate(assignments):
        for net in tracks:
            left, right = intervals[net]
            level = levels[index][net]
            kit.rect(top, "Metal3", db.DBox(left, level - half, right, level + half))
            if edges.get(net, (None,))[0] == index:
                end = left if edges[net][1] == "left" else right - PIN_LENGTH
                kit.pin(top, "Metal3", db.DBox(end, level - half, end + PIN_LENGTH, level + half), net)
    half = kit.MIN_WIDTH["Metal4"] / 2
    for net, x, lower, upper in risers:
        bottom, top_level = levels[lower][net], levels[upper][net]
        _cut(top, "Via3", x, bottom)
        _cut(top, "Via3", x, top_level)
        kit.wire(top, "Metal4", [(x, bottom - CUT_END + half), (x, top_level + CUT_END - half)])

    # supplies
    straps = _rails(top, rows, macros, bases, height, width, (vdd, vss), stubs, risers)
    _spines(top, straps, width, margin - side)

    # outline and NWell margin
    top.shapes(layout.layer(*OUTLINE)).insert(outline)
    well = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).bbox().to_dtype(layout.dbu)
    room = well.enlarged(NWELL_MARGIN - 1e-6, NWELL_MARGIN - 1e-6)
    if not well.empty() and not (outline.contains(room.p1) and outline.contains(room.p2)):
        raise ValueError(f"{cell_name}: NWell {well} keeps less than {NWELL_MARGIN} um from the outline {outline}")
    if top.dbbox() != outline:
        raise ValueError(f"{cell_name}: shapes reach beyond the outline {outline}: {top.dbbox()}")

    # library cells that are not placed
    for other in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell_rec(other.cell_index())
    kit.save(layout, output)

    lengths = {}
    for index, (tracks, _, intervals) in enumerate(assignments):
        for net in tracks:
            lengths[net] = lengths.get(net, 0.0) + intervals[net][1] - intervals[net][0]
    longest = sorted(lengths.items(), key=lambda item: -item[1])[:3]
    print(f"{cell_name}: {len(found)} cells in {len(rows)} row{'s' * (len(rows) > 1)}, "
          f"{outline.width():.2f} x {outline.height():.2f} um, "
          f"{sum(total for _, total, _ in assignments)} tracks, {len(risers)} risers, "
          f"{sum(lengths.values()):.1f} um of Metal3; longest "
          + ", ".join(f"{net} {value:.1f} um" for net, value in longest))
    return outline, lengths


def inputs(namespace, cell):
    """Netlist and GDS paths, from -rd arguments or the project's defaults."""
    return namespace.get("netlist", f"netlist/{cell}.spice"), namespace.get("out", f"build/gds/{cell}.gds")
