"""Post script of the startup bench: reads startup.dat (time and the three bias outputs'
currents) in the run's folder and prints
  t_start_us   from the ramp's start until every output has entered, for the last time, its
               5 % band about its own value at 100 us; 100 (the whole run) when any output at
               100 us lies outside 2 uA +- 30 %, for a bias that never started has not started
               (issue 4, case 1)
  ib_min_ua, ib_max_ua   the least and largest output at 100 us
"""

from __future__ import annotations

import os
import sys

from . import readout

NOMINAL, SPREAD, BAND = 2e-6, 0.30, 0.05
OUTPUTS = ("ib_int", "ib_diff", "ib_cmp")


def main(path: str) -> int:
    try:
        trace = readout.read_wrdata(path)
        time = trace.time
        columns = {name: trace[name] for name in OUTPUTS}
    except readout.ReadoutError as err:
        print(f"startup_post: {err}", file=sys.stderr)
        return 1
    if time[-1] < 99.9e-6:
        print(f"startup_post: the run ends at {time[-1]:.3e} s, before 100 us", file=sys.stderr)
        return 1
    finals = {name: readout.value_at(time, values, 100e-6) for name, values in columns.items()}
    t_start = 0.0
    for name, values in columns.items():
        final = finals[name]
        for i, (t, value) in enumerate(zip(time, values)):
            if t <= 100e-6 and abs(value - final) > BAND * abs(final):
                # outside the band here: it enters at the latest by the next sample
                t_start = max(t_start, time[min(i + 1, len(time) - 1)])
    alive = all(abs(f / NOMINAL - 1) <= SPREAD for f in finals.values())
    print(f"t_start_us = {(t_start if alive else 100e-6) * 1e6:.3f}")
    print(f"ib_min_ua = {min(finals.values()) * 1e6:.4f}")
    print(f"ib_max_ua = {max(finals.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")))
