"""Post script of the offset bench: reads off.dat in the run's folder ($SIGNOFF_DIR) and prints
  offset_pa        the third frame's reading (zero input) over the gain, in pA
  gain_100n_mohm   the fifth frame's reading (100 nA) over 100 nA
The samples come from the trace at full precision (ngspice's .meas keeps only about seven
digits, a microvolt at VCM, which is 0.4 pA here)."""

from __future__ import annotations

import os
import sys

from . import readout


def main(path: str) -> int:
    try:
        frames = readout.frames(readout.read_wrdata(path))
    except readout.ReadoutError as err:
        print(f"offset_post: {err}", file=sys.stderr)
        return 1
    if len(frames) != 5:
        print(f"offset_post: {len(frames)} frames in {path}, expected 5", file=sys.stderr)
        return 1
    gain = frames[4].reading / 100e-9
    print(f"offset_pa = {frames[2].reading / gain * 1e12:.5f}")
    print(f"gain_100n_mohm = {gain / 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "off.dat")))
