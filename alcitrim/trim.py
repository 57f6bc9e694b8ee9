"""Production trim of alcitrim: the tester's procedure, one frame a call."""

from __future__ import annotations

import argparse
import math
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
TOP_CODE = (1 << BITS) - 1
TRIP_CODE = 31
# START's frame, six decisions, and three frames of slack
ONCHIP_FRAMES = 10
# R with SEARCH = 1 is 94.5 + code units of the ladder: at the top code 157.5, one step more
# 158.5. A search that ends on the top code is inside the span if that step would reach the
# target, i.e. if OUT at 200 nA clears 0.48 V x 157.5 / 158.5 (design review DR34).
TOP_STEP_SCALE = 157.5 / 158.5
# the trimmed gain, read at 100 nA after the search, must lie within 2 % of 2.4 MOhm
TARGET_OHM = 2.4e6
GAIN_TOLERANCE = 0.02
READ_NA = 100.0


class TrimError(RuntimeError):
    """The procedure cannot finish: a trip outside the window, a bad decision, no DONE."""


@dataclass
class TrimLog:
    trip_steps: List[Tuple[float, int]] = field(default_factory=list)
    sar_steps: List[Tuple[int, int]] = field(default_factory=list)
    trip: float = float("nan")
    vrefc: float = float("nan")
    code: int = -1
    end_step: Optional[Tuple[int, float, int]] = None
    gain_ohm: float = float("nan")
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

    @abstractmethod
    def pulse_reset(self) -> None:
        """RESET_N low for a moment after the next STROBE fall: the controller starts clear."""

    @abstractmethod
    def reading(self) -> float:
        """The last whole frame's reading in V: its integrate sample less its reset sample."""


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
    SEARCH = 1. COMP = 1 (gain too high) clears the bit under test. Ends on the largest code
    whose gain is at or below the target; an end code gets its own check (end_check)."""
    code = 0
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        comp = _bit(decide(trial))
        if log is not None:
            log.sar_steps.append((trial, comp))
        if not comp:
            code = trial
    return code


def end_vrefc(code: int, trip: float) -> Optional[float]:
    """VREFC of the one more decision that a search ending on an end code takes, at that code
    with SEARCH = 1 and 200 nA; None for any other code. Code 0 is right if its own gain is at
    or below the target (COMP = 0 at the search's VREFC); the top code if one step more would
    reach it (COMP = 1 at the VREFC scaled by TOP_STEP_SCALE)."""
    if code == 0:
        return trip + STEP_200NA
    if code == TOP_CODE:
        return trip + STEP_200NA * TOP_STEP_SCALE
    return None


def end_check(code: int, comp: int) -> None:
    """Fails a part whose gain lies outside the trim span, from the end decision's COMP."""
    comp = _bit(comp, "end-code decision")
    if code == 0 and comp:
        raise TrimError("the gain at code 0 is above the target: the part lies past the high "
                        "end of the trim span")
    if code == TOP_CODE and not comp:
        raise TrimError(f"the gain one step above code {TOP_CODE} is still under the target: "
                        "the part lies past the low end of the trim span")


def judge_gain(gain_ohm: float) -> None:
    """Fails a trimmed gain outside 2.4 MOhm +- 2 % (or one that is not a number)."""
    if not math.isfinite(gain_ohm) or abs(gain_ohm / TARGET_OHM - 1) > GAIN_TOLERANCE:
        raise TrimError(f"trimmed gain {gain_ohm / 1e6:.4f} MOhm lies outside "
                        f"{TARGET_OHM / 1e6:g} MOhm +- {GAIN_TOLERANCE * 100:g} %")


def trim(decide_trip: Callable[[float], int], decide_code: Callable[[int, float], int],
         log: TrimLog | None = None, centre: float = VCM) -> TrimLog:
    """The trip, VREFC and the searched code, from two decision functions.

    decide_trip(vrefc): COMP at zero input. decide_code(code, vrefc): COMP at 200 nA with
    SEARCH = 1. centre is the VCM that the bisection window is set around."""
    log = log or TrimLog()
    log.trip = find_trip(decide_trip, centre=centre, log=log)
    log.vrefc = log.trip + STEP_200NA
    log.code = search_code(lambda c: decide_code(c, log.vrefc), log=log)
    vrefc = end_vrefc(log.code, log.trip)
    if vrefc is not None:
        comp = decide_code(log.code, vrefc)
        log.end_step = (log.code, vrefc, comp)
        end_check(log.code, comp)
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
    end_decision(tester, log, say)
    tester.set_code(log.code, 0)
    return log.code


def end_decision(tester: Tester, log: TrimLog,
                 say: Callable[[str], None] = lambda line: None) -> None:
    """Where either search ended on code 0 or 63: one more frame on the pins with SEARCH = 1
    and 200 nA, and the part fails if its gain lies outside the span (design review DR34)."""
    vrefc = end_vrefc(log.code, log.trip)
    if vrefc is None:
        return
    tester.set_select(0)
    tester.set_code(log.code, 1)
    tester.set_vrefc(vrefc)
    _frame(tester, log, say, f"end check at code {log.code}, VREFC = {vrefc:.5f} V")
    log.end_step = (log.code, vrefc, tester.comp())
    end_check(log.code, tester.comp())


def onchip_search(tester: Tester, log: TrimLog, frames: int = ONCHIP_FRAMES,
                  say: Callable[[str], None] = lambda line: None) -> int:
    """The controller's search: RESET_N pulsed and the reference set a frame ahead, START,
    wait for DONE, read CODE, then program it on the pins and select the pins."""
    tester.set_vrefc(log.vrefc)
    tester.set_select(1)
    tester.set_reference(REFERENCE_NA)
    tester.pulse_reset()
    _frame(tester, log, say, "RESET_N pulsed, 200 nA reference settles")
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
    end_decision(tester, log, say)
    tester.set_code(code, 0)
    tester.set_select(0)
    return code


def measure_gain(tester: Tester, log: TrimLog,
                 say: Callable[[str], None] = lambda line: None) -> float:
    """The trimmed gain: 100 nA for two frames, the second read. Fails outside +- 2 %."""
    tester.set_reference(READ_NA)
    _frame(tester, log, say, f"{READ_NA:g} nA settles")
    _frame(tester, log, say, f"reading at {READ_NA:g} nA")
    log.gain_ohm = tester.reading() / (READ_NA * 1e-9)
    judge_gain(log.gain_ohm)
    return log.gain_ohm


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
    measure_gain(tester, log, say=say)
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
        with ModelTester(params=args.params, vcm=args.vcm) as tester:
            log = run(tester, onchip=args.onchip, centre=args.vcm, say=print)
    except (TrimError, TesterError) as err:
        print(f"trim failed: {err}", file=sys.stderr)
        return 1
    gain = log.gain_ohm
    print(f"trimmed code {log.code}, gain at 100 nA {gain / 1e6:.4f} MOhm "
          f"({(gain / TARGET_OHM - 1) * 100:+.2f} %), {log.frames} frames")
    return 0


if __name__ == "__main__":
    sys.exit(main())
