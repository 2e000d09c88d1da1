# ==============================================================================
# kaitune/loopstep.py        Loop step bench: the pll after a reference phase step
# ==============================================================================
# The locked state is reached from power-up, not set by .ic: the controller's flops, the
# divider's count and the ring's phase would all need consistent initial values, and a
# start off by a fraction of a reference period is a cycle slip, not a small step.
#
# The step comes before the detector asserts lock. Once locked, a period outside the
# window makes the controller restart the PFD, and in the loop the window is narrower
# than any readable step (up 42 to 47 ps at tt). Before lock a flag only restarts the
# detector's count. The acquisition's slow tail, some ps by then, is fitted with the step.

import argparse
import math
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy import optimize

from kaitune import lock, loop, spec, waves

ADVANCE = 100e-12
SPAN = 0.45e-6
BEFORE = 40
# first advanced reference edge, counted from 0, about 0.8 us after precharge and before the
# release run's lock (1.364 us at tt, 1.524 us at slow_hot)
EDGES = {"tt": 183, "slow_hot": 208}


class StepError(ValueError):
    pass


def step_time(edge, ref_delay=lock.PERIOD / 2, advance=ADVANCE):
    """Time after the ramp of the step's first (advanced) reference edge."""
    return ref_delay + edge * lock.PERIOD - advance


def run(corner, folder, blocks, edge, advance=ADVANCE, span=SPAN):
    until = step_time(edge, advance=advance) + span
    lock.simulate(corner, folder, blocks, phase_step=(edge, advance), until=until)


# ------------------------------------------------------------------------------
# Reading the response
# ------------------------------------------------------------------------------

def errors(ref_edges, feedback):
    """Divider edge less the nearest reference edge, for every reference edge; an edge with no
    divider edge within half a period is an error."""
    result = []
    for edge in ref_edges:
        nearest = min(feedback, key=lambda time: abs(time - edge))
        if abs(nearest - edge) > lock.PERIOD / 2:
            raise StepError(f"no divider edge within half a period of the reference edge at {edge * 1e9:.3f} ns")
        result.append(nearest - edge)
    return result


def response(times, ref, feedback, probe, at, advance=ADVANCE):
    """The step's answer, from the waves: (reference edges less the step's edge, from BEFORE
    edges before it to the end; their errors, s; the area of the probe's vctrl above its
    level over the BEFORE periods before the step, over whole periods after it, V s)."""
    edges = [edge for edge in ref if edge > at - lock.PERIOD / 4]
    earlier = [edge for edge in ref if edge <= at - lock.PERIOD / 4]
    if not edges or abs(edges[0] - at) > lock.EDGE:
        raise StepError(f"no reference edge at the step, {at * 1e6:.4f} us")
    if len(earlier) < BEFORE:
        raise StepError(f"{len(earlier)} reference edges before the step, fewer than {BEFORE}")
    # the last edges may have no divider edge yet
    edges = [edge for edge in edges if edge + lock.PERIOD / 2 <= feedback[-1]] if feedback else []
    if len(edges) < 2:
        raise StepError("fewer than two reference edges after the step have a divider edge")
    used = earlier[-BEFORE:] + edges
    values = errors(used, feedback)
    jump = values[BEFORE] - values[BEFORE - 1]
    if not advance / 2 < jump < 2 * advance:
        raise StepError(f"the error jumps by {jump * 1e12:.1f} ps at the step, not by the advance of "
                        f"{advance * 1e12:.1f} ps")

    def mean(start, end):
        inside = [(time, value) for time, value in zip(times, probe) if start <= time <= end]
        if len(inside) < 2 or inside[-1][0] - inside[0][0] < 0.99 * (end - start):
            raise StepError(f"the probe's wave does not cover {start * 1e6:.4f} us to {end * 1e6:.4f} us")
        area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(inside, inside[1:]))
        return area / (inside[-1][0] - inside[0][0])
    level = mean(earlier[-BEFORE], edges[0])
    area = (mean(edges[0], edges[-1]) - level) * (edges[-1] - edges[0])
    return [edge - edges[0] for edge in used], values, area


def scaled(nominal, gain, resistor):
    return replace(nominal, icp=nominal.icp * gain, r=nominal.r * resistor)


def model_error(model, times, advance=ADVANCE):
    """Error after a reference advance of advance seconds at t = 0 in the linear model,
    advance (1 - h(t)), and 0 before it."""
    times = np.asarray(times, dtype=float)
    after = np.clip(times, 0, None)
    return np.where(times >= 0, advance * (1 - loop.closed_loop_step(model, after, quantity="divided")), 0.0)


def slow_pole(model):
    """The closed loop's real pole nearest zero, rad/s: the acquisition's tail."""
    poles = loop.closed_loop(model).poles
    real = [pole.real for pole in poles if abs(pole.imag) < 1e-6 * abs(pole)]
    if not real:
        raise StepError("the loop has no real closed-loop pole for the tail")
    return max(real)


