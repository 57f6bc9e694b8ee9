"""Post scripts of the transient benches that read the channel frame by frame.

`python3 -m benches.frame_post BENCH` reads the trace that the deck BENCH wrote with wrdata
in the run's folder ($SIGNOFF_DIR) and prints its figures. Samples come from the trace at full
precision through alcitrim.readout (ngspice's .meas keeps about seven digits: a microvolt at
VCM, 0.4 pA of input).

offset      off.dat: 1 frame at zero input; gain.dat: 1 frame at 100 nA, a run of its own
            offset_pa = the zero frame's reading over the gain; gain_100n_mohm = the 100 nA
                        frame's reading over 100 nA
            vin_os_uv = V(IN) - V(VCM) at the zero frame's integrate sample: the integrator's
                        input offset, which a resistive path across the electrode turns into
                        offset current (design review DR23)
linearity   lin.dat: 0.1, 1, 10, 50, 100, 150, 200 nA, one frame each
            inl_pct_fs = worst residual from the least-squares line over the 200 nA reading;
            gain_<I>n_mohm = each reading over its current; ovr_200n = OVR in the 200 nA frame
overrange   over.dat: two frames each of 100 nA, 250 nA, 300 nA and 1 uA, then one of 100 nA
            recovery_uv = |OUT 35 us after the reset edge that ends the first 250 nA frame
                          - the next reset sample| (design review DR10: at most 0.1 mV)
            t_recover_us = from that edge to the last time OUT is more than 0.1 mV from the
                          reset sample
            reading_300n_mv, reading_1u_mv = second frames' readings (over range, DR7)
            in_exc_300n_mv, in_exc_1u_mv = worst |IN - VCM| over those two frames each
            next_err_pct = first 100 nA frame after 1 uA against the second 100 nA frame
            ovr_missed = frames (after the first) whose reading errs by more than 0.5 % from
                         the second 100 nA frame's gain with OVR clear; ovr_in_range = frames
                         at 200 nA or less with OVR set
floor       floor.dat: 100 nA and 220 nA, one frame each
            floor_dev_pct = the gain at 220 nA against the gain at 100 nA, in % (design
                          review DR15: the integrator's floor stays 10 % above the range)
            ovr_missed = 1 when the 220 nA reading errs by more than 0.5 % with OVR clear
strobe_kick, offset and the others that save OUTR fail where OUTR leaves VSS: the channel
            left RANGE = 0
strobe_kick quiet.dat and strobed.dat: 100 nA, two frames, STROBE held low / running
            strobe_kick_uv = |difference of the second frames' readings| (DR1: at most 5 uV)
"""

from __future__ import annotations

import os
import sys
from typing import List

from alcitrim import readout

VCM = 1.65
TRACK = 10e-6   # the converter's tracking window before each sample
RANGE0_OUTR = 0.1
# a reading off by more than this from over-range must carry OVR (architecture, section 10)
OVR_ERR = 0.005
LINEARITY_NA = [0.1, 1, 10, 50, 100, 150, 200]


class PostError(RuntimeError):
    pass


