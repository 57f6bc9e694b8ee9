"""The trim procedure against synthetic channels whose answers are known."""

import pytest

from alcitrim import trim

UNIT = 9.524e3


def channel(r_fixed, unit=UNIT, trip=1.6523, c_ratio=2.0):
    """A channel whose R = r_fixed + code x unit (SEARCH = 1), gain = R x Cs/C1."""
    def gain(code):
        return (r_fixed + code * unit) * c_ratio

    def decide_trip(vrefc):
        return int(vrefc < trip)

    def decide_code(code, vrefc):
        out = trip + gain(code) * 200e-9
        return int(out > vrefc)
    return gain, decide_trip, decide_code


def test_trip_found_to_half_a_resolution():
    _, decide_trip, _ = channel(0.9e6, trip=1.6523)
    log = trim.TrimLog()
    trip = trim.find_trip(decide_trip, log=log)
    assert abs(trip - 1.6523) <= trim.TRIP_RESOLUTION / 2
    assert len(log.trip_steps) == 9  # 0.2 V / 2^9 = 0.39 mV


@pytest.mark.parametrize("r_fixed", [0.9e6 * 234 / 260, 0.9e6, 0.9e6 * 286 / 260])
def test_search_ends_on_largest_code_at_or_below_target(r_fixed):
    gain, decide_trip, decide_code = channel(r_fixed)
    log = trim.trim(decide_trip, decide_code)
    target = 2.4e6
    # every code at or below the found one is at or below target, the next is above
    # (up to the trip's half-resolution, 0.25 mV in 0.48 V)
    assert gain(log.code) <= target * (1 + 0.25e-3 / 0.48)
    assert log.code == 63 or gain(log.code + 1) > target * (1 - 0.25e-3 / 0.48)
    assert len(log.sar_steps) == 6


def test_trip_outside_window_fails():
    _, decide_trip, _ = channel(0.9e6, trip=1.80)
    with pytest.raises(trim.TrimError, match="outside"):
        trim.find_trip(decide_trip)


def test_undecided_comparator_fails():
    with pytest.raises(trim.TrimError, match="neither 0 nor 1"):
        trim.find_trip(lambda v: 0.5)
