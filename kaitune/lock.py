# ==============================================================================
# kaitune/lock.py            Lock bench: the pll from power-up to lock
# ==============================================================================
# One transient of the pll top from a supply ramp. resetb is released at the end of the ramp,
# the controller precharges the filter and then lets the loop acquire. The control script
# pauses every CHUNK and stops the run at the first decided outcome:
#   lock      the lock output is high
#   runaway   vctrl has left RUNAWAY after precharge ended
#   ring      vctrl, through the probe's two 3 ns poles, swung more than RING_LIMIT over
#             RING_SPAN, RING_ARM after precharge ended
#   cap       CAP after the end of the ramp
# The post step reads every figure back from the waves and decides the outcome again, so
# the script's pauses only save time. Every outcome but a lock with the output within
# TOLERANCE of 1.2 GHz in each of the last CHECKED divider periods prints time_us = CAP,
# which fails the row.
#
# The ring is judged through an ideal two-pole probe of the bench, not on vctrl itself: a
# settled loop carries about 45 mV of ripple at the VCO's and the reference's frequencies,
# which the probe cuts to a few mV while it passes the loop's own ringing of a few MHz.
# ring_mv is printed only when a whole RING_SPAN window fitted between arming and the stop.

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import deque
from pathlib import Path

from kaitune import bench, spec, waves

ROOT = Path(__file__).resolve().parent.parent
CALIBRATION = ROOT / "kaitune" / "records" / "calibration.toml"
SCHEMATIC = ROOT / "netlist" / "pll.spice"
BLOCKS = ("vco", "cp", "lpf", "divider", "pfd")

PERIOD = 1 / 150e6
RATIO = 8
TARGET_HZ = 1.2e9
TOLERANCE = 1e-3
DETECTOR_PERIODS = 64
EDGE = 50e-12
LOAD = 50e-15

RAMP = 10e-9
CAP = 3.05e-6
RUNAWAY = (0.15, 1.05)
RING_ARM = 0.8e-6
RING_SPAN = 0.3e-6
RING_LIMIT = 0.075
CHUNK = 50e-9
PROBE_TAU = 3e-9
CHECKED = 16
OFFSET_PERIODS = 20

VECTORS = ["v(ref)", "v(out)", "v(lock)", "v(xdut.fb)", "v(xdut.vctrl)", "v(ring)", "v(xdut.ld)", "v(xdut.pre)",
           "v(xdut.xpfd.fup)", "v(xdut.xpfd.fdn)"]
STOPS = {"lock": 0, "cap": 1, "runaway": 2, "ring": 3, "off_frequency": 4}

# The ring's frequency is the figure that the step moves most: on the extracted VCO alone it
# read 0.20 % low at 15 ps and 0.08 % low at 10 ps against 5 ps with the trapezoidal rule,
# and 0.97 % low at 20 ps with Gear (doc/datasheet.rst section 8.3).
STEP = 15e-12
SOLVER = "klu"
METHOD = "trap"




class LockError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def band(corner, path=CALIBRATION):
    with open(path, "rb") as file:
        record = tomllib.load(file)
    if corner not in record:
        raise LockError(f"no calibrated band for corner {corner} in {path.name}")
    code = int(record[corner]["band"])
    if not 0 <= code < 8:
        raise LockError(f"band {code} of corner {corner} is not a 3-bit code")
    return code


