"""signoff command bench "loop": each amplifier's loop gain in the channel, by Tian's method."""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from typing import Callable, Dict, List, Optional, Sequence, Tuple

from alcitrim import readout
from .channel import Channel, ChannelError
from .netlist import logical_lines
from .nodesets import guess_lines, node_values

MOS_MODEL = re.compile(r"sg13_(?:hv|lv)_[np]mos$", re.I)

# R per code with the half unit in (architecture, section 3)
R_FIXED, R_UNIT = 0.9e6, 9.524e3

# core_loop's bench (diff_core alone, no nodesets): the direct Newton solve does not converge
# from zero and ngspice falls back to gmin stepping every time, so start there; Sparse, not
# the configuration's KLU. Both were chosen on this file's channel deck before it had
# nodesets (gmin stepping first was 3 to 7 times faster; KLU took 1.5 to 2.3 times as long).
OP_OPTIONS = ".option noopiter sparse"

# signal cases (design review DR16): V1 through the 20 GOhm DC path, OUT through a sink on X
V1_SWING, OUT_SWING = 1.1, 0.5
R_DCPATH = 20e9


@dataclass
class Case:
    name: str
    amp: str               # "int" or "dif"
    rst: int
    code: int
    signal: bool = False


CASES: List[Case] = [Case("int_reset", "int", 1, 31), Case("int_integrate", "int", 0, 31),
                     Case("int_integrate_signal", "int", 0, 31, True)] + [
    Case(f"dif_{phase}_c{code}", "dif", rst, code, signal)
    for code in (0, 32, 63)
    for phase, rst, signal in (("reset", 1, False), ("integrate", 0, False),
                               ("integrate_signal", 0, True))]

# the cell that closes each amplifier's loop, by its instance path in the bench
PATHS = {"int": "xdut.xint", "dif": "xdut.xdiff"}


def subcircuit_ports(lines: Sequence[str], name: str) -> List[str] | None:
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return [f.lower() for f in fields[2:] if "=" not in f]
    return None


def subcircuit_span(lines: Sequence[str], name: str) -> Tuple[int, int]:
    """Indices of the .subckt line of `name` and of its .ends line."""
    start = None
    for index, line in enumerate(lines):
        low = [f.lower() for f in line.split()]
        if start is None and len(low) > 1 and low[0] == ".subckt" and low[1] == name:
            start = index
        elif start is not None and low[:1] == [".ends"]:
            return start, index
    raise ChannelError(f"no subcircuit {name} in the netlist")


def add_to_cell(netlist: str, cell: str, new: Sequence[str]) -> str:
    """`new` lines added at the end of subcircuit `cell`."""
    lines = logical_lines(netlist)
    _, end = subcircuit_span(lines, cell)
    lines[end:end] = list(new)
    return "\n".join(lines) + "\n"


def probe_lines(tag: str, node: str, net: str) -> List[str]:
    """Tian's probe: the series source from the probe node to the loop's other side, the
    shunt source into the probe node; both get their AC value from the bench's `alter`."""
    return [f"vlp_{tag} {node} {net} dc 0 ac 0", f"ilp_{tag} 0 {node} dc 0 ac 0"]


def break_at_output(netlist: str, cell: str, amp: str, tag: str) -> str:
    """Move the output of `amp`'s instance inside `cell` onto the probe node lp_<tag>_x."""
    lines = logical_lines(netlist)
    ports = subcircuit_ports(lines, amp)
    if not ports or "out" not in ports:
        raise ChannelError(f"no subcircuit {amp} with a port OUT in the netlist")
    start, end = subcircuit_span(lines, cell)
    node = f"lp_{tag}_x"
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) > len(ports) + 1 and fields[0][0] in "xX" \
                and fields[1 + len(ports)].lower() == amp:
            nodes = fields[1:1 + len(ports)]
            net = nodes[ports.index("out")]
            nodes[ports.index("out")] = node
            lines[index] = " ".join([fields[0]] + nodes + fields[1 + len(ports):])
            lines[end:end] = probe_lines(tag, node, net)
            return "\n".join(lines) + "\n"
    raise ChannelError(f"no instance of {amp} inside {cell}")


def break_at_input(netlist: str, cell: str, amp: str, port: str, net: str,
                   tag: str) -> Tuple[str, int]:
    """Move the amplifier's inverting input inside `cell` off `net` onto the probe node
    lp_<tag>_x. In the schematic that is the `port` connection of `amp`'s instance; in a flat
    extraction, every MOS gate on `net` (or on one of its pieces, net__N). Returns the netlist
    and the number of connections moved."""
    lines = logical_lines(netlist)
    start, end = subcircuit_span(lines, cell)
    ports = subcircuit_ports(lines, amp)
    if ports and port.lower() not in ports:
        raise ChannelError(f"subcircuit {amp} has no port {port}")
    net = net.lower()
    node = f"lp_{tag}_x"
    moved = 0
    for index in range(start + 1, end):
        fields = lines[index].split()
        if not fields or fields[0][0] not in "xX":
            continue
        if ports and len(fields) > len(ports) + 1 and fields[1 + len(ports)].lower() == amp:
            position = 1 + ports.index(port.lower())
            if fields[position].lower() != net:
                raise ChannelError(f"{cell}: {amp}'s {port} is on {fields[position]}, "
                                   f"not on {net}")
        elif len(fields) > 5 and MOS_MODEL.match(fields[5]):
            position = 2   # d g s b
            gate = fields[position].lower()
            if gate != net and not gate.startswith(net + "__"):
                continue
        else:
            continue
        fields[position] = node
        lines[index] = " ".join(fields)
        moved += 1
    if not moved:
        raise ChannelError(f"{cell}: neither an instance of {amp} nor a MOS gate on {net}")
    lines[end:end] = probe_lines(tag, node, net)
    return "\n".join(lines) + "\n", moved


