# ==============================================================================
# tests/test_divider.py      Division, top frequency and restart count
# ==============================================================================

import pytest

from kaitune import divider


def clock(period, count, start=0.0):
    return [start + index * period for index in range(count)]


def output(clock_edges, every, delay, first=0, high=0.5):
    rises = [clock_edges[index] + delay for index in range(first, len(clock_edges), every)]
    falls = [rise + high * every * (clock_edges[1] - clock_edges[0]) for rise in rises]
    return rises, falls


def test_divides_by_eight():
    edges = clock(1e-9, 64)
    divides, period, duty = divider.division(edges, output(edges, 8, 0.3e-9))
    assert divides and period == pytest.approx(1e-9) and duty == pytest.approx(0.5)


@pytest.mark.parametrize("every", [7, 9])
def test_other_ratios_fail(every):
    edges = clock(1e-9, 64)
    assert not divider.division(edges, output(edges, every, 0.3e-9))[0]


def test_a_missed_edge_fails():
    edges = clock(1e-9, 64)
    rises, falls = output(edges, 8, 0.3e-9)
    rises[2] += 1e-9          # one output period of nine edges, the next of seven
    falls[2] += 1e-9
    assert not divider.division(edges, (rises, falls))[0]


def test_too_few_output_edges_fail():
    edges = clock(1e-9, 20)
    assert not divider.division(edges, output(edges, 8, 0.3e-9))[0]


@pytest.mark.parametrize("results, top", [
    ([(1.0, True), (1.1, True), (1.2, False), (1.3, True)], 1.1),
    ([(1.3, True), (1.2, False), (1.1, True), (1.0, True)], 1.1),
    ([(1.0, False), (1.1, True)], None),
])
def test_highest_stops_at_the_first_failure(results, top):
    assert divider.highest(results) == top


@pytest.mark.parametrize("first, expected", [(7, 8), (8, 9), (6, 7)])
def test_restart_count(first, expected):
    period = 0.8e-9
    edges = clock(period, 40, start=1e-9)
    release = 0.9e-9
    delay = 1.3 * period    # longer than a period, as at the top frequency
    out = edges[first] + delay
    assert divider.restart_edges(edges, release, out, delay, period) == expected
