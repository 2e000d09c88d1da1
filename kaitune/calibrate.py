# ==============================================================================
# kaitune/calibrate.py       Band code and vctrl for 1.2 GHz per corner
# ==============================================================================

import math
import os
import sys
import tomllib
from pathlib import Path

from kaitune import bench, spec

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "calibrate.sp"
SCHEMATIC = ROOT / "netlist" / "vco.spice"
RECORD = ROOT / "kaitune" / "records" / "calibration.toml"

BANDS = 8
TARGET_HZ = 1.2e9
CENTRE = 0.6
WINDOW = (0.45, 0.75)
REACH = (0.3, 0.9)
TOLERANCE = 0.002
KVCO_STEP = 0.05
FIRST_STEP = 0.1
MAX_ROUNDS = 8


class CalibrationError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def _checked(points, readings):
    if len(readings) != len(points):
        raise CalibrationError(f"{len(points)} points asked for, {len(readings)} read")
    for (code, volts), (hertz, amps) in zip(points, readings):
        if not (math.isfinite(hertz) and hertz > 0 and math.isfinite(amps)):
            raise CalibrationError(f"band {code} at {volts:.4f} V read {hertz!r} Hz and {amps!r} A")
    return readings


def _secant(simulate, code, start, corner, max_rounds):
    """vctrl of band code at TARGET_HZ, or None where it lies outside REACH or the band is flat."""
    low, high = REACH
    (v0, f0) = start
    v1 = v0 + (FIRST_STEP if f0 < TARGET_HZ else -FIRST_STEP)
    for _ in range(max_rounds):
        ((f1, amps),) = _checked([(code, v1)], simulate([(code, v1)]))
        if abs(f1 - TARGET_HZ) <= TOLERANCE * TARGET_HZ:
            return v1, f1, amps
        if f1 == f0:
            return None
        v0, f0, v1 = v1, f1, v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
        if not low <= v1 <= high:
            return None
    raise CalibrationError(f"{corner}: band {code} did not reach {TARGET_HZ / 1e9:g} GHz within "
                           f"{TOLERANCE * 100:g} % in {max_rounds} runs")


def calibrate(simulate, corner="corner", max_rounds=MAX_ROUNDS):
    """The band code whose 1.2 GHz point lies nearest CENTRE, with that point's vctrl, frequency,
    local KVCO over +/-KVCO_STEP and supply current.

    simulate takes a list of (code, vctrl) and returns (frequency Hz, supply current A) for each."""
    coarse = [(code, CENTRE) for code in range(BANDS)]
    readings = _checked(coarse, simulate(coarse))
    below = [(hertz, code) for code, (hertz, _) in enumerate(readings) if hertz < TARGET_HZ]
    above = [(hertz, code) for code, (hertz, _) in enumerate(readings) if hertz >= TARGET_HZ]
    candidates = []
    if below:
        candidates.append(max(below)[1])
    if above:
        candidates.append(min(above)[1])

    found = []
    for code in candidates:
        point = _secant(simulate, code, (CENTRE, readings[code][0]), corner, max_rounds)
        if point:
            found.append((abs(point[0] - CENTRE), code, point))
    if not found:
        nearest = min(range(BANDS), key=lambda code: abs(readings[code][0] - TARGET_HZ))
        raise CalibrationError(f"{corner}: no band reaches {TARGET_HZ / 1e9:g} GHz within {REACH[0]} V to "
                               f"{REACH[1]} V; nearest code {nearest}")
    _, code, (volts, hertz, amps) = min(found)
    if not WINDOW[0] <= volts <= WINDOW[1]:
        raise CalibrationError(f"{corner}: the nearest band places {TARGET_HZ / 1e9:g} GHz at {volts:.3f} V, "
                               f"outside {WINDOW[0]} V to {WINDOW[1]} V; nearest code {code}")

    sides = [(code, volts - KVCO_STEP), (code, volts + KVCO_STEP)]
    (f_low, _), (f_high, _) = _checked(sides, simulate(sides))
    return {"band": code, "vctrl_v": volts, "freq_ghz": hertz / 1e9,
            "kvco_ghz_v": (f_high - f_low) / (2 * KVCO_STEP) / 1e9, "idd_ma": amps * 1e3}


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def deck_body(points):
    text = DECK.read_text()
    codes = " ".join(str(code) for code, _ in points)
    volts = " ".join(f"{volts:.6f}" for _, volts in points)
    return text.replace("CODES", codes).replace("VOLTS", volts)