def fit(times, values, nominal, advance=ADVANCE):
    """(fitted loop, rms residual s, offset s, tail s): the nominal loop with its gain Icp KVCO
    and its resistor scaled to fit errors = offset + tail exp(p t) + the step's answer, p the
    fitted loop's slow pole; C1 and C2 stay, and offset and tail are solved for each trial."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 8 or times.size != values.size or not np.all(np.isfinite(values)) \
            or not np.all(np.isfinite(times)) or np.count_nonzero(times >= 0) < 8:
        raise StepError(f"{times.size} times and {values.size} errors: a fit needs at least 8 finite pairs "
                        "after the step")

    def parts(point):
        model = scaled(nominal, *point)
        basis = np.column_stack([np.ones_like(times), np.exp(slow_pole(model) * times)])
        remainder = values - model_error(model, times, advance)
        weights, *_ = np.linalg.lstsq(basis, remainder, rcond=None)
        return model, basis @ weights - remainder, weights

    residual = lambda point: parts(point)[1] / advance
    found = optimize.least_squares(residual, [1.0, 1.0], bounds=([0.05, 0.05], [20.0, 20.0]), xtol=1e-10)
    if not found.success:
        raise StepError(f"the fit did not converge: {found.message}")
    gain, resistor = found.x
    if min(gain, resistor) < 0.051 or max(gain, resistor) > 19.9:
        raise StepError(f"the fit ran to a bound (gain {gain:.3g}, resistor {resistor:.3g})")
    model, misfit, (offset, tail) = parts(found.x)
    rms = math.sqrt(float(np.mean(misfit ** 2)))
    return model, rms, offset, tail


def compute(folder, vdd, edge, nominal, advance=ADVANCE, ramp=lock.RAMP):
    """Figures of a step run: the fit's unity gain and phase margin, its rms residual, the
    offset and tail at the step, and the probe's area against the phase that the VCO must gain."""
    columns = waves.read_columns(Path(folder) / "lock")
    column = lambda name: waves.column(columns, name, "lock")
    times = columns["time"]
    half = vdd / 2
    at = ramp + step_time(edge, advance=advance)
    ref = waves.crossings(times, column("v(ref)"), half, 1)
    feedback = waves.crossings(times, column("v(xdut.fb)"), half, 1)
    restarts = [time for time in waves.crossings(times, column("v(lock)"), half, -1) if time > at - lock.PERIOD]
    if restarts:
        raise StepError(f"lock fell at {restarts[0] * 1e6:.4f} us, so the controller restarted the PFD "
                        "during the answer")
    offsets, values, area = response(times, ref, feedback, column("v(ring)"), at, advance)
    fitted, rms, offset, tail = fit(offsets, values, nominal, advance)
    # The VCO gains N fref seconds of phase a second per volt over KVCO: (advance - remaining)
    # from the step, and the tail's decay. The level before the step holds the tail's share too.
    pole = slow_pole(fitted)
    end, before = offsets[-1], -offsets[0]
    remaining = values[-1] - offset - tail * math.exp(pole * end)
    gained = advance - remaining + tail * (1 - math.exp(pole * end))
    level = tail * (math.exp(-pole * before) - 1) / before
    expected = nominal.n * nominal.fref * (gained - end * level) / nominal.kvco
    return {"step_us": (at - ramp) * 1e6, "offset_ps": offset * 1e12, "tail_ps": tail * 1e12,
            "periods": len(values) - BEFORE - 1,
            "fc_mhz": loop.unity_gain(fitted) / 1e6, "pm_deg": loop.phase_margin(fitted),
            "gain_factor": fitted.icp / nominal.icp, "r_factor": fitted.r / nominal.r, "rms_ps": rms * 1e12,
            "area_ratio": area / expected}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kaitune.loopstep",
                                     description="the locked pll's answer to a reference phase step, outside sign-off")
    parser.add_argument("corner")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--blocks", required=True,
                        help="folder of the extracted blocks (signoff extract signoff/pll.toml)")
    parser.add_argument("--edge", type=int, help="first advanced reference edge, from 0")
    arguments = parser.parse_args(argv)
    try:
        if arguments.corner not in EDGES and arguments.edge is None:
            raise StepError(f"no step edge for corner {arguments.corner}; give --edge")
        edge = EDGES.get(arguments.corner) if arguments.edge is None else arguments.edge
        run(arguments.corner, arguments.out, arguments.blocks, edge)
        result = compute(arguments.out, spec.corner(arguments.corner).vdd, edge, designed(arguments.corner))
    except (KeyError, OSError, lock.LockError, StepError, ValueError) as error:
        print(f"loopstep: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def designed(corner):
    """The loop at a corner with the filter's sized values, the start of the fit."""
    from kaitune import proof
    with open(lock.ROOT / "kaitune" / "records" / "lpf.toml", "rb") as file:
        sized = tomllib.load(file)["loop"]
    return proof.model_loop(corner, {"r_kohm": sized["r_kohm"], "c1_pf": sized["c1_pf"], "c2_pf": sized["c2_pf"]})


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
