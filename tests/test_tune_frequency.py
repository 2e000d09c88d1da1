# ==============================================================================
# tests/test_tune_frequency.py   Tune bench frequency against counted edges
# ==============================================================================

from pathlib import Path

import numpy
import pytest

from kaitune import bench

ROOT = Path(__file__).resolve().parent.parent


def one_point_deck(code, level):
    """The tune deck cut down to one band and one vctrl, with the waveform written out."""
    deck = (ROOT / "benches" / "tune.sp").read_text()
    bits = [(code >> bit) & 1 for bit in range(3)]
    for bit, value in enumerate(bits):
        deck = deck.replace(f"foreach b{bit} 0 1", f"foreach b{bit} {value}")
    deck = deck.replace("foreach vc 0.3 0.9", f"foreach vc {0.3 if level == '_lo' else 0.9}")
    deck = deck.replace("let code = 0", f"let code = {code}")
    deck = deck.replace("        destroy all", "        wrdata out.txt v(out) i(vdd)\n        destroy all")
    assert deck.count("wrdata") == 1 and deck.count("foreach vc 0.") == 1
    return deck


def average_supply_ma(path, start=15e-9, stop=35e-9):
    data = numpy.loadtxt(path)
    time, current = data[:, 2], data[:, 3]
    window = (time >= start) & (time <= stop)
    return -numpy.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3


def rising_edge_frequency(path, start=15e-9):
    data = numpy.loadtxt(path)
    time, voltage = data[:, 0], data[:, 1]
    half = 0.5 * (voltage[time >= start].max() + voltage[time >= start].min())
    above = voltage > half
    edges = numpy.nonzero(~above[:-1] & above[1:])[0]
    crossings = [time[i] + (half - voltage[i]) * (time[i + 1] - time[i]) / (voltage[i + 1] - voltage[i])
                 for i in edges]
    crossings = [t for t in crossings if t >= start]
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


@pytest.mark.parametrize("code, level", [(3, "_hi")])
def test_bench_frequency_against_edge_count(tmp_path, code, level):
    folder = tmp_path / "tune"
    values = bench.run(one_point_deck(code, level), "tt", folder, netlists=[ROOT / "netlist" / "vco.spice"],
                       expect=[f"band{code}{level}"])
    measured = values[f"band{code}{level}"] * 1e9
    counted = rising_edge_frequency(folder / "out.txt")
    assert measured == pytest.approx(counted, rel=0.01)
    assert values[f"idd{code}{level}"] == pytest.approx(average_supply_ma(folder / "out.txt"), rel=0.01)


def test_point_deck_matches_the_tune_deck(tmp_path):
    from kaitune.__main__ import vco_point

    netlist = ROOT / "netlist" / "vco.spice"
    values = bench.run(one_point_deck(3, "_hi"), "tt", tmp_path / "tune", netlists=[netlist], expect=["band3_hi"])
    point = vco_point("tt", netlist, tmp_path / "point", 3, 0.9)
    assert point["freq_ghz"] == pytest.approx(values["band3_hi"], rel=0.002)
    assert point["idd_ma"] == pytest.approx(values["idd3_hi"], rel=0.002)
