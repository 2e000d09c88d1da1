# ==============================================================================
# kaitune/cp.py              Charge-pump up/down mismatch from DC sweeps
# ==============================================================================

import math
import sys
from pathlib import Path

WINDOW = (0.3, 0.9)
POINTS = (0.3, 0.6, 0.9)
NEAR_ZERO = (0.0, 0.01)


def read_sweep(path):
    """(voltages, currents) from an ngspice wrdata file of one current against the swept output."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no sweep file {path}")
    voltages, currents = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            voltage, current = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise ValueError(f"{path.name}:{number}: unparsed sweep line {line.strip()!r}") from None
        if not (math.isfinite(voltage) and math.isfinite(current)):
            raise ValueError(f"{path.name}:{number}: non-finite value")
        voltages.append(voltage)
        currents.append(current)
    if len(voltages) < 2:
        raise ValueError(f"{path.name}: fewer than two sweep points")
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise ValueError(f"{path.name}: sweep voltages do not rise")
    return voltages, currents


def at(voltages, currents, voltage):
    """Current at voltage by linear interpolation; voltage must lie inside the sweep."""
    if not voltages[0] <= voltage <= voltages[-1]:
        raise ValueError(f"{voltage} V lies outside the sweep {voltages[0]} V to {voltages[-1]} V")
    for index in range(1, len(voltages)):
        if voltage <= voltages[index]:
            low, high = voltages[index - 1], voltages[index]
            share = (voltage - low) / (high - low)
            return currents[index - 1] + share * (currents[index] - currents[index - 1])
    return currents[-1]


def mismatch_pct(up, down, window=WINDOW):
    """Largest |Iup - Idn| over their mean across the window, in percent.

    up and down are sweeps of the current delivered into the output node, so the up
    current is positive and the down current negative; a wrong sense is an error."""
    low, high = window
    grid = sorted({low, high} | {v for v in up[0] + down[0] if low < v < high})
    worst = 0.0
    for voltage in grid:
        source, sink = at(*up, voltage), -at(*down, voltage)
        if source <= 0 or sink <= 0:
            raise ValueError(f"at {voltage:.3f} V the up current is {source:.3g} A and the down current "
                             f"{-sink:.3g} A; up must source and down must sink")
        worst = max(worst, abs(source - sink) / (0.5 * (source + sink)))
    return 100.0 * worst


def figures(folder):
    folder = Path(folder)
    up, down = read_sweep(folder / "cp_up.txt"), read_sweep(folder / "cp_dn.txt")
    result = {"mismatch_pct": mismatch_pct(up, down)}
    for voltage in POINTS:
        millivolts = round(voltage * 1000)
        result[f"iup_{millivolts}mv_ua"] = at(*up, voltage) * 1e6
        result[f"idn_{millivolts}mv_ua"] = -at(*down, voltage) * 1e6
    for voltage in NEAR_ZERO:
        result[f"iup_{round(voltage * 1000)}mv_ua"] = at(*up, voltage) * 1e6
    return result


# ------------------------------------------------------------------------------
# Post step of the cp bench
# ------------------------------------------------------------------------------

def main(arguments):
    from kaitune import bench

    return bench.post_step("cp", arguments, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
