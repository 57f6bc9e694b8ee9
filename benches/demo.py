"""`make demo`: the production trim at typical on the transistor channel, then a staircase from
10 pA to 1 mA and back through both ranges under the switching rule.

The trim runs as signoff's trim bench (one line a frame). While it runs, the frames that the
staircase needs in the resistive range's gears run beside it, and the range-0 frames once the
trim has set the code. Each staircase frame is simulated from its own operating point at its
current and range (the range register held there while the point is solved); the switching
rule (alcitrim.ranging) then walks the staircase on those readings, one line a frame: RANGE
changes in the frame after a reading and is taken at the frame after that, so a change shows
as two frames in the old range. The first frame after a change is not simulated here: the
switchover bench reads that. Gears read through the two-point calibration of gear 1 (zero and
200 nA); range 0 through the trimmed gain.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from typing import Dict, List, Tuple

from alcitrim import ranging, tools

from . import nodesets
from .channel import Channel, ChannelError, write_spiceinit

CONFIG = "signoff/alcitrim.toml"
NETLIST = "build/extracted/diff_core_fingers.spice"
TARGET = 2.4e6
STAIRCASE_A = [10e-12, 100e-12, 1e-9, 10e-9, 100e-9, 1e-6, 10e-6, 100e-6, 1e-3, 100e-6, 10e-6,
               1e-6, 100e-9, 10e-9, 1e-9, 100e-12, 10e-12]
CAL_A = 200e-9
WORKERS = max(1, min(7, (os.cpu_count() or 2) - 1))


class DemoError(RuntimeError):
    """The run failed or printed no usable result."""


def figures(text: str) -> Dict[str, float]:
    """The figures of signoff's line `trim tt: name=value, ...`."""
    match = re.search(r"^trim ([^:\n]+): (.+)$", text, re.M)
    if not match:
        raise DemoError("signoff printed no line of the trim bench")
    values: Dict[str, float] = {}
    for item in match.group(2).split(", "):
        name, sep, value = item.partition("=")
        if not sep:
            raise DemoError(f"garbled figure {item!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise DemoError(f"figure {name.strip()} is {value!r}, not a number") from None
    for name in ("code", "gain_mohm", "trip_mv"):
        if name not in values:
            raise DemoError(f"the trim bench printed no {name}")
    return values


def amps(value: float) -> str:
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA")):
        if abs(value) >= scale:
            return f"{value / scale:8.3f} {unit}"
    return f"{value * 1e12:8.3f} pA"


class Frames:
    """Readings and OVR of (current, range) frames, each from its own operating point."""

    def __init__(self, channel: Channel):
        self.channel = channel
        self.done: Dict[Tuple[float, int], Tuple[float, int]] = {}
        self.code = 31

    def run(self, current: float, rangecode: int) -> Tuple[float, int]:
        key = (current, rangecode)
        if key not in self.done:
            name = f"r{rangecode}_{current * 1e9:g}n".replace(".", "p")
            self.done[key] = self.channel.range_frame(name, 3.3, 1.2, self.code, rangecode,
                                                      current * 1e9)
        return self.done[key]

    def run_all(self, keys: List[Tuple[float, int]], pool: ThreadPoolExecutor) -> None:
        list(pool.map(lambda key: self.run(*key), [k for k in keys if k not in self.done]))


def predicted_gear_frames() -> List[Tuple[float, int]]:
    """The gear frames that the rule will want, from nominal readings (the walk simulates any
    other one that the real readings call for)."""
    keys = [(0.0, 1), (CAL_A, 1)]
    rangecode = 0
    for current in STAIRCASE_A:
        for _ in range(4):
            if rangecode:
                keys.append((current, rangecode))
            reading = current * ranging.transimpedance_ohm(rangecode)
            over = current > ranging.full_scale_a(rangecode) * 1.05
            after = ranging.next_range(rangecode, reading, int(over))
            if after == rangecode:
                break
            rangecode = after
    return list(dict.fromkeys(keys))


def walk(frames: Frames, gain_0: float, say) -> List[str]:
    """The staircase under the rule, a line a frame."""
    zero_1, _ = frames.run(0.0, 1)
    cal = (frames.run(CAL_A, 1)[0] - zero_1) / CAL_A
    lines, rangecode, number = [], 0, 0
    for current in STAIRCASE_A:
        while True:
            reading, ovr = frames.run(current, rangecode)
            if rangecode == 0:
                read = reading / gain_0
            else:
                read = reading / (cal / math.sqrt(10) ** (rangecode - 1))
            after = ranging.next_range(rangecode, reading, ovr)
            # this frame and the next in the same range: RANGE changes in the next, taken after
            for _ in range(2 if after != rangecode else 1):
                number += 1
                error = "   void (OVR)" if ovr else f"{(read / current - 1) * 100:+10.3f} %"
                line = (f"frame {number:3d}  {amps(current)}  range {rangecode}  "
                        f"reading {amps(read)}  {error}")
                lines.append(line)
                say(line)
            if after == rangecode:
                break
            rangecode = after
    return lines


def trim(env: Dict[str, str], progress: str) -> Dict[str, float]:
    proc = subprocess.Popen(["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--at",
                             "vcm=1.65"], env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    shown = 0
    while proc.poll() is None:
        time.sleep(1)
        shown = follow(progress, shown)
    output = proc.stdout.read()
    follow(progress, shown)
    if proc.returncode != 0:
        sys.stdout.write(output)
        raise DemoError(f"signoff sim exited {proc.returncode}")
    try:
        return figures(output)
    except DemoError:
        sys.stdout.write(output)
        raise


def follow(path: str, shown: int) -> int:
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    for line in lines[shown:]:
        print("  " + line, flush=True)
    return len(lines)


def channel_at_tt(folder: str) -> Channel:
    """The channel at typical, with the extracted core, outside signoff's runs."""
    corner = next(c for c in nodesets.corners() if c["name"] == "tt")
    header = os.path.join(folder, "header.spice")
    cells = os.path.join(folder, "cells.spice")
    with open(header, "w", encoding="ascii") as handle:
        handle.write(nodesets.header(corner) + "\n")
    with open(cells, "w", encoding="ascii") as handle:
        handle.write(nodesets.cells() + "\n")
    write_spiceinit(folder)
    return Channel(header, cells, folder)


def main(argv: List[str]) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m benches.demo",
        description="The production trim at typical on the transistor channel, then a staircase "
                    "from 10 pA to 1 mA and back through both ranges under the switching rule, "
                    "a line a frame. Run it from the project's root after `make layout` "
                    "(`make demo` does both).")
    parser.parse_args(argv)
    try:
        tools.pdk_root()
        tools.on_path("signoff")
        tools.on_path("ngspice")
    except tools.ToolError as err:
        print(f"demo: {err}", file=sys.stderr)
        return 1
    if not os.path.isfile(NETLIST):
        print(f"demo: {NETLIST} is missing: run `make layout` first (`make demo` does)",
              file=sys.stderr)
        return 1
    os.makedirs("build", exist_ok=True)
    progress = os.path.abspath(os.path.join("build", "demo-progress.log"))
    open(progress, "w").close()
    env = dict(os.environ, ALCITRIM_PROGRESS=progress, ALCITRIM_READ_NA="0 100")
    print("alcitrim demo: the production trim at tt (3.3 V, 27 C) on the transistor channel "
          "with the extracted differentiator core, one line a frame; the resistive range's "
          f"frames run beside it on {WORKERS} workers", flush=True)
    started = time.time()
    folder = tempfile.mkdtemp(prefix="demo-", dir=os.path.abspath("build"))
    try:
        frames = Frames(channel_at_tt(folder))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            gears = pool.submit(frames.run_all, predicted_gear_frames(), pool)
            values = trim(env, progress)
            frames.code = int(values["code"])
            gain_0 = values["gain_mohm"] * 1e6
            print(f"trimmed code {frames.code}, comparator trip {values['trip_mv']:+.3f} mV from "
                  f"VCM, gain at 100 nA {gain_0 / 1e6:.4f} MOhm "
                  f"({(gain_0 / TARGET - 1) * 100:+.2f} %)", flush=True)
            range_0 = [(c, 0) for c in STAIRCASE_A if c <= 1e-6]
            frames.run_all(range_0, pool)
            gears.result()
        print("staircase under the switching rule (each frame from its operating point; "
              "gears through gear 1's two-point calibration):", flush=True)
        walk(frames, gain_0, lambda line: print(line, flush=True))
    except (DemoError, ChannelError, OSError, ranging.RangingError) as err:
        print(f"demo: {err}", file=sys.stderr)
        return 1
    print(f"{time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
