# ==============================================================================
# tests/test_pfd_lock.py     Lock detector window, count and false lock
# ==============================================================================

from pathlib import Path

import pytest

from kaitune import pfd_lock

PS = 1e-12


def rows_of(plan, window_up=100 * PS, window_dn=120 * PS):
    """Periods read back from ideal waves: edges a period apart, flags set beyond the window."""
    rows = []
    for index, (_, error) in enumerate(plan):
        edge = pfd_lock.BASE + index * pfd_lock.PERIOD
        rows.append((edge, error, error > window_up, -error > window_dn))
    return rows


def lock_after(plan, periods):
    """ld rising just after the reference edge that ends the given count of inside periods."""
    first = [section for section, _ in plan].index("inside")
    edge = pfd_lock.BASE + (first + periods) * pfd_lock.PERIOD
    return [edge + 0.2e-9]


def test_schedule_sections():
    plan = pfd_lock.schedule()
    sections = [section for section, _ in plan]
    assert sections.count("outside") == pfd_lock.OUTSIDE_PERIODS
    assert sections.count("inside") == pfd_lock.INSIDE_PERIODS
    inside = [error for section, error in plan if section == "inside"]
    assert set(inside) == set(pfd_lock.INSIDE)
    assert 0.0 in inside and min(inside) == -40 * PS and max(inside) == 40 * PS
    assert max(abs(error) for error in inside) <= pfd_lock.WINDOW[0] and pfd_lock.OUTSIDE > pfd_lock.WINDOW[1]


def test_ideal_detector():
    plan = pfd_lock.schedule()
    result = pfd_lock.evaluate(rows_of(plan), lock_after(plan, 64), plan)
    assert result["periods"] == 64
    assert result["false_locks"] == 0


def test_ideal_window():
    plan = pfd_lock.schedule(window=True)
    result = pfd_lock.window_edges(rows_of(plan), plan)
    assert result["window_up_ps"] == pytest.approx(97.5)
    assert result["window_dn_ps"] == pytest.approx(127.5)


def test_error_read_back_off_the_schedule_fails():
    plan = pfd_lock.schedule()
    rows = rows_of(plan)
    edge, error, fup, fdn = rows[3]
    rows[3] = (edge, error + 20e-12, fup, fdn)
    with pytest.raises(ValueError, match="differ from the schedule"):
        pfd_lock.evaluate(rows, lock_after(plan, 64), plan)


@pytest.mark.parametrize("periods", [63, 65])
def test_count_one_off_is_reported(periods):
    plan = pfd_lock.schedule()
    assert pfd_lock.evaluate(rows_of(plan), lock_after(plan, periods), plan)["periods"] == periods


def test_lock_while_outside_is_a_false_lock():
    plan = pfd_lock.schedule()
    outside = [section for section, _ in plan].index("outside")
    early = [pfd_lock.BASE + (outside + 10) * pfd_lock.PERIOD + 0.2e-9]
    result = pfd_lock.evaluate(rows_of(plan), early + lock_after(plan, 64), plan)
    assert result["false_locks"] == 1


@pytest.mark.parametrize("up, dn", [(100, 200), (200, 100)])
def test_window_edges_both_orders(up, dn):
    plan = pfd_lock.schedule(window=True)
    result = pfd_lock.window_edges(rows_of(plan, up * PS, dn * PS), plan)
    assert result["window_up_ps"] == pytest.approx(up, abs=7.5)
    assert result["window_dn_ps"] == pytest.approx(dn, abs=7.5)
    assert (result["window_up_ps"] < result["window_dn_ps"]) == (up < dn)


def test_flag_that_never_sets_fails():
    plan = pfd_lock.schedule(window=True)
    with pytest.raises(ValueError, match="never set"):
        pfd_lock.window_edges(rows_of(plan, window_dn=1e-9), plan)


def test_flag_that_is_not_monotonic_fails():
    flags = [(15 * PS, False), (30 * PS, True), (45 * PS, False), (60 * PS, True)]
    with pytest.raises(ValueError, match="monotonic"):
        pfd_lock.window_edge(flags, 1)


def test_too_few_periods_fail():
    plan = pfd_lock.schedule()
    with pytest.raises(ValueError, match="periods"):
        pfd_lock.evaluate(rows_of(plan)[:-5], lock_after(plan, 64), plan)


def test_deck_has_every_period():
    text = pfd_lock.deck()
    pwl = text.split("vdiv div 0 pwl(")[1].split("+ )")[0].replace("+", " ").split()
    assert len(pwl) == 2 * (1 + 4 * len(pfd_lock.schedule()))
    assert "xdut vvdd 0 ref div resetb up dn ld pfd" in text
    assert "xcp vdd 0 up dn cpo cp" in text


def test_committed_deck_is_the_generators():
    deck = Path(__file__).resolve().parent.parent / "benches" / "pfd_lock.sp"
    assert deck.read_text() == pfd_lock.deck(), "run python3 -m kaitune.pfd_lock --deck > benches/pfd_lock.sp"


def test_ld_on_the_falling_edge_counts_the_same():
    """A count clocked half a period after each comparison reads the same 64."""
    plan = pfd_lock.schedule()
    first = [section for section, _ in plan].index("inside")
    falling = [pfd_lock.BASE + (first + 63) * pfd_lock.PERIOD + pfd_lock.PERIOD / 2 + 0.2e-9]
    assert pfd_lock.evaluate(rows_of(plan), falling, plan)["periods"] == 64


@pytest.mark.parametrize("name, process, vdd, temp", [("slow_cold", "ss", 1.08, -40),
                                                      ("tt@1.08,-40", "tt", 1.08, -40),
                                                      ("slow_hot@1.08,25", "ss", 1.08, 25)])
def test_named_corners(name, process, vdd, temp):
    corner = pfd_lock.named_corner(name)
    assert (corner.process, corner.vdd, corner.temp) == (process, vdd, temp)


@pytest.mark.parametrize("name", ["nokit", "nokit@1.08,-40", "tt@1.08", "tt@low,cold"])
def test_unknown_or_garbled_corner_fails(name):
    with pytest.raises(KeyError):
        pfd_lock.named_corner(name)


def test_post_step_without_waves_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pfd_lock.main([str(tmp_path)]) == 1
    assert "pfd_lock:" in capsys.readouterr().err


def test_window_run_without_netlist_fails(tmp_path, capsys):
    assert pfd_lock.main(["--window", str(tmp_path / "pfd.spice"), str(tmp_path / "cp.spice"), "tt"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_ld_during_the_supply_ramp_is_not_a_lock():
    """ld following the supply to 0.55 V at 3.6 ns, before resetb rises, is left out; a rise
    just after the release is kept."""
    times = [index * 0.1e-9 for index in range(120)]
    ramp = [0.55 if 35 <= index < 38 else 0.0 for index in range(120)]
    assert pfd_lock.lock_rises(times, ramp, 1.08) == []
    late = [1.08 if index >= 82 else 0.0 for index in range(120)]
    assert len(pfd_lock.lock_rises(times, late, 1.08)) == 1
