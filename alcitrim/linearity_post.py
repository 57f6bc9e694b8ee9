"""Post script of the linearity bench: reads lin.dat in the run's folder ($SIGNOFF_DIR), takes
the second frame of each current (the bench holds each for two frames) and prints
  inl_pct_fs     worst residual from the least-squares line over the 200 nA reading, in %
  gain_<I>_mohm  each current's reading over its current (own figures, for the datasheet)
"""

from __future__ import annotations

import os
import sys

from . import readout

CURRENTS_NA = [0.1, 1, 10, 50, 100, 150, 200]


def main(path: str) -> int:
    try:
        frames = readout.frames(readout.read_wrdata(path))
    except readout.ReadoutError as err:
        print(f"linearity_post: {err}", file=sys.stderr)
        return 1
    if len(frames) != 2 * len(CURRENTS_NA):
        print(f"linearity_post: {len(frames)} frames in {path}, expected "
              f"{2 * len(CURRENTS_NA)}", file=sys.stderr)
        return 1
    readings = [frames[2 * k + 1].reading for k in range(len(CURRENTS_NA))]
    print(f"inl_pct_fs = {readout.inl_pct_fs(CURRENTS_NA, readings):.5f}")
    for current, reading in zip(CURRENTS_NA, readings):
        label = f"{current:g}".replace(".", "p")
        print(f"gain_{label}n_mohm = {reading / (current * 1e-9) / 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "lin.dat")))
