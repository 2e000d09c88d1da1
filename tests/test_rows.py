# ==============================================================================
# tests/test_rows.py         Standard-cell row placer and router
# ==============================================================================

import itertools
import os
import random
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kaitune import netlist
from kaitune.cells import stdcells
from kaitune.layout import kit, rows, tspc

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"


@pytest.fixture(scope="module")
def cases():
    return rows.read_lef((CASES / "rows_cells.lef").read_text())


def _requests(macro, pins, origin=0):
    return {pin: {origin + x: spot.y for x, spot in
                  rows.spots(macro.pins[pin], pin, macro.obstructions, macro.width).items()} for pin in pins}


# ------------------------------------------------------------------------------
# LEF and SPICE of the library
# ------------------------------------------------------------------------------


def test_lef_macros(cases):
    inverter = cases["case_inv"]
    assert (inverter.width, inverter.height) == (1.44, 3.78)
    assert inverter.pins["A"] == [(300, 1500, 650, 1900)]
    assert inverter.supplies == {"VDD", "VSS"}
    assert inverter.obstructions == [(300, 600, 550, 1200)]
    assert "CoreSite" not in cases


def test_garbled_lef_line_raises():
    with pytest.raises(ValueError, match="line 11: not a number"):
        rows.read_lef((CASES / "rows_garbled.lef").read_text())


def test_unterminated_statement_raises():
    text = (CASES / "rows_cells.lef").read_text().replace("RECT 0.30 1.50 0.65 1.90 ;", "RECT 0.30 1.50 0.65 1.90")
    with pytest.raises(ValueError, match="no ';'"):
        rows.read_lef(text)


def test_unclosed_macro_raises():
    text = (CASES / "rows_cells.lef").read_text()
    with pytest.raises(ValueError, match="ends inside MACRO case_crowded"):
        rows.read_lef(text[:text.index("END case_crowded")])


def test_kit_port_order_matches_stdcells():
    with open(rows.library_file("spice", "spice")) as file:
        ports = rows.read_ports(file.read())
    assert ports == {cell: [port.upper() for port in order] for cell, order in stdcells.ports().items()}


@pytest.mark.parametrize("cell", ["divider", "pfd"])
def test_every_pin_of_the_netlist_takes_a_via(cell):
    with open(rows.library_file("lef", "lef")) as file:
        macros = rows.read_lef(file.read())
    parsed = netlist.read((ROOT / "netlist" / f"{cell}.spice").read_text())
    for instance in parsed[cell].instances:
        if instance.cell not in macros:
            # the one cell drawn here, whose pins test_drawn_tspc_pins_take_vias checks
            assert instance.cell == tspc.NAME and instance.cell in parsed
            continue
        macro = macros[instance.cell]
        for pin in set(macro.pins) - macro.supplies:
            others = macro.obstructions + [box for other, boxes in macro.pins.items() if other != pin for box in boxes]
            assert rows.spots(macro.pins[pin], f"{instance.name}.{pin}", others, macro.width)


# ------------------------------------------------------------------------------
# Via spots and stubs
# ------------------------------------------------------------------------------


def test_spots_inside_a_pin(cases):
    found = rows.spots(cases["case_inv"].pins["A"])
    assert (min(found), max(found)) == (405, 545)
    # the cut turns across where the pin is wide enough, which lifts it 0.04 um
    assert found[450].y == 1795 and found[410].y == 1755
    assert not any(spot.patch for spot in found.values())


def test_pin_too_narrow_for_a_via_raises(cases):
    with pytest.raises(ValueError, match="no Via1 fits"):
        rows.spots(cases["case_narrow"].pins["A"], "case_narrow.A", width=cases["case_narrow"].width)


def test_short_pin_takes_a_patch(cases):
    macro = cases["case_patch"]
    found = rows.spots(macro.pins["A"], "case_patch.A", macro.obstructions, macro.width)
    assert found and all(spot.patch for spot in found.values())
    for x, spot in found.items():
        left, bottom, right, top = spot.box
        assert right - left >= 210 and top - bottom >= 210 and max(right - left, top - bottom) >= 290
        assert 600 <= x - 95 and x + 95 <= 875


