"""signoff command bench "comparator": benches/comparator.sp, run again where an edge stops it.

The deck's trip runs go at trtol = 3 and its resolution run at ngspice's default
truncation-error bound (trtol = 7), which stops now and then at a STROBE edge ('timestep
too small', numerical: the latch's regeneration). The part that stopped then runs again at
trtol = 1, the bound that carried every resolution run before. A stop in the resolution run
(past the trip runs' 0.15 us, with both trips printed and no trip run stopped) reruns that
run alone, from the trip that the first run found; any other stop reruns the whole deck.
Every log is kept. The figures are printed as the deck echoed them; a missing or garbled
one, or a second stop, fails the bench.
"""

from __future__ import annotations

import os
import re
import sys
from typing import Dict, Tuple

from .channel import (ROOT, ChannelError, again_where_stopped, bench_deck,
                      command_environment, run_deck, write_spiceinit)
from .figures import FigureError, parse_figures

DECK = os.path.join(ROOT, "benches", "comparator.sp")
# trtol of the (trip runs, resolution run), first and when run again
FIRST = (3, 7)
RETRY = (1, 1)
# the trip runs' length in the deck (tran 1n 0.15u): a later stop is the resolution run's
TRIP_RUN_END = 0.15e-6
STOP_TIME = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)
TRIP_STOPPED = "transient stopped early"
TRIP_FIGURES = ("trip_vcm_mv", "trip_vcm05_mv", "trip_shift_mv")
# the deck's echoed figures; its meas lines (t_up, t_dn, iavg) feed t_decide_ns and i_cmp_ua
RUN_FIGURES = ("resolution_mv", "comp_hold", "t_decide_ns", "i_cmp_ua")


def deck_text(header: str, netlist: str, trtol: Tuple[int, int], trip_mv: str = "") -> str:
    """The bench deck with signoff's header and cells, and the control variables that the
    deck's control section reads."""
    control = [f"set trip_trtol = {trtol[0]}", f"set res_trtol = {trtol[1]}"]
    if trip_mv:
        control.append(f"set trip_mv = {trip_mv}")
    return bench_deck(DECK, header, netlist, control=control)


def figures(text: str) -> Dict[str, float]:
    try:
        return parse_figures(text)
    except FigureError as err:
        raise ChannelError(str(err)) from None


def stopped_in_resolution(text: str) -> Tuple[bool, float]:
    """Whether the log's one stopped transient is the resolution run, and its time. ngspice
    writes the stop on its unbuffered error stream, so its place among the echoed figures
    says nothing: the time does, with both trips printed and no trip run stopped."""
    times = [float(t) for t in STOP_TIME.findall(text)]
    if len(times) != 1:
        return False, times[0] if times else float("nan")
    found = figures(text)
    return (times[0] > TRIP_RUN_END and TRIP_STOPPED not in text
            and all(name in found for name in TRIP_FIGURES)), times[0]


def failed_log(workdir: str, stem: str) -> str:
    with open(os.path.join(workdir, stem + ".log"), encoding="ascii", errors="replace") as h:
        return h.read()


def run(header: str, netlist: str, workdir: str) -> Dict[str, float]:
    """All figures of one corner or sample."""
    def first() -> Dict[str, float]:
        text = run_deck(workdir, "001_comparator", deck_text(header, netlist, FIRST))
        return pick(figures(text), TRIP_FIGURES + RUN_FIGURES, "001_comparator")
    return again_where_stopped(first, lambda: again(header, netlist, workdir))


def again(header: str, netlist: str, workdir: str) -> Dict[str, float]:
    """The part of 001_comparator that a STROBE edge stopped, at the retry bounds."""
    log = failed_log(workdir, "001_comparator")
    resolution, when = stopped_in_resolution(log)
    if resolution:
        # the trips were found: the resolution run alone, from the trip at VCM
        print(f"note: a STROBE edge stopped 001_comparator's resolution run at "
              f"{when * 1e6:.3f} us; that run again at trtol {RETRY[1]} (002_resolution)",
              file=sys.stderr)
        trips = pick(figures(log), TRIP_FIGURES, "001_comparator")
        text = run_deck(workdir, "002_resolution",
                        deck_text(header, netlist, RETRY, trip_mv=repr(trips["trip_vcm_mv"])))
        return {**trips, **pick(figures(text), RUN_FIGURES, "002_resolution")}
    print(f"note: a STROBE edge stopped a transient of 001_comparator at {when * 1e6:.3f} us; "
          f"the deck again at trtol {RETRY[0]} and {RETRY[1]} (002_comparator)",
          file=sys.stderr)
    text = run_deck(workdir, "002_comparator", deck_text(header, netlist, RETRY))
    return pick(figures(text), TRIP_FIGURES + RUN_FIGURES, "002_comparator")


def pick(found: Dict[str, float], names: Tuple[str, ...], stem: str) -> Dict[str, float]:
    missing = [name for name in names if name not in found]
    if missing:
        raise ChannelError(f"{stem}: no {', '.join(missing)} in its log")
    return {name: found[name] for name in names}


def main() -> int:
    try:
        header, netlist, workdir = command_environment()
        write_spiceinit(workdir)
        values = run(header, netlist, workdir)
    except (ChannelError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
