# ==============================================================================
# tests/test_centroid.py     Common-centroid and guard-ring layout checker
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kaitune.layout import centroid, kit

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Test layouts (dbu 1 nm)
# ------------------------------------------------------------------------------

PITCH    = 2000
ROW      = 4000
ORIGIN   = (5000, 5000)
MARGIN   = 1000
RING     = 300

D = kit.DUMMY
GOOD = [[D, "up.u1", "dn.u1", "dn.u2", "up.u2", D],
        [D, "dn.u3", "up.u3", "up.u4", "dn.u4", D]]
GROUPS = {"up": ["up.u1", "up.u2", "up.u3", "up.u4"],
          "dn": ["dn.u1", "dn.u2", "dn.u3", "dn.u4"]}


def _box(layout, cell, name, box):
    cell.shapes(layout.layer(kit.LAYERS[name], kit.DRAWING)).insert(box)


def _ring(layout, cell, inner, gap):
    """Four overlapping sides of Activ and pSD; gap cuts the right side open."""
    outer = inner.enlarged(RING, RING)
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, outer.bottom, inner.left, outer.top)]
    middle = inner.center().y
    if gap:
        sides += [db.Box(inner.right, outer.bottom, outer.right, middle - 100),
                  db.Box(inner.right, middle + 100, outer.right, outer.top)]
    else:
        sides.append(db.Box(inner.right, outer.bottom, outer.right, outer.top))
    for side in sides:
        _box(layout, cell, "Activ", side)
        _box(layout, cell, "pSD", side.enlarged(30, 30))


