# ==============================================================================
# kaitune/proof.py           The loop model against ngspice: bandwidth and lock time
# ==============================================================================
# The record keeps the step's error samples, so the fit runs again wherever the proof is
# evaluated, and the model's side is always computed from the current model.

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from kaitune import acquire, lock, loop, loopstep, size, spec, waves

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "kaitune" / "records" / "loop_proof.toml"
CORNERS = ("tt", "slow_hot", "fast_cold", "fast_hot")
FILTER = {"lpf_r": ("r_kohm", "kOhm"), "lpf_c1": ("c1_pf", "pF"), "lpf_c2": ("c2_pf", "pF")}
LOCK_FIELDS = ("precharge_us", "acquire_us", "detector_us", "time_us", "vctrl_pre_v", "skew_ns")
# the detector's windows on the extracted PFD, dn side and up side in ps, from make lock-window
# (doc/datasheet.rst section 6.2)
WINDOWS = {"tt": (112.5, 97.5), "slow_hot": (187.5, 172.5), "fast_cold": (67.5, 52.5), "fast_hot": (67.5, 67.5)}
PRECHARGE_PERIODS = 64
PERIODS = 800


class ProofError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read(path=RECORD):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no loop proof record {path}")
    with open(path, "rb") as file:
        try:
            record = tomllib.load(file)
        except tomllib.TOMLDecodeError as error:
            raise ProofError(f"{path.name} is not TOML: {error}") from None
    for name in CORNERS:
        entry = record.get(name)
        if not isinstance(entry, dict):
            raise ProofError(f"{path.name} has no corner {name}")
        for field in [field for field, _ in FILTER.values()] + list(LOCK_FIELDS) + ["window_ps"]:
            if field not in entry:
                raise ProofError(f"{path.name}: corner {name} has no {field}")
        numbers = [entry[field] for field, _ in FILTER.values()] + [entry[field] for field in LOCK_FIELDS]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise ProofError(f"{path.name}: corner {name} has a value that is not a finite number")
        if min(entry[field] for field, _ in FILTER.values()) <= 0:
            raise ProofError(f"{path.name}: corner {name} has a filter value that is not positive")
        window = entry["window_ps"]
        if not (isinstance(window, list) and len(window) == 2 and min(window) > 0):
            raise ProofError(f"{path.name}: corner {name} needs window_ps as two positive values, dn and up")
        step = entry.get("step")
        if step is not None:
            samples, times = step.get("error_ps", []), step.get("time_ns", [])
            if len(samples) < 8 or len(times) != len(samples) \
                    or not all(isinstance(value, (int, float)) for value in samples + times) \
                    or not step.get("advance_ps", 0) > 0:
                raise ProofError(f"{path.name}: corner {name} needs a step with an advance and 8 errors or more, "
                                 "each with its time")
    return record


def filter_values(path):
    """{corner: {r_kohm, c1_pf, c2_pf}} from a sign-off run's spec/values.csv."""
    found = {}
    with open(path, newline="") as file:
        for row in csv.DictReader(file):
            if row.get("row") in FILTER and row.get("where") in CORNERS:
                field, unit = FILTER[row["row"]]
                if row.get("unit") != unit:
                    raise ProofError(f"{path}: {row['row']} at {row['where']} is in {row.get('unit')}, not {unit}")
                found.setdefault(row["where"], {})[field] = float(row["value"])
    for name in CORNERS:
        if len(found.get(name, {})) != len(FILTER):
            raise ProofError(f"{path} lacks the filter rows at {name}")
    return found


