"""signoff command bench "core_loop": diff_amp's loop inside diff_core alone, by Tian's method."""

from __future__ import annotations

import os
import re
import sys
from typing import Dict, List

from .channel import ChannelError, run_deck, write_spiceinit
from .loop_bench import (OP_OPTIONS, OUT_SWING, V1_SWING, add_to_cell, break_at_input,
                         ladder_r, measure, tian_control, worst)
CODES = (0, 32, 63)

# V1 as the integrator drives it (architecture, section 5 "Loops"; integrator figures at tt).
# Reset: int_amp follows VCM through the closed switch, so V1 sees Ron in series with 1/gm
# of its pair in parallel with IN's capacitance. Integrate: the switch is open and V1 floats
# above the integrator's crossover, so Cs sees C1 in series with IN's capacitance; the
# 100 MOhm only sets V1's DC level.
PHASES = {"reset": dict(rgm=2.4e3, ron=190.0), "integrate": dict(rgm=1e12, ron=1e12)}

BENCH = """\
* supply, decoupled at the pin
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
cvdd vdd 0 1n
* VCM from a buffer: 100 Ohm out, 10 pF on the line
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
cvcm vcm 0 10p
* V1 as the integrator drives it
vv1 v1_source 0 {v1dc}
rhold v1_source v1 100meg        $ DC level only: pole under 100 Hz
rgm vcm_source in {rgm}          $ 1/gm of int_amp's pair in reset
ron in v1 {ron}                  $ reset switch at tt; open in integrate
c1 in v1 10p
cin in 0 101p                    $ electrode 100 pF, int_amp's input 1.1 pF
* IB: a copy of the bias cell's output mirror
iref vdd nb 2u
xmb nb nb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xmo ib nb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1   $ its output resistance and drain
* trim pins at VDD levels through a level shifter's output resistance
vt0 t0_source 0 {vdd*(code-2*floor(code/2))}
vt1 t1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5_source 0 {vdd*(floor(code/32)-2*floor(code/64))}
vsrch srch_source 0 0
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
rsrch srch_source srch 1k
* OUT: the converter's 5 pF and the comparator's input pair
cout out 0 5p                    $ converter
ccmp out 0 0.1p                  $ comparator pair, 20u/2u gate
"""

NODES = {"vdd": "vdd", "vss": "0", "vcm": "vcm", "v1": "v1", "out": "out", "t0": "t0",
         "t1": "t1", "t2": "t2", "t3": "t3", "t4": "t4", "t5": "t5", "srch": "srch",
         "ib": "ib"}


def instance(netlist: str) -> str:
    """diff_core's instance line, its ports taken by name from the netlist."""
    match = re.search(r"^\.subckt\s+diff_core\s+(.*)$", netlist, re.M | re.I)
    if not match:
        raise ChannelError("no subcircuit diff_core in the netlist")
    ports = [p.lower() for p in match.group(1).split() if "=" not in p]
    unknown = [p for p in ports if p not in NODES]
    if unknown or len(set(ports)) != len(NODES):
        raise ChannelError(f"diff_core's ports {ports} are not {sorted(NODES)}")
    return "xdiff " + " ".join(NODES[p] for p in ports) + " diff_core"


def main() -> int:
    try:
        header = os.environ["SIGNOFF_HEADER"]
        workdir = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_NETLIST"], encoding="ascii") as handle:
            netlist = handle.read()
        vcm = float(os.environ.get("SIGNOFF_VCM", "1.65"))
        write_spiceinit(workdir)
        line = instance(netlist)
        netlist, moved = break_at_input(netlist, "diff_core", "diff_amp", "inn", "x", "dif")
        # the signal case's stand-in for Cs x dV1/dt out of X
        netlist = add_to_cell(netlist, "diff_core", ["isig_dif x 0 dc 0"])
    except (KeyError, OSError, ChannelError) as err:
        print(f"core_loop failed: {err}", file=sys.stderr)
        return 1
    print(f"diff_amp's inverting input: {moved} connection(s) moved onto the probe")
    broken = os.path.join(workdir, "diff_core_broken.spice")
    with open(broken, "w", encoding="ascii") as handle:
        handle.write("* diff_core with diff_amp's loop broken by a Tian probe\n")
        handle.write(netlist)

    cases = []
    for phase in PHASES:
        cases += [(f"{phase}_c{code}", phase, code, False) for code in CODES]
    cases += [(f"integrate_signal_c{code}", "integrate", code, True) for code in CODES]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    files: Dict[str, str] = {}
    # the operating points at signal, whose V1 and OUT the bench prints (from the written
    # points: an echo in the log can be split by a note on stderr)
    points: Dict[str, str] = {}
    for name, phase, code, signal in cases:
        v1dc = vcm - V1_SWING if signal else vcm
        xsink = OUT_SWING / ladder_r(code) if signal else 0.0
        setup: List[str] = [f"alterparam {key}={value!r}"
                            for key, value in dict(PHASES[phase], code=code, v1dc=v1dc).items()]
        # an alterparam does not reach a source inside a subcircuit after `reset`: alter it
        setup += ["reset", f"alter i.xdiff.isig_dif dc={xsink!r}"]
        if signal:
            points[name] = os.path.join(workdir, f"core_{name}.ic")
            control += setup + ["op", f"wrnodev {points[name]}"]
        files[name] = os.path.join(workdir, f"core_{name}.dat")
        control += tian_control("xdiff", "dif", files[name], setup)
    deck = "\n".join([
        "alcitrim core_loop: diff_amp's loop inside diff_core",
        f".include {header}",
        f".include {broken}",
        OP_OPTIONS,
        ".param " + " ".join(f"{k}={v!r}" for k, v in
                             dict(vcm=vcm, code=31, v1dc=vcm, **PHASES["reset"]).items()),
        BENCH,
        line,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])
    results = measure("core_loop", lambda: run_deck(workdir, "core_loop", deck), files,
                      points, v1_node="v1")
    if results is None:
        return 1
    print(f"pm_deg = {worst(results, ''):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
