"""Post script of the steps bench: a step out of range 0 and the switching rule's path.

`python3 -m benches.steps_post` reads steps_10u.dat and steps_1m.dat in the run's folder
($SIGNOFF_DIR), three frames each (benches/steps.sp): the step in range 0 (frame 0), range 0
again while RANGE moves (frame 1), gear 7 (frame 2). The rule (alcitrim.ranging) acts on
frame 0's OVR and on gear 7's reading. Prints, for 10 uA and 1 mA,

  ovr_<I>            OVR in the step's frame (the rule needs 1)
  in_exc_<I>_mv      the worst |IN - VCM| over frames 0 and 1, in range 0
  gear_<I>           the range that the rule picks from gear 7's reading
  frames_<I>         frames from the step's to the first in that range: two to gear 7 (RANGE
                     changes in the frame after a reading and is taken at the next), two more
                     where the pick is another gear
  right_<I>          1 when the pick is the range that the current calls for
"""

from __future__ import annotations

import os
import sys
from typing import List

from alcitrim import ranging, readout

from .rrange_post import PostError, pins_code

STEPS = [("10u", "steps_10u.dat", 10e-6), ("1m", "steps_1m.dat", 1e-3)]
FRAMES = 3


def figures(name: str, trace: readout.Trace, current: float) -> List[str]:
    out = readout.frames(trace, out="out", rst="rst")
    outr = readout.frames(trace, out="outr", rst="rst")
    if len(out) != FRAMES:
        raise PostError(f"{len(out)} frames in the {name} run, expected {FRAMES}")
    time = trace.time
    codes = [pins_code(trace, max(f.t_reset_end - 50e-6 + 1e-6, time[0]), pins="rg")
             for f in out]
    if codes[:2] != [0, 0] or codes[2] != 7:
        raise PostError(f"the {name} run's frames ran in ranges {codes}, expected 0, 0, 7")
    at = out[0].t_integrate_end - readout.AHEAD
    vddl = readout.value_at(time, trace["vddl"], at)
    ovr = readout.logic_level(readout.value_at(time, trace["ovr"], at), vddl, "OVR")
    if ranging.next_range(0, out[0].reading, ovr) != ranging.TOP:
        raise PostError(f"at {name} the rule does not leave range 0 for gear 7 (OVR {ovr})")
    end = out[1].t_integrate_end
    excursion = max(abs(v - c) for t, v, c in zip(time, trace["in"], trace["vcm"]) if t <= end)
    at = outr[2].t_integrate_end - readout.AHEAD
    ovr7 = readout.logic_level(readout.value_at(time, trace["ovr"], at), vddl, "OVR")
    gear = ranging.next_range(ranging.TOP, outr[2].reading, ovr7)
    frames = 2 + (0 if gear == ranging.TOP else 2)
    return [f"ovr_{name} = {ovr}",
            f"in_exc_{name}_mv = {excursion * 1e3:.3f}",
            f"gear_{name} = {gear}",
            f"frames_{name} = {frames}",
            f"right_{name} = {int(gear == ranging.pick(current))}"]


def main(argv: List[str]) -> int:
    if argv:
        print("usage: python3 -m benches.steps_post", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    lines: List[str] = []
    try:
        for name, path, current in STEPS:
            lines += figures(name, readout.read_wrdata(os.path.join(folder, path)), current)
    except (OSError, readout.ReadoutError, ranging.RangingError, PostError) as err:
        print(f"steps_post: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
