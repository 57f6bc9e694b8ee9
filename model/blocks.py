"""Block runs that give the real-number model its parameters."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import Callable, Dict, List, Sequence, Tuple

from benches.channel import ChannelError

# ladder states (code, SEARCH): the MSB's segment alone (also the AC runs' state), every
# switch closed with the half unit shorted, the half unit in, then the other segments
STATES: List[Tuple[int, int]] = [(32, 1), (0, 1), (0, 0), (1, 1), (2, 1), (4, 1), (8, 1),
                                 (16, 1)]
AC_STATE = (32, 1)
# a node of this name (no OSDI inner node) takes a starting guess
GUESSABLE = re.compile(r"^[a-z0-9_.]+$")
F_AC = 10.0
PROBE_A = 50e-9
DC_PATH_OHM = 20e9
# the comparator's reference at the sweep's first point and from its second on, from VCM
CMP_STEP_V = (-2e-3, 2e-3)
# floor: the integrator with a DC feedback resistor takes a current that walks V1 from VCM
# down by FLOOR_SWING_V over the state sweep; where its gain over the swing falls to
# FLOOR_GAIN, the ramp's slope, and the reading, fall by about 1 % (1 + C_IN/C1 is about 12).
# Driven onto the rail itself, the integrator at fast and 0 C solved to a false state.
FLOOR_FEEDBACK_OHM = 10e6
FLOOR_SWING_V = 1.5
FLOOR_GAIN = 1200.0
T_SAMPLE_S = 49.5e-6
STRIPS = [1, 2, 4, 8, 16, 32]
HALF_STRIPS = 2

VALUE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)


class BlockError(ChannelError):
    """A block run that printed nothing usable, or values that make no sense."""


def header_variant(text: str, temp: float | None = None, mismatch: bool = False,
                   seed: int | None = None) -> str:
    """The corner's header with its temperature replaced, or with the kit's mismatch
    sections of the MOS, resistor, capacitor and HBT libraries and a fixed seed, as signoff
    writes a mismatch sample."""
    out = []
    found_temp = found_seed = switched = False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".temp") and temp is not None:
            line = f".temp {temp!r}"
            found_temp = True
        elif low.startswith(".lib") and mismatch:
            parts = line.split()
            if len(parts) == 3 and re.match(r"(mos|res|cap|hbt)_", parts[2].lower()):
                if not parts[2].lower().endswith("_mismatch"):
                    line = f"{parts[0]} {parts[1]} {parts[2]}_mismatch"
                switched = True
        elif low.startswith(".option") and seed is not None and "seed=" in low:
            line = re.sub(r"seed=\S+", f"seed={seed}", line, flags=re.I)
            found_seed = True
        out.append(line)
    if temp is not None and not found_temp:
        out.append(f".temp {temp!r}")
    if seed is not None and not found_seed:
        out.append(f".option seed={seed}")
    if mismatch and not switched:
        raise BlockError("the corner's header has no library section to switch to mismatch")
    return "\n".join(out) + "\n"


def _table(points: Sequence[float]) -> str:
    """A pwl() of the state sweep: POINTS[j] at state j."""
    return "pwl(v(state), " + ", ".join(f"{j}, {v!r}" for j, v in enumerate(points)) + ")"


def _dc_values(t_index: int, point: Callable[[int], int], ladders: int, fronts: int,
               vcm: float, floor: bool) -> List[str]:
    """Prints of one temperature's stretch of the state sweep; POINT(j) is state j's index
    in the sweep's vectors."""
    control = []

    def value(name: str, expression: str) -> None:
        control.extend([f"let {name} = {expression}", f"print {name}"])

    zero, one = point(0), point(1)
    for k in range(ladders):
        for s_index in range(len(STATES)):
            low, high = point(2 * s_index), point(2 * s_index + 1)
            value(f"r_{t_index}_{s_index}_{k}",
                  f"(v(xd{k}.x)[{high}] - v(outd{k})[{high}] - v(xd{k}.x)[{low}]"
                  f" + v(outd{k})[{low}]) / {2 * PROBE_A!r}")
        value(f"outoff_{t_index}_{k}", f"(v(outd{k})[{zero}] + v(outd{k})[{one}]) / 2 - {vcm!r}")
    for k in range(fronts):
        value(f"leak_{t_index}_{k}", f"(v(ini{k})[{zero}] - v(v1i{k})[{zero}]) / {DC_PATH_OHM!r}")
        value(f"cmpd0_{t_index}_{k}", f"v(xc{k}.op)[{zero}] - v(xc{k}.om)[{zero}]")
        value(f"cmpd1_{t_index}_{k}", f"v(xc{k}.op)[{one}] - v(xc{k}.om)[{one}]")
    if floor:
        for j in range(2 * len(STATES)):
            value(f"floorv1_{t_index}_{j}", f"v(v1fl)[{point(j)}]")
            value(f"floorin_{t_index}_{j}", f"v(infl)[{point(j)}]")
    return control