def lock_state(folder, vdd):
    """The lock bench's parts, and the state at the end of precharge, from a run's waves."""
    result = lock.compute(folder, vdd)
    if result["stop"] != lock.STOPS["lock"]:
        raise ProofError(f"the lock run in {folder} did not lock (stop {result['stop']})")
    columns = waves.read_columns(Path(folder) / "lock")
    times = columns["time"]
    end = lock.RAMP + result["precharge_us"] * 1e-6
    vctrl = waves.value_at(times, waves.column(columns, "v(xdut.vctrl)"), end)
    ref = [edge for edge in waves.crossings(times, waves.column(columns, "v(ref)"), vdd / 2, 1) if edge > end]
    feedback = [edge for edge in waves.crossings(times, waves.column(columns, "v(xdut.fb)"), vdd / 2, 1)
                if edge > end]
    if not ref or not feedback:
        raise ProofError(f"no reference or divider edge after precharge in {folder}")
    state = {field: result[field] for field in LOCK_FIELDS[:4]}
    state.update(vctrl_pre_v=vctrl, skew_ns=(feedback[0] - ref[0]) * 1e9)
    return state


def window_edges(periods):
    """The detector's window as the loop met it: from [(error, up flag, dn flag)] per period,
    {"up": (largest error with up low, least error with up set), "dn": the same for -error};
    a side that the loop never crossed is None. Errors on both sides of a flip overlap
    where the decision moved from period to period."""
    found = {}
    for side, sign, index in (("up", 1, 1), ("dn", -1, 2)):
        inside = [sign * row[0] for row in periods if sign * row[0] > 0 and not row[index]]
        outside = [sign * row[0] for row in periods if sign * row[0] > 0 and row[index]]
        found[side] = (max(inside), min(outside)) if inside and outside else None
    return found


def loop_windows(folder, vdd, ramp=lock.RAMP):
    """window_edges of a lock run, over the periods from the end of precharge to lock, the
    flags read half a period after each reference edge, as the detector's count reads them."""
    columns = waves.read_columns(Path(folder) / "lock")
    column = lambda name: waves.column(columns, name, "lock")
    times = columns["time"]
    half = vdd / 2
    start = lock.first_after(times, column("v(xdut.pre)"), half, -1, ramp)
    end = lock.first_after(times, column("v(lock)"), half, 1, ramp + lock.EDGE)
    if start is None or end is None:
        raise ProofError(f"the run in {folder} has no end of precharge or no lock")
    ref = [edge for edge in waves.crossings(times, column("v(ref)"), half, 1) if start < edge < end]
    feedback = waves.crossings(times, column("v(xdut.fb)"), half, 1)
    periods = []
    for edge in ref[:-1]:
        nearest = min(feedback, key=lambda time: abs(time - edge))
        if abs(nearest - edge) > lock.PERIOD / 2:
            continue
        flags = [waves.value_at(times, column(name), edge + lock.PERIOD / 2) > half
                 for name in ("v(xdut.xpfd.fup)", "v(xdut.xpfd.fdn)")]
        periods.append((nearest - edge, *flags))
    return window_edges(periods)


def step_samples(folder, corner, vdd, nominal):
    """The step's edges and errors and the run's probe area, from a loop step run."""
    edge = loopstep.EDGES[corner]
    figures = loopstep.compute(folder, vdd, edge, nominal)
    columns = waves.read_columns(Path(folder) / "lock")
    times = columns["time"]
    at = lock.RAMP + loopstep.step_time(edge)
    ref = waves.crossings(times, waves.column(columns, "v(ref)"), vdd / 2, 1)
    feedback = waves.crossings(times, waves.column(columns, "v(xdut.fb)"), vdd / 2, 1)
    offsets, values, _ = loopstep.response(times, ref, feedback, waves.column(columns, "v(ring)"), at)
    return {"advance_ps": loopstep.ADVANCE * 1e12, "step_us": round(figures["step_us"], 5),
            "area_ratio": round(figures["area_ratio"], 4),
            "time_ns": [round(value * 1e9, 4) for value in offsets],
            "error_ps": [round(value * 1e12, 3) for value in values]}


