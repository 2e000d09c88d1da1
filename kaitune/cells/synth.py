# ==============================================================================
# kaitune/cells/synth.py     Verilog to the kit's standard cells through yosys
# ==============================================================================
# The logic of a cell is written in Verilog under kaitune/logic and mapped by yosys to
# sg13g2_stdcell at the typical library. The mapped netlist is read from yosys's JSON and
# becomes (instance, cell, {port: net}) rows for kaitune.cells.stdcells.logic_module.

import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from kaitune.cells.stdcells import LIBRARY

LOGIC = Path(__file__).resolve().parent.parent / "logic"


def liberty():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}_typ_1p20V_25C.lib"


def script(source, top, lib, output="write_json netlist.json", parameters=None):
    """The yosys commands: flops with an active-low reset only, then gates, then tie cells."""
    return "; ".join([
        f"read_verilog {source}",
        *[f"chparam -set {name} {int(value)} {top}" for name, value in (parameters or {}).items()],
        f"synth -top {top} -flatten",
        "dfflegalize -cell $_DFF_PN0_ 01",
        f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib}",
        "opt_clean -purge",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean",
        output,
    ])


def synthesize(source, top, verilog=False, parameters=None):
    """yosys's JSON netlist of module top in the Verilog file source, or its gate-level Verilog,
    with the integer parameters given."""
    if shutil.which("yosys") is None:
        raise FileNotFoundError("yosys is not on PATH")
    lib = liberty()
    if not lib.exists():
        raise FileNotFoundError(f"the kit's Liberty file is missing: {lib}")
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        # abc hangs where TMPDIR is long, so it gets a short one
        output = "write_verilog -noattr netlist.v" if verilog else "write_json netlist.json"
        result = subprocess.run(["yosys", "-q", "-p", script(Path(source).resolve(), top, lib, output, parameters)], cwd=folder,
                                capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"), timeout=600)
        if result.returncode != 0:
            raise RuntimeError(f"yosys failed on {source}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        if verilog:
            return (Path(folder) / "netlist.v").read_text()
        return json.loads((Path(folder) / "netlist.json").read_text())


def _order(name):
    """Cells in the order of yosys's trailing serial number, then by name."""
    match = re.search(r"(\d+)$", name)
    return (int(match.group(1)) if match else -1, name)


def instances(netlist, top, prefix, ports, supply):
    """Rows of the mapped module top. ports maps each module port to a net of the parent, and
    supply gives the nets of VDD and VSS. Internal nets take prefix and the Verilog name, or
    prefix, n and the bit number where yosys made the net."""
    module = netlist["modules"].get(top)
    if module is None:
        raise ValueError(f"the netlist has no module {top}")
    names = {}
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            raise ValueError(f"{top}.{port}: only one-bit ports are supported")
        if port not in ports:
            raise ValueError(f"{top}.{port}: no net of the parent given")
        names[info["bits"][0]] = ports[port]
    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = f"{prefix}{re.sub(r'[^A-Za-z0-9_]', '_', name)}{suffix}"
    rows = []
    for number, (name, info) in enumerate(sorted(module["cells"].items(), key=lambda item: _order(item[0]))):
        if not info["type"].startswith("sg13g2_"):
            raise ValueError(f"{top}: cell {name} is {info['type']}, not a kit cell")
        connections = {}
        for port, bits in info["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise ValueError(f"{top}: {name}.{port} is tied to a constant {bits}; map it to a tie cell")
            connections[port] = names.get(bits[0], f"{prefix}n{bits[0]}")
        rows.append((f"{prefix}{number}", info["type"], {**connections, "VDD": supply[0], "VSS": supply[1]}))
    return rows


def mapped(name, top, prefix, ports, supply, parameters=None):
    """Rows of module top of kaitune/logic/NAME.v."""
    return instances(synthesize(LOGIC / f"{name}.v", top, parameters=parameters), top, prefix, ports, supply)
