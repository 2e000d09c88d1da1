# ==============================================================================
# kaitune/tune.py            Band coverage of the VCO tuning curves
# ==============================================================================

import math
import sys
from pathlib import Path

BANDS = 8
VCTRL_LOW = 0.3
VCTRL_HIGH = 0.9
LEVELS = ("_lo", "_hi")
TARGET = (1.0e9, 1.4e9)

# The bench times two periods after its settling time. A point whose frequency moves by
# more than this between them, in percent, has not settled and fails the run.
DRIFT_LIMIT = 0.5


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} {value!r} is not a finite number")
    return float(value)


def _positive(value, what="frequency"):
    if _finite(value, what) <= 0:
        raise ValueError(f"{what} {value!r} is not a positive finite number")
    return float(value)


def _readings(values, kind):
    """The tune bench's figure kind{code}{level} for every point, in the bench's order."""
    names = [f"{kind}{code}{level}" for code in range(BANDS) for level in LEVELS]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"tune bench printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def cover_pct(bands, low=TARGET[0], high=TARGET[1]):
    """Share of low..high covered by the union of the bands' intervals, in percent."""
    if not bands:
        raise ValueError("no bands given")
    intervals = []
    for band in bands:
        if len(band) != 2:
            raise ValueError(f"band {band!r} needs exactly two frequencies")
        first, second = (_positive(value) for value in band)
        intervals.append((min(first, second), max(first, second)))
    intervals.sort()

    covered = 0.0
    reach = low
    for start, stop in intervals:
        start, stop = max(start, reach), min(stop, high)
        if stop > start:
            covered += stop - start
            reach = stop
    return 100.0 * covered / (high - low)


def band_frequencies(values):
    """[(f at 0.3 V, f at 0.9 V)] for every band code, from the tune bench's figures in GHz."""
    readings = _readings(values, "band")
    return [tuple(_positive(readings[f"band{code}{level}"]) * 1e9 for level in LEVELS)
            for code in range(BANDS)]


def operating_point(values, target=1.2e9, middle=0.6):
    """Band code and vctrl, by linear interpolation, that put target nearest the middle of the range."""
    best = None
    for code, (low, high) in enumerate(band_frequencies(values)):
        if high == low:
            continue
        vctrl = VCTRL_LOW + (target - low) / (high - low) * (VCTRL_HIGH - VCTRL_LOW)
        if VCTRL_LOW <= vctrl <= VCTRL_HIGH and (best is None or abs(vctrl - middle) < abs(best[1] - middle)):
            best = (code, vctrl)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e9:g} GHz within {VCTRL_LOW} V to {VCTRL_HIGH} V")
    return best


def output_swings(values):
    """Peak-to-peak output swing of every point, in percent of the supply."""
    return [_positive(value, name) for name, value in _readings(values, "swing").items()]


def check_settled(values, limit=DRIFT_LIMIT):
    """Fail on any point whose frequency moved by more than limit percent between its two periods."""
    for name, value in _readings(values, "drift").items():
        if abs(_finite(value, name)) > limit:
            raise ValueError(f"{name} = {value:.3g} %: the frequency moved by more than {limit} % "
                             f"between the two timed periods, so the point has not settled")


def figures(values):
    check_settled(values)
    bands = band_frequencies(values)
    kvco = [(high - low) / (VCTRL_HIGH - VCTRL_LOW) / 1e9 for low, high in bands]
    return {"cover_pct": cover_pct(bands), "kvco_min_ghz_v": min(kvco), "kvco_max_ghz_v": max(kvco),
            "swing_min_pct": min(output_swings(values))}


# ------------------------------------------------------------------------------
# Post step of the tune bench
# ------------------------------------------------------------------------------

def from_log(folder):
    from kaitune import bench

    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"no run.log in {folder}")
    return figures(bench.parse(log.read_text(errors="replace"), folder))


def main(arguments):
    from kaitune import bench

    return bench.post_step("tune", arguments, from_log)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
