"""signoff command bench "trim": the production trim procedure on the transistor channel.

Runs alcitrim.trim's procedure at 3.3 V (VDDL 1.2 V), each comparator decision one frame of
the channel in ngspice, then reads the trimmed channel at 100 nA at the corner's supply
(SIGNOFF_VDD, SIGNOFF_VDDL) and prints, as figures:
  gain_mohm     reading at 100 nA over 100 nA (the locked row gain_trimmed)
  code          the searched code
  trip_mv       the comparator's trip at zero input, less VCM
  decisions     frames that the search took
  reading_<I>_uv, gain_<I>_mohm, err_<I>_pct   the trimmed channel at 10 pA .. 200 nA
                (one frame each current; err against 2.4 MOhm x I)
Exits non-zero when a simulation fails or the search cannot finish.

With --decision-noise (bench trim_noise, design review DR3 and DR11) every comparator
decision of the search sees its own noise: a Gaussian draw, seeded (SIGNOFF_SEED, else 1),
added to VREFC for that decision, with the rms of the preamplifier's band-limited output noise
over its DC gain (Channel.decision_noise). It prints decision_noise_uv, preamp_noise_uv and
preamp_gain beside the figures above.
"""

from __future__ import annotations

import os
import random
import sys

from alcitrim import trim
from .channel import Channel, ChannelError
from alcitrim.readout import ReadoutError

TRIM_VDD, TRIM_VDDL = 3.3, 1.2
TARGET = 2.4e6
# the trimmed channel read at the range's ends and at 100 nA (the row)
READ_NA = [0.01, 100.0, 200.0]


def main(argv: list) -> int:
    if argv not in ([], ["--decision-noise"]):
        print("usage: python3 -m benches.trim_bench [--decision-noise]", file=sys.stderr)
        return 2
    channel = Channel.from_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    log = trim.TrimLog()
    sigma = 0.0
    draws = random.Random(int(os.environ.get("SIGNOFF_SEED") or 1))

    def noisy(vrefc: float) -> float:
        return vrefc + draws.gauss(0.0, sigma) if sigma else vrefc

    def decide_trip(vrefc: float) -> int:
        return channel.decide("trip", TRIM_VDD, TRIM_VDDL, code=31, srch=1,
                              vrefc=noisy(vrefc), isen_na=0.0)

    def decide_code(code: int, vrefc: float) -> int:
        return channel.decide(f"sar{code}", TRIM_VDD, TRIM_VDDL, code=code, srch=1,
                              vrefc=noisy(vrefc), isen_na=200.0)

    try:
        if argv:
            sigma, noise, gain = channel.decision_noise(TRIM_VDD, TRIM_VDDL)
            print(f"decision_noise_uv = {sigma * 1e6:.3f}")
            print(f"preamp_noise_uv = {noise * 1e6:.3f}")
            print(f"preamp_gain = {gain:.3f}")
        trim.trim(decide_trip, decide_code, log, centre=channel.vcm)
        frames = channel.readings("read", vdd, vddl, log.code, 0, READ_NA)
    except (ChannelError, ReadoutError, trim.TrimError) as err:
        print(f"trim failed: {err}", file=sys.stderr)
        return 1
    if len(frames) != len(READ_NA):
        print(f"trim failed: {len(frames)} frames read, expected {len(READ_NA)}",
              file=sys.stderr)
        return 1
    readings = {current: frames[k].reading for k, current in enumerate(READ_NA)}
    print(f"gain_mohm = {readings[100.0] / 100e-9 / 1e6:.5f}")
    print(f"code = {log.code}")
    print(f"trip_mv = {(log.trip - channel.vcm) * 1e3:.3f}")
    print(f"decisions = {len(log.trip_steps) + len(log.sar_steps)}")
    for current, reading in readings.items():
        label = f"{current * 1e3:g}p"
        gain = reading / (current * 1e-9)
        print(f"reading_{label}_uv = {reading * 1e6:.3f}")
        print(f"gain_{label}_mohm = {gain / 1e6:.5f}")
        print(f"err_{label}_pct = {(gain / TARGET - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
