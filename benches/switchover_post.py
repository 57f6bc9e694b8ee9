"""Post script of the switchover bench: the first reading after each range change.

`python3 -m benches.switchover_post` reads switch.dat in the run's folder ($SIGNOFF_DIR),
the ten frames of benches/switchover.sp. A frame's range is the RANGE pins' code at its start
(they change 30 us into the frame before); its reading is OUT's in range 0 and OUTR's in a
gear, each the integrate sample less the reset sample. Prints, for the changes 0->1, 1->0
and 6->7,

  first_<a><b>_pct     the first reading after the change against the steady reading of the
                       frame after it, in %
  in_exc_<a><b>_mv     the worst |IN - VCM| in the frame that the change starts
and
  ovr_over             OVR in frame 0 (300 nA in range 0, over range): must be 1
  ovr_in_range         frames within their range's full scale, after the first, with OVR set
"""

from __future__ import annotations

import os
import sys
from typing import List

from alcitrim import ranging, readout

from .rrange_post import PostError, pins_code

# (name, first frame after the change, steady frame, range after it)
CHANGES = [("01", 1, 2, 1), ("10", 4, 5, 0), ("67", 8, 9, 7)]
FRAMES = 10


def figures(trace: readout.Trace) -> List[str]:
    out = readout.frames(trace, out="out", rst="rst")
    outr = readout.frames(trace, out="outr", rst="rst")
    if len(out) != FRAMES or len(outr) != FRAMES:
        raise PostError(f"{len(out)} frames in the trace, expected {FRAMES}")
    time = trace.time
    ranges, readings, ovr = [], [], []
    for frame, frame_r in zip(out, outr):
        start = frame.t_reset_end - 50e-6
        code = pins_code(trace, max(start + 1e-6, time[0]), pins="rg")
        ranges.append(code)
        readings.append(frame.reading if code == 0 else frame_r.reading)
        at = frame.t_integrate_end - readout.AHEAD
        vddl = readout.value_at(time, trace["vddl"], at)
        ovr.append(readout.logic_level(readout.value_at(time, trace["ovr"], at), vddl, "OVR"))
    lines = []
    for name, first, steady, after in CHANGES:
        if ranges[first] != after or ranges[steady] != after:
            raise PostError(f"frames {first} and {steady} ran in ranges {ranges[first]} and "
                            f"{ranges[steady]}, expected {after}")
        if not readings[steady] > 0:
            raise PostError(f"the steady reading after {name} is {readings[steady]!r} V")
        lines.append(f"first_{name}_pct = {(readings[first] / readings[steady] - 1) * 100:.5f}")
        begin = out[first].t_reset_end - 50e-6
        end = out[first].t_integrate_end
        excursion = max(abs(v - c) for t, v, c in zip(time, trace["in"], trace["vcm"])
                        if begin <= t <= end)
        lines.append(f"in_exc_{name}_mv = {excursion * 1e3:.3f}")
    in_range = 0
    for k in range(1, FRAMES):
        current = readout.value_at(time, trace["iset"], out[k].t_reset_end) * 1e-9
        if current <= ranging.full_scale_a(ranges[k]):
            in_range += ovr[k]
    lines += [f"ovr_over = {ovr[0]}", f"ovr_in_range = {in_range}"]
    return lines


def main(argv: List[str]) -> int:
    if argv:
        print("usage: python3 -m benches.switchover_post", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "switch.dat")
    try:
        lines = figures(readout.read_wrdata(path))
    except (OSError, readout.ReadoutError, ranging.RangingError, PostError) as err:
        print(f"switchover_post: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
