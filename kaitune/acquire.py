# ==============================================================================
# kaitune/acquire.py         Acquisition and lock time of the loop
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from kaitune.loop import Loop

VDD = 1.2
MIDDLE = 0.6
RUNAWAY = (0.15, 1.05)
RESET_DELAY = 150e-12
WINDOW = 50e-12
COUNT = 64
PERIODS = 450
SETTLE = 200e-9
HEADROOM = 0.1
SUBSTEPS = 16


@dataclass
class Acquisition:
    times: np.ndarray          # start of every reference period, s
    vctrl: np.ndarray          # V, at that start
    vc1: np.ndarray            # V, at that start
    phase_error: np.ndarray    # s, divider edge minus reference edge, nan if no PFD cycle ended
    divided: np.ndarray        # Hz, mean divided frequency over the period
    lock_time: float | None    # s, from the end of precharge
    first_inside: float | None
    reason: str


def _number(value, what, low=None, strict=True):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{what} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or (low is not None and (value <= low if strict else value < low)):
        raise ValueError(f"{what} {value!r} must be finite and {'above' if strict else 'at least'} {low}")
    return value


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{what} {value!r} is not a positive whole number")
    return int(value)


# ------------------------------------------------------------------------------
# VCO and charge pump
# ------------------------------------------------------------------------------

def linear_vco(loop, f0=None, v0=MIDDLE, band=None, vdd=VDD):
    """f(vctrl) = f0 + KVCO (vctrl - v0) in Hz, clipped to band (default its values at 0 V and vdd)."""
    f0 = _number(loop.n * loop.fref if f0 is None else f0, "f0", 0)
    v0 = _number(v0, "v0")
    if band is None:
        band = (f0 + loop.kvco * (0 - v0), f0 + loop.kvco * (vdd - v0))
    low, high = (_number(edge, "band edge", 0) for edge in band)
    if high <= low:
        raise ValueError(f"band {band!r} must rise")
    kvco = loop.kvco
    return lambda vctrl: min(high, max(low, f0 + kvco * (vctrl - v0)))


def _pump(source, icp, sense, vdd, headroom):
    """Current magnitude against vctrl; sense +1 for up (fails at vdd), -1 for dn (fails at 0 V)."""
    if source is None:
        source = icp
    if callable(source):
        def current(vctrl):
            if (sense > 0 and vctrl >= vdd) or (sense < 0 and vctrl <= 0):
                return 0.0
            value = source(vctrl)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                    or not math.isfinite(value) or value < 0:
                raise ValueError(f"{'up' if sense > 0 else 'dn'} current {value!r} at {vctrl:.4f} V "
                                 "is not a finite magnitude of 0 A or more")
            return float(value)
        return current

    # Constant currents fall linearly to zero over the last headroom volts to each rail
    amplitude = _number(source, "pump current", 0)
    if sense > 0:
        return lambda vctrl: amplitude * min(1.0, max(0.0, (vdd - vctrl) / headroom))
    return lambda vctrl: amplitude * min(1.0, max(0.0, vctrl / headroom))


# ------------------------------------------------------------------------------
# Acquisition run
# ------------------------------------------------------------------------------

