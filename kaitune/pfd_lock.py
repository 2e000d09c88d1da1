# ==============================================================================
# kaitune/pfd_lock.py        Lock detector bench: window, count and false lock
# ==============================================================================
# One transient from reset, with a divider edge placed by a PWL source in every period:
#   outside  66 periods at +/-215 ps, alternating, just outside the window bound, so ld must
#            stay low
#   inside   67 periods at +/-40 ps, alternating, so ld must rise exactly 64 periods after the
#            last period outside
# The window run (--window, outside CI) ramps the error from 0 up to 270 ps and from 0 down to
# -270 ps, one step a period, to find where each window flag first sets. The post step reads
# every error back from the edges rather than from the schedule.

import os
import sys
from pathlib import Path

from kaitune import bench, waves

PERIOD = 1 / 150e6
BASE = 4e-9
EDGE = 50e-12

# The window: an error held within it for 64 periods bounds the mean output frequency to
# 2 * 213 ps / (64 * 6.67 ns) = 0.1 % of 1.2 GHz. Its lower bound, 40 ps, lies above the
# static error of a 340 ps reset overlap at 5 % charge-pump mismatch (17 ps, fast corners);
# where the overlap is 850 ps (slow_hot, 43 ps of static error) the window is over 100 ps.
WINDOW = (40e-12, 213e-12)
INSIDE = 40e-12
OUTSIDE = 215e-12
RAMP_STEP = 15e-12
RAMP_TOP = 270e-12
COUNT = 64
OUTSIDE_PERIODS = 66
INSIDE_PERIODS = COUNT + 3


def schedule(window=False):
    """[(section, error)] for periods 1, 2, ..."""
    if window:
        steps = int(round(RAMP_TOP / RAMP_STEP))
        ramp = [("ramp", step * RAMP_STEP) for step in range(steps + 1)]
        return ramp + [("ramp", -step * RAMP_STEP) for step in range(1, steps + 1)]
    outside = [("outside", OUTSIDE if period % 2 else -OUTSIDE) for period in range(OUTSIDE_PERIODS)]
    inside = [("inside", INSIDE if period % 2 else -INSIDE) for period in range(INSIDE_PERIODS)]
    return outside + inside


def divider_pwl(errors, vdd):
    points = [(0.0, 0.0)]
    for index, error in enumerate(errors):
        rise = BASE + index * PERIOD + error
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    return " ".join(f"{time * 1e9:.6f}n {value:.4g}" for time, value in points)