def tian_control(path: str, tag: str, data: str, setup: Sequence[str]) -> List[str]:
    """ngspice lines for one case: an AC run with voltage injection, one with current
    injection, T = -1 / (1 - 1 / (2 (i_v v_i - v_v i_i) + v_v + i_i)) written to `data`.
    `setup` runs before each AC run (the case's DC sources)."""
    control: List[str] = []
    for inject, other in (("v", "i"), ("i", "v")):
        control += list(setup)
        control.append(f"alter {inject}.{path}.{inject}lp_{tag} acmag=1")
        control.append(f"alter {other}.{path}.{other}lp_{tag} acmag=0")
        # ten points a decade, half the cost of twenty: at tt every margin stayed within
        # 0.1 deg of the twenty-point run (both on the extracted core, 2026-12-20)
        control.append("ac dec 10 1 1g")
        if inject == "v":
            control.append("set vplot = $curplot")
        control.append(f"let vx_{inject} = v({path}.lp_{tag}_x)")
        control.append(f"let ix_{inject} = i(v.{path}.vlp_{tag})")
    first = "{$vplot}"
    control.append(f"let tl = -1/(1-1/(2*({first}.ix_v*vx_i-{first}.vx_v*ix_i)"
                   f"+{first}.vx_v+ix_i))")
    control.append(f"wrdata {data} real(tl) imag(tl)")
    return control


def phase_margin(freq: Sequence[float], gain: Sequence[complex]) -> Tuple[float, float]:
    """(least phase margin, its crossover frequency) over the unity crossings of |T|.

    T is positive at low frequency in a negative-feedback loop, so the margin is 180 degrees
    plus T's phase, unwrapped from the first point."""
    if len(freq) != len(gain) or len(freq) < 2:
        raise ChannelError(f"{len(freq)} frequencies against {len(gain)} loop gains")
    phase, last = [], None
    for t in gain:
        p = math.degrees(math.atan2(t.imag, t.real))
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


def worst(results: Dict[str, Tuple[float, float]], prefix: str) -> float:
    """The least margin over the cases whose names start with `prefix`."""
    margins = [pm for name, (pm, _) in results.items() if name.startswith(prefix)]
    if not margins:
        raise ChannelError(f"no case {prefix}*")
    return min(margins)


def ladder_r(code: int) -> float:
    return R_FIXED + (code + 0.5) * R_UNIT


def read_margins(files: Dict[str, str]) -> Dict[str, Tuple[float, float]]:
    results = {}
    for name, path in files.items():
        trace = readout.read_wrdata(path)
        gains = [complex(a, b) for a, b in zip(trace["real(tl)"], trace["imag(tl)"])]
        results[name] = phase_margin(trace.scale, gains)
    return results


def operating_points(points: Dict[str, str], v1_node: str = "xdut.v1") -> List[str]:
    """V1 and OUT of each case at signal, from the operating point that wrnodev wrote for it
    (the log's echo of them can be split by a note that ngspice writes to stderr)."""
    found = []
    for name, path in points.items():
        values = node_values(path)
        for node, key in (("v1", v1_node), ("out", "out")):
            value = values.get(key, math.nan)
            if not math.isfinite(value):
                raise ChannelError(f"no operating point {node}_{name}_v in {path}")
            found.append(f"{node}_{name}_v = {value:.4f}")
    return found


def measure(label: str, run: Callable[[], str], files: Dict[str, str],
            signal_points: Dict[str, str],
            v1_node: str = "xdut.v1") -> Optional[Dict[str, Tuple[float, float]]]:
    """Runs the deck, reads each case's margins from its file and prints them with the
    operating points that the cases at signal reached; None (and a line on stderr) when the
    run or a file fails."""
    try:
        run()
        results = read_margins(files)
        points = operating_points(signal_points, v1_node)
    except (ChannelError, readout.ReadoutError) as err:
        print(f"{label} failed: {err}", file=sys.stderr)
        return None
    print_results(results)
    for point in points:
        print(point)
    return results


def print_results(results: Dict[str, Tuple[float, float]]) -> None:
    for name, (pm, fc) in results.items():
        print(f"pm_{name}_deg = {pm:.2f}")
        print(f"fc_{name}_khz = {fc / 1e3:.2f}")


