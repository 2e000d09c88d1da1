# ==============================================================================
# kaitune/cp_charge.py       Charge per PFD pulse from the load capacitor's voltage
# ==============================================================================
#
# The cp_charge bench holds 30 pF on cp_out and writes v(cp_out) of four runs at each
# starting voltage: no pulse, a 1 ns up pulse, a 1 ns dn pulse, and both on for the PFD's
# reset overlap. The charge of a pulse is C times the step of v(cp_out) across the
# window, less the step of the run with no pulse, which holds the drift of the idle pump.

import math
import sys
from pathlib import Path

HELD = (300, 600, 900)
KINDS = ("base", "up", "dn", "both")

# A lone pulse as long as the reset overlap, at 0.6 V, against the 1 ns charge scaled to its
# width: a driver chain that swallows it gives the loop a dead zone.
SHORT_HELD = 600
SHORT_WIDTH = 0.3

# The pulses start at 500 ns; the window opens 1 ns before them and ends with the run, 20 ns on.
WINDOW = (499e-9, 520e-9)


def read_wave(path):
    """(times, values) from an ngspice wrdata file of one voltage against time."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise ValueError(f"{path.name}:{number}: unparsed waveform line {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"{path.name}:{number}: non-finite value")
        if times and time <= times[-1]:
            raise ValueError(f"{path.name}:{number}: time does not rise")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise ValueError(f"{path.name}: fewer than two waveform points")
    return times, values


def value_at(times, values, time):
    """Value at time by linear interpolation; time must lie inside the waveform."""
    if not times[0] <= time <= times[-1] * (1 + 1e-9):
        raise ValueError(f"{time:.4g} s lies outside the waveform, {times[0]:.4g} s to {times[-1]:.4g} s")
    for index in range(1, len(times)):
        if time <= times[index]:
            low, high = times[index - 1], times[index]
            share = (time - low) / (high - low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def step(wave, window=WINDOW):
    """v(end) - v(start) of one waveform across the window."""
    start, end = window
    return value_at(*wave, end) - value_at(*wave, start)


def charges(steps, cload):
    """Charges in coulombs from the voltage steps {kind: volts} of one starting voltage.

    up is the charge that the up pulse adds, dn the charge that the dn pulse removes, both
    the net charge of the overlap (positive where up wins). A pulse that moves the output the
    wrong way is an error, since it means swapped inputs or a dead branch."""
    if not (math.isfinite(cload) and cload > 0):
        raise ValueError(f"load capacitance {cload!r} is not a positive number")
    missing = [kind for kind in KINDS if kind not in steps]
    if missing:
        raise ValueError(f"no run for {', '.join(missing)}")
    up = cload * (steps["up"] - steps["base"])
    dn = -cload * (steps["dn"] - steps["base"])
    if up <= 0 or dn <= 0:
        raise ValueError(f"the up pulse delivers {up:.4g} C and the dn pulse removes {dn:.4g} C; "
                         "up must raise cp_out and dn must lower it")
    return {"up": up, "dn": dn, "both": cload * (steps["both"] - steps["base"])}


def mismatch_pct(up, dn):
    """|Qup - Qdn| over their mean, in percent."""
    return 100.0 * abs(up - dn) / (0.5 * (up + dn))


def short_pct(short_up, short_dn, up, dn, width=SHORT_WIDTH):
    """The lesser lone short-pulse charge over width times the mean 1 ns charge, in percent."""
    mean = 0.5 * (up + dn)
    if mean <= 0:
        raise ValueError(f"mean 1 ns charge {mean:.4g} C is not positive")
    return 100.0 * min(short_up, short_dn) / (width * mean)


def read_cload(folder):
    """The load in farads, which the bench writes in pF beside its waveforms."""
    path = Path(folder) / "cp_charge_cload.txt"
    if not path.is_file():
        raise ValueError(f"no load file {path}")
    words = path.read_text().split()
    try:
        if len(words) != 2:
            raise ValueError
        return float(words[1]) * 1e-12
    except ValueError:
        raise ValueError(f"{path.name}: unparsed load line {path.read_text().strip()!r}") from None


def figures(folder):
    folder = Path(folder)
    cload = read_cload(folder)
    result = {}
    worst_mismatch, worst_net = None, None
    for held in HELD:
        steps = {kind: step(read_wave(folder / f"cp_charge_{held}_{kind}.txt")) for kind in KINDS}
        charge = charges(steps, cload)
        mean = 0.5 * (charge["up"] + charge["dn"])
        mismatch = mismatch_pct(charge["up"], charge["dn"])
        net = 100.0 * charge["both"] / mean
        result[f"qup_{held}mv_fc"] = charge["up"] * 1e15
        result[f"qdn_{held}mv_fc"] = charge["dn"] * 1e15
        result[f"mismatch_{held}mv_pct"] = mismatch
        result[f"net_{held}mv_pct"] = net
        if worst_mismatch is None or mismatch > worst_mismatch:
            worst_mismatch = mismatch
        if worst_net is None or abs(net) > abs(worst_net):
            worst_net = net
    result["mismatch_pct"] = worst_mismatch
    result["net_pct"] = worst_net

    base = step(read_wave(folder / f"cp_charge_{SHORT_HELD}_base.txt"))
    short_up = cload * (step(read_wave(folder / f"cp_charge_{SHORT_HELD}_short_up.txt")) - base)
    short_dn = -cload * (step(read_wave(folder / f"cp_charge_{SHORT_HELD}_short_dn.txt")) - base)
    result["qup_short_fc"] = short_up * 1e15
    result["qdn_short_fc"] = short_dn * 1e15
    result["short_pct"] = short_pct(short_up, short_dn, result[f"qup_{SHORT_HELD}mv_fc"] * 1e-15,
                                    result[f"qdn_{SHORT_HELD}mv_fc"] * 1e-15)
    return result


# ------------------------------------------------------------------------------
# Post step of the cp_charge bench
# ------------------------------------------------------------------------------

def main(arguments):
    from kaitune import bench

    return bench.post_step("cp_charge", arguments, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
