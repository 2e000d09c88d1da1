# ==============================================================================
# tests/test_pfd_cell.py     Wiring of the PFD's lock window
# ==============================================================================
# The window is an arbiter per side between one buffered output delayed by its chain and the
# other buffered output; these tests hold that wiring, so that a change of the record or the
# generator cannot bring back a window measured against the reset path or a flop's setup.

import tomllib
from pathlib import Path

import pytest

from kaitune.cells import pfd

ROOT = Path(__file__).resolve().parent.parent


def record():
    with open(ROOT / "kaitune" / "records" / "pfd.toml", "rb") as file:
        return tomllib.load(file)


def drivers_and_loads(instances):
    """{net: driving instance} and {net: [(instance, pin)]} of the listed instances."""
    outputs = {"X", "Y", "Q", "Q_N", "L_HI"}
    drivers, loads = {}, {}
    for name, _, pins in instances:
        for pin, net in pins.items():
            if pin in ("VDD", "VSS"):
                continue
            if pin in outputs:
                drivers[net] = name
            else:
                loads.setdefault(net, []).append((name, pin))
    return drivers, loads


def walk_back(drivers, cells, net, stop):
    """Instances from net back through single-input cells until the net stop."""
    path = []
    while net != stop:
        if net not in drivers:
            raise AssertionError(f"{net} has no driver on the way to {stop}")
        name = drivers[net]
        pins = cells[name]
        inputs = [value for pin, value in pins.items() if pin == "A"]
        if len(inputs) != 1:
            raise AssertionError(f"{name} is not a one-input cell on the way to {stop}")
        path.append(name)
        net = inputs[0]
    return path


@pytest.fixture(scope="module")
def cell():
    listed = pfd.instances(record())
    cells = {name: pins for name, _, pins in listed}
    kinds = {name: kind for name, kind, _ in listed}
    drivers, loads = drivers_and_loads(listed)
    return cells, kinds, drivers, loads


@pytest.mark.parametrize("side, other", [("up", "dn"), ("dn", "up")])
def test_each_flag_is_an_arbiter_of_the_two_outputs(cell, side, other):
    cells, kinds, drivers, loads = cell
    flop = "gu" if side == "up" else "gd"
    flag = cells[flop]["Q"]
    assert flag == ("fup" if side == "up" else "fdn")
    # the flop's D is an inverter of one arbiter output
    inverter = drivers[cells[flop]["D"]]
    assert kinds[inverter].startswith("sg13g2_inv")
    won = cells[inverter]["A"]
    nand = drivers[won]
    assert kinds[nand] == "sg13g2_nand2_1"
    partner = drivers[cells[nand]["B"]]
    assert kinds[partner] == "sg13g2_nand2_1" and cells[partner]["B"] == won
    # the winning side's input is its own output through its buffer and window chain, the
    # other the other output through its buffer alone
    delayed = walk_back(drivers, cells, cells[nand]["A"], side)
    direct = walk_back(drivers, cells, cells[partner]["A"], other)
    assert len(direct) == 1 and len(delayed) == 1 + len(record()["pfd"][f"window_{side}"])
    assert delayed[-1] == ("ur" if side == "up" else "ud") and direct == ["ud" if side == "up" else "ur"]
    # the flop is clocked from the other buffered output through the capture chain
    capture = walk_back(drivers, cells, cells[flop]["CLK"], cells[direct[0]]["X"])
    assert len(capture) == len(record()["pfd"]["capture"])


@pytest.mark.parametrize("net", ["arbu", "arbu_n", "arbd", "arbd_n"])
def test_both_arbiter_outputs_are_loaded_alike(cell, net):
    cells, kinds, _, loads = cell
    kinds_of_loads = sorted(kinds[name] for name, _ in loads[net])
    assert kinds_of_loads == ["sg13g2_inv_1", "sg13g2_nand2_1"]


def test_count_is_clocked_on_the_falling_reference_edge(cell):
    cells, kinds, drivers, _ = cell
    assert kinds[drivers["refc"]].startswith("sg13g2_inv") and cells[drivers["refc"]]["A"] == "ref"


def test_flags_do_not_see_the_reset_path(cell):
    """No net of the reset path (rst, bothb) nor the reference and divider inputs reaches a
    window flop's D or clock except through up and dn."""
    cells, _, drivers, _ = cell
    for flop in ("gu", "gd"):
        for pin in ("D", "CLK"):
            net, seen = cells[flop][pin], []
            while net in drivers and net not in ("up", "dn"):
                name = drivers[net]
                seen.append(name)
                inputs = [value for key, value in cells[name].items() if key in ("A", "B")]
                net = inputs[0]
            assert net in ("up", "dn"), f"{flop}.{pin} does not start at up or dn"
            assert not {"rs", "both", "fu", "fd"} & set(seen)
