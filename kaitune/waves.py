# ==============================================================================
# kaitune/waves.py           Columns of ngspice wrdata files and their edges
# ==============================================================================

import math
from pathlib import Path


def read_columns(path):
    """{name: [values]} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path.name}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise ValueError(f"{path.name}: no header of vector names starting with time")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) != len(names):
                raise ValueError
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path.name}:{number}: unparsed waveform line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path.name}:{number}: non-finite value")
        if columns["time"] and row[0] < columns["time"][-1]:
            raise ValueError(f"{path.name}:{number}: time runs backwards")
        for name, value in zip(names, row):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise ValueError(f"{path.name}: fewer than two waveform points")
    return columns


def column(columns, name, path=""):
    if name not in columns:
        raise ValueError(f"{path}: no vector {name} in the waveform file")
    return columns[name]


def crossings(times, values, level, direction):
    """Times at which values cross level rising (direction 1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise ValueError(f"direction must be 1 or -1, not {direction!r}")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if direction * before < 0 <= direction * after:
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def pulses(times, values, level):
    """(start, end) of every high pulse that starts and ends inside the waveform."""
    rises, falls = crossings(times, values, level, 1), crossings(times, values, level, -1)
    found = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            found.append((rise, later[0]))
    return found


def value_at(times, values, time):
    """Value at time by linear interpolation; time must lie inside the waveform."""
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time:.4g} s lies outside the waveform, {times[0]:.4g} s to {times[-1]:.4g} s")
    for index in range(1, len(times)):
        if time <= times[index]:
            low, high = times[index - 1], times[index]
            share = (time - low) / (high - low) if high > low else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]
