"""Production trim of alcitrim: the tester's procedure, one frame a call."""

from __future__ import annotations

import argparse
import sys
from abc import ABC, abstractmethod
from dataclasses import dataclass, field
from typing import Callable, List, Optional, Tuple

VCM = 1.65
TRIP_SPAN = 0.1           # bisection over VCM +- 0.1 V
TRIP_RESOLUTION = 0.5e-3  # to 0.5 mV
STEP_200NA = 0.48         # 2.4 MOhm x 200 nA
REFERENCE_NA = 200.0
BITS = 6
TRIP_CODE = 31
# START's frame, six decisions, and three frames of slack
ONCHIP_FRAMES = 10


class TrimError(RuntimeError):
    """The procedure cannot finish: a trip outside the window, a bad decision, no DONE."""


@dataclass
class TrimLog:
    trip_steps: List[Tuple[float, int]] = field(default_factory=list)
    sar_steps: List[Tuple[int, int]] = field(default_factory=list)
    trip: float = float("nan")
    vrefc: float = float("nan")
    code: int = -1
    frames: int = 0


class Tester(ABC):
    """One channel on the tester.

    The setters change the pins just after a STROBE falling edge (design review DR9), START
    9 us after it; frame() runs one frame, up to and through the next fall, and comp(),
    done() and code() read the pins after it: COMP is the decision of the frame's STROBE."""

    @abstractmethod
    def set_vrefc(self, volts: float) -> None: ...

    @abstractmethod
    def set_code(self, code: int, search: int) -> None: ...

    @abstractmethod
    def set_reference(self, current_na: float) -> None: ...

    @abstractmethod
    def set_select(self, controller: int) -> None: ...

    @abstractmethod
    def set_start(self, level: int) -> None: ...

    @abstractmethod
    def frame(self) -> None: ...

    @abstractmethod
    def comp(self) -> int: ...

    @abstractmethod
    def done(self) -> int: ...

    @abstractmethod
    def code(self) -> int: ...


