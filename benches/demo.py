"""`make demo`: the production trim at typical on the transistor channel, then its readings."""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from typing import Dict, List, Tuple

CONFIG = "signoff/alcitrim.toml"
CURRENTS_NA = [0.0, 0.01, 0.1, 1.0, 10.0, 100.0, 200.0]
TARGET = 2.4e6
NETLIST = "build/extracted/diff_core_fingers.spice"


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


def readings(values: Dict[str, float]) -> List[Tuple[float, float]]:
    """(current in A, reading in V) for every current read, zero first."""
    rows = []
    for name, value in values.items():
        match = re.fullmatch(r"reading_([0-9.e+-]+)p_uv", name)
        if match:
            rows.append((float(match.group(1)) * 1e-12, value * 1e-6))
    if not rows or rows[0][0] != 0.0:
        raise DemoError("no zero-input reading: the offset cannot be shown apart")
    return sorted(rows)


def amps(value: float) -> str:
    if abs(value) >= 1e-9:
        return f"{value * 1e9:9.3f} nA"
    return f"{value * 1e12:9.3f} pA"


def tidy(value: float) -> float:
    """Rounded to the printed digits, so that a rounding residue prints as +0.000, not -0.000."""
    return round(value, 3) + 0.0


def table(values: Dict[str, float]) -> List[str]:
    rows = readings(values)
    offset = rows[0][1] / TARGET
    lines = [f"trimmed code {values['code']:.0f}, comparator trip {values['trip_mv']:+.3f} mV "
             f"from VCM, gain at 100 nA {values['gain_mohm']:.4f} MOhm "
             f"({(values['gain_mohm'] * 1e6 / TARGET - 1) * 100:+.2f} %)",
             f"offset (zero input) {offset * 1e12:+.3f} pA; each reading is OUT's step over "
             "2.4 MOhm",
             f"{'current':>12} {'reading':>12} {'error':>11} {'error':>9} {'less offset':>11}"]
    for current, reading in rows[1:]:
        read = reading / TARGET
        error = read - current
        lines.append(f"{amps(current):>12} {amps(read):>12} {error * 1e12:+8.3f} pA "
                     f"{error / current * 100:+8.3f} % {tidy((error - offset) / current * 100):+9.3f} %")
    return lines


def main() -> int:
    if not os.path.isfile(NETLIST):
        print(f"demo: {NETLIST} is missing: run `make layout` first (`make demo` does)",
              file=sys.stderr)
        return 1
    os.makedirs("build", exist_ok=True)
    progress = os.path.abspath(os.path.join("build", "demo-progress.log"))
    open(progress, "w").close()
    env = dict(os.environ, ALCITRIM_PROGRESS=progress,
               ALCITRIM_READ_NA=" ".join(f"{c:g}" for c in CURRENTS_NA))
    print("alcitrim demo: the production trim at tt (3.3 V, 27 C) on the transistor channel "
          "with the extracted differentiator core, one line a frame", flush=True)
    started = time.time()
    # one run: the bench's own VCM rows would add runs at 1.60 and 1.70 V
    proc = subprocess.Popen(["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--at", "vcm=1.65"],
                            env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    shown = 0
    while proc.poll() is None:
        time.sleep(1)
        shown = follow(progress, shown)
    output = proc.stdout.read()
    follow(progress, shown)
    if proc.returncode != 0:
        sys.stdout.write(output)
        print(f"demo: signoff sim exited {proc.returncode}", file=sys.stderr)
        return 1
    try:
        lines = table(figures(output))
    except DemoError as err:
        sys.stdout.write(output)
        print(f"demo: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"{time.time() - started:.0f} s")
    return 0


def follow(path: str, shown: int) -> int:
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    for line in lines[shown:]:
        print("  " + line, flush=True)
    return len(lines)


if __name__ == "__main__":
    sys.exit(main())