def main() -> int:
    channel = Channel.from_environment()
    with open(channel.netlist, encoding="ascii") as handle:
        netlist = handle.read()
    try:
        netlist = break_at_output(netlist, "integrator", "int_amp", "int")
        netlist, moved = break_at_input(netlist, "diff_core", "diff_amp", "inn", "x", "dif")
        # the at-signal cases' stand-in for Cs x dV1/dt out of X
        netlist = add_to_cell(netlist, "diff_core", ["isig_dif x 0 dc 0"])
    except ChannelError as err:
        print(f"loop failed: {err}", file=sys.stderr)
        return 1
    print(f"diff_amp's inverting input: {moved} connection(s) moved onto the probe")
    broken = os.path.join(channel.workdir, "cells_broken.spice")
    with open(broken, "w", encoding="ascii") as handle:
        handle.write("* the leaf cells with both amplifiers' loops broken by Tian probes\n")
        handle.write(netlist)
    channel.netlist = broken

    params = dict(vdd=float(os.environ["SIGNOFF_VDD"]), vddl=float(os.environ["SIGNOFF_VDDL"]),
                  code=31, srch=0, vrefc=1.65, strobe=0, rstdc=1, ramp=0)
    head = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    dc_path = f"rdcpath in xdut.v1 {R_DCPATH:g} noisy=0"
    files: Dict[str, str] = {}

    def setup_of(case: Case) -> List[str]:
        iin = V1_SWING / R_DCPATH * 1e9 if case.signal else 0.0
        xsink = OUT_SWING / ladder_r(case.code) if case.signal else 0.0
        # an alterparam does not reach a source inside a subcircuit after `reset`: alter it
        return [f"alter viset dc={iin!r}", f"alter i.xdut.xdiff.isig_dif dc={xsink!r}"]

    def rebuild(case: Case, built: Tuple[int, int]) -> List[str]:
        # the circuit is built again (alterparam, reset: 0.9 s each) only where RST's level
        # or the code changes; the margins and every trace were the same to the last digit
        # with a reset before each analysis (tt, 2026-12-21). One parameter a command:
        # ngspice's alterparam takes only the first of several
        if (case.rst, case.code) == built:
            return []
        return [f"alterparam rstdc={case.rst}", f"alterparam code={case.code}", "reset"]

    # The cases at rest, in one deck: their operating points start from the harness's
    # nodesets (through frame.spice) and converge directly, so the configuration's KLU serves
    # (82 s at tt against Sparse's 122 s, the same margins in every case, `signoff sim`,
    # 2026-12-20).
    control: List[str] = []
    built = (params["rstdc"], params["code"])
    for case in [c for c in CASES if not c.signal]:
        control += rebuild(case, built)
        built = (case.rst, case.code)
        files[case.name] = os.path.join(channel.workdir, f"loop_{case.name}.dat")
        control += tian_control(PATHS[case.amp], case.amp, files[case.name], setup_of(case))
    # The cases at signal lie far from those guesses (V1 1.1 V under VCM, OUT 0.5 V over
    # it), and each of their three operating points (one printed, one for each AC run) fell
    # back to gmin stepping: about 40 s a case at tt. So one deck solves each case's point
    # once and writes it (wrnodev), and each case's AC runs start from its own point: every
    # node that the harness guesses gets the case's value instead, so that no guess of the
    # rest state is left beside them (with the pins left at the rest state's guesses the
    # differentiator's cases found no operating point at all, and the integrator case's point
    # served the differentiator's cases no better). The margins were the same to the last
    # digit, in 115 s at tt against 148 s (`signoff sim`, 2026-12-21).
    signal = [c for c in CASES if c.signal]
    points = {c.name: os.path.join(channel.workdir, f"loop_{c.name}.ic") for c in signal}
    ops: List[str] = []
    built = (params["rstdc"], params["code"])
    for case in signal:
        ops += rebuild(case, built)
        built = (case.rst, case.code)
        ops += setup_of(case) + ["op", f"wrnodev {points[case.name]}"]

    def run_all() -> str:
        text = channel.run("loop", params, "dc 0", "\n".join(head + control), extra=dc_path)
        text += channel.run("loop_signal_ops", params, "dc 0", "\n".join(head + ops),
                            extra=dc_path)
        for case in signal:
            files[case.name] = os.path.join(channel.workdir, f"loop_{case.name}.dat")
            own = dict(params, rstdc=case.rst, code=case.code)
            lines = tian_control(PATHS[case.amp], case.amp, files[case.name], setup_of(case))
            text += channel.run(f"loop_{case.name}", own, "dc 0", "\n".join(head + lines),
                                extra="\n".join([dc_path, *guesses(points[case.name])]))
        return text

    results = measure("loop", run_all, files, points)
    if results is None:
        return 1
    print(f"pm_int_deg = {worst(results, 'int'):.2f}")
    print(f"pm_diff_deg = {worst(results, 'dif'):.2f}")
    return 0


def guesses(path: str) -> List[str]:
    """The starting guesses of a case at signal: its own operating point, as wrnodev wrote it,
    for every node that the harness guesses."""
    lines = guess_lines(node_values(path))
    if not lines:
        raise ChannelError(f"{path}: no node voltages to guess from")
    return lines

if __name__ == "__main__":
    sys.exit(main())