def guesses(path: str, ladders: int, fronts: int, floor: bool) -> List[str]:
    """Starting guesses from ngspice's wrnodev file of a deck with one instance of each block:
    instance 0's values for every instance, the floor instance's as they are. Nodes that a
    source holds and OSDI's inner nodes are left out."""
    found: Dict[str, float] = {}
    with open(path, encoding="ascii") as handle:
        for line in handle:
            match = re.match(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", line.strip(), re.I)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise BlockError(f"{path}: no node voltages")
    lines = []
    for node, value in sorted(found.items()):
        if not GUESSABLE.match(node):
            continue
        ladder = re.match(r"^(xd0\.|outd0$|v1d0$|ibd0$)", node)
        front = re.match(r"^(xi0\.|xc0\.|ini0$|v1i0$|ibi0$|ibc0$|compc0$)", node)
        if ladder or front:
            stem = node.replace("0", "{k}", 1)
            for k in range(ladders if ladder else fronts):
                lines.append(f".nodeset v({stem.format(k=k)})={value:.6g}")
        elif floor and re.match(r"^(xfl\.|infl$|v1fl$|ibfl$)", node):
            lines.append(f".nodeset v({node})={value:.6g}")
    return lines


def deck(header: str, netlist: str, vdd: float, vcm: float, ladders: int, fronts: int,
         floor: bool, sweeps: Sequence[Sequence[float]], ac_temp: float | None,
         guess_lines: Sequence[str] = (), nodes_out: str | None = None,
         first_index: int = 0) -> str:
    """LADDERS instances of diff_core and FRONTS of the integrator and the comparator, each
    its own mismatch draw where the header has them. Each of SWEEPS is one DC sweep over
    its temperatures (an even grid); AC_TEMP, if given, is the AC run's temperature.
    NODES_OUT receives the node voltages at the first sweep's last point (the AC state).
    Printed names number the temperatures from FIRST_INDEX on, so that two runs' values
    can be merged.

    Ladder: a probe current into X can only leave through the ladder (diff_core's loop holds
    X), so R = d(V(X) - V(OUT))/dI, as in the ladder bench. One DC sweep of a state source
    sets the code, SEARCH and the probe current of +-50 nA for every ladder state in turn,
    so that each point starts from the one before:
    the kit's OSDI models have no Newton limiting, and a fresh operating point without
    starting guesses falls back to gmin stepping. R x Cs: V1 driven, -Im(OUT/V1)/w at 10 Hz.
    C1: the integrator in integrate with the electrode and Cs as its loads, a noiseless
    20 GOhm DC path across C1, and -Im(I/V1)/w at 10 Hz. The imaginary parts keep what a
    50 us ramp sees (the amplifiers' DC loop gain) and drop the DC path's conductance. At
    zero signal: OUT - VCM of diff_core (its reset level), the integrator's input leakage
    (the current in its DC path), and the comparator's preamplifier output with VREFC 2 mV
    under and over OUT, for its input offset. Floor: see FLOOR_GAIN."""
    states = [state for state in STATES for _ in (0, 1)]
    last = len(states) - 1
    lines = [
        "alcitrim model block runs",
        f".include {header}",
        f".include {netlist}",
        f"vvdd vdd 0 {vdd!r}",
        f"vvcm vcm 0 {vcm!r}",
        "* ladder state: code, SEARCH and probe current; pins at VDD level, after the shifters",
        "vstate state 0 dc 0",
    ]
    for k in range(6):
        lines.append(f"bt{k} t{k} 0 v = " + _table([vdd * ((c >> k) & 1) for c, _ in states]))
    lines.append("bsrch srch 0 v = " + _table([vdd * s for _, s in states]))
    lines.append("* 1 V = 1 uA into each X")
    lines.append("bprobe probe 0 v = " + _table([PROBE_A * 1e6 * (2 * (j % 2) - 1)
                                                 for j in range(len(states))]))
    lines.append("* V1 as int_amp drives it; AC for R x Cs")
    lines.append(f"vv1 v1src 0 dc {vcm!r} ac 1")
    lines.append("* the comparators' reference, under then over their input")
    lines.append("binn inn 0 v = " + _table(
        [vcm + CMP_STEP_V[min(j, 1)] for j in range(len(states))]))
    for k in range(ladders):
        lines += [
            f"xd{k} vdd 0 vcm v1d{k} outd{k} t0 t1 t2 t3 t4 t5 srch ibd{k} diff_core",
            f"rv1d{k} v1src v1d{k} 200",
            f"coutd{k} outd{k} 0 5p",
            f"ibd{k} ibd{k} 0 2u",
            f"ribd{k} ibd{k} 0 50meg",
            f"gprobe{k} 0 xd{k}.x probe 0 1u",
        ]
    for k in range(fronts):
        lines += [
            f"xi{k} vdd 0 vcm ini{k} v1i{k} 0 vdd 0 vdd ibi{k} integrator",
            f"iini{k} 0 ini{k} dc 0 ac 1n",
            f"celi{k} ini{k} 0 100p",
            f"rdci{k} ini{k} v1i{k} {DC_PATH_OHM!r} noisy=0",
            f"csi{k} v1i{k} vcm 20p",
            f"ibi{k} ibi{k} 0 2u",
            f"ribi{k} ibi{k} 0 50meg",
            f"xc{k} vdd 0 vcm inn 0 compc{k} ibc{k} comparator",
            f"ibc{k} ibc{k} 0 2u",
            f"ribc{k} ibc{k} 0 50meg",
        ]
    if floor:
        lines += [
            "xfl vdd 0 vcm infl v1fl 0 vdd 0 vdd ibfl integrator",
            f"rffl v1fl infl {FLOOR_FEEDBACK_OHM!r}",
            "bifl 0 infl i = " + _table([FLOOR_SWING_V / FLOOR_FEEDBACK_OHM * j / last
                                          for j in range(len(states))]),
            "cfl infl 0 100p",
            "ibfl ibfl 0 2u",
            "ribfl ibfl 0 50meg",
        ]
    lines += list(guess_lines)
    control = ["set num_threads=1", "set numdgt=12"]
    t_index = first_index
    # a deck that writes the guesses ends its first sweep on the first state, where every
    # deck that reads them starts
    down = nodes_out is not None
    span = f"{last} 0 -1" if down else f"0 {last} 1"
    for n, temps in enumerate(sweeps):
        temps = list(temps)
        step = temps[1] - temps[0] if len(temps) > 1 else 1.0
        if step <= 0 or any(abs(t - (temps[0] + m * step)) > 1e-9 for m, t in enumerate(temps)):
            raise BlockError(f"temperatures {temps} are not an ascending even grid")
        if len(temps) == 1:
            control += [f"option temp={temps[0]!r}", f"dc vstate {span}"]
        else:
            control.append(f"dc vstate {span} temp {temps[0]!r} {temps[-1]!r} {step!r}")
        for m in range(len(temps)):
            control += _dc_values(
                t_index, lambda j, m=m: m * len(states) + (last - j if down else j),
                ladders, fronts, vcm, floor)
            t_index += 1
        if n == 0 and nodes_out:
            control.append(f"wrnodev {nodes_out}")
        control.append("destroy all")
    if ac_temp is not None:
        omega = 2 * math.pi * F_AC
        control += [f"option temp={ac_temp!r}",
                    f"alter vstate dc = {2 * STATES.index(AC_STATE)}",
                    f"ac lin 1 {F_AC!r} {F_AC!r}"]
        for k in range(ladders):
            control += [f"let rcs_{k} = -imag(v(outd{k}) / v(v1d{k})) / {omega!r}",
                        f"print rcs_{k}"]
        for k in range(fronts):
            control += [f"let c1_{k} = -imag(1n / v(v1i{k})) / {omega!r}", f"print c1_{k}"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


def values(text: str) -> Dict[str, float]:
    """Every `name = number` line that ngspice printed."""
    found: Dict[str, float] = {}
    for name, raw in VALUE.findall(text):
        try:
            found[name] = float(raw)
        except ValueError:
            raise BlockError(f"{name} = {raw!r} is not a number") from None
    return found


@dataclass
class Ladder:
    """One diff_core instance at one temperature (R x Cs and R at the AC state at the AC
    run's temperature)."""

    r_ohm: Dict[Tuple[int, int], float]
    rcs: float
    r_ac_ohm: float
    out_offset_v: float

    @property
    def r_fixed_ohm(self) -> float:
        return self.r_ohm[(0, 1)]

    @property
    def r_half_ohm(self) -> float:
        return self.r_ohm[(0, 0)] - self.r_ohm[(0, 1)]

    @property
    def r_seg_ohm(self) -> List[float]:
        return [self.r_ohm[(1 << k, 1)] - self.r_ohm[(0, 1)] for k in range(6)]

    @property
    def cs_f(self) -> float:
        return self.rcs / self.r_ac_ohm


@dataclass
class Front:
    """One integrator and one comparator at one temperature (C1 at the AC run's)."""

    c1_f: float
    leak_a: float
    cmp_offset_v: float
    floor_v: float | None = None


def _get(found: Dict[str, float], name: str) -> float:
    if name not in found:
        raise BlockError(f"the block run printed no {name}")
    value = found[name]
    if not math.isfinite(value):
        raise BlockError(f"{name} = {value!r}")
    return value


def comparator_offset(under: float, over: float) -> float:
    """The comparator's input offset from its preamplifier's differential output with VREFC
    at OUT + CMP_STEP_V[0] (UNDER) and OUT + CMP_STEP_V[1] (OVER): COMP = 1 when OUT > VREFC +
    offset. The output is taken as linear in OUT - VREFC - offset."""
    low, high = CMP_STEP_V
    if not (math.isfinite(under) and math.isfinite(over)):
        raise BlockError(f"comparator outputs {under!r}, {over!r}")
    if under <= over:
        raise BlockError(f"the comparator's output rose with its reference ({under!r} V under,"
                         f" {over!r} V over): no preamplifier")
    gain = (under - over) / (high - low)
    return -low - under / gain


def floor_level(v1: Sequence[float], vin: Sequence[float]) -> float:
    """V1 where the integrator's gain over the swing from the second point,
    (V1[1] - V1) / (VIN - VIN[1]), first falls to FLOOR_GAIN, interpolated linearly in V1
    between the points around it; V1 falls from the first point to the last. The last
    point's V1 if the gain never falls so far. The second point is the reference: the first,
    at zero current, once solved 3 mV off the line at slow and 0 C (C1 at 5 pF)."""
    if len(v1) != len(vin) or len(v1) < 3:
        raise BlockError(f"floor sweep of {len(v1)} and {len(vin)} points")
    if not all(a > b for a, b in zip(v1, v1[1:])):
        raise BlockError("V1 does not fall along the floor sweep")
    # the input error found, less the one that the gain allows, from the second point on
    excess = [(vin[j] - vin[1]) - (v1[1] - v1[j]) / FLOOR_GAIN for j in range(1, len(v1))]
    for j in range(1, len(excess)):
        if excess[j] >= 0:
            before = excess[j - 1]
            share = -before / (excess[j] - before) if excess[j] != before else 0.0
            return v1[j] + share * (v1[j + 1] - v1[j])
    return v1[-1]


def measured(found: Dict[str, float], temps: Sequence[float], ladders: int, fronts: int,
             floor: bool) -> Tuple[Dict[float, List[Ladder]], Dict[float, List[Front]]]:
    """The measurements of deck(...) by temperature. Fails on a missing value, a
    non-positive R, C or segment, or a comparator whose output does not fall as its
    reference rises."""
    ac_index = STATES.index(AC_STATE)
    ladder_out: Dict[float, List[Ladder]] = {}
    front_out: Dict[float, List[Front]] = {}
    for t_index, temp in enumerate(temps):
        ladder_out[temp] = []
        for k in range(ladders):
            item = Ladder(
                r_ohm={state: _get(found, f"r_{t_index}_{s_index}_{k}")
                       for s_index, state in enumerate(STATES)},
                rcs=_get(found, f"rcs_{k}"),
                r_ac_ohm=_get(found, f"r_0_{ac_index}_{k}"),
                out_offset_v=_get(found, f"outoff_{t_index}_{k}"),
            )
            where = f"diff_core {k} at {temp} C"
            if item.r_fixed_ohm <= 0 or item.rcs <= 0:
                raise BlockError(f"{where}: R {item.r_fixed_ohm!r}, R x Cs {item.rcs!r}")
            for n, value in enumerate(item.r_seg_ohm + [item.r_half_ohm]):
                if value <= 0:
                    raise BlockError(f"{where}: segment {n} is {value!r} Ohm")
            ladder_out[temp].append(item)
        front_out[temp] = []
        for k in range(fronts):
            item = Front(
                c1_f=_get(found, f"c1_{k}"),
                leak_a=_get(found, f"leak_{t_index}_{k}"),
                cmp_offset_v=comparator_offset(_get(found, f"cmpd0_{t_index}_{k}"),
                                               _get(found, f"cmpd1_{t_index}_{k}")),
                floor_v=floor_level([_get(found, f"floorv1_{t_index}_{j}")
                                      for j in range(2 * len(STATES))],
                                     [_get(found, f"floorin_{t_index}_{j}")
                                      for j in range(2 * len(STATES))])
                if floor and k == 0 else None,
            )
            if item.c1_f <= 0:
                raise BlockError(f"integrator {k} at {temp} C: C1 {item.c1_f!r} F")
            front_out[temp].append(item)
    return ladder_out, front_out


def parameters(ladder: Ladder, front: Front, vcm: float) -> Dict[str, float]:
    """The model's parameters from one diff_core's and one front end's measurements (names
    as in alcitrim.sv)."""
    c_ratio = ladder.cs_f / front.c1_f
    params = {
        "vcm": vcm,
        "r_fixed_ohm": ladder.r_fixed_ohm,
        **{f"r_seg_ohm[{k}]": value for k, value in enumerate(ladder.r_seg_ohm)},
        "r_half_ohm": ladder.r_half_ohm,
        "c_ratio": c_ratio,
        "out_offset_reset_v": ladder.out_offset_v,
        # the input leakage integrates as signal does and reads in the integrate sample
        # (at the mid-code gain: microvolts at most, so the code hardly matters)
        "out_offset_int_v": ladder.out_offset_v + ladder.r_ohm[(32, 1)] * c_ratio * front.leak_a,
        "cmp_offset_v": front.cmp_offset_v,
    }
    if front.floor_v is not None:
        params["i_floor_a"] = front.c1_f * (vcm - front.floor_v) / T_SAMPLE_S
    return params


def _sigma(items: List[float]) -> float:
    mean = sum(items) / len(items)
    return math.sqrt(sum((x - mean) ** 2 for x in items) / (len(items) - 1))


def spreads(ladders: List[Ladder], fronts: List[Front]) -> Dict[str, float]:
    """Mismatch spreads (1 sigma) from instances under the kit's mismatch models.

    The segments and the half unit are made of equal, separately drawn strips, so their
    relative spread falls as one over the square root of their strips: one unit strip's
    relative sigma is pooled from every segment of every instance (each deviation from its
    segment's mean, times the square root of its strips) and scaled back to each segment.
    The fixed part, Cs, C1 and the offsets take their own sample sigma."""
    if len(ladders) < 3 or len(fronts) < 3:
        raise BlockError(f"{len(ladders)} diff_core and {len(fronts)} front-end instances: "
                         "a spread needs at least 3 of each")
    groups = [([item.r_seg_ohm[k] for item in ladders], STRIPS[k]) for k in range(6)]
    # the half unit's two strips in parallel average as two in series do
    groups.append(([item.r_half_ohm for item in ladders], HALF_STRIPS))
    squares, freedom = 0.0, 0
    for items, strips in groups:
        mean = sum(items) / len(items)
        squares += sum(strips * (x / mean - 1) ** 2 for x in items)
        freedom += len(items) - 1
    unit = math.sqrt(squares / freedom)

    def relative(items: List[float]) -> float:
        return _sigma(items) / (sum(items) / len(items))

    cs_rel = relative([item.cs_f for item in ladders])
    c1_rel = relative([item.c1_f for item in fronts])
    return {
        "sigma_unit_rel": unit,
        **{f"sigma_r_seg_rel[{k}]": unit / math.sqrt(STRIPS[k]) for k in range(6)},
        "sigma_r_half_rel": unit / math.sqrt(HALF_STRIPS),
        "sigma_r_fixed_rel": relative([item.r_fixed_ohm for item in ladders]),
        "sigma_c_ratio_rel": math.hypot(cs_rel, c1_rel),
        "sigma_out_offset_v": _sigma([item.out_offset_v for item in ladders]),
        "sigma_leak_a": _sigma([item.leak_a for item in fronts]),
        "sigma_cmp_offset_v": _sigma([item.cmp_offset_v for item in fronts]),
    }