# Gear integration: with the trapezoidal rule the run stopped at fast_cold, 11.6 ns in, on a
# timestep too small in the count's flip-flops, with KLU and without it.
def deck(vdd, window=False):
    errors = [error for _, error in schedule(window)]
    stop = BASE + (len(errors) + 0.5) * PERIOD
    lines = [
        "* pfd_lock: lock detector count and window on the extracted pfd",
        f"vvdd vvdd 0 {vdd - 0.025:.4f}",
        f"vref ref 0 pulse(0 {vdd:.4f} {BASE * 1e9:.3f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{(PERIOD / 2 - EDGE) * 1e9:.6f}n {PERIOD * 1e9:.6f}n)",
        f"vdiv div 0 pwl({divider_pwl(errors, vdd)})",
        f"vres resetb 0 pwl(0 0 {(BASE - 2e-9) * 1e9:.3f}n 0 {(BASE - 2e-9 + EDGE) * 1e9:.3f}n {vdd:.4f})",
        "xdut vvdd 0 ref div resetb up dn ld pfd",
        "cup up 0 5f",
        "cdn dn 0 5f",
        ".options klu method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 20p {stop * 1e9:.3f}n 0 100p",
        "wrdata lock v(ref) v(div) v(ld) v(xdut.fup) v(xdut.fdn) i(vvdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post step
# ------------------------------------------------------------------------------

def periods(columns, vdd):
    """[(time of the reference edge, error, fup, fdn)] per period; flags read half a period on."""
    times = columns["time"]
    ref = waves.crossings(times, waves.column(columns, "v(ref)"), vdd / 2, 1)
    div = waves.crossings(times, waves.column(columns, "v(div)"), vdd / 2, 1)
    logic = (vdd - 0.025) / 2
    rows = []
    for edge in ref:
        if edge + PERIOD / 2 > times[-1]:
            break
        nearest = min(div, key=lambda time: abs(time - edge)) if div else None
        if nearest is None or abs(nearest - edge) > PERIOD / 4:
            raise ValueError(f"no divider edge within a quarter period of the reference edge at {edge * 1e9:.3f} ns")
        sample = edge + PERIOD / 2
        flags = [waves.value_at(times, waves.column(columns, name), sample) > logic
                 for name in ("v(xdut.fup)", "v(xdut.fdn)")]
        rows.append((edge, nearest - edge, *flags))
    return rows


def window_edge(errors_flags, sign):
    """Midpoint between the largest error of one sign that leaves its flag low and the smallest
    that sets it; the flag must be low below that point and high above it."""
    ordered = sorted((abs(error), flag) for error, flag in errors_flags if error * sign > 1e-12)
    if not ordered:
        raise ValueError(f"no ramp errors of sign {sign:+d}")
    flags = [flag for _, flag in ordered]
    if not any(flags):
        raise ValueError(f"the {'up' if sign > 0 else 'dn'} flag never set, up to {ordered[-1][0] * 1e12:.0f} ps")
    first = flags.index(True)
    if not all(flags[first:]):
        raise ValueError(f"the {'up' if sign > 0 else 'dn'} flag is not monotonic over the ramp")
    if first == 0:
        raise ValueError(f"the {'up' if sign > 0 else 'dn'} flag is set at the smallest ramp error")
    return (ordered[first - 1][0] + ordered[first][0]) / 2


def window_edges(rows, plan):
    """Errors at which the up and dn flags first set, from a ramp run."""
    if len(rows) < len(plan):
        raise ValueError(f"{len(rows)} periods in the waves, {len(plan)} planned")
    ramp = [(error, fup, fdn) for (_, error, fup, fdn), (section, _) in zip(rows, plan) if section == "ramp"]
    return {"window_up_ps": window_edge([(error, fup) for error, fup, _ in ramp], 1) * 1e12,
            "window_dn_ps": window_edge([(error, fdn) for error, _, fdn in ramp], -1) * 1e12}


def evaluate(rows, lock_rises, plan):
    """The periods counted before lock, and locks asserted too early.

    rows are the periods read from the waves, plan the schedule's sections, lock_rises the
    rising times of ld."""
    if len(rows) < len(plan):
        raise ValueError(f"{len(rows)} periods in the waves, {len(plan)} planned")
    sections = [section for section, _ in plan]
    first_inside = sections.index("inside")
    start = rows[first_inside][0]
    early = [time for time in lock_rises if time < start]
    late = [time for time in lock_rises if time >= start]
    counted = float("nan")
    if late:
        edges_before = sum(1 for edge, *_ in rows if edge < late[0])
        counted = edges_before - first_inside - 1
    wrong = [index + 1 for index, ((_, error, fup, fdn), (section, planned)) in enumerate(zip(rows, plan))
             if abs(error - planned) > 2e-12]
    if wrong:
        raise ValueError(f"the errors read back differ from the schedule in periods {wrong[:5]}")
    return {"periods": counted, "false_locks": float(len(early))}


def compute(folder, vdd, window=False):
    columns = waves.read_columns(Path(folder) / "lock")
    rows = periods(columns, vdd)
    if window:
        return window_edges(rows, schedule(True))
    times = columns["time"]
    rises = waves.crossings(times, waves.column(columns, "v(ld)"), (vdd - 0.025) / 2, 1)
    result = evaluate(rows, rises, schedule())
    if result["periods"] != result["periods"]:
        raise ValueError("ld never rose in the inside section")

    # supply current with the clocks running (inside section) and stopped (operating point)
    current = waves.column(columns, "i(vvdd)")
    first_inside = [section for section, _ in schedule()].index("inside")
    start, end = rows[first_inside][0], rows[first_inside + 32][0]
    inside = [(time, value) for time, value in zip(times, current) if start <= time <= end]
    charge = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(inside, inside[1:]))
    result["current_ua"] = -charge / (end - start) * 1e6
    result["stopped_na"] = -current[0] * 1e9
    return result


def window_run(netlist, corners):
    """The ramp run on an extracted netlist at each named corner, outside sign-off."""
    from kaitune import spec
    root = Path(__file__).resolve().parent.parent / "build" / "lock_window"
    results = {}
    for name in corners:
        corner = spec.corner(name)
        folder = root / name
        title, _, body = deck(corner.vdd, window=True).partition("\n")
        bench.run(title + "\n" + body, corner, folder, netlists=[netlist])
        results[name] = compute(folder, corner.vdd, window=True)
    return results


def main(arguments):
    if arguments[:1] == ["--window"] and len(arguments) >= 2:
        from kaitune import spec
        try:
            results = window_run(Path(arguments[1]), arguments[2:] or list(spec.corners()))
        except (KeyError, ValueError, bench.BenchError) as error:
            print(f"pfd_lock: {error}", file=sys.stderr)
            return 1
        for name, result in results.items():
            print(f"{name:<10} window up {result['window_up_ps']:.1f} ps, dn {result['window_dn_ps']:.1f} ps")
        return 0
    if arguments[:1] != ["--signoff"]:
        print("usage: python3 -m kaitune.pfd_lock --signoff (a signoff command bench)\n"
              "       python3 -m kaitune.pfd_lock --window NETLIST [CORNER ...]", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"]) / "lock"
        folder.mkdir(parents=True, exist_ok=True)
        title, _, body = deck(vdd).partition("\n")
        bench.run_deck("\n".join([title, f".include {header.resolve()}", f".include {netlist.resolve()}", body]),
                       folder)
        result = compute(folder, vdd)
    except (KeyError, ValueError, bench.BenchError) as error:
        print(f"pfd_lock: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
