"""Tests of the offset sweep's definitions of setup, hold and tD-Q in char/sweep.py."""

import pytest

from char.sweep import FLIP_FLOP, LATCH, Point, SweepError, failure_region, hold, setup, tdq_minimum

PS = 1e-12


def flip_flop(pairs):
    return [Point(offset * PS, None if q is None else q * PS) for offset, q in pairs]


def test_flip_flop_growth_just_under_ten_percent_gives_no_setup():
    points = flip_flop([(400, 100), (200, 105), (100, 109.9)])
    with pytest.raises(SweepError, match="neither a growth"):
        setup(points, FLIP_FLOP)


def test_flip_flop_growth_just_over_ten_percent_sets_setup_between_the_points():
    points = flip_flop([(400, 100), (200, 105), (100, 110.1)])
    assert setup(points, FLIP_FLOP) / PS == pytest.approx(200 - 5 / 5.1 * 100)


def test_flip_flop_setup_by_interpolation():
    points = flip_flop([(400, 100), (60, 100), (40, 120)])
    assert setup(points, FLIP_FLOP) / PS == pytest.approx(50)


def test_failure_inside_the_sweep_stops_setup_at_the_last_capture():
    points = flip_flop([(400, 100), (60, 104), (50, 106), (40, None), (30, None)])
    assert setup(points, FLIP_FLOP) / PS == pytest.approx(50)
    assert failure_region(points) == pytest.approx((30 * PS, 40 * PS))


def test_capture_that_never_fails():
    points = flip_flop([(400, 100), (60, 104), (50, 120)])
    assert failure_region(points) is None


def test_sweep_order_does_not_matter():
    points = flip_flop([(40, None), (400, 100), (50, 106), (60, 104)])
    assert setup(points, FLIP_FLOP) / PS == pytest.approx(50)


def test_latch_setup_from_td_q_where_q_changes_before_the_edge():
    # A transparent latch: clock-to-Q is negative and falls with the offset, tD-Q stays at 182 ps until the
    # edge begins to cut into it. The clock-to-Q rule would stop at the second offset.
    points = [Point(o * PS, (tdq - o) * PS) for o, tdq in [(2000, 182), (1000, 182), (400, 182), (200, 183),
                                                           (160, 195), (150, 210)]] + [Point(140 * PS, None)]
    assert all(p.clock_to_q < 0 for p in points[:4])
    found = setup(points, LATCH) / PS
    assert 150 < found < 160
    assert found == pytest.approx(160 - (200.2 - 195) / (210 - 195) * 10)


def test_latch_setup_is_not_the_clock_to_q_rule():
    points = [Point(o * PS, (182 - o) * PS) for o in (2000, 1000, 400, 200)] + [Point(150 * PS, None)]
    assert setup(points, LATCH) / PS == pytest.approx(200)
    with pytest.raises(SweepError, match="not positive"):
        setup(points, FLIP_FLOP)


def test_longest_offset_that_fails_is_refused():
    with pytest.raises(SweepError, match="longest offset"):
        setup(flip_flop([(400, None), (200, 100)]), FLIP_FLOP)


def test_empty_and_doubled_sweeps_are_refused():
    with pytest.raises(SweepError):
        setup([], FLIP_FLOP)
    with pytest.raises(SweepError, match="twice"):
        setup(flip_flop([(400, 100), (400, 101), (100, 150)]), FLIP_FLOP)
    with pytest.raises(SweepError, match="kind"):
        setup(flip_flop([(400, 100), (100, 150)]), "nokind")


def test_hold_where_q_is_disturbed_by_ten_percent_of_vdd():
    returns = [(200 * PS, 0.0), (50 * PS, 0.02), (20 * PS, 0.10), (10 * PS, 0.14)]
    assert hold(returns, 1.2) / PS == pytest.approx(20 - (0.12 - 0.10) / (0.14 - 0.10) * 10)


def test_hold_just_under_the_disturbance_gives_no_hold():
    with pytest.raises(SweepError, match="not disturbed"):
        hold([(200 * PS, 0.0), (10 * PS, 0.1199)], 1.2)
    assert 10 < hold([(200 * PS, 0.0), (10 * PS, 0.1201)], 1.2) / PS < 10.2


def test_hold_disturbed_at_the_longest_offset_is_refused():
    with pytest.raises(SweepError, match="longest return"):
        hold([(200 * PS, 0.5), (10 * PS, 0.6)], 1.2)
    with pytest.raises(SweepError):
        hold([], 1.2)


def test_tdq_minimum_picks_the_least_captured_offset():
    points = flip_flop([(400, 100), (100, 102), (60, 110), (50, 140), (40, None)])
    assert tdq_minimum(points) == pytest.approx((60 * PS, 170 * PS))
    assert tdq_minimum(list(reversed(points))) == pytest.approx((60 * PS, 170 * PS))


def test_tdq_minimum_with_no_capture_is_refused():
    with pytest.raises(SweepError, match="every offset"):
        tdq_minimum(flip_flop([(400, None), (100, None)]))