def load(name: str, count: int, **columns) -> tuple:
    """The trace's frames; where it holds OUTR, the run must have stayed in RANGE = 0, where
    rbuf is powered down and holds OUTR at VSS (the range register's state at the operating
    point comes from the starting guesses)."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    trace = readout.read_wrdata(path)
    frames = readout.frames(trace, **columns)
    if len(frames) != count:
        raise PostError(f"{len(frames)} frames in {path}, expected {count}")
    if "outr" in trace.columns and max(abs(v) for v in trace["outr"]) > RANGE0_OUTR:
        raise PostError(f"{path}: OUTR reached {max(trace['outr']):.3f} V: the channel left "
                        "RANGE = 0")
    return trace, frames


def ovr_bits(trace: readout.Trace, frames: list) -> List[int | None]:
    """OVR at each frame's integrate sample; None for the first frame, whose latch no RST
    rise has cleared (it holds the operating point's state)."""
    bits: List[int | None] = []
    for frame in frames:
        at = frame.t_integrate_end - readout.AHEAD
        level = readout.value_at(trace.time, trace["ovr"], at)
        bit = readout.logic_level(level, readout.value_at(trace.time, trace["vddl"], at), "OVR")
        bits.append(None if frame.index == 0 else bit)
    return bits


def ovr_missed(readings: List[float], currents: List[float], bits: List[int | None],
               gain: float) -> int:
    """Frames whose reading errs by more than OVR_ERR against gain x current with OVR clear."""
    return sum(1 for reading, current, bit in zip(readings, currents, bits)
               if bit == 0 and current > 0 and abs(reading / (gain * current) - 1) > OVR_ERR)


def offset() -> List[str]:
    trace, frames = load("off.dat", 1)
    _, gain_frames = load("gain.dat", 1)
    gain = gain_frames[0].reading / 100e-9
    at = frames[0].t_integrate_end - readout.AHEAD
    vin_os = (readout.value_at(trace.time, trace["in"], at)
              - readout.value_at(trace.time, trace["vcm"], at))
    return [f"offset_pa = {frames[0].reading / gain * 1e12:.5f}",
            f"vin_os_uv = {vin_os * 1e6:.3f}",
            f"gain_100n_mohm = {gain / 1e6:.5f}"]


def linearity() -> List[str]:
    trace, frames = load("lin.dat", len(LINEARITY_NA))
    readings = [frame.reading for frame in frames]
    lines = [f"inl_pct_fs = {readout.inl_pct_fs(LINEARITY_NA, readings):.5f}",
             f"ovr_200n = {ovr_bits(trace, frames)[-1]}"]
    for current, reading in zip(LINEARITY_NA, readings):
        label = f"{current:g}".replace(".", "p")
        lines.append(f"gain_{label}n_mohm = {reading / (current * 1e-9) / 1e6:.5f}")
    return lines


def overrange() -> List[str]:
    trace, frames = load("over.dat", 9)
    time, out, vin = trace.time, trace["out"], trace["in"]
    edge = frames[2].t_integrate_end           # RST rises after the first 250 nA frame
    level = frames[3].reset_sample
    recovery = abs(readout.value_at(time, out, edge + 35e-6) - level)
    # the scan stops where the converter's sampling capacitor starts to track (benches/frame.spice)
    quiet_until = frames[3].t_reset_end - readout.AHEAD - TRACK
    late = [t for t, v in zip(time, out) if edge < t <= quiet_until and abs(v - level) > 1e-4]
    t_recover = (max(late) - edge) if late else 0.0

    def excursion(first: int) -> float:
        start = frames[first - 1].t_integrate_end
        stop = frames[first + 1].t_integrate_end
        return max(abs(v - VCM) for t, v in zip(time, vin) if start <= t <= stop)

    currents = [100e-9, 100e-9, 250e-9, 250e-9, 300e-9, 300e-9, 1e-6, 1e-6, 100e-9]
    bits = ovr_bits(trace, frames)
    gain = frames[1].reading / 100e-9
    return [f"ovr_missed = {ovr_missed([f.reading for f in frames], currents, bits, gain)}",
            f"ovr_in_range = {sum(b or 0 for b, i in zip(bits, currents) if i <= 200e-9)}",
            f"recovery_uv = {recovery * 1e6:.6g}",
            f"t_recover_us = {t_recover * 1e6:.2f}",
            f"reading_300n_mv = {frames[5].reading * 1e3:.4f}",
            f"reading_1u_mv = {frames[7].reading * 1e3:.4f}",
            f"in_exc_300n_mv = {excursion(4) * 1e3:.3f}",
            f"in_exc_1u_mv = {excursion(6) * 1e3:.3f}",
            f"next_err_pct = {(frames[8].reading / frames[1].reading - 1) * 100:.6g}"]


def floor() -> List[str]:
    trace, frames = load("floor.dat", 2)
    gain_100 = frames[0].reading / 100e-9
    gain_220 = frames[1].reading / 220e-9
    bits = ovr_bits(trace, frames)
    return [f"floor_dev_pct = {(gain_220 / gain_100 - 1) * 100:.5f}",
            f"ovr_missed = {ovr_missed([frames[1].reading], [220e-9], bits[1:], gain_100)}"]


def strobe_kick() -> List[str]:
    _, quiet = load("quiet.dat", 2)
    _, strobed = load("strobed.dat", 2)
    return [f"strobe_kick_uv = {abs(strobed[1].reading - quiet[1].reading) * 1e6:.6g}"]


BENCHES = {"offset": offset, "linearity": linearity, "overrange": overrange,
           "floor": floor, "strobe_kick": strobe_kick}


def main(argv: List[str]) -> int:
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m benches.frame_post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        lines = BENCHES[argv[0]]()
    except (OSError, readout.ReadoutError, PostError) as err:
        print(f"frame_post {argv[0]}: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
