# ==============================================================================
# tests/test_pllctrl.py      Loop controller, RTL and mapped gates
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kaitune import records
from kaitune.cells import synth

CASES = Path(__file__).parent / "cases"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
COUNTS = records.load("pll")["controller"]
PRECHARGE, DISCHARGE = COUNTS["precharge_periods"], COUNTS["discharge_periods"]
RESET = {"pre": 1, "dis": 1, "pfd_rstn": 0, "div_rstn": 0, "lock": 0}


# ------------------------------------------------------------------------------
# Expected trace, from the state table
# ------------------------------------------------------------------------------
# Each change is (name, edge, value, phase): synchronous ones at phase 0 of their edge, the
# restart's hold of the PFD at the falling edge (phase 5), asynchronous ones at the time of
# their stimulus.

def reset_at(edge, phase, previous):
    """Outputs that an asynchronous reset changes."""
    return [(name, edge, value, phase) for name, value in RESET.items() if previous.get(name) != value]


def precharge(first):
    """Precharge from the release before edge first: dis falls at the DISCHARGE-th edge counted
    from it, pre at the PRECHARGE-th, where the PFD and the divider leave reset."""
    end = first + PRECHARGE - 1
    return [("dis", first + DISCHARGE - 1, 0, 0), ("pre", end, 0, 0), ("pfd_rstn", end, 1, 0),
            ("div_rstn", end, 1, 0)]


def expected():
    # the schedule of tests/cases/pllctrl_tb.v; resetb falls at 1 ns, before the first edge
    events = [(name, 0, value, 6) for name, value in RESET.items()] + [("sleep", 0, 0, 5)]
    events += precharge(3)
    events += [("lock", 101, 1, 0)]
    events += [("lock", 151, 0, 0), ("pfd_rstn", 151, 0, 5), ("pfd_rstn", 152, 1, 5)]
    events += [("lock", 221, 1, 0)]
    locked = {"pre": 0, "dis": 0, "pfd_rstn": 1, "div_rstn": 1, "lock": 1}
    events += reset_at(250, 3, locked) + precharge(252)
    events += [("lock", 401, 1, 0)]
    events += reset_at(450, 2, locked) + precharge(451)
    return sorted(events, key=lambda event: (event[1], event[0]))


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(tmp_path, sources, parameters=()):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", *parameters, "-o", str(binary), str(CASES / "pllctrl_tb.v"),
                    *map(str, sources)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return parse(result.stdout)


def parse(text):
    """Sorted (name, edge, value, phase) changes of the trace, and the last edge."""
    changes, end = [], None
    for line in text.splitlines():
        words = line.split()
        if "$finish called" in line:
            continue
        try:
            if words[:1] == ["end"] and len(words) == 2:
                end = int(words[1])
            elif len(words) == 4 and words[2] in ("0", "1"):
                changes.append((words[0], int(words[1]), int(words[2]), int(words[3])))
            elif words:
                raise ValueError
        except ValueError:
            raise AssertionError(f"unparsed trace line {line!r}") from None
    if end is None:
        raise AssertionError(f"the testbench did not finish:\n{text}")
    return sorted(changes, key=lambda change: (change[1], change[0])), end


def test_expected_trace_follows_the_counts():
    assert ("dis", 10, 0, 0) in expected() and ("pre", 66, 0, 0) in expected()


def test_rtl_against_the_state_table(tmp_path):
    parameters = [f"-Ppllctrl_tb.dut.PRECHARGE={PRECHARGE}", f"-Ppllctrl_tb.dut.DISCHARGE={DISCHARGE}"]
    changes, end = simulate(tmp_path, [synth.LOGIC / "pllctrl.v"], parameters)
    assert end == 600
    assert changes == expected()


def test_mapped_gates_against_the_state_table(tmp_path):
    gates = tmp_path / "pllctrl_gates.v"
    gates.write_text(synth.synthesize(synth.LOGIC / "pllctrl.v", "pllctrl", verilog=True,
                                      parameters={"PRECHARGE": PRECHARGE, "DISCHARGE": DISCHARGE}))
    changes, _ = simulate(tmp_path, [gates, CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"])
    assert changes == expected()


def test_unparsed_trace_line_fails():
    with pytest.raises(AssertionError, match="unparsed"):
        parse("pre 3 1 0\nlock three 1 0\nend 4\n")


def test_unfinished_trace_fails():
    with pytest.raises(AssertionError, match="did not finish"):
        parse("pre 3 1 0\n")


# ------------------------------------------------------------------------------
# Restart against a phase detector
# ------------------------------------------------------------------------------

def pulses(tmp_path, source, lag_ps):
    """Widths in ps of the up and dn pulses that end after the restart's hold is released."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    binary = tmp_path / f"pfd_{lag_ps}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DLAG_PS={lag_ps}", "-o", str(binary), str(CASES / "pllctrl_pfd_tb.v"),
                    str(source)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    widths = [int(line.split()[3]) for line in result.stdout.splitlines()
              if line.startswith("pulse ") and int(line.split()[2]) >= 102]
    if not widths or "end 110" not in result.stdout:
        raise AssertionError(f"no pulses after the restart:\n{result.stdout}")
    return widths


@pytest.mark.parametrize("lag_ps", [200, 500, 1000, 3000, -500, -3000])
def test_restart_keeps_the_pairing_of_reference_and_divider_edges(tmp_path, lag_ps):
    # each pulse is the lag plus the 0.3 ns reset path of the model
    assert max(pulses(tmp_path, synth.LOGIC / "pllctrl.v", lag_ps)) <= abs(lag_ps) + 400


def test_restart_released_on_the_rising_edge_mispairs(tmp_path):
    copy = tmp_path / "copy"
    (copy / "kaitune" / "logic").mkdir(parents=True)
    shutil.copy(synth.LOGIC / "pllctrl.v", copy / "kaitune" / "logic")
    subprocess.run(["patch", "-p1", "-i", str(Path(__file__).parent / "faults" / "pllctrl_edge_restart.patch")],
                   cwd=copy, check=True, capture_output=True, text=True)
    assert max(pulses(tmp_path, copy / "kaitune" / "logic" / "pllctrl.v", 500)) > 5000
