"""The switching rule between the ranges, on synthetic readings with known answers."""

import math

import pytest

from alcitrim import ranging


def reading(range_now, current):
    return current * ranging.transimpedance_ohm(range_now)


def test_transimpedances_and_full_scales():
    assert ranging.transimpedance_ohm(0) == 2.4e6
    assert ranging.transimpedance_ohm(1) == pytest.approx(850e3)
    assert ranging.transimpedance_ohm(7) == pytest.approx(850.0)
    assert ranging.full_scale_a(0) == 200e-9
    assert ranging.full_scale_a(3) == pytest.approx(10e-6)
    assert ranging.full_scale_a(7) == pytest.approx(1e-3)
    # every gear's full scale reads 0.85 V
    for k in range(1, 8):
        assert reading(k, ranging.full_scale_a(k)) == pytest.approx(0.85)


@pytest.mark.parametrize("current, expected", [
    (0.0, 0), (-5e-12, 0), (10e-12, 0), (150e-9, 0), (160e-9, 0), (161e-9, 1),
    (300e-9, 1), (0.8e-6, 1), (0.81e-6, 2), (5e-6, 3), (30e-6, 5), (0.5e-3, 7), (0.8e-3, 7),
    (2e-3, 7)])
def test_pick_takes_the_most_sensitive_range_with_margin(current, expected):
    assert ranging.pick(current) == expected


@pytest.mark.parametrize("range_now", range(8))
def test_ovr_in_any_range_goes_to_gear_7(range_now):
    # whatever the reading says: an over-ranged reading is void
    assert ranging.next_range(range_now, 0.0, 1) == 7
    assert ranging.next_range(range_now, 0.3, 1) == 7


def test_from_gear_7_the_reading_picks_the_range_both_ways():
    # up: 1 uA floods range 0, OVR; gear 7 reads it and picks gear 2
    assert ranging.next_range(0, reading(0, 200e-9), 1) == 7
    assert ranging.next_range(7, reading(7, 1e-6), 0) == 2
    # down: 20 pA read in gear 7 (17 nV) picks range 0
    assert ranging.next_range(7, reading(7, 20e-12), 0) == 0


def test_switching_points_of_the_switchover_cases():
    # 6 -> 7 at 0.9 of gear 6's full scale
    fs6 = ranging.full_scale_a(6)
    assert ranging.next_range(6, reading(6, 0.9 * fs6), 0) == 7
    assert ranging.next_range(6, reading(6, 0.89 * fs6), 0) == 6
    # 1 -> 0 at 150 nA
    assert ranging.next_range(1, reading(1, 150e-9), 0) == 0
    # 0 -> 1 at 300 nA when no OVR came (a reading straight from range 0)
    assert ranging.next_range(0, reading(0, 300e-9), 0) == 1


def test_hysteresis_holds_the_range_between_pick_and_up():
    fs3 = ranging.full_scale_a(3)
    for share in (0.81, 0.85, 0.89):
        assert ranging.next_range(3, reading(3, share * fs3), 0) == 3
    # and the range below is not picked while the current is above its margin
    assert ranging.next_range(3, reading(3, 0.81 * ranging.full_scale_a(2)), 0) == 3
    assert ranging.next_range(3, reading(3, 0.79 * ranging.full_scale_a(2)), 0) == 2


def test_a_step_up_and_down_is_read_within_two_decisions():
    # 50 uA in range 0: OVR, then gear 7 picks gear 5 (full scale 100 uA)
    steps = [(0, reading(0, 0.3e-6), 1)]
    range_now = ranging.next_range(*steps[0])
    assert range_now == 7
    range_now = ranging.next_range(range_now, reading(range_now, 50e-6), 0)
    assert range_now == 5
    # back to 1 nA: gear 5 reads it and picks range 0 at once
    assert ranging.next_range(5, reading(5, 1e-9), 0) == 0


@pytest.mark.parametrize("args, message", [
    ((8, 0.1, 0), "range"), ((-1, 0.1, 0), "range"), ((1.0, 0.1, 0), "range"),
    ((True, 0.1, 0), "range"), ((3, float("nan"), 0), "reading"),
    ((3, math.inf, 0), "reading"), ((3, "0.1", 0), "reading"), ((3, None, 0), "reading"),
    ((3, 0.1, 2), "OVR"), ((3, 0.1, 0.5), "OVR"), ((3, 0.1, None), "OVR"),
    ((3, 0.1, True), "OVR")])
def test_garbled_input_fails(args, message):
    with pytest.raises(ranging.RangingError, match=message):
        ranging.next_range(*args)