def write(release, steps, path=RECORD):
    """The record, from a release run's folder (spec/values.csv and lock/CORNER/lock) and the
    loop step runs' folders (steps/CORNER)."""
    release, steps = Path(release), Path(steps)
    passives = filter_values(release / "values.csv")
    lines = ["# " + "=" * 78,
             "# kaitune/records/loop_proof.toml  ngspice's side of the loop model's proof",
             "# " + "=" * 78,
             f"# Generated by `python3 -m kaitune.proof --write --release {release} --steps {steps}`; do not edit.",
             "# Filter values: the lpf rows of the release run; lock: that run's lock bench, read by",
             "# kaitune.lock.compute; window_ps: make lock-window (dn, up); step: kaitune.loopstep runs.", ""]
    for name in CORNERS:
        vdd = spec.corner(name).vdd
        state = lock_state(release / "lock" / name / "lock", vdd)
        entry = {**passives[name], **state}
        lines.append(f"[{name}]")
        lines += [f"{field:<13}= {entry[field]:.6g}" for field in [field for field, _ in FILTER.values()] + list(LOCK_FIELDS)]
        lines.append(f"window_ps    = [{WINDOWS[name][0]}, {WINDOWS[name][1]}]")
        folder = steps / name
        if (folder / "lock").is_file():
            partial = {"window_ps": list(WINDOWS[name]), **entry}
            step = step_samples(folder, name, vdd, model_loop(name, partial))
            lines += ["", f"[{name}.step]", f"advance_ps = {step['advance_ps']:.6g}",
                      f"step_us    = {step['step_us']}", f"area_ratio = {step['area_ratio']}",
                      "time_ns    = [" + ", ".join(str(value) for value in step["time_ns"]) + "]",
                      "error_ps   = [" + ", ".join(str(value) for value in step["error_ps"]) + "]"]
        lines.append("")
    Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Model side
# ------------------------------------------------------------------------------

def model_loop(corner, entry, data=None, cal=None):
    """The linear loop at a corner: Icp of the extracted charge pump at the calibrated vctrl,
    the calibrated KVCO, and the extracted filter."""
    data = data or size.measured()
    cal = cal or size.calibration()
    if corner not in cal:
        raise ProofError(f"the calibration record has no corner {corner}")
    point = cal[corner]
    points = [0.3, 0.6, 0.9]
    up = size._interpolated(points, data[corner]["iup"])(float(point["vctrl_v"]))
    down = size._interpolated(points, data[corner]["idn"])(float(point["vctrl_v"]))
    return loop.Loop(icp=(up + down) / 2 * 1e-6, kvco=float(point["kvco_ghz_v"]) * 1e9, n=8,
                     r=entry["r_kohm"] * 1e3, c1=entry["c1_pf"] * 1e-12, c2=entry["c2_pf"] * 1e-12, fref=150e6)


def bandwidth_rows(record, data=None, cal=None):
    """Per corner with a step: the model's unity gain and phase margin against the fit's."""
    rows = []
    for name in CORNERS:
        entry = record[name]
        if "step" not in entry:
            continue
        nominal = model_loop(name, entry, data, cal)
        samples = [value * 1e-12 for value in entry["step"]["error_ps"]]
        times = [value * 1e-9 for value in entry["step"]["time_ns"]]
        advance = entry["step"]["advance_ps"] * 1e-12
        fitted, rms, offset, tail = loopstep.fit(times, samples, nominal, advance)
        rows.append({"corner": name, "fc_model": loop.unity_gain(nominal), "fc_sim": loop.unity_gain(fitted),
                     "pm_model": loop.phase_margin(nominal), "pm_sim": loop.phase_margin(fitted),
                     "rms_ps": rms * 1e12, "gain_factor": fitted.icp / nominal.icp,
                     "r_factor": fitted.r / nominal.r, "area_ratio": entry["step"]["area_ratio"],
                     "offset_ps": offset * 1e12, "tail_ps": tail * 1e12, "times": times,
                     "model_ps": [value * 1e12 for value in loopstep.model_error(nominal, times, advance)],
                     "fitted_ps": [value * 1e12 for value in loopstep.model_error(fitted, times, advance)],
                     "error_ps": entry["step"]["error_ps"]})
    return rows


