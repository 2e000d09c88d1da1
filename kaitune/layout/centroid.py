# ============================================================================
# centroid.py  Common-centroid, dummy and guard-ring check of a GDS
# ============================================================================

import argparse
import sys
from fractions import Fraction

import klayout.db as db

from kaitune.layout.kit import DEVICE_PROPERTY, DRAWING, DUMMY, LAYERS

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------


class Found:
    """A tagged instance in top coordinates (dbu); x2 and y2 are twice its centre."""

    def __init__(self, name, box, channel):
        self.name = name
        self.box = box
        self.x2 = channel.left + channel.right
        self.y2 = channel.bottom + channel.top


def _layer(layout, name):
    return layout.find_layer(LAYERS[name], DRAWING)


def _region(cell, layer):
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer))


def _channel(layout, cell, cache):
    """Box of Activ under GatPoly in a device cell, or the cell's box when it has none."""
    if cell.cell_index() not in cache:
        gates = _region(cell, _layer(layout, "Activ")) & _region(cell, _layer(layout, "GatPoly"))
        cache[cell.cell_index()] = cell.bbox() if gates.is_empty() else gates.bbox()
    return cache[cell.cell_index()]


def devices(layout, top):
    """Every instance below top that carries a device name, one entry per array member."""
    found, cache = [], {}
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        name = instance.property(DEVICE_PROPERTY)
        if name is not None:
            cell = iterator.inst_cell()
            trans = iterator.trans() * iterator.inst_trans()
            channel = _channel(layout, cell, cache).transformed(trans)
            found.append(Found(str(name), cell.bbox().transformed(trans), channel))
        iterator.next()
    return found


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------


def _um(layout, value):
    return f"{float(value) * layout.dbu:.4f}"


def _box_um(layout, box):
    return f"({_um(layout, box.left)}, {_um(layout, box.bottom)}; {_um(layout, box.right)}, {_um(layout, box.top)}) um"


def _check_groups(groups):
    findings, owner = [], {}
    if len(groups) < 2:
        findings.append(f"common centroid needs at least two groups, got {len(groups)}")
    for group, names in groups.items():
        if not names:
            findings.append(f"group {group} names no device")
        for name in names:
            if name == DUMMY:
                findings.append(f"group {group} names a device {DUMMY}, which is reserved for dummies")
            elif name in owner:
                findings.append(f"{name} is named in groups {owner[name]} and {group}")
            else:
                owner[name] = group
    return findings


def _check_found(groups, found):
    findings, units = [], {}
    by_name = {}
    for device in found:
        by_name.setdefault(device.name, []).append(device)
    for group, names in groups.items():
        units[group] = []
        for name in names:
            copies = by_name.get(name, [])
            if len(copies) == 1:
                units[group].append(copies[0])
            else:
                findings.append(f"{name} of group {group} is found {len(copies)} times, not once")
    return findings, units


def _check_centroids(layout, groups, units):
    findings = []
    counts = {group: len(names) for group, names in groups.items()}
    if len(set(counts.values())) > 1:
        listed = ", ".join(f"{group} {count}" for group, count in counts.items())
        findings.append(f"groups have different numbers of units ({listed})")
    if any(len(units[group]) != counts[group] for group in groups):
        return findings

    # centroids in dbu, from doubled centres
    centroid = {}
    for group, members in units.items():
        if members:
            centroid[group] = (Fraction(sum(device.x2 for device in members), 2 * len(members)),
                               Fraction(sum(device.y2 for device in members), 2 * len(members)))
    names = list(centroid)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            for axis, label in ((0, "x"), (1, "y")):
                offset = centroid[second][axis] - centroid[first][axis]
                if abs(offset) > Fraction(1, 2):
                    findings.append(f"centroid of {second} is {_um(layout, offset)} um from that of {first} in {label} "
                                    f"({first} at {_um(layout, centroid[first][axis])}, "
                                    f"{second} at {_um(layout, centroid[second][axis])} um)")
    return findings


