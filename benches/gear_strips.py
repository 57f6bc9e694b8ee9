"""Write the strip form of the gears (gear_rf_strips, gear_net_strips) for benches/gears.sp.

Every strip of every gear is an instance of its own, so that mismatch acts per strip (copies
made with m= share one draw). The series/parallel counts and the unit strip are the ones in
the header of cells/tia_gears.spice; this script checks them against that file's channel form
(gear_rf: one rppd per series string, m = parallel strings) and stops if they differ.

    python3 benches/gear_strips.py RUN_FOLDER    writes RUN_FOLDER/gear_strips.spice
"""
import re
import sys
from pathlib import Path

CELL = Path(__file__).resolve().parent.parent / "cells" / "tia_gears.spice"
W_UM = 1.0            # unit strip width
L_UM = 20.665         # unit strip length: 5.380 kOhm at tt with its two heads
JOINT_UM = 0.2725     # length that stands for one joint's two heads in the channel form
COUNTS = [(158, 1), (100, 2), (79, 5), (20, 4), (30, 19), (6, 12), (3, 19)]  # (series, parallel)


def string_length(series):
    return round(series * L_UM + (series - 1) * JOINT_UM, 2)


def check_channel_form(text):
    body = text.split(".subckt gear_rf", 1)[1].split(".ends gear_rf", 1)[0]
    found = {}
    for m in re.finditer(r"^XR(\d)\s+S\s+G\d\s+VSS\s+rppd\s+w=([\d.]+)u\s+l=([\d.]+)u\s+b=0\s+m=(\d+)",
                         body, re.M):
        found[int(m.group(1))] = (float(m.group(2)), float(m.group(3)), int(m.group(4)))
    for k, (s, p) in enumerate(COUNTS, start=1):
        want = (W_UM, string_length(s), p)
        if found.get(k) != want:
            sys.exit(f"gear_strips: gear {k} in {CELL.name} is {found.get(k)}, expected {want}")


def netlist():
    out = ["* gear_strips.spice: written by benches/gear_strips.py at run time; do not edit",
           "* strip form of gear_rf and gear_net (cells/tia_gears.spice), one instance a strip",
           ".subckt gear_rf_strips VSS S G1 G2 G3 G4 G5 G6 G7"]
    for k, (s, p) in enumerate(COUNTS, start=1):
        for j in range(p):
            for i in range(s):
                a = "S" if i == 0 else f"n{k}_{j}_{i}"
                b = f"G{k}" if i == s - 1 else f"n{k}_{j}_{i + 1}"
                out.append(f"XR{k}_{j}_{i} {a} {b} VSS rppd w={W_UM:g}u l={L_UM:g}u b=0 m=1")
    out.append(".ends gear_rf_strips")
    out += [".subckt gear_net_strips VDD VSS S F GS EN1 EN2 EN3 EN4 EN5 EN6 EN7",
            "XRF VSS S G1 G2 G3 G4 G5 G6 G7 gear_rf_strips",
            "XSW VSS S F GS G1 G2 G3 G4 G5 G6 G7 EN1 EN2 EN3 EN4 EN5 EN6 EN7 gear_sw",
            ".ends gear_net_strips", ""]
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    check_channel_form(CELL.read_text())
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gear_strips.spice").write_text(netlist())