def test_patch_under_an_obstruction_raises(cases):
    macro = cases["case_blocked"]
    with pytest.raises(ValueError, match="patch clear"):
        rows.spots(macro.pins["A"], "case_blocked.A", macro.obstructions, macro.width)


def test_stubs_keep_the_pitch(cases):
    requests = _requests(cases["case_inv"], ["A", "Y"])
    requests.update({("next", pin): options for pin, options in _requests(cases["case_inv"], ["A", "Y"], 1440).items()})
    chosen = rows.assign_stubs(requests)
    assert set(chosen) == set(requests)
    xs = sorted(chosen.values())
    assert all(second - first >= 480 for first, second in zip(xs, xs[1:]))
    assert all(chosen[key] in requests[key] for key in requests)


def test_two_pins_without_room_for_two_stubs_raise(cases):
    with pytest.raises(ValueError, match="no stubs 0.48 um apart"):
        rows.assign_stubs(_requests(cases["case_crowded"], ["A", "B"]))


def test_stub_search_takes_the_wider_pin_first():
    # placing the narrow pin's stub first would push the wide one past its end
    requests = {"wide": {x: 0 for x in range(0, 401, 5)}, "narrow": {x: 0 for x in range(300, 351, 5)}}
    assert rows.assign_stubs(requests, pitch=0.2) == {"wide": 0, "narrow": 300}


def test_stub_search_agrees_with_every_assignment():
    draw, outcomes = random.Random(7), set()
    for _ in range(300):
        requests = {}
        for key in range(4):
            start = draw.randrange(0, 5000, 40)
            requests[key] = {x: 0 for x in range(start, start + draw.randrange(0, 440, 40) + 1, 40)}
        possible = any(all(abs(a - b) >= 480 for a, b in itertools.combinations(choice, 2))
                       for choice in itertools.product(*(sorted(options) for options in requests.values())))
        try:
            chosen = rows.assign_stubs(requests)
        except ValueError:
            assert not possible
            outcomes.add(False)
            continue
        assert possible
        assert all(abs(a - b) >= 480 for a, b in itertools.combinations(chosen.values(), 2))
        assert all(chosen[key] in requests[key] for key in requests)
        outcomes.add(True)
    assert outcomes == {True, False}


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------


def test_left_edge_tracks():
    intervals = {"a": (0.0, 1.0), "b": (0.5, 2.0), "c": (1.2, 3.0), "d": (2.1, 3.0), "e": (3.3, 4.0)}
    tracks, count = rows.left_edge(intervals)
    assert tracks == {"a": 0, "b": 1, "c": 2, "d": 0, "e": 0}
    assert count == 3
    for first, second in itertools.combinations(intervals, 2):
        if tracks[first] == tracks[second]:
            low, high = sorted([intervals[first], intervals[second]])
            assert high[0] - low[1] >= rows.TRACK_SPACE


def test_left_edge_keeps_tracks_free_beside_a_spaced_net():
    intervals = {"clk": (0.0, 10.0), "a": (1.0, 2.0), "b": (3.0, 4.0), "c": (11.0, 12.0)}
    tracks, count = rows.left_edge(intervals, sizes={"clk": 3})
    assert tracks == {"clk": 0, "a": 3, "b": 3, "c": 0}
    assert count == 4


def test_left_edge_reversed_interval_raises():
    with pytest.raises(ValueError, match="interval"):
        rows.left_edge({"a": (2.0, 1.0)})


def test_track_extent():
    assert rows.extent([1.0, 3.0]) == (0.855, 3.145)
    assert rows.extent([1.0]) == (0.625, 1.375)
    assert rows.extent([1.0, 3.0], low=0.0) == (0.0, 3.145)


# ------------------------------------------------------------------------------
# Cells drawn here
# ------------------------------------------------------------------------------