def _check_rows(layout, groups, found):
    findings = []
    mirror = {name for names in groups.values() for name in names}
    rows = {}
    for device in found:
        rows.setdefault(device.y2, []).append(device)
    for y2 in sorted(rows):
        row = sorted(rows[y2], key=lambda device: device.x2)
        inner = [index for index, device in enumerate(row) if device.name in mirror]
        if not inner:
            continue
        where = f"row at y = {_um(layout, Fraction(y2, 2))} um"
        for end, index, step in (("left", inner[0], -1), ("right", inner[-1], 1)):
            beside = index + step
            if beside < 0 or beside >= len(row):
                findings.append(f"{where}: {row[index].name} is at the {end} end, with no dummy beyond it")
            elif row[beside].name != DUMMY:
                findings.append(f"{where}: {row[beside].name}, not a dummy, is {end} of {row[index].name}")
    return findings


def _inside(box, area):
    return (db.Region(box) - area).is_empty()


def _check_ring(layout, top, found, groups):
    mirror = {name for names in groups.values() for name in names}
    enclosed = [device for device in found if device.name in mirror or device.name == DUMMY]
    if not enclosed:
        return []

    # P+ Activ outside NWell, merged with its holes kept
    active, implant = _layer(layout, "Activ"), _layer(layout, "pSD")
    tap = (_region(top, active) & _region(top, implant)) - _region(top, _layer(layout, "NWell"))
    tap.merge()
    if tap.is_empty():
        return [f"{top.name} has no p-tap (Activ and pSD outside NWell), so no guard ring"]

    best, best_count = None, 0
    for polygon in tap.each():
        for hole_index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(hole_index))))
            inside = [device for device in enclosed if _inside(device.box, hole)]
            if len(inside) == len(enclosed):
                return []
            if len(inside) > best_count:
                best, best_count = hole, len(inside)
    if best is not None:
        outside = ", ".join(sorted({device.name for device in enclosed if not _inside(device.box, best)}))
        return [f"guard ring hole {_box_um(layout, best.bbox())} does not hold all devices, outside are: {outside}"]

    spread = db.Box()
    for device in enclosed:
        spread += device.box
    for polygon in tap.each():
        if polygon.bbox().contains(spread.p1) and polygon.bbox().contains(spread.p2):
            return [f"guard ring {_box_um(layout, polygon.bbox())} is open: its p-tap forms no closed loop"]
    return [f"no p-tap ring encloses the devices at {_box_um(layout, spread)}"]


def check(path, top_name, groups):
    """Findings of the common-centroid, row and guard-ring checks; empty when all hold."""
    groups = {group: list(names) for group, names in groups.items()}
    findings = _check_groups(groups)

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return findings + [f"cannot read {path}: {' '.join(str(error).split())}"]
    if not layout.has_cell(top_name):
        return findings + [f"{path} has no cell {top_name}"]
    top = layout.cell(top_name)

    found = devices(layout, top)
    problems, units = _check_found(groups, found)
    findings += problems
    findings += _check_centroids(layout, groups, units)
    findings += _check_rows(layout, groups, found)
    findings += _check_ring(layout, top, found, groups)
    return findings


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def _group(text):
    name, equal, members = text.partition("=")
    names = [member.strip() for member in members.split(",") if member.strip()]
    if not equal or not name.strip() or not names:
        raise argparse.ArgumentTypeError(f"group {text!r} is not NAME=DEVICE,DEVICE,...")
    return name.strip(), names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kaitune.layout.centroid",
                                     description="Common-centroid, dummy and guard-ring check of a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--group", type=_group, action="append", required=True, metavar="NAME=DEVICE,...")
    arguments = parser.parse_args(argv)

    groups = {}
    for name, members in arguments.group:
        if name in groups:
            parser.error(f"group {name} is given twice")
        groups[name] = members

    findings = check(arguments.gds, arguments.top, groups)
    for finding in findings:
        print(f"FAIL  {finding}")
    if findings:
        print(f"centroid: {arguments.top} fails with {len(findings)} findings")
        return 1
    count = sum(len(members) for members in groups.values())
    print(f"centroid: {arguments.top} passes ({count} units in {len(groups)} groups)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
