# ==============================================================================
# kaitune/bench.py           Batch ngspice runs and their printed figures
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kaitune import spec

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
SEED = 1

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(.*)$")
EXTRA = re.compile(r"^(\s+[a-z]+=\s*\S+)*\s*$")
ERROR = re.compile(r"\berror\b|is not available or has zero length", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*\bfailed!", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"\berror:\s*measure\s+(\w+)", re.IGNORECASE)


class BenchError(RuntimeError):
    def __init__(self, folder, message):
        super().__init__(f"{message} (run folder {folder})")
        self.folder = Path(folder)


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def _section(library, name):
    text = (MODELS / library).read_text(errors="replace")
    return re.search(rf"^\.lib\s+{re.escape(name)}\s*$", text, re.IGNORECASE | re.MULTILINE) is not None


def header(corner, seed=SEED):
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}"),
                ("cornerMOShv.lib", f"mos_{corner.process}"),
                ("cornerRES.lib", f"res_{corner.res}"),
                ("cornerCAP.lib", f"cap_{corner.cap}")]
    lines = [f"* corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C"]
    for library, name in sections:
        if not _section(library, name):
            raise KeyError(f"the kit's {library} has no section {name} (corner {corner.name})")
        lines.append(f".lib {MODELS / library} {name}")
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}", f".option seed={seed}"]
    return lines


def assemble(deck_text, corner, netlists=(), params=None, seed=SEED):
    """Title line first, then models, cells and the deck's own body."""
    title, _, body = deck_text.partition("\n")
    lines = [title] + header(corner, seed)
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n" + body


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def parse(text, folder, expect=()):
    values = {}
    for line in text.splitlines():
        failed = MEASURE_FAILED.match(line) or MEASURE_ERROR.search(line)
        if failed:
            raise BenchError(folder, f"measure {failed.group(1)} failed: {line.strip()}")
        if ERROR.search(line):
            raise BenchError(folder, f"ngspice error: {line.strip()}")
        match = VALUE.match(line)
        if not match:
            continue
        name, value, extra = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(folder, f"unparsed value line: {line.strip()}") from None
        if not math.isfinite(number) or not EXTRA.match(extra):
            raise BenchError(folder, f"unparsed value line: {line.strip()}")
        values[name] = number
    missing = [name for name in expect if name not in values]
    if missing:
        raise BenchError(folder, f"missing measure: {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run(deck_text, corner, folder, netlists=(), params=None, expect=(), seed=SEED):
    """Write the deck into its own folder, run ngspice in batch, return {name: value}."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if isinstance(corner, str):
        try:
            corner = spec.corner(corner)
        except KeyError as error:
            raise BenchError(folder, str(error)) from None
    try:
        deck = assemble(deck_text, corner, netlists, params, seed)
    except KeyError as error:
        raise BenchError(folder, str(error)) from None
    return run_deck(deck, folder, expect)


def run_deck(deck, folder, expect=()):
    """Run a whole deck in batch ngspice in folder, which must exist, and return {name: value}."""
    folder = Path(folder)
    init = (KIT / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(folder, f"ngspice exited with {result.returncode}")
    return parse(log, folder, expect)


# ------------------------------------------------------------------------------
# Post steps of sign-off benches
# ------------------------------------------------------------------------------

def post_step(bench_name, arguments, compute):
    """Print compute(run folder) as figures; any failure exits non-zero with its reason."""
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = compute(folder)
    except (BenchError, ValueError) as error:
        print(f"{bench_name}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0
