"""Post script of the rrange bench: the resistive range's readings, gear by gear.

`python3 -m benches.rrange_post` reads rrange.dat in the run's folder ($SIGNOFF_DIR): OUTR,
RST, OVR, IN, VCM, VDDL, the RANGE pins and the input current. A frame's gear is the RANGE
pins' code at its start (they change 30 us into the frame before), its current the input
current at its reset sample. Readings are OUTR's integrate sample less its reset sample
(alcitrim.readout); OVR is read with the integrate sample. Prints

  zero_g<k>_pct_fs     the zero-input reading of gear k over its full-scale reading (0.85 V)
  gain_g<k>_err_pct    gear k's gain, (reading at full scale - zero reading) / full scale,
                       against the two-point calibration of gear 1 (zero and 200 nA) scaled
                       by the nominal ratio sqrt(10)^-(k-1)
  zero_max_pct_fs, gain_err_max_pct   the worst of the seven, by magnitude
  ovr_full_scale       frames at full scale with OVR set: must be 0
  ovr_in_range         frames under full scale with OVR set, but the one after an over-range
                       frame: must be 0
  ovr_after_over       frames under full scale right after an over-range frame with OVR set
                       (the first frame, whose latch no RST rise has cleared, is not judged)
  ovr_missed           frames whose reading errs by more than 0.5 % from over-range with
                       OVR clear: must be 0
  ovr_over             frames past full scale with OVR set (twice full scale here)
  err_2fs_g<k>_pct     the reading at twice full scale against the gear's line
  in_exc_mv            the worst |IN - VCM| at the samples of frames within full scale
"""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from typing import Dict, List

from alcitrim import ranging, readout

# the calibration point of gear 1 (design review DR45: zero and 200 nA)
CAL_A = 200e-9
# a reading off by more than this from over-range must carry OVR
OVR_ERR = 0.005
FULL_SCALE_V = 0.85


class PostError(RuntimeError):
    pass


@dataclass
class Reading:
    gear: int
    current: float
    reading: float
    ovr: int | None
    in_exc: float


def pins_code(trace: readout.Trace, at: float, pins: str = "r") -> int:
    """RANGE0..2 (columns <pins>0..2) at `at` as a code; each pin must sit at a logic level,
    of VDDL or of VDD (the deck's drivers), whichever the column holds."""
    code = 0
    vddl = readout.value_at(trace.time, trace["vddl"], at)
    for bit in range(3):
        level = readout.value_at(trace.time, trace[f"{pins}{bit}"], at)
        code |= readout.logic_level(level, vddl, f"RANGE{bit}") << bit
    return code


def readings(trace: readout.Trace) -> List[Reading]:
    frames = readout.frames(trace, out="outr", rst="rst")
    time = trace.time
    found = []
    for frame in frames:
        start = frame.t_reset_end - 50e-6
        gear = pins_code(trace, max(start + 1e-6, time[0]))
        if gear == 0:
            raise PostError(f"frame {frame.index} ran with RANGE = 0")
        at_reset = frame.t_reset_end - readout.AHEAD
        at_int = frame.t_integrate_end - readout.AHEAD
        current = readout.value_at(time, trace["iin"], at_reset)
        if abs(readout.value_at(time, trace["iin"], at_int) - current) > 1e-3 * abs(current) + 1e-12:
            raise PostError(f"frame {frame.index}: the current changed within the frame")
        vddl = readout.value_at(time, trace["vddl"], at_int)
        ovr = readout.logic_level(readout.value_at(time, trace["ovr"], at_int), vddl, "OVR")
        if frame.index == 0:
            # no RST rise before it in the trace: its OVR latch holds the operating point's
            # state, not a cleared one
            ovr = None
        in_exc = max(abs(readout.value_at(time, trace["in"], at)
                         - readout.value_at(time, trace["vcm"], at)) for at in (at_reset, at_int))
        found.append(Reading(gear, current, frame.reading, ovr, in_exc))
    return found


def figures(found: List[Reading]) -> List[str]:
    by_gear: Dict[int, List[Reading]] = {}
    for item in found:
        by_gear.setdefault(item.gear, []).append(item)
    missing = [k for k in range(1, 8) if k not in by_gear]
    if missing:
        raise PostError(f"no frames of gear {', '.join(map(str, missing))}")

    def at(gear: int, current: float) -> Reading:
        for item in by_gear[gear]:
            if math.isclose(item.current, current, rel_tol=1e-3, abs_tol=1e-13):
                return item
        raise PostError(f"gear {gear} has no frame at {current:.4g} A")

    zero_1 = at(1, 0.0).reading
    cal_gain = (at(1, CAL_A).reading - zero_1) / CAL_A
    if not cal_gain > 0:
        raise PostError(f"gear 1's calibration gives a gain of {cal_gain!r} Ohm")
    lines, zeros, errors = [], [], []
    ovr_fs = ovr_in = ovr_after = missed = ovr_over = 0
    in_exc = 0.0
    after_over = {id(b) for a, b in zip(found, found[1:])
                  if a.current > ranging.full_scale_a(a.gear) * (1 + 1e-6)}
    for gear in range(1, 8):
        fs = ranging.full_scale_a(gear)
        zero = at(gear, 0.0).reading
        gain = (at(gear, fs).reading - zero) / fs
        expected = cal_gain / math.sqrt(10) ** (gear - 1)
        zeros.append(zero / FULL_SCALE_V * 100)
        errors.append((gain / expected - 1) * 100)
        lines.append(f"zero_g{gear}_pct_fs = {zeros[-1]:.5f}")
        lines.append(f"gain_g{gear}_err_pct = {errors[-1]:.5f}")
        for item in by_gear[gear]:
            line = zero + gain * item.current
            err = (item.reading - line) / (gain * fs)
            if item.current <= fs * (1 + 1e-6):
                in_exc = max(in_exc, item.in_exc)
            else:
                lines.append(f"err_{item.current / fs:g}fs_g{gear}_pct = "
                             f"{(item.reading / line - 1) * 100:.4f}")
            if item.ovr is None:
                continue
            if math.isclose(item.current, fs, rel_tol=1e-6):
                ovr_fs += item.ovr
            elif item.current < fs:
                if id(item) in after_over:
                    ovr_after += item.ovr
                else:
                    ovr_in += item.ovr
            else:
                ovr_over += item.ovr
            if abs(err) > OVR_ERR and not item.ovr:
                missed += 1
    lines += [f"zero_max_pct_fs = {max(zeros, key=abs):.5f}",
              f"gain_err_max_pct = {max(errors, key=abs):.5f}",
              f"ovr_full_scale = {ovr_fs}",
              f"ovr_in_range = {ovr_in}",
              f"ovr_after_over = {ovr_after}",
              f"ovr_missed = {missed}",
              f"ovr_over = {ovr_over}",
              f"in_exc_mv = {in_exc * 1e3:.3f}"]
    return lines


def main(argv: List[str]) -> int:
    if argv:
        print("usage: python3 -m benches.rrange_post", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "rrange.dat")
    try:
        lines = figures(readings(readout.read_wrdata(path)))
    except (OSError, readout.ReadoutError, ranging.RangingError, PostError) as err:
        print(f"rrange_post: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
