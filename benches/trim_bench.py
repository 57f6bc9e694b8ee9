"""signoff command bench "trim": the production trim search on the transistor channel and the
trimmed gain at 100 nA; with --decision-noise (trim_noise) each decision sees its own noise."""

from __future__ import annotations

import os
import random
import sys

from alcitrim import trim
from .channel import Channel, ChannelError
from alcitrim.readout import ReadoutError

TRIM_VDD, TRIM_VDDL = 3.3, 1.2
TARGET = 2.4e6
# the trimmed channel at zero input (its offset), across the range, and at 100 nA (the row);
# the runs at VCM 1.60 and 1.70 V and with decision noise feed rows of the 100 nA gain alone
READ_NA = [0.0, 0.01, 1.0, 100.0, 200.0]
READ_NA_GAIN = [100.0]


def say(line: str) -> None:
    """A line a frame while the bench runs: to stderr, and to the file that `make demo`
    follows (ALCITRIM_PROGRESS), since signoff shows a command's output only at its end."""
    print(line, file=sys.stderr, flush=True)
    path = os.environ.get("ALCITRIM_PROGRESS")
    if path:
        with open(path, "a", encoding="ascii") as handle:
            handle.write(line + "\n")


def read_currents(gain_only: bool = False) -> list:
    text = os.environ.get("ALCITRIM_READ_NA")
    if not text:
        return READ_NA_GAIN if gain_only else READ_NA
    try:
        currents = [float(word) for word in text.split()]
    except ValueError:
        raise ValueError(f"ALCITRIM_READ_NA {text!r} is not a list of currents in nA") from None
    if 100.0 not in currents or any(c < 0 for c in currents):
        raise ValueError(f"ALCITRIM_READ_NA {text!r} must hold 100 and no negative current")
    return currents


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
        comp = channel.decide("trip", TRIM_VDD, TRIM_VDDL, code=31, srch=1,
                              vrefc=noisy(vrefc), isen_na=0.0)
        say(f"frame {channel.runs:2d}: trip search, VREFC = {vrefc:.5f} V, COMP = {comp}")
        return comp

    def decide_code(code: int, vrefc: float) -> int:
        comp = channel.decide(f"sar{code}", TRIM_VDD, TRIM_VDDL, code=code, srch=1,
                              vrefc=noisy(vrefc), isen_na=200.0)
        say(f"frame {channel.runs:2d}: search at 200 nA, code {code:2d}, COMP = {comp}")
        return comp

    try:
        if argv:
            sigma, noise, gain = channel.decision_noise(TRIM_VDD, TRIM_VDDL)
            print(f"decision_noise_uv = {sigma * 1e6:.3f}")
            print(f"preamp_noise_uv = {noise * 1e6:.3f}")
            print(f"preamp_gain = {gain:.3f}")
        currents = read_currents(gain_only=bool(argv) or "SIGNOFF_VCM" in os.environ)
        trim.trim(decide_trip, decide_code, log, centre=channel.vcm)
        say(f"code {log.code}; reading {len(currents)} frames at "
            + ", ".join(f"{c:g}" for c in currents) + " nA")
        frames = channel.readings("read", vdd, vddl, log.code, 0, currents)
    except (ChannelError, ReadoutError, trim.TrimError, ValueError) as err:
        say(f"trim failed: {err}")
        return 1
    if len(frames) != len(currents):
        say(f"trim failed: {len(frames)} frames read, expected {len(currents)}")
        return 1
    readings = {current: frames[k].reading for k, current in enumerate(currents)}
    print(f"gain_mohm = {readings[100.0] / 100e-9 / 1e6:.5f}")
    print(f"code = {log.code}")
    print(f"trip_mv = {(log.trip - channel.vcm) * 1e3:.3f}")
    print(f"decisions = {len(log.trip_steps) + len(log.sar_steps)}")
    for current, reading in readings.items():
        label = f"{current * 1e3:g}p"
        gain = reading / (current * 1e-9) if current else 0.0
        print(f"reading_{label}_uv = {reading * 1e6:.3f}")
        if not current:
            continue
        print(f"gain_{label}_mohm = {gain / 1e6:.5f}")
        print(f"err_{label}_pct = {(gain / TARGET - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
