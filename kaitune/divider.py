# ==============================================================================
# kaitune/divider.py         Divider bench: top frequency, duty and restart
# ==============================================================================
# The divider bench writes the VCO run (vco) and one run a clock frequency (sweep0, ...):
# 700 MHz, 1.2 GHz, then steps of the VCO's top frequency. The post step reads every
# frequency back from the clock's own edges.

import os
import sys
from pathlib import Path

from kaitune import bench, waves

DIVISION = 8
RESTART = 8          # VCO edges from resetb rising to the first output edge
SLOW = 0.9e9         # under this the output edge follows its clock edge within a period
LOCK = 1.2e9
SETTLE = 3e-9        # the VCO's ring is counted from here
TIMED = (20, 30)     # its rising edges that time the top frequency, as the deck's meas does


def levels():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise ValueError("SIGNOFF_VDD is not set")
    vdd = float(text)
    return vdd / 2, (vdd - 0.025) / 2


def division(clock, out):
    """Clock edges between consecutive output edges; each must be DIVISION. Returns
    (divides, clock period, output high share) over the output periods after the first."""
    rises, falls = out
    if len(rises) < 4:
        return False, None, None
    counts = [sum(1 for edge in clock if first <= edge < second) for first, second in zip(rises, rises[1:])]
    spans = [second - first for first, second in zip(rises, rises[1:])]
    highs = []
    for first, second in zip(rises, rises[1:]):
        fall = [edge for edge in falls if first < edge < second]
        if len(fall) != 1:
            return False, None, None
        highs.append((fall[0] - first) / (second - first))
    period = (clock[-1] - clock[0]) / (len(clock) - 1)
    divides = all(count == DIVISION for count in counts) and all(abs(span / (DIVISION * period) - 1) < 1e-3
                                                                  for span in spans)
    return divides, period, sum(highs) / len(highs)


def restart_edges(clock, release, first_out, delay, period):
    """Clock edges from release up to the one that the first output edge follows by delay."""
    return sum(1 for edge in clock if release < edge <= first_out - delay + period / 2)


def highest(results):
    """The highest frequency of [(frequency, divides)] below which every run divides."""
    top = None
    for frequency, divides in sorted(results):
        if not divides:
            break
        top = frequency
    return top


def read_run(path, clock_name, out_name, clock_level, logic):
    columns = waves.read_columns(path)
    times = columns["time"]
    clock = waves.crossings(times, waves.column(columns, clock_name, path.name), clock_level, 1)
    out = (waves.crossings(times, waves.column(columns, out_name, path.name), logic, 1),
           waves.crossings(times, waves.column(columns, out_name, path.name), logic, -1))
    release = waves.crossings(times, waves.column(columns, "v(resetb)", path.name), clock_level, 1)
    if not release:
        raise ValueError(f"{path.name}: resetb never rose")
    return columns, clock, out, release[0]


def compute(folder):
    folder = Path(folder)
    clock_level, logic = levels()

    # VCO top frequency, and the first divider on its waveform
    _, vco, out, _ = read_run(folder / "vco", "v(vout)", "v(out1)", clock_level, logic)
    if len(vco) < TIMED[1]:
        raise ValueError(f"vco: {len(vco)} rising VCO edges, fewer than {TIMED[1]}")
    top = (TIMED[1] - TIMED[0]) / (vco[TIMED[1] - 1] - vco[TIMED[0] - 1])
    on_vco, _, _ = division([edge for edge in vco if edge > SETTLE], out)

    runs = sorted(folder.glob("sweep*"), key=lambda path: int(path.name[len("sweep"):] or -1))
    if not runs:
        raise ValueError(f"no sweep files in {folder}")
    sweep, slow, lock, at_top = [], None, None, None
    for path in runs:
        columns, clock, out, release = read_run(path, "v(clk)", "v(out2)", clock_level, logic)
        divides, period, duty = division(clock, out)
        frequency = 1 / ((clock[-1] - clock[0]) / (len(clock) - 1))
        entry = {"frequency": frequency, "divides": divides, "duty": duty, "clock": clock, "out": out,
                 "release": release, "columns": columns}
        if frequency < SLOW:
            slow = entry
        elif abs(frequency / LOCK - 1) < 1e-3:
            lock = entry
        else:
            sweep.append(entry)
            if abs(frequency / top - 1) < 2e-3:
                at_top = entry
    if slow is None or lock is None or at_top is None:
        raise ValueError("the sweep lacks the 700 MHz, the 1.2 GHz or the top-frequency run")

    # ripple delay from the slow run, where it is under a clock period
    first = slow["out"][0][0]
    before = [edge for edge in slow["clock"] if slow["release"] < edge < first]
    if not before:
        raise ValueError("no clock edge before the first output edge in the slow run")
    delay = first - before[-1]
    counts = {}
    for name, entry in (("slow", slow), ("lock", lock), ("top", at_top)):
        if not entry["out"][0]:
            raise ValueError(f"no output edge in the {name} run")
        counts[name] = restart_edges(entry["clock"], entry["release"], entry["out"][0][0], delay,
                                     1 / entry["frequency"])

    best = highest([(entry["frequency"], entry["divides"]) for entry in sweep])
    current = lock["columns"]["i(vvdd)"]
    times = lock["columns"]["time"]
    start, end = lock["out"][0][0], lock["out"][0][-1]
    window = [(time, value) for time, value in zip(times, current) if start <= time <= end]
    charge = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(window, window[1:]))
    return {
        "vco_top_ghz": top / 1e9,
        "top_ghz": (best or 0.0) / 1e9,
        "ratio": (best or 0.0) / top,
        "on_vco": 1.0 if on_vco else 0.0,
        "duty_pct": 100 * at_top["duty"] if at_top["duty"] is not None else 0.0,
        "restart_slow": float(counts["slow"]),
        "restart_edges": float(counts["lock"]),
        "restart_top": float(counts["top"]),
        "delay_ps": delay * 1e12,
        "current_ua": -charge / (end - start) * 1e6,
        "stopped_na": -current[0] * 1e9,
    }


def main(argv=None):
    return bench.post_step("divider", sys.argv[1:] if argv is None else argv, compute)


if __name__ == "__main__":
    sys.exit(main())
