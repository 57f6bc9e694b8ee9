"""Post script of the startup bench: reads startup.dat (time and the three bias outputs'
currents) in the run's folder and prints
  t_start_us    from the ramp's start until every output has entered, for the last time, its
                5 % band about its own value at 100 us; 100 (the whole window) when any output
                at 100 us lies outside 2 uA +- 30 %: a bias that never started has not started
                (a dead bias must fail)
  ib_min_ua, ib_max_ua   the least and largest output at 100 us
  t_restart_us  from the clamp's release at 120 us until every output is back in that band
                for good by 160 us; 40 (the whole window) when any output ends outside it
"""

from __future__ import annotations

import os
import sys
from typing import Dict, List

from alcitrim import readout

NOMINAL, SPREAD, BAND = 2e-6, 0.30, 0.05
OUTPUTS = ("ib_int", "ib_diff", "ib_cmp")
SETTLED, RELEASE, END = 100e-6, 120e-6, 160e-6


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


def main(path: str) -> int:
    try:
        trace = readout.read_wrdata(path)
        time = trace.time
        columns = {name: trace[name] for name in OUTPUTS}
        if time[-1] < END * 0.9999:
            raise readout.ReadoutError(f"{path}: the run ends at {time[-1]:.3e} s")
        finals = {n: readout.value_at(time, v, SETTLED) for n, v in columns.items()}
    except (OSError, readout.ReadoutError) as err:
        print(f"startup_post: {err}", file=sys.stderr)
        return 1
    alive = all(abs(f / NOMINAL - 1) <= SPREAD for f in finals.values())
    t_start = settle_time(time, columns, finals, 0.0, SETTLED) if alive else SETTLED
    t_restart = settle_time(time, columns, finals, RELEASE, END)
    print(f"t_start_us = {t_start * 1e6:.3f}")
    print(f"ib_min_ua = {min(finals.values()) * 1e6:.4f}")
    print(f"ib_max_ua = {max(finals.values()) * 1e6:.4f}")
    print(f"t_restart_us = {t_restart * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")))