def _bit(decision, name: str = "comparator decision") -> int:
    if decision not in (0, 1):
        raise TrimError(f"{name} {decision!r} is neither 0 nor 1")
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
    SEARCH = 1. COMP = 1 (gain too high) clears the bit under test. Six equal decisions mean
    that the gain lies at or past an end of the trim span: that fails."""
    code = 0
    decisions = []
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        comp = _bit(decide(trial))
        decisions.append(comp)
        if log is not None:
            log.sar_steps.append((trial, comp))
        if not comp:
            code = trial
    if len(set(decisions)) == 1:
        raise TrimError(f"COMP was {decisions[0]} in all {bits} decisions: the gain lies at or "
                        f"past the {'low' if decisions[0] else 'high'} end of the trim span")
    return code


def trim(decide_trip: Callable[[float], int], decide_code: Callable[[int, float], int],
         log: TrimLog | None = None, centre: float = VCM) -> TrimLog:
    """The trip, VREFC and the searched code, from two decision functions.

    decide_trip(vrefc): COMP at zero input. decide_code(code, vrefc): COMP at 200 nA with
    SEARCH = 1. centre is the VCM that the bisection window is set around."""
    log = log or TrimLog()
    log.trip = find_trip(decide_trip, centre=centre, log=log)
    log.vrefc = log.trip + STEP_200NA
    log.code = search_code(lambda c: decide_code(c, log.vrefc), log=log)
    return log


def _frame(tester: Tester, log: TrimLog, say: Callable[[str], None], what: str) -> None:
    tester.frame()
    log.frames += 1
    say(f"frame {log.frames:2d}: {what}, COMP = {tester.comp()}")


def find_trip_on(tester: Tester, log: TrimLog, centre: float = VCM,
                 say: Callable[[str], None] = lambda line: None) -> float:
    """The trip at zero input, the ladder on the pins at code 31 with SEARCH = 1."""
    tester.set_select(0)
    tester.set_start(0)
    tester.set_code(TRIP_CODE, 1)
    tester.set_reference(0.0)

    def decide(vrefc: float) -> int:
        tester.set_vrefc(vrefc)
        _frame(tester, log, say, f"trip search, VREFC = {vrefc:.5f} V")
        return tester.comp()
    log.trip = find_trip(decide, centre=centre, log=log)
    log.vrefc = log.trip + STEP_200NA
    return log.trip


def tester_search(tester: Tester, log: TrimLog,
                  say: Callable[[str], None] = lambda line: None) -> int:
    """The tester's own search: the 200 nA reference a frame ahead, six decisions with
    SEARCH = 1 from the MSB, then the code programmed with SEARCH = 0."""
    tester.set_vrefc(log.vrefc)
    tester.set_reference(REFERENCE_NA)
    tester.set_code(TRIP_CODE, 1)
    _frame(tester, log, say, "200 nA reference settles")

    def decide(code: int) -> int:
        tester.set_code(code, 1)
        _frame(tester, log, say, f"search, code {code:2d}")
        return tester.comp()
    log.code = search_code(decide, log=log)
    tester.set_code(log.code, 0)
    return log.code


def onchip_search(tester: Tester, log: TrimLog, frames: int = ONCHIP_FRAMES,
                  say: Callable[[str], None] = lambda line: None) -> int:
    """The controller's search: the reference a frame ahead, START, wait for DONE, read CODE,
    then program it on the pins and select the pins."""
    tester.set_vrefc(log.vrefc)
    tester.set_select(1)
    tester.set_reference(REFERENCE_NA)
    _frame(tester, log, say, "200 nA reference settles")
    tester.set_start(1)
    for _ in range(frames):
        _frame(tester, log, say, "on-chip search")
        if _bit(tester.done(), "DONE"):
            break
    else:
        raise TrimError(f"DONE did not come within {frames} frames of START")
    code = tester.code()
    if not isinstance(code, int) or not 0 <= code < 1 << BITS:
        raise TrimError(f"CODE {code!r} is no {BITS}-bit code")
    log.code = code
    tester.set_start(0)
    tester.set_code(code, 0)
    tester.set_select(0)
    return code


def run(tester: Tester, onchip: bool = False, centre: float = VCM,
        say: Callable[[str], None] = lambda line: None) -> TrimLog:
    """The whole production trim on one channel; returns its log."""
    log = TrimLog()
    find_trip_on(tester, log, centre=centre, say=say)
    say(f"trip {(log.trip - centre) * 1e3:+.2f} mV from VCM, VREFC {log.vrefc:.5f} V")
    if onchip:
        onchip_search(tester, log, say=say)
    else:
        tester_search(tester, log, say=say)
    say(f"code {log.code} programmed, SEARCH = 0")
    return log


def main(argv: Optional[List[str]] = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m alcitrim.trim",
        description="Production trim of one alcitrim channel, here on the real-number model "
                    "in Icarus as the tester's channel.")
    parser.add_argument("--onchip", action="store_true",
                        help="let the on-chip controller search (START, DONE, CODE)")
    parser.add_argument("--params", help="the model's parameter file (name value lines)")
    parser.add_argument("--vcm", type=float, default=VCM, help="VCM of the channel, V")
    args = parser.parse_args(argv)
    from .model_tester import ModelTester, TesterError
    try:
        with ModelTester(params=args.params) as tester:
            log = run(tester, onchip=args.onchip, centre=args.vcm, say=print)
            tester.set_reference(100.0)
            tester.frame()
            tester.frame()
            gain = tester.reading() / 100e-9
    except (TrimError, TesterError) as err:
        print(f"trim failed: {err}", file=sys.stderr)
        return 1
    print(f"trimmed code {log.code}, gain at 100 nA {gain / 1e6:.4f} MOhm "
          f"({(gain / 2.4e6 - 1) * 100:+.2f} %), {log.frames} frames")
    return 0


if __name__ == "__main__":
    sys.exit(main())
