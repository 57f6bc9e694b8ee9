"""signoff command bench "loop": each amplifier's loop gain in place, by Tian's method.

The loop of each amplifier closes inside its leaf cell (int_amp through C1 and the reset
switch inside integrator; diff_amp through the trim ladder and Cf inside diff_core), so the
bench breaks it in its own copy of the cells ($SIGNOFF_NETLIST): the amplifier instance's
output is moved to a new node, and a Tian probe (a series voltage source and a shunt current
source, both AC-only) joins it to the original net. Every other block stays in place: the
whole channel, the sensor's 100 pF, the 5 pF load (architecture section 7, design review DR4).

Cases: int_amp in reset (RST = 1) and integrate (RST = 0, with the noise bench's noiseless
20 GOhm DC path across C1); diff_amp in both phases at codes 0, 32 and 63. Two AC runs each
(voltage, then current injection); T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)).
The phase margin of a case is the least 180 + phase(T) over every unity crossing of |T|.
Prints pm_int_deg and pm_diff_deg (the locked rows' figures, worst case of each amplifier)
and each case's margin and crossover. Exits non-zero if a run fails or |T| never crosses 1.
"""

from __future__ import annotations

import cmath
import math
import os
import re
import sys
from typing import Dict, List, Tuple

from . import readout
from .channel import Channel, ChannelError

# tag: (leaf cell, amplifier subcircuit, the leaf cell's instance path in the bench)
AMPS = {"int": ("integrator", "int_amp", "xdut.xint"),
        "dif": ("diff_core", "diff_amp", "xdut.xdiff")}
CASES: List[Tuple[str, str, int, int]] = [  # (name, amplifier, rst, code)
    ("int_reset", "int", 1, 31), ("int_integrate", "int", 0, 31),
] + [(f"dif_{phase}_c{code}", "dif", rst, code)
     for code in (0, 32, 63) for phase, rst in (("reset", 1), ("integrate", 0))]


def _logical_lines(text: str) -> List[str]:
    lines: List[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def break_loop(netlist: str, cell: str, amp: str, tag: str) -> str:
    """Move the output of `amp`'s instance in subcircuit `cell` to a new node and join it to
    the old net through a Tian probe, vlp_<tag> in series and ilp_<tag> in shunt, both with no
    AC value until the bench's `alter` gives one."""
    lines = _logical_lines(netlist)
    ports = None
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == amp:
            ports = [f.lower() for f in fields[2:] if "=" not in f]
    if not ports or "out" not in ports:
        raise ChannelError(f"no subcircuit {amp} with a port OUT in the netlist")
    out_index = ports.index("out")
    inside, done, result = False, False, []
    for line in lines:
        fields = line.split()
        low = [f.lower() for f in fields]
        if low[:1] == [".subckt"] and len(low) > 1:
            inside = low[1] == cell
        elif low[:1] == [".ends"]:
            inside = False
        if inside and low and low[0].startswith("x") and amp in low and not done:
            nodes = fields[1:1 + len(ports)]
            if len(nodes) != len(ports) or low[1 + len(ports)] != amp:
                raise ChannelError(f"{cell}: cannot read the instance line {line!r}")
            net = nodes[out_index]
            nodes[out_index] = f"lp_{tag}_x"
            result.append(" ".join([fields[0]] + nodes + fields[1 + len(ports):]))
            result.append(f"vlp_{tag} lp_{tag}_x {net} dc 0 ac 0")
            result.append(f"ilp_{tag} 0 lp_{tag}_x dc 0 ac 0")
            done = True
            continue
        result.append(line)
    if not done:
        raise ChannelError(f"no instance of {amp} inside {cell}")
    return "\n".join(result) + "\n"


def phase_margin(freq: List[float], gain: List[complex]) -> Tuple[float, float]:
    """(least phase margin, its crossover frequency) over the unity crossings of |T|.

    T is positive at low frequency in a negative-feedback loop, so the margin is 180 degrees
    plus T's phase, unwrapped from the first point."""
    phase, last = [], None
    for t in gain:
        p = math.degrees(cmath.phase(t))
        if last is not None:
            p += 360 * round((last - p) / 360)
        phase.append(p)
        last = p
    margins = []
    for i in range(1, len(freq)):
        a, b = abs(gain[i - 1]), abs(gain[i])
        if a > 0 and b > 0 and (a - 1) * (b - 1) <= 0 and a != b:
            w = math.log(a) / (math.log(a) - math.log(b))
            f = freq[i - 1] * (freq[i] / freq[i - 1]) ** w
            margins.append((180 + phase[i - 1] + w * (phase[i] - phase[i - 1]), f))
    if not margins:
        raise ChannelError("|T| never crosses 1 in the swept band")
    return min(margins)


def main() -> int:
    channel = Channel.from_environment()
    with open(channel.netlist, encoding="ascii") as handle:
        netlist = handle.read()
    for tag, (cell, amp, _) in AMPS.items():
        netlist = break_loop(netlist, cell, amp, tag)
    broken = os.path.join(channel.workdir, "cells_broken.spice")
    with open(broken, "w", encoding="ascii") as handle:
        handle.write("* the leaf cells with both amplifiers' loops broken by Tian probes\n")
        handle.write(netlist)
    channel.netlist = broken

    control = []
    files: Dict[str, str] = {}
    for name, tag, rst, code in CASES:
        path = AMPS[tag][2]
        for inject in ("v", "i"):
            # one parameter a command: ngspice's alterparam takes only the first of several
            control.append(f"alterparam rstdc={rst}")
            control.append(f"alterparam code={code}")
            control.append("reset")
            control.append(f"alter {inject}.{path}.{inject}lp_{tag} acmag=1")
            control.append("ac dec 20 1 1g")
            if inject == "v":
                control.append("set vplot = $curplot")
            control.append(f"let vx_{inject} = v({path}.lp_{tag}_x)")
            control.append(f"let ix_{inject} = i(v.{path}.vlp_{tag})")
        first = "{$vplot}"
        control.append(f"let tl = -1/(1-1/(2*({first}.ix_v*vx_i-{first}.vx_v*ix_i)"
                       f"+{first}.vx_v+ix_i))")
        data = os.path.join(channel.workdir, f"loop_{name}.dat")
        files[name] = data
        control.append(f"wrdata {data} real(tl) imag(tl)")
    head = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    params = dict(vdd=float(os.environ["SIGNOFF_VDD"]), vddl=float(os.environ["SIGNOFF_VDDL"]),
                  code=31, srch=0, vrefc=1.65, strobe=0, rstdc=1, ramp=0)
    try:
        channel.run("loop", params, "dc 0", "\n".join(head + control),
                    extra="rdcpath in xdut.v1 20g noisy=0")
        results = {}
        for name, path in files.items():
            trace = readout.read_wrdata(path)
            gains = [complex(a, b) for a, b in zip(trace["real(tl)"], trace["imag(tl)"])]
            results[name] = phase_margin(trace.scale, gains)
    except (ChannelError, readout.ReadoutError) as err:
        print(f"loop failed: {err}", file=sys.stderr)
        return 1
    for name, (pm, fc) in results.items():
        print(f"pm_{name}_deg = {pm:.2f}")
        print(f"fc_{name}_khz = {fc / 1e3:.2f}")
    print(f"pm_int_deg = {min(v[0] for k, v in results.items() if k.startswith('int')):.2f}")
    print(f"pm_diff_deg = {min(v[0] for k, v in results.items() if k.startswith('dif')):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