def deck(vdd, code, ramp=RAMP, release=0.0, ref_delay=PERIOD / 2, step=STEP, solver=SOLVER, method=METHOD,
         phase_step=None, until=None):
    """The lock deck: ramp of ramp seconds, resetb released release seconds after it, the first
    reference edge ref_delay after it, band code, largest step, solver (klu or default) and
    integration method (trap or gear).

    phase_step = (edge, advance) moves every reference edge from the edge-th on (counted from
    0 at the first) advance seconds earlier; until, in seconds after the ramp, runs past lock
    to that time in place of stopping at lock (the loop step bench, kaitune.loopstep)."""
    if solver not in ("klu", "default"):
        raise LockError(f"unknown solver {solver!r}; klu or default")
    if method not in ("trap", "gear"):
        raise LockError(f"unknown integration method {method!r}; trap or gear")
    if not (step > 0 and ramp > 0 and release >= 0 and ref_delay > 0):
        raise LockError("step, ramp and reference delay must be positive, the release delay not negative")
    stop = ramp + (CAP if until is None else until)
    release_at = ramp + release
    ns = lambda seconds: f"{seconds * 1e9:.6f}n"
    bits = [(code >> bit) & 1 for bit in range(3)]
    pulse = lambda delay: (f"pulse(0 {vdd:.4f} {ns(delay)} {ns(EDGE)} {ns(EDGE)} "
                           f"{ns(PERIOD / 2 - EDGE)} {ns(PERIOD)})")
    first = ramp + ref_delay
    if phase_step is None:
        reference = [f"vref ref 0 {pulse(first)}"]
    else:
        edge, advance = phase_step
        if not (isinstance(edge, int) and edge >= 1 and 0 < advance < PERIOD / 4 - EDGE and first - advance > 0):
            raise LockError("a phase step needs an edge index of 1 or more and an advance above 0 and below "
                            "a quarter of the reference period less one edge")
        # both sources are low from the later falling edge to the earlier rising one, so the
        # switch between them, in the middle of that span, leaves no glitch
        switch = first + edge * PERIOD - advance - PERIOD / 4
        reference = [f"vrefa refa 0 {pulse(first)}", f"vrefb refb 0 {pulse(first - advance)}",
                     f"bref ref 0 v = (time < {switch:.6e}) ? v(refa) : v(refb)"]
    lines = [
        "* lock: the pll from a supply ramp to lock",
        f"vdd vdd 0 pwl(0 0 {ns(ramp)} {vdd:.4f})",
        f"vlogic vdd_logic 0 pwl(0 0 {ns(ramp)} {vdd:.4f})",
        f"vwake wake 0 pwl(0 0 {ns(ramp)} {vdd:.4f})",
        "vresynch resynch 0 0",
        *reference,
        f"vres resetb 0 pwl(0 0 {ns(release_at)} 0 {ns(release_at + EDGE)} {vdd:.4f})",
        *[f"vb{bit} band{bit} 0 pwl(0 0 {ns(ramp)} {vdd * value:.4f})" for bit, value in enumerate(bits)],
        "xdut vdd 0 vdd_logic ref resetb band0 band1 band2 wake resynch out lock sleep pll",
        f"cout out 0 {LOAD * 1e15:.0f}f",
        "eprobe probe0 0 xdut.vctrl 0 1",
        "rprobe0 probe0 probe1 1k",
        f"cprobe0 probe1 0 {PROBE_TAU / 1e3 * 1e12:.3f}p",
        "eprobe1 probe2 0 probe1 0 1",
        "rprobe1 probe2 ring 1k",
        f"cprobe1 ring 0 {PROBE_TAU / 1e3 * 1e12:.3f}p",
        # only the vectors that the script and the post step read, to keep the run's memory small
        ".save " + " ".join(VECTORS),
        f".options method={method}" + (" klu" if solver == "klu" else ""),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"let half = {vdd / 2:.4f}",
        "let armed = 0",
        f"let until = {CHUNK:.4e}",
        "stop when time > $&until",
        f"tran {step * 1e12:.3f}p {ns(stop)} 0 {step * 1e12:.3f}p",
        "while 1",
        "  let last = length(time) - 1",
        "  let now = time[$&last]",
        "  let level = v(xdut.vctrl)[$&last]",
        f"  let recent = time gt (now - {CHUNK:.4e})",
        "  let flags = vecmax((v(xdut.xpfd.fup) + v(xdut.xpfd.fdn)) * recent)",
        "  let detected = v(xdut.ld)[$&last]",
        "  echo \"at $&now s vctrl $&level V flags $&flags ld $&detected\"",
        "  if armed = 0",
        f"    let low = (v(xdut.pre) lt half) * (time gt {release_at + EDGE:.4e})",
        "    if vecmax(low) > 0.5",
        "      let armed = vecmin(time + (1 - low))",
        "    end",
        "  end",
        *([] if until is not None else [
            f"  let released = v(lock) * (time gt {release_at + EDGE:.4e})",
            "  if vecmax(released) > half",
            "    break",
            "  end"]),
        "  if armed > 0",
        "    let after = time gt armed",
        "    let high = vecmax(v(xdut.vctrl) * after - 10 * (1 - after))",
        "    let low = vecmin(v(xdut.vctrl) * after + 10 * (1 - after))",
        f"    if high > {RUNAWAY[1]}",
        "      break",
        "    end",
        f"    if low < {RUNAWAY[0]}",
        "      break",
        "    end",
        f"    if now > armed + {RING_ARM + RING_SPAN:.4e}",
        f"      let recent = time gt (now - {RING_SPAN:.4e})",
        "      let high = vecmax(v(ring) * recent - 10 * (1 - recent))",
        "      let low = vecmin(v(ring) * recent + 10 * (1 - recent))",
        f"      if high - low > {RING_LIMIT}",
        "        break",
        "      end",
        "    end",
        "  end",
        f"  if now > {stop - 1e-12:.6e}",
        "    break",
        "  end",
        "  delete all",
        f"  let until = until + {CHUNK:.4e}",
        "  stop when time > $&until",
        "  resume",
        "end",
        "wrdata lock " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Netlist: the schematic top with the extracted blocks
# ------------------------------------------------------------------------------

def drop_subckts(text, names):
    """text without the .subckt definitions of names."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in names:
            if skipping:
                raise LockError(f".subckt {words[1]} inside another dropped .subckt")
            skipping = True
            continue
        if skipping:
            if keyword == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise LockError("a dropped .subckt has no .ends")
    return "\n".join(kept) + "\n"


def extracted(folder, cell):
    """The extracted netlist of cell in folder; it must say that Magic extracted it."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise LockError(f"no extracted netlist of {cell} in {folder}")
    text = path.read_text()
    first = text.splitlines()[0] if text.strip() else ""
    if "extracted by" not in first:
        raise LockError(f"{path} does not say that it was extracted")
    if not re.search(rf"^\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE):
        raise LockError(f"{path} has no .subckt {cell}")
    return text


def top_netlist(schematic_text, folder):
    """The schematic top and controller, with every block replaced by its extracted netlist; the
    blocks' schematics, where the text holds them, are dropped."""
    if not re.search(r"^\.subckt\s+pll\s", schematic_text, re.IGNORECASE | re.MULTILINE):
        raise LockError("the top's netlist has no .subckt pll")
    kept = drop_subckts(schematic_text, set(BLOCKS))
    return kept + "".join(extracted(folder, cell) for cell in BLOCKS)


def extract_blocks(folder, config=ROOT / "signoff" / "pll.toml"):
    """The blocks extracted by signoff into folder/net, with its logs in folder/log. Sign-off
    starts the bench of a cell with no layout before its own extraction of the other cells
    has ended, so the bench extracts them itself; the netlists equal the run's but for the
    names of wire pieces."""
    if shutil.which("signoff") is None:
        raise LockError("signoff is not on PATH")
    folder = Path(folder)
    command = ["signoff", "extract", str(config), *BLOCKS, "--out", str(folder / "log"), "--to", str(folder / "net")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise LockError(f"signoff extract exited with {result.returncode}: {lines[-1] if lines else 'no output'}")
    return folder / "net"


# ------------------------------------------------------------------------------
# Post step
# ------------------------------------------------------------------------------

def first_after(times, values, level, direction, start):
    found = [time for time in waves.crossings(times, values, level, direction) if time > start]
    return found[0] if found else None


def ring_swing(times, vctrl, start, end):
    """Greatest peak-to-peak of vctrl over any RING_SPAN window inside start to end, from
    sliding maxima and minima; None when no whole window fits, so nothing was judged."""
    points = [(time, value) for time, value in zip(times, vctrl) if start <= time <= end]
    worst, low = None, 0
    highest, lowest = deque(), deque()
    for index, (time, value) in enumerate(points):
        while highest and points[highest[-1]][1] <= value:
            highest.pop()
        while lowest and points[lowest[-1]][1] >= value:
            lowest.pop()
        highest.append(index)
        lowest.append(index)
        while time - points[low][0] > RING_SPAN:
            low += 1
        while highest[0] < low:
            highest.popleft()
        while lowest[0] < low:
            lowest.popleft()
        if time - start >= RING_SPAN:
            swing = points[highest[0]][1] - points[lowest[0]][1]
            worst = swing if worst is None else max(worst, swing)
    return worst


def inside_start(ref_edges, times, fup, fdn, level, release, lock_time):
    """The reference edge that opens the last run of periods inside the window before lock:
    flags are read half a period after each reference edge, as the detector's count reads
    them on the falling edge."""
    start = None
    edges = [edge for edge in ref_edges if edge > release]
    for edge, following in zip(edges, edges[1:]):
        if following > lock_time:
            break
        sample = edge + PERIOD / 2
        outside = (waves.value_at(times, fup, sample) > level) or (waves.value_at(times, fdn, sample) > level)
        if outside:
            start = None
        elif start is None:
            start = edge
    return start


def divider_periods(feedback, when, count):
    """Frequency errors, in parts, of the output over each of the last count divider periods
    that end by when."""
    edges = [edge for edge in feedback if edge <= when][-count - 1:]
    if len(edges) <= count:
        raise LockError(f"{len(edges)} divider edges before {when * 1e6:.4f} us, fewer than {count + 1}")
    return [RATIO / (later - earlier) / TARGET_HZ - 1 for earlier, later in zip(edges, edges[1:])]


def phase_errors(ref_edges, feedback, when, count):
    """Divider edge less the nearest reference edge, for the last count reference edges before when."""
    errors = []
    for edge in [edge for edge in ref_edges if edge <= when][-count:]:
        nearest = min(feedback, key=lambda time: abs(time - edge))
        if abs(nearest - edge) > PERIOD / 2:
            raise LockError(f"no divider edge within half a period of the reference edge at {edge * 1e9:.3f} ns")
        errors.append(nearest - edge)
    if len(errors) < count:
        raise LockError(f"{len(errors)} reference edges before {when * 1e6:.4f} us, fewer than {count}")
    return errors


def compute(folder, vdd, ramp=RAMP, release=0.0):
    columns = waves.read_columns(Path(folder) / "lock")
    column = lambda name: waves.column(columns, name, "lock")
    times = columns["time"]
    half = vdd / 2
    release_at = ramp + release
    result = {"simulated_us": (times[-1] - ramp) * 1e6}

    # precharge end, and the checks that are armed by it
    pre_end = first_after(times, column("v(xdut.pre)"), half, -1, release_at)
    if pre_end is None:
        raise LockError("precharge never ended: pre stayed high")
    result["precharge_us"] = (pre_end - ramp) * 1e6

    vctrl = column("v(xdut.vctrl)")
    lock_time = first_after(times, column("v(lock)"), half, 1, release_at + EDGE)
    end = lock_time if lock_time is not None else times[-1]
    runaway = [time for time, value in zip(times, vctrl)
               if pre_end < time <= end and not RUNAWAY[0] <= value <= RUNAWAY[1]]
    swing = ring_swing(times, column("v(ring)"), pre_end + RING_ARM, end)
    if swing is not None:
        # printed only once a whole window was judged
        result["ring_mv"] = swing * 1e3

    if runaway and (lock_time is None or runaway[0] < lock_time):
        stop, when = "runaway", runaway[0]
    elif swing is not None and swing > RING_LIMIT:
        stop, when = "ring", end
    elif lock_time is not None:
        stop, when = "lock", lock_time
    elif times[-1] >= ramp + CAP - 1e-12:
        stop, when = "cap", times[-1]
    else:
        raise LockError(f"the run ended at {times[-1] * 1e6:.4f} us with no lock, runaway, ring or cap")
    result["vctrl_v"] = waves.value_at(times, vctrl, when)
    result["vctrl_probe_v"] = waves.value_at(times, column("v(ring)"), when)

    # output over the last DETECTOR_PERIODS reference periods, counted on the divider and the output
    feedback = waves.crossings(times, column("v(xdut.fb)"), half, 1)
    before = [edge for edge in feedback if edge <= when]
    if len(before) > DETECTOR_PERIODS:
        first, last = before[-DETECTOR_PERIODS - 1], before[-1]
        counted = [edge for edge in waves.crossings(times, column("v(out)"), half, 1) if first < edge <= last]
        if len(counted) != RATIO * DETECTOR_PERIODS:
            raise LockError(f"{len(counted)} output edges in {DETECTOR_PERIODS} divider periods, "
                            f"not {RATIO * DETECTOR_PERIODS}")
        frequency = RATIO * DETECTOR_PERIODS / (last - first)
        result["freq_ghz"] = frequency / 1e9
        result["freq_error_pct"] = (frequency / TARGET_HZ - 1) * 100
        errors = divider_periods(feedback, when, CHECKED)
        result["period_error_pct"] = max(errors, key=abs) * 100
    elif stop == "lock":
        raise LockError(f"lock rose after {len(before)} divider edges, fewer than {DETECTOR_PERIODS + 1}")

    if stop == "lock" and abs(result["period_error_pct"]) > TOLERANCE * 100:
        stop = "off_frequency"
    if stop == "lock":
        ref_edges = waves.crossings(times, column("v(ref)"), half, 1)
        inside = inside_start(ref_edges, times, column("v(xdut.xpfd.fup)"), column("v(xdut.xpfd.fdn)"), half,
                              pre_end, lock_time)
        if inside is None:
            raise LockError("lock rose with no reference period inside the window before it")
        offsets = phase_errors(ref_edges, feedback, lock_time, OFFSET_PERIODS)
        result["offset_ps"] = sum(offsets) / len(offsets) * 1e12
        result["offset_worst_ps"] = max(abs(offset) for offset in offsets) * 1e12
        result["inside_us"] = (inside - ramp) * 1e6
        result["acquire_us"] = (inside - pre_end) * 1e6
        result["detector_us"] = (lock_time - inside) * 1e6
        result["time_us"] = (lock_time - ramp) * 1e6
    else:
        result["time_us"] = CAP * 1e6
    result["stop"] = STOPS[stop]
    result["end_us"] = (when - ramp) * 1e6
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def signoff():
    """One corner of the sign-off bench, from signoff's environment."""
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]) / "lock"
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder.mkdir(parents=True, exist_ok=True)
    top = top_netlist(netlist.read_text(), extract_blocks(folder / "extract"))
    (folder / "pll.spice").write_text(top)
    title, _, body = deck(vdd, band(corner)).partition("\n")
    bench.run_deck("\n".join([title, f".include {header.resolve()}", f".include {(folder / 'pll.spice').resolve()}",
                              body]), folder)
    return compute(folder, vdd)


def simulate(corner_name, folder, blocks, code=None, **options):
    """One run of the deck outside sign-off at a corner of the specification, on the blocks
    extracted into a folder (signoff extract); options go to deck()."""
    corner = spec.corner(corner_name)
    folder = Path(folder)
    top = top_netlist(SCHEMATIC.read_text(), blocks)
    stdcells = bench.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise LockError(f"the kit's standard-cell netlist is missing: {stdcells}")
    text = deck(corner.vdd, band(corner_name) if code is None else code, **options)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pll.spice").write_text(top)
    title, _, body = text.partition("\n")
    lines = [title] + bench.header(corner) + [f".include {stdcells}", f".include {(folder / 'pll.spice').resolve()}"]
    bench.run_deck("\n".join(lines) + "\n" + body, folder)
    return corner


def design_run(arguments):
    """One run outside sign-off, on the blocks extracted into a folder (signoff extract)."""
    corner = simulate(arguments.corner, arguments.out, arguments.blocks, arguments.band, ramp=arguments.ramp,
                      release=arguments.release, ref_delay=arguments.ref_delay, step=arguments.step,
                      solver=arguments.solver, method=arguments.method)
    return compute(arguments.out, corner.vdd, arguments.ramp, arguments.release)


def seconds(text):
    from kaitune.netlist import number
    return number(text)


def main(argv):
    if argv[:1] == ["--signoff"]:
        try:
            result = signoff()
        except (KeyError, OSError, LockError, bench.BenchError, ValueError) as error:
            print(f"lock: {error}", file=sys.stderr)
            return 1
    else:
        parser = argparse.ArgumentParser(prog="python3 -m kaitune.lock",
                                         description="the lock bench outside sign-off; --signoff inside it")
        parser.add_argument("corner")
        parser.add_argument("--blocks", default=str(ROOT / "build" / "extracted"),
                            help="folder of the extracted blocks (signoff extract signoff/pll.toml)")
        parser.add_argument("--out", required=True, help="run folder, emptied first")
        parser.add_argument("--band", type=int, help="band code in place of the calibrated one")
        parser.add_argument("--ramp", type=seconds, default=RAMP)
        parser.add_argument("--release", type=seconds, default=0.0, help="resetb release after the ramp")
        parser.add_argument("--ref-delay", type=seconds, default=PERIOD / 2, help="first reference edge after the ramp")
        parser.add_argument("--step", type=seconds, default=STEP)
        parser.add_argument("--solver", default=SOLVER, choices=("klu", "default"))
        parser.add_argument("--method", default=METHOD, choices=("trap", "gear"))
        arguments = parser.parse_args(argv)
        try:
            result = design_run(arguments)
        except (KeyError, OSError, LockError, bench.BenchError, ValueError) as error:
            print(f"lock: {error}", file=sys.stderr)
            return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
