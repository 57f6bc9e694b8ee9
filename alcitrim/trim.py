"""The production trim procedure (tester side), as the specification and architecture
section 7 ("trim") give it:

1. at zero input, bisect VREFC over VCM +- 0.1 V to 0.5 mV for the comparator's trip;
2. VREFC = trip + 0.48 V (the output step of 2.4 MOhm x 200 nA);
3. 200 nA in, SEARCH = 1 (half-unit segment shorted), six-frame successive approximation over
   TRIM from the MSB: set the bit under test; COMP = 1 (OUT above VREFC: gain too high)
   clears it. The search ends on the largest code whose gain is at or below target;
4. SEARCH = 0 switches the half unit in, centring the error to +- half a step (design review
   DR2);
5. the reading at 100 nA over 100 nA is the trimmed gain.

The search runs at 3.3 V; the final reading at the corner's supply. The decision functions
are passed in, so the same procedure serves the transistor channel (channel.py) and tests.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable, List, Tuple

VCM = 1.65
TRIP_SPAN = 0.1          # bisection over VCM +- 0.1 V
TRIP_RESOLUTION = 0.5e-3  # to 0.5 mV
STEP_200NA = 0.48        # 2.4 MOhm x 200 nA
BITS = 6


class TrimError(RuntimeError):
    """The procedure cannot finish: a trip outside the window, a bad decision."""


@dataclass
class TrimLog:
    trip_steps: List[Tuple[float, int]] = field(default_factory=list)
    sar_steps: List[Tuple[int, int]] = field(default_factory=list)
    trip: float = float("nan")
    vrefc: float = float("nan")
    code: int = -1


def _bit(decision) -> int:
    if decision not in (0, 1):
        raise TrimError(f"comparator decision {decision!r} is neither 0 nor 1")
    return int(decision)


def find_trip(decide: Callable[[float], int], centre: float = VCM, span: float = TRIP_SPAN,
              resolution: float = TRIP_RESOLUTION, log: TrimLog | None = None) -> float:
    """Bisect VREFC for the comparator's trip at zero input.

    decide(vrefc) returns COMP: 1 while OUT is above VREFC, i.e. while VREFC is below the
    trip. Returns the middle of the last interval, within resolution/2 of the trip. A trip
    outside centre +- span raises TrimError (checked at the edge the search ran into)."""
    lo, hi = centre - span, centre + span
    while hi - lo > resolution:
        mid = 0.5 * (lo + hi)
        comp = _bit(decide(mid))
        if log is not None:
            log.trip_steps.append((mid, comp))
        if comp:
            lo = mid
        else:
            hi = mid
    trip = 0.5 * (lo + hi)
    # a search that ran into an edge of the window may have a trip outside it
    if lo == centre - span and _bit(decide(lo)) == 0:
        raise TrimError(f"trip below {lo:.4f} V: outside VCM +- {span} V")
    if hi == centre + span and _bit(decide(hi)) == 1:
        raise TrimError(f"trip above {hi:.4f} V: outside VCM +- {span} V")
    return trip


def search_code(decide: Callable[[int], int], bits: int = BITS,
                log: TrimLog | None = None) -> int:
    """Successive approximation from the MSB; decide(code) returns COMP at 200 nA with
    SEARCH = 1. COMP = 1 (gain too high) clears the bit under test."""
    code = 0
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        comp = _bit(decide(trial))
        if log is not None:
            log.sar_steps.append((trial, comp))
        if not comp:
            code = trial
    return code


def trim(decide_trip: Callable[[float], int], decide_code: Callable[[int, float], int],
         log: TrimLog | None = None, centre: float = VCM) -> TrimLog:
    """Steps 1 to 3: returns the log with trip, VREFC and the searched code.

    decide_trip(vrefc): COMP at zero input. decide_code(code, vrefc): COMP at 200 nA with
    SEARCH = 1. centre is the VCM that the bisection window is set around."""
    log = log or TrimLog()
    log.trip = find_trip(decide_trip, centre=centre, log=log)
    log.vrefc = log.trip + STEP_200NA
    log.code = search_code(lambda c: decide_code(c, log.vrefc), log=log)
    return log
