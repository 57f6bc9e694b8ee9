"""Post script of the startup and restart benches: reads the bias outputs that run with
RANGE = 0 (time, ib_int, ib_diff, ib_cmp, ib_ovr) in the run's folder.

`python3 -m benches.startup_post` reads startup.dat and prints
  t_start_us    from the ramp's start until every output has entered, for the last time, its
                5 % band about its own value at 100 us; 100 (the whole window) when any output
                at 100 us lies outside 2 uA +- 30 %: a bias that never started has not started
                (a dead bias must fail)
  ib_min_ua, ib_max_ua   the least and largest output at 100 us
  comp_powerup_v, comp_defined   COMP at 100 us; 1 when COMP is at logic 0 (within 10 % of
                VDDL of VSS) at 100 and at 160 us (design review DR20)
`python3 -m benches.startup_post --restart` reads restart.dat and prints
  t_restart_us  from the clamp's release at 21 us until every output is back, for good by
                61 us, in its 5 % band about its own value at 1 us, before the clamp; 40 (the
                whole window) when any output ends outside it, or lies outside 2 uA +- 30 %
                before the clamp (a bias that was not running has not restarted)
"""

from __future__ import annotations

import os
import sys
from typing import Dict, List

from alcitrim import readout

NOMINAL, SPREAD, BAND = 2e-6, 0.30, 0.05
OUTPUTS = ("ib_int", "ib_diff", "ib_cmp", "ib_ovr")
SETTLED = 100e-6                           # startup.sp: the ramp starts at 0
COMP_READS = (100e-6, 160e-6)
CLAMP, RELEASE, END = 1e-6, 21e-6, 61e-6   # restart.sp


def settle_time(time: List[float], columns: Dict[str, List[float]], finals: Dict[str, float],
                start: float, stop: float) -> float:
    """Last entry of every column into its 5 % band within (start, stop], from start; the
    whole window when a column is outside the band at stop."""
    latest = start
    for name, values in columns.items():
        final = finals[name]
        if abs(readout.value_at(time, values, stop) - final) > BAND * abs(final):
            return stop - start
        for i, (t, value) in enumerate(zip(time, values)):
            if start <= t <= stop and abs(value - final) > BAND * abs(final):
                # outside the band here: it enters at the latest by the next sample
                latest = max(latest, time[min(i + 1, len(time) - 1)])
    return latest - start


def read(path: str, end: float, at: float):
    """time, the outputs' columns and each output's value at `at`, from a run to `end`."""
    trace = readout.read_wrdata(path)
    time = trace.time
    columns = {name: trace[name] for name in OUTPUTS}
    if time[-1] < end * 0.9999:
        raise readout.ReadoutError(f"{path}: the run ends at {time[-1]:.3e} s")
    finals = {n: readout.value_at(time, v, at) for n, v in columns.items()}
    return time, columns, finals


def running(finals: Dict[str, float]) -> bool:
    return all(abs(f / NOMINAL - 1) <= SPREAD for f in finals.values())


def comp_defined(trace: readout.Trace) -> int:
    """1 when COMP reads logic 0 at each of COMP_READS, else 0 (a 1 or an undecided level)."""
    time = trace.time
    for at in COMP_READS:
        level = readout.value_at(time, trace["comp"], at)
        try:
            if readout.logic_level(level, readout.value_at(time, trace["vddl"], at), "COMP"):
                return 0
        except readout.ReadoutError:
            return 0
    return 1


def startup(path: str) -> List[str]:
    time, columns, finals = read(path, COMP_READS[-1], SETTLED)
    t_start = settle_time(time, columns, finals, 0.0, SETTLED) if running(finals) else SETTLED
    trace = readout.read_wrdata(path)
    return [f"t_start_us = {t_start * 1e6:.3f}",
            f"ib_min_ua = {min(finals.values()) * 1e6:.4f}",
            f"ib_max_ua = {max(finals.values()) * 1e6:.4f}",
            f"comp_powerup_v = {readout.value_at(time, trace['comp'], SETTLED):.6g}",
            f"comp_defined = {comp_defined(trace)}"]


def restart(path: str) -> List[str]:
    time, columns, finals = read(path, END, CLAMP)
    t_restart = (settle_time(time, columns, finals, RELEASE, END) if running(finals)
                 else END - RELEASE)
    return [f"t_restart_us = {t_restart * 1e6:.3f}"]


def main(argv: List[str]) -> int:
    if argv not in ([], ["--restart"]):
        print("usage: python3 -m benches.startup_post [--restart]", file=sys.stderr)
        return 2
    name, post = ("restart.dat", restart) if argv else ("startup.dat", startup)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        lines = post(path)
    except (OSError, readout.ReadoutError) as err:
        print(f"startup_post: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