def build(path, rows=GOOD, gap=False, ring=True, shrink=0, copies=1):
    """A unit cell in rows inside an array cell, placed in TOP and enclosed in a p-tap ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    unit = layout.create_cell("unit")
    _box(layout, unit, "Activ", db.Box(0, 0, 1000, 2000))
    _box(layout, unit, "GatPoly", db.Box(400, -180, 600, 2180))

    array = layout.create_cell("array")
    for row, names in enumerate(rows):
        for column, name in enumerate(names):
            if name is None:
                continue
            instance = array.insert(db.CellInstArray(unit.cell_index(), db.Trans(column * PITCH, row * ROW)))
            instance.set_property(kit.DEVICE_PROPERTY, name)

    for copy in range(copies):
        top.insert(db.CellInstArray(array.cell_index(), db.Trans(ORIGIN[0], ORIGIN[1] + copy * 3 * ROW)))
    if ring:
        inner = top.bbox().enlarged(MARGIN - shrink, MARGIN)
        _ring(layout, top, inner, gap)

    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    return tmp_path / "mirror.gds"


# ------------------------------------------------------------------------------
# Arrangements
# ------------------------------------------------------------------------------


def test_good_arrangement_passes(gds):
    assert centroid.check(build(gds), "TOP", GROUPS) == []


def test_tags_survive_gds(gds):
    layout = db.Layout()
    layout.read(str(build(gds)))
    names = [device.name for device in centroid.devices(layout, layout.cell("TOP"))]
    assert sorted(names) == sorted(name for row in GOOD for name in row)


def test_missing_dummy(gds):
    rows = [GOOD[0][:-1], GOOD[1]]
    findings = centroid.check(build(gds, rows), "TOP", GROUPS)
    assert len(findings) == 1
    assert "up.u2 is at the right end" in findings[0]


def test_mirror_device_beyond_dummy(gds):
    rows = [GOOD[0] + ["dn.u9"], [D, "up.u9"] + GOOD[1][1:]]
    groups = {"up": GROUPS["up"] + ["up.u9"], "dn": GROUPS["dn"] + ["dn.u9"]}
    findings = centroid.check(build(gds, rows), "TOP", groups)
    assert "row at y = 6.0000 um: dn.u9 is at the right end, with no dummy beyond it" in findings


def test_centroid_off_by_one_pitch(gds):
    rows = [GOOD[0], [D, "up.u3", "up.u4", "dn.u3", "dn.u4", D]]
    findings = centroid.check(build(gds, rows), "TOP", GROUPS)
    assert findings == ["centroid of dn is 2.0000 um from that of up in x (up at 9.5000, dn at 11.5000 um)"]


def test_centroid_off_in_y(gds):
    rows = [[D] + GROUPS["up"] + [D], [D] + GROUPS["dn"] + [D]]
    findings = centroid.check(build(gds, rows), "TOP", GROUPS)
    assert len(findings) == 1
    assert "in y" in findings[0] and "4.0000 um" in findings[0]


def test_unequal_unit_counts(gds):
    rows = [GOOD[0], [D, "dn.u3", "up.u3", None, "dn.u4", D]]
    groups = {"up": ["up.u1", "up.u2", "up.u3"], "dn": GROUPS["dn"]}
    findings = centroid.check(build(gds, rows), "TOP", groups)
    assert any("different numbers of units (up 3, dn 4)" in finding for finding in findings)


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------


def test_ring_with_gap(gds):
    findings = centroid.check(build(gds, gap=True), "TOP", GROUPS)
    assert len(findings) == 1
    assert "is open" in findings[0]


def test_no_ring(gds):
    findings = centroid.check(build(gds, ring=False), "TOP", GROUPS)
    assert findings == ["TOP has no p-tap (Activ and pSD outside NWell), so no guard ring"]


def test_ring_cuts_through_dummies(gds):
    findings = centroid.check(build(gds, shrink=MARGIN + 200), "TOP", GROUPS)
    assert len(findings) == 1
    assert findings[0].endswith("outside are: dummy")


def test_pmos_active_in_nwell_is_no_ring(gds):
    build(gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("TOP")
    top.shapes(layout.layer(kit.LAYERS["NWell"], kit.DRAWING)).insert(top.bbox().enlarged(500, 500))
    layout.write(str(gds))
    findings = centroid.check(gds, "TOP", GROUPS)
    assert findings == ["TOP has no p-tap (Activ and pSD outside NWell), so no guard ring"]


# ------------------------------------------------------------------------------
# Device names
# ------------------------------------------------------------------------------


def test_device_named_twice(gds):
    rows = [GOOD[0], [D, "dn.u3", "up.u3", "up.u3", "dn.u4", D]]
    findings = centroid.check(build(gds, rows), "TOP", GROUPS)
    assert "up.u3 of group up is found 2 times, not once" in findings
    assert "up.u4 of group up is found 0 times, not once" in findings


def test_device_missing(gds):
    rows = [GOOD[0], [D, "dn.u3", "up.u3", "up.u4", None, D]]
    findings = centroid.check(build(gds, rows), "TOP", GROUPS)
    assert findings == ["dn.u4 of group dn is found 0 times, not once"]


def test_array_cell_placed_twice(gds):
    findings = centroid.check(build(gds, copies=2), "TOP", GROUPS)
    assert len([finding for finding in findings if "found 2 times" in finding]) == 8


def test_bad_groups(gds):
    build(gds)
    assert centroid.check(gds, "TOP", {"up": GROUPS["up"]})[0].startswith("common centroid needs at least two groups")
    findings = centroid.check(gds, "TOP", {"up": GROUPS["up"], "dn": GROUPS["dn"] + ["up.u1"]})
    assert "up.u1 is named in groups up and dn" in findings
    findings = centroid.check(gds, "TOP", {"up": GROUPS["up"], "dn": GROUPS["dn"] + [D]})
    assert any("reserved for dummies" in finding for finding in findings)


# ------------------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------------------


def test_missing_gds(tmp_path):
    findings = centroid.check(tmp_path / "none.gds", "TOP", GROUPS)
    assert len(findings) == 1 and findings[0].startswith("cannot read")


@pytest.mark.parametrize("damage", ["noise", "truncated"])
def test_garbled_gds(gds, damage):
    data = build(gds).read_bytes()
    gds.write_bytes(bytes(range(256)) * 8 if damage == "noise" else data[:len(data) // 2])
    findings = centroid.check(gds, "TOP", GROUPS)
    assert len(findings) == 1 and findings[0].startswith("cannot read")


def test_missing_top_cell(gds):
    findings = centroid.check(build(gds), "nokit_top", GROUPS)
    assert findings == [f"{gds} has no cell nokit_top"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def _run(*arguments):
    command = [sys.executable, "-m", "kaitune.layout.centroid", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_line(gds, tmp_path):
    up = "up=" + ",".join(GROUPS["up"])
    dn = "dn=" + ",".join(GROUPS["dn"])
    result = _run(build(gds), "TOP", "--group", up, "--group", dn)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "passes" in result.stdout

    result = _run(build(tmp_path / "open.gds", gap=True), "TOP", "--group", up, "--group", dn)
    assert result.returncode == 1
    assert "is open" in result.stdout

    assert _run(tmp_path / "none.gds", "TOP", "--group", up, "--group", dn).returncode == 1
    assert _run(gds, "TOP", "--group", "up", "--group", dn).returncode == 2
    assert _run(gds, "TOP", "--group", up, "--group", dn, "--bogus").returncode == 2
    assert _run(gds, "TOP").returncode == 2
