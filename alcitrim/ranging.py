"""The switching rule between the channel's ranges, from one frame's reading and OVR.

Range 0 is the integrator-differentiator range (2.4 MOhm, full scale 200 nA); ranges 1 to 7
are the transimpedance amplifier's gears, Rf(k) = 850 kOhm / sqrt(10)^(k-1), full scale
1 uA x sqrt(10)^(k-1). On OVR, whatever the range, the next range is gear 7, whose reading
then picks the range: the most sensitive one whose full scale holds the current with a
margin. A reading past UP of its own range's full scale moves up the same way; one that the
pick puts in a more sensitive range moves down. Between PICK and UP of full scale the range
stays, so that a current at a boundary does not switch back and forth.
"""

from __future__ import annotations

import math

RANGES = 8
TOP = RANGES - 1
GAIN_0_OHM = 2.4e6
FULL_SCALE_0_A = 200e-9
RF_1_OHM = 850e3
FULL_SCALE_1_A = 1e-6
# a range is picked while the current is at most PICK of its full scale, and left upward
# once a reading reaches UP of it
PICK = 0.8
UP = 0.9


class RangingError(ValueError):
    """A range, reading or OVR that the rule cannot act on."""


def transimpedance_ohm(range_now: int) -> float:
    """The nominal transimpedance of a range: reading = transimpedance x current."""
    _check_range(range_now)
    if range_now == 0:
        return GAIN_0_OHM
    return RF_1_OHM / math.sqrt(10) ** (range_now - 1)


def full_scale_a(range_now: int) -> float:
    _check_range(range_now)
    if range_now == 0:
        return FULL_SCALE_0_A
    return FULL_SCALE_1_A * math.sqrt(10) ** (range_now - 1)


def current_a(range_now: int, reading_v: float) -> float:
    """The current that a reading of this range stands for."""
    return _check_reading(reading_v) / transimpedance_ohm(range_now)


def pick(current: float) -> int:
    """The most sensitive range whose full scale holds the current with PICK's margin; the
    top gear for a current past every range."""
    current = _check_reading(current)
    for candidate in range(RANGES):
        if current <= PICK * full_scale_a(candidate):
            return candidate
    return TOP


def next_range(range_now: int, reading_v: float, ovr: int) -> int:
    """The range for the frame after next (RANGE changes between 10 and 90 us of the next
    frame and is taken at the frame after it), from this frame's reading and OVR."""
    _check_range(range_now)
    if isinstance(ovr, bool) or ovr not in (0, 1):
        raise RangingError(f"OVR {ovr!r} is neither 0 nor 1")
    if ovr:
        return TOP
    current = current_a(range_now, reading_v)
    best = pick(current)
    if best < range_now or current >= UP * full_scale_a(range_now):
        return best
    return range_now


def _check_range(range_now) -> None:
    if isinstance(range_now, bool) or not isinstance(range_now, int) or \
            not 0 <= range_now < RANGES:
        raise RangingError(f"range {range_now!r} is not one of 0..{TOP}")


def _check_reading(value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            not math.isfinite(value):
        raise RangingError(f"reading {value!r} is not a finite number")
    return float(value)
