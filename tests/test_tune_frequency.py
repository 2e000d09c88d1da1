# ==============================================================================
# tests/test_tune_frequency.py   Tune bench frequency against counted edges
# ==============================================================================

from pathlib import Path

import numpy
import pytest

from kaitune import bench, tune

ROOT = Path(__file__).resolve().parent.parent
SETTLE = 3e-9


def one_point_deck(code, level, edges=3):
    """The tune deck cut down to one band and one vctrl, run to the given edge count and written out."""
    deck = (ROOT / "benches" / "tune.sp").read_text()
    bits = [(code >> bit) & 1 for bit in range(3)]
    for bit, value in enumerate(bits):
        deck = deck.replace(f"foreach b{bit} 0 1", f"foreach b{bit} {value}")
    deck = deck.replace("foreach vc 0.3 0.9", f"foreach vc {0.3 if level == '_lo' else 0.9}")
    deck = deck.replace("let code = 0", f"let code = {code}")
    deck = deck.replace("edges < 3", f"edges < {edges}")
    deck = deck.replace("        destroy all", "        wrdata out.txt v(out) i(vdd)\n        destroy all")
    assert deck.count("wrdata") == 1 and deck.count("foreach vc 0.") == 1
    assert deck.count(f"edges < {edges}") == 2
    return deck


def middle_crossings(path, start=SETTLE, sign=1):
    """Times at which v(out) crosses the middle of its swing after start, rising (sign 1) or falling (-1)."""
    data = numpy.loadtxt(path)
    time, voltage = data[:, 0], data[:, 1]
    half = 0.5 * (voltage[time >= start].max() + voltage[time >= start].min())
    above = sign * (voltage - half) > 0
    found = numpy.nonzero(~above[:-1] & above[1:])[0]
    crossings = [time[i] + (half - voltage[i]) * (time[i + 1] - time[i]) / (voltage[i + 1] - voltage[i])
                 for i in found]
    return [t for t in crossings if t >= start]


def rising_edge_frequency(path, start=SETTLE):
    crossings = middle_crossings(path, start)
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def average_supply_ma(path, start=SETTLE):
    crossings = middle_crossings(path, start)
    data = numpy.loadtxt(path)
    time, current = data[:, 2], data[:, 3]
    window = (time >= crossings[0]) & (time <= crossings[-1])
    return -numpy.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3


# ------------------------------------------------------------------------------
# Bench against the written waveform
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, level", [(0, "_lo"), (3, "_hi")])
def test_bench_frequency_against_edge_count(tmp_path, code, level):
    # The deck runs on to twelve edges here, so the count spans at least eleven periods against the bench's two.
    folder = tmp_path / "tune"
    values = bench.run(one_point_deck(code, level, edges=12), "tt", folder,
                       netlists=[ROOT / "netlist" / "vco.spice"], expect=[f"band{code}{level}"])
    assert len(middle_crossings(folder / "out.txt")) >= 12
    assert values[f"band{code}{level}"] * 1e9 == pytest.approx(rising_edge_frequency(folder / "out.txt"), rel=0.01)
    assert values[f"idd{code}{level}"] == pytest.approx(average_supply_ma(folder / "out.txt"), rel=0.01)
    assert abs(values[f"drift{code}{level}"]) < tune.DRIFT_LIMIT


def test_bench_stops_within_a_chunk_of_the_third_edges(tmp_path):
    folder = tmp_path / "tune"
    bench.run(one_point_deck(3, "_hi"), "tt", folder, netlists=[ROOT / "netlist" / "vco.spice"], expect=["band3_hi"])
    rises, falls = middle_crossings(folder / "out.txt"), middle_crossings(folder / "out.txt", sign=-1)
    assert len(rises) >= 3 and len(falls) >= 3
    end = numpy.loadtxt(folder / "out.txt")[-1, 0]
    assert end < max(rises[2], falls[2]) + 0.5e-9 + 20e-12


def test_dead_oscillator_fails(tmp_path):
    deck = one_point_deck(3, "_hi")
    deck = deck.replace("xdut vdd 0 vctrl band0 band1 band2 out outb vco", "rout out 0 1k\nroutb outb 0 1k")
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".ic"))
    with pytest.raises(bench.BenchError, match="rise1"):
        bench.run(deck, "tt", tmp_path / "tune", expect=["band3_hi"])


def test_point_deck_matches_the_tune_deck(tmp_path):
    # The tune bench times its current over its first two periods, where it still reads up to
    # 0.3 % low, so the point deck's current is held to the later periods of the written waveform.
    from kaitune.__main__ import vco_point

    netlist = ROOT / "netlist" / "vco.spice"
    folder = tmp_path / "tune"
    values = bench.run(one_point_deck(3, "_hi", edges=12), "tt", folder, netlists=[netlist], expect=["band3_hi"])
    point = vco_point("tt", netlist, tmp_path / "point", 3, 0.9)
    assert point["freq_ghz"] == pytest.approx(values["band3_hi"], rel=0.002)
    assert point["idd_ma"] == pytest.approx(average_supply_ma(folder / "out.txt", start=2 * SETTLE), rel=0.002)