def _drawn(labels=("a", "y", "vdd", "vss"), pins=None, metal2=()):
    """A 1.44 um row cell with the pins a and y and the rails, each labelled as asked."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case_own")
    cell.shapes(layout.layer(*rows.OUTLINE)).insert(db.DBox(0, 0, 1.44, 3.78))
    shapes = {"vss": db.DBox(0, -0.22, 1.44, 0.22), "vdd": db.DBox(0, 3.56, 1.44, 4.0),
              "a": db.DBox(0.3, 1.5, 0.7, 1.71), "y": db.DBox(0.9, 0.6, 1.11, 3.0)}
    shapes.update(pins or {})
    for name, box in shapes.items():
        kit.rect(cell, "Metal1", box)
        kit.rect(cell, "Metal1", box, kit.PIN)
        if name in labels:
            text = db.DText(name, db.DTrans(db.DVector(box.center().x, box.center().y)))
            cell.shapes(kit.layer(layout, "Metal1", kit.TEXT)).insert(text)
    kit.rect(cell, "Metal1", db.DBox(0.3, 2.4, 0.6, 3.0))
    for box in metal2:
        kit.rect(cell, "Metal2", box)
    return layout


def test_pins_read_from_a_drawn_cell():
    macro = rows.read_cell(_drawn(), "case_own", ["a", "y", "vdd", "vss"])
    assert (macro.width, macro.height) == (1.44, 3.78)
    assert macro.pins["a"] == [(300, 1500, 700, 1710)]
    assert macro.uses == {"a": "SIGNAL", "y": "SIGNAL", "vdd": "POWER", "vss": "GROUND"}
    assert macro.supplies == {"vdd", "vss"}
    assert macro.obstructions == [(300, 2400, 600, 3000)]
    found = rows.spots(macro.pins["a"], "case_own.a", macro.obstructions, macro.width)
    assert min(found) == 445 and max(found) == 555


def test_drawn_pin_without_a_label_raises():
    with pytest.raises(ValueError, match="has no label"):
        rows.read_cell(_drawn(labels=("a", "vdd", "vss")), "case_own", ["a", "y", "vdd", "vss"])


def test_drawn_port_without_a_pin_raises():
    layout = _drawn()
    with pytest.raises(ValueError, match="no pin label for q"):
        rows.read_cell(layout, "case_own", ["a", "y", "q", "vdd", "vss"])


def test_label_off_the_pin_shapes_raises():
    layout = _drawn()
    cell = layout.cell("case_own")
    cell.shapes(kit.layer(layout, "Metal1", kit.TEXT)).insert(db.DText("a", db.DTrans(db.DVector(1.3, 2.0))))
    with pytest.raises(ValueError, match="label a at .* lies on no Metal1 pin shape"):
        rows.read_cell(layout, "case_own", ["a", "y", "vdd", "vss"])


def test_drawn_pin_without_room_for_a_via_raises():
    layout = _drawn(pins={"a": db.DBox(0.3, 1.5, 0.46, 1.8)})
    macro = rows.read_cell(layout, "case_own", ["a", "y", "vdd", "vss"])
    others = macro.obstructions + macro.pins["y"] + macro.pins["vdd"] + macro.pins["vss"]
    with pytest.raises(ValueError, match="no Via1 fits"):
        rows.spots(macro.pins["a"], "case_own.a", others, macro.width)


def test_stubs_keep_clear_of_the_cells_metal2():
    # Metal2 right of a and above it keeps the stubs 0.31 um to its left; Metal2 under a does not count
    layout = _drawn(metal2=[db.DBox(0.85, 2.2, 1.05, 3.1), db.DBox(0.3, 0.6, 0.7, 1.0)])
    macro = rows.read_cell(layout, "case_own", ["a", "y", "vdd", "vss"])
    assert sorted(macro.metal2) == [(300, 600, 700, 1000), (850, 2200, 1050, 3100)]
    found = rows.spots(macro.pins["a"], "case_own.a", macro.obstructions, macro.width)
    kept = rows.clear_of(found, macro.metal2, "case_own.a")
    assert set(kept) == {x for x in found if x <= 540} and max(kept) == 540


def test_stub_blocked_by_the_cells_metal2_raises():
    layout = _drawn(metal2=[db.DBox(0.2, 2.2, 0.9, 3.1)])
    macro = rows.read_cell(layout, "case_own", ["a", "y", "vdd", "vss"])
    found = rows.spots(macro.pins["a"], "case_own.a", macro.obstructions, macro.width)
    with pytest.raises(ValueError, match="clears the cell's own Metal2"):
        rows.clear_of(found, macro.metal2, "case_own.a")


# ------------------------------------------------------------------------------
# The TSPC cell
# ------------------------------------------------------------------------------


def _tspc_cells(**changes):
    """The divider netlist, with {device: {parameter or "nodes": value}} changed in divider_tspc."""
    cells = netlist.read((ROOT / "netlist" / "divider.spice").read_text())
    for instance in cells[tspc.NAME].instances:
        for key, value in changes.get(instance.name, {}).items():
            if key == "nodes":
                instance.nodes = value
            else:
                instance.params[key] = value
    return cells


def test_tspc_devices_follow_the_netlist():
    cells = _tspc_cells(xnr={"w": "0.45u"})
    found = tspc.devices(cells)
    assert len(found) == 15 and found["nr"].width == 0.45
    for instance in cells[tspc.NAME].instances:
        device = found[instance.name[1:]]
        assert device.length == round(netlist.number(instance.params["l"]) * 1e6, 4)
        assert device.width == round(netlist.number(instance.params["w"]) * 1e6, 4)
    assert (found["n2"].left, found["n2"].right) == ("y", "n2")


def test_tspc_with_another_topology_raises():
    with pytest.raises(ValueError, match="xn1: gate on clk, drawn on s"):
        tspc.devices(_tspc_cells(xn1={"nodes": ["x", "clk", "vss", "vss"]}))


def test_tspc_with_two_fingers_raises():
    with pytest.raises(ValueError, match="ng = 2"):
        tspc.devices(_tspc_cells(xp5={"ng": "2"}))


def _row(*devices):
    # activ 0.81 um, gate at 0.405 um, strips at 0.15 and 0.66 um
    return [[(device, 0.81, 0.405, 0.15, 0.66) for device in devices]]


def test_tspc_split_diffusion_between_unequal_neighbours():
    def device(name, left, right, width):
        found = tspc.Device(name, "nmos", left, "g", right, "vss", width, 0.13)
        found.orient(left)
        return found

    first, second = device("a", "vss", "m", 0.6), device("b", "m", "out", 0.6)
    assert tspc.positions(_row(first, second)) == ([0.0, 0.51], {("a", "b")})
    narrow = device("b", "m", "out", 0.3)
    assert tspc.positions(_row(first, narrow)) == ([0.0, 1.02], set())


def test_tspc_rows_too_close_raise():
    found = tspc.levels(1.08, 2.30)
    assert found["y"] - found["clk"] >= 0.31
    with pytest.raises(ValueError, match="the y poly bar"):
        tspc.levels(1.12, 2.30)


@pytest.fixture(scope="module")
def pcells():
    """The kit's SG13_dev PCells, as KLayout loads them from KLAYOUT_PATH."""
    sys.path[:0] = [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401
    assert "SG13_dev" in db.Library.library_names()


def test_drawn_tspc_pins_take_vias(pcells):
    layout, _ = kit.new_layout("case_top")
    cells = netlist.read((ROOT / "netlist" / "divider.spice").read_text())
    tspc.draw(layout, cells)
    macro = rows.read_cell(layout, tspc.NAME, cells[tspc.NAME].ports)
    assert macro.height == 3.78 and round(macro.width / 0.48, 6) == round(macro.width / 0.48)
    assert macro.supplies == {"vdd", "vss"}
    for pin in set(macro.pins) - macro.supplies:
        others = macro.obstructions + [box for other, boxes in macro.pins.items() if other != pin for box in boxes]
        found = rows.spots(macro.pins[pin], pin, others, macro.width)
        assert rows.clear_of(found, macro.metal2, pin)


def test_drawn_tspc_follows_a_width(pcells):
    layout, _ = kit.new_layout("case_top")
    cells = _tspc_cells(xnr={"w": "0.47u"})
    cell = tspc.draw(layout, cells)
    widths = sorted(layout.cell(instance.cell_index).pcell_parameters_by_name()["w"]
                    for instance in cell.each_inst())
    wanted = sorted(f"{netlist.number(instance.params['w']) * 1e6:g}u" for instance in cells[tspc.NAME].instances)
    assert widths == wanted and "0.47u" in widths