def readings(values, points, folder):
    result = []
    for index in range(len(points)):
        for name in (f"ghz{index}", f"idd{index}", f"drift{index}"):
            if name not in values:
                raise bench.BenchError(folder, f"calibrate run printed no {name}")
        if abs(values[f"drift{index}"]) > 0.5:
            raise bench.BenchError(folder, f"point {index} has not settled: periods differ by "
                                           f"{values[f'drift{index}']:.3g} %")
        result.append((values[f"ghz{index}"] * 1e9, values[f"idd{index}"] * 1e-3))
    return result


class Runner:
    """Runs the calibrate deck on a netlist at one corner, one folder a run."""

    def __init__(self, corner, folder, netlist=SCHEMATIC):
        self.corner, self.folder, self.netlist, self.count = corner, Path(folder), Path(netlist), 0

    def __call__(self, points):
        self.count += 1
        folder = self.folder / f"run{self.count}"
        values = bench.run(deck_body(points), self.corner, folder, netlists=[self.netlist])
        return readings(values, points, folder)


class SignoffRunner:
    """The same under signoff's command bench: its header and netlist, in its run folder."""

    def __init__(self, environment):
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.count = 0

    def __call__(self, points):
        self.count += 1
        folder = self.folder / f"run{self.count}"
        folder.mkdir(parents=True, exist_ok=True)
        title, _, body = deck_body(points).partition("\n")
        deck = "\n".join([title, f".include {self.header.resolve()}", f".include {self.netlist.resolve()}", body])
        return readings(bench.run_deck(deck, folder), points, folder)


# ------------------------------------------------------------------------------
# Record and command line
# ------------------------------------------------------------------------------

def point(corner, simulate=None, path=RECORD):
    """The record's entry for corner; a corner or sample without one is calibrated with simulate."""
    if Path(path).is_file():
        entries = tomllib.loads(Path(path).read_text())
        if corner in entries:
            return entries[corner]
    if simulate is None:
        raise CalibrationError(f"{corner}: no calibration entry and no simulator to calibrate with")
    return calibrate(simulate, corner)


def record_text(results, netlist):
    lines = ["# ==============================================================================",
             "# kaitune/records/calibration.toml  Band code and vctrl at 1.2 GHz per corner",
             "# ==============================================================================",
             f"# Generated by `kaitune calibrate --netlist {netlist} --write`; do not edit.", ""]
    for name, result in results.items():
        lines += [f"[{name}]",
                  f"band       = {result['band']}",
                  f"vctrl_v    = {result['vctrl_v']:.4f}",
                  f"freq_ghz   = {result['freq_ghz']:.4f}",
                  f"kvco_ghz_v = {result['kvco_ghz_v']:.4f}",
                  f"idd_ma     = {result['idd_ma']:.4f}", ""]
    return "\n".join(lines)


def report(name, result):
    return (f"{name:<10} band {result['band']}  vctrl {result['vctrl_v']:.4f} V  {result['freq_ghz']:.4f} GHz  "
            f"KVCO {result['kvco_ghz_v']:.3f} GHz/V  {result['idd_ma']:.3f} mA")


def main(arguments):
    if arguments[:1] == ["--signoff"]:
        try:
            runner = SignoffRunner(os.environ)
            result = calibrate(runner, os.environ.get("SIGNOFF_CORNER", "corner"))
        except (KeyError, bench.BenchError, CalibrationError) as error:
            print(f"calibrate: {error}", file=sys.stderr)
            return 1
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
        return 0

    netlist, write, corners = SCHEMATIC, False, []
    words = list(arguments)
    while words:
        word = words.pop(0)
        if word == "--netlist" and words:
            netlist = Path(words.pop(0))
        elif word == "--write":
            write = True
        elif word.startswith("-"):
            print(f"calibrate: unknown option {word}", file=sys.stderr)
            return 2
        else:
            corners.append(word)
    corners = corners or list(spec.corners())

    results = {}
    for name in corners:
        try:
            results[name] = calibrate(Runner(name, ROOT / "build" / "calibrate" / name, netlist), name)
        except (bench.BenchError, CalibrationError) as error:
            print(f"calibrate: {error}", file=sys.stderr)
            return 1
        print(report(name, results[name]))
    if write:
        RECORD.write_text(record_text(results, netlist))
        print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
