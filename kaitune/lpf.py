# ==============================================================================
# kaitune/lpf.py             Filter values fitted to its admittance
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np


def read_admittance(path):
    """(frequencies, complex admittances) from the lpf bench's wrdata file of Re Y and Im Y."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no admittance file {path}")
    frequencies, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 4 or words[0] != words[2]:
                raise ValueError
            frequency, real, imaginary = float(words[0]), float(words[1]), float(words[3])
        except ValueError:
            raise ValueError(f"{path.name}:{number}: unparsed admittance line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)) or frequency <= 0:
            raise ValueError(f"{path.name}:{number}: non-finite value or frequency")
        frequencies.append(frequency)
        values.append(complex(real, imaginary))
    if len(frequencies) < 6:
        raise ValueError(f"{path.name}: fewer than six frequencies")
    return np.array(frequencies), np.array(values)


def admittance(frequencies, r, c1, c2, wiring=0.0):
    """Y of C2 behind its wiring resistance, in parallel with R in series with C1."""
    s = 2j * math.pi * frequencies
    return s * c2 / (1 + s * wiring * c2) + s * c1 / (1 + s * r * c1)


ITERATIONS = 30
STEP = 1e-6
WIRING_SCALE = 1e3   # Ohm per unit of the fourth parameter
TOLERANCE = 0.02
WIRING_FLOOR = 1e-3  # Ohm, rounding of a fit to a filter with no wiring


def _values(parameters):
    r, c1, c2 = np.exp(parameters[:3])
    return r, c1, c2, parameters[3] * WIRING_SCALE


def _relative_error(frequencies, values, parameters):
    error = (admittance(frequencies, *_values(parameters)) - values) / np.abs(values)
    return np.concatenate([error.real, error.imag])


def fit(frequencies, values):
    """(R, C1, C2, wiring) of the filter seen from vctrl.

    A first estimate comes from Y = s (C1 + C2) + s^2 R C1 C2 - s R C1 Y, which is linear in
    its three products, solved with every frequency weighted by 1/|Y|. Gauss-Newton on the
    relative error then refines it and adds the series resistance of C2, which an extracted
    layout shows above a few MHz.
    """
    s = 2j * math.pi * frequencies
    weight = 1 / np.abs(values)
    columns = np.stack([s, s * s, -s * values], axis=1) * weight[:, None]
    target = values * weight
    system = np.concatenate([columns.real, columns.imag])
    scale = np.linalg.norm(system, axis=0)
    solution, *_ = np.linalg.lstsq(system / scale, np.concatenate([target.real, target.imag]), rcond=None)
    total, product, series = solution / scale
    if min(total, product, series) <= 0:
        raise ValueError("admittance is not that of a series RC beside a shunt C")
    c2 = product / series
    c1 = total - c2
    if c1 <= 0:
        raise ValueError(f"fitted C2 {c2:.3g} F exceeds the total {total:.3g} F")

    parameters = np.array([math.log(series / c1), math.log(c1), math.log(c2), 0.0])
    for _ in range(ITERATIONS):
        error = _relative_error(frequencies, values, parameters)
        jacobian = np.stack([(_relative_error(frequencies, values, parameters + step) - error) / STEP
                             for step in np.eye(4) * STEP], axis=1)
        parameters = parameters - np.linalg.lstsq(jacobian, error, rcond=None)[0]
    result = _values(parameters)
    worst = np.max(np.abs(_relative_error(frequencies, values, parameters)))
    if not np.isfinite(worst) or worst > TOLERANCE:
        raise ValueError(f"filter fit leaves a relative error of {worst:.3g}")
    r, c1, c2, wiring = result
    if wiring < -WIRING_FLOOR:
        raise ValueError(f"filter fit gives a negative wiring resistance of {wiring:.3g} Ohm")
    return r, c1, c2, max(wiring, 0.0)


def figures(folder):
    r, c1, c2, wiring = fit(*read_admittance(Path(folder) / "lpf_ac.txt"))
    return {"r_kohm": float(r) * 1e-3, "c1_pf": float(c1) * 1e12, "c2_pf": float(c2) * 1e12,
            "c2_wiring_ohm": float(wiring)}


# ------------------------------------------------------------------------------
# Post step of the lpf bench
# ------------------------------------------------------------------------------

def main(arguments):
    from kaitune import bench

    return bench.post_step("lpf", arguments, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
