# ==============================================================================
# tests/test_pfd_lock.py     Lock detector window, count and false lock
# ==============================================================================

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
    assert all(abs(error) == pfd_lock.INSIDE for section, error in plan if section == "inside")
    assert pfd_lock.INSIDE <= pfd_lock.WINDOW[0] and pfd_lock.OUTSIDE > pfd_lock.WINDOW[1]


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
    text = pfd_lock.deck(1.2)
    pwl = text.split("vdiv div 0 pwl(")[1].split(")")[0].split()
    assert len(pwl) == 2 * (1 + 4 * len(pfd_lock.schedule()))
    assert "xdut vvdd 0 ref div resetb up dn ld pfd" in text