def run(loop, vctrl=MIDDLE, vc1=None, vco=None, up=None, down=None, reference=None, skew=0.0,
        reset_delay=RESET_DELAY, window=WINDOW, count=COUNT, periods=PERIODS, stop=True,
        runaway=RUNAWAY, vdd=VDD, headroom=HEADROOM, substeps=SUBSTEPS):
    """Acquisition from a precharged filter (vctrl, vc1 in V at t = 0, the end of precharge).

    Reference edges come at k T for k = 1, 2, ... with T = 1 / reference. The divider is
    started so that its first edge would come skew seconds after the first reference
    edge at the starting VCO frequency. up and down are current magnitudes in A, either
    constants or callables of vctrl. A period is inside the lock window when its divider edge
    less its reference edge lies within plus or minus window, or, for a pair (below, above),
    from -below to +above: a divider edge that lags sets up, so above is the detector's up
    window. With stop set the run ends at lock."""
    if not isinstance(loop, Loop):
        raise ValueError(f"loop {loop!r} is not a kaitune.loop.Loop")
    vdd = _number(vdd, "vdd", 0)
    vctrl = _number(vctrl, "vctrl", 0)
    vc1 = vctrl if vc1 is None else _number(vc1, "vc1", 0)
    if vctrl >= vdd or vc1 >= vdd:
        raise ValueError(f"precharge of {vctrl} V and {vc1} V must lie below vdd ({vdd} V)")
    period = 1 / _number(loop.fref if reference is None else reference, "reference", 0)
    skew = _number(skew, "skew")
    if abs(skew) >= period:
        raise ValueError(f"skew {skew} s must be shorter than a reference period")
    reset_delay = _number(reset_delay, "reset delay", 0, strict=False)
    if reset_delay >= period / 2:
        raise ValueError(f"reset delay {reset_delay} s is not below half a reference period")
    if isinstance(window, (tuple, list)):
        if len(window) != 2:
            raise ValueError(f"lock window {window!r} is neither a number nor a pair (below, above)")
        below, above = (_number(side, "lock window", 0) for side in window)
    else:
        below = above = _number(window, "lock window", 0)
    count, periods, substeps = _count(count, "lock count"), _count(periods, "periods"), _count(substeps, "substeps")
    headroom = _number(headroom, "headroom", 0)
    low_limit, high_limit = (_number(limit, "runaway limit") for limit in runaway)
    if not low_limit < high_limit:
        raise ValueError(f"runaway window {runaway!r} must rise")
    if vco is None:
        vco = linear_vco(loop, vdd=vdd)
    elif not callable(vco):
        raise ValueError(f"vco {vco!r} is not a callable of vctrl")
    source = _pump(up, loop.icp, +1, vdd, headroom)
    sink = _pump(down, loop.icp, -1, vdd, headroom)

    def frequency(voltage):
        value = vco(voltage)
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not (math.isfinite(value) and value > 0):
            raise ValueError(f"VCO frequency {value!r} at {voltage:.4f} V is not positive")
        return value

    # Filter state as total charge and the voltage across R
    c1, c2, ctotal, n = loop.c1, loop.c2, loop.ctotal, loop.n
    tau = loop.tau_pole
    charge = c1 * vc1 + c2 * vctrl
    across = vctrl - vc1 if tau > 0 else 0.0

    def voltage(charge, across):
        return (charge + c1 * across) / ctotal

    def evolve(charge, across, current, time):
        """Exact for a held current: Q rises by i t and vctrl - vc1 relaxes to i tau / C2."""
        if tau == 0:
            return charge + current * time, 0.0
        final = current * tau / c2
        return charge + current * time, final + (across - final) * math.exp(-time / tau)

    # Divider and PFD state
    now = 0.0
    f_now = frequency(voltage(charge, across))
    phase = n - f_now * (period + skew)
    target = float(n)
    edge = 1
    next_reference = period
    up_on = down_on = False
    up_time = down_time = 0.0
    reset_at = math.inf
    step = period / substeps

    # Trace and lock detector
    rows = []
    start = None
    cycle_error = math.nan
    inside = 0
    lock_time = first_inside = None
    reason = ""

    while not reason:
        end = min(next_reference, reset_at, now + step)
        span = end - now
        if span > 0:
            current = 0.0
            if up_on or down_on:
                level = voltage(charge, across)
                current = up_on * source(level) - down_on * sink(level)
                level = voltage(*evolve(charge, across, current, span / 2))
                current = up_on * source(level) - down_on * sink(level)
            middle = evolve(charge, across, current, span / 2)
            final = evolve(charge, across, current, span)
            f_middle, f_final = frequency(voltage(*middle)), frequency(voltage(*final))
            gain = span * (f_now + 4 * f_middle + f_final) / 6

            # Divider edge inside the sub-step
            if phase + gain >= target:
                offset = span * (target - phase) / gain
                for _ in range(8):
                    f_half = frequency(voltage(*evolve(charge, across, current, offset / 2)))
                    f_end = frequency(voltage(*evolve(charge, across, current, offset)))
                    miss = (phase + offset * (f_now + 4 * f_half + f_end) / 6 - target) / f_end
                    offset = min(span, max(0.0, offset - miss))
                    if abs(miss) < 1e-19:
                        break
                charge, across = evolve(charge, across, current, offset)
                now = end if end - now - offset < 1e-18 else now + offset
                phase, target = target, target + n
                f_now = frequency(voltage(charge, across))
                if not down_on:
                    down_on, down_time = True, now
                    if up_on:
                        reset_at = now + reset_delay
                continue

            charge, across = final
            phase += gain
            f_now = f_final
            now = end
            level = voltage(charge, across)
            if not low_limit <= level <= high_limit:
                reason = (f"runaway: vctrl reached {level:.4f} V at {now * 1e6:.4f} us, "
                          f"outside {low_limit} V to {high_limit} V")
                break

        # PFD reset
        if now >= reset_at:
            up_on = down_on = False
            reset_at = math.inf
            cycle_error = down_time - up_time

        if now < next_reference:
            continue

        # Close the period that ends at this reference edge
        if start is not None:
            start_time, start_vctrl, start_vc1, start_phase = start
            divided = (phase - start_phase) / (n * (now - start_time))
            rows.append((start_time, start_vctrl, start_vc1, cycle_error, divided))
            if -below <= cycle_error <= above:
                inside += 1
                if first_inside is None:
                    first_inside = start_time
            else:
                inside = 0
            if inside >= count and lock_time is None:
                lock_time = now
                if stop:
                    reason = "locked"
            if not reason and len(rows) >= periods:
                reason = "locked" if lock_time is not None else f"no lock within {periods} reference periods"
            if reason:
                break

        # Reference edge
        start = (now, voltage(charge, across), (charge - c2 * across) / ctotal, phase)
        cycle_error = math.nan
        if not up_on:
            up_on, up_time = True, now
            if down_on:
                reset_at = now + reset_delay
        edge += 1
        next_reference = edge * period

    columns = [np.array(column, dtype=float) for column in zip(*rows)] if rows else [np.empty(0)] * 5
    return Acquisition(*columns, lock_time=lock_time, first_inside=first_inside, reason=reason)


def lock_time(loop, precharge, settle=SETTLE, **options):
    """(time from the end of the supply ramp to lock in s, or None without lock; the run).

    The time adds the supply and bias settling and the precharge to the acquisition
    time, to compare with a lock bench that starts at the end of its supply ramp."""
    precharge = _number(precharge, "precharge time", 0, strict=False)
    settle = _number(settle, "settle time", 0, strict=False)
    acquisition = run(loop, **options)
    if acquisition.lock_time is None:
        return None, acquisition
    return settle + precharge + acquisition.lock_time, acquisition
