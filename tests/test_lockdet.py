# ==============================================================================
# tests/test_lockdet.py      Lock detector count, RTL and mapped gates
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kaitune.cells import synth

CASES = Path(__file__).parent / "cases"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

# ld rises 64 edges after the edge that primed the count or consumed the last period outside;
# it falls at the edge that consumes a period outside, and stays low while every period is.
EXPECTED = [(65, 1), (72, 0), (136, 1), (143, 0), (207, 1), (214, 0)]


def simulate(tmp_path, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "lockdet_tb.v"), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    changes, end = [], None
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["ld"] and words[2] in ("0", "1"):
            changes.append((int(words[1]), int(words[2])))
        elif words[:1] == ["end"]:
            end = int(words[1])
    if end is None:
        raise AssertionError(f"the testbench did not finish:\n{result.stdout}")
    return [change for change in changes if change != (0, 0)], end


def test_rtl_count(tmp_path):
    changes, end = simulate(tmp_path, [synth.LOGIC / "lockdet.v"])
    assert changes == EXPECTED
    assert end > EXPECTED[-1][0] + 64


def test_mapped_count(tmp_path):
    gates = tmp_path / "lockdet_gates.v"
    gates.write_text(synth.synthesize(synth.LOGIC / "lockdet.v", "lockdet", verilog=True))
    changes, _ = simulate(tmp_path, [gates, CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"])
    assert changes == EXPECTED