def lock_rows(record, data=None, cal=None):
    """Per corner: the acquisition model from the bench's precharged state against the bench."""
    data = data or size.measured()
    cal = cal or size.calibration()
    rows = []
    points = [0.3, 0.6, 0.9]
    for name in CORNERS:
        entry = record[name]
        vdd = spec.corner(name).vdd
        model = model_loop(name, entry, data, cal)
        v0 = float(cal[name]["vctrl_v"])
        target = model.n * model.fref
        vco = acquire.linear_vco(model, f0=target, v0=v0,
                                 band=(target - model.kvco * v0, target + model.kvco * (vdd - v0)), vdd=vdd)
        up = size._interpolated(points, [value * 1e-6 for value in data[name]["iup"]])
        down = size._interpolated(points, [value * 1e-6 for value in data[name]["idn"]])
        window = tuple(value * 1e-12 for value in entry["window_ps"])
        run = acquire.run(model, vctrl=entry["vctrl_pre_v"], vco=vco, up=up, down=down,
                          skew=entry["skew_ns"] * 1e-9, vdd=vdd, window=window, periods=PERIODS)
        if run.lock_time is None:
            raise ProofError(f"the acquisition model does not lock at {name}: {run.reason}")
        # the first reference edge comes half a period after the release. The count reads the
        # flags on the falling edge, so ld rises half a period after the 64th comparison and
        # the controller's lock register takes it at the next rising edge, COUNT periods after
        # the first comparison inside
        precharge = (PRECHARGE_PERIODS - 0.5) / model.fref
        # the run of inside periods that ends in lock starts COUNT periods before it
        acquisition = run.lock_time - acquire.COUNT / model.fref
        detector = acquire.COUNT / model.fref
        rows.append({"corner": name,
                     "precharge_model": precharge * 1e6, "precharge_sim": entry["precharge_us"],
                     "acquire_model": acquisition * 1e6, "acquire_sim": entry["acquire_us"],
                     "detector_model": detector * 1e6, "detector_sim": entry["detector_us"],
                     "time_model": (precharge + acquisition + detector) * 1e6, "time_sim": entry["time_us"]})
    return rows


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kaitune.proof",
                                     description="the loop model against ngspice: bandwidth and lock time")
    parser.add_argument("--write", action="store_true", help="write the record from the runs' folders first")
    parser.add_argument("--release", help="folder holding values.csv and lock/CORNER/lock of a release run")
    parser.add_argument("--steps", help="folder holding the loop step runs, one folder a corner")
    arguments = parser.parse_args(argv)
    try:
        if arguments.write:
            if not arguments.release or not arguments.steps:
                raise ProofError("--write needs --release and --steps")
            write(arguments.release, arguments.steps)
        record = read()
        for row in bandwidth_rows(record):
            print(f"bandwidth {row['corner']}: unity gain {row['fc_sim'] / 1e6:.3f} MHz fitted, "
                  f"{row['fc_model'] / 1e6:.3f} MHz model; phase margin {row['pm_sim']:.1f} deg fitted, "
                  f"{row['pm_model']:.1f} deg model; gain x{row['gain_factor']:.3f}, R x{row['r_factor']:.3f}, "
                  f"rms {row['rms_ps']:.2f} ps, probe area {row['area_ratio']:.3f} of N advance fref / KVCO")
        if arguments.release:
            for name in CORNERS:
                edges = loop_windows(Path(arguments.release) / "lock" / name / "lock", spec.corner(name).vdd)
                text = ", ".join(f"{side} between {edge[0] * 1e12:.1f} and {edge[1] * 1e12:.1f} ps" if edge
                                 else f"{side} not crossed" for side, edge in edges.items())
                print(f"window in the loop {name}: {text}")
        for row in lock_rows(record):
            parts = ", ".join(f"{part} {row[part + '_sim']:.3f} / {row[part + '_model']:.3f}"
                              for part in ("precharge", "acquire", "detector"))
            print(f"lock {row['corner']}: {row['time_sim']:.3f} us ngspice, {row['time_model']:.3f} us model "
                  f"({parts}, ngspice / model)")
    except (OSError, ValueError) as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
