"""Post script of the noise bench: each contributor's share of the input-referred noise.

Reads noise_totals.txt, ngspice's integrated noise (1 Hz..10 kHz) with a summary for every
noise generator, in the run's folder ($SIGNOFF_DIR). ngspice's integrated output-noise lines of
each generator (onoise_total_<device>_<part>) are summed in power by block; the whole is
referred to the input by the ratio of the two totals (the gain is flat in the band). The parts
must add up to ngspice's output total within 5 %, or the script fails.
R's share is compared with the 4kTR of the R that the gain implies, R = gain x C1/Cs.
Prints, in pA rms:
  in_rms_pa        ngspice's own input-referred total (the locked row's figure)
  noise_<block>_pa integrator amplifier, reset switch, differentiator amplifier, trim ladder,
                   bias, comparator, other
  r_4ktr_pa        the thermal noise of R alone, from 4kTR
"""

from __future__ import annotations

import math
import os
import re
import sys
from collections import defaultdict

K_B = 1.380649e-23
C1_OVER_CS = 10e-12 / 20e-12

LINE = re.compile(r"^(onoise_total|inoise_total)(?:_(\S.*?))?\s*=\s*(\S+)\s*$")


def block_of(device: str) -> str:
    name = device.lower()
    if name.startswith("n."):
        name = name[2:]
    parts = name.split(".")
    if len(parts) < 2 or parts[0] != "xdut":
        return "other"
    top = parts[1]
    if top == "xint":  # integrator: xa is int_amp, xf holds C1 and the reset switch
        return "switch" if len(parts) > 2 and parts[2] == "xf" else "int_amp"
    if top == "xdiff":  # diff_core: xr is the trim ladder, xa diff_amp
        return "ladder" if len(parts) > 2 and parts[2] == "xr" else "diff_amp"
    return {"xbias": "bias", "xcmp": "comparator"}.get(top, "other")


def main(path: str) -> int:
    totals, entries = {}, {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for raw in handle:
            match = LINE.match(raw.strip())
            if not match:
                continue
            kind, name, value = match.groups()
            value = float(value)
            if not math.isfinite(value):
                print(f"noise_post: {kind}_{name} = {value}", file=sys.stderr)
                return 1
            if name is None:
                totals[kind] = value
            elif kind == "onoise_total":
                # a name can repeat (ngspice lists a part twice): keep every line
                entries.setdefault(name, []).append(value)
    for kind in ("onoise_total", "inoise_total"):
        if kind not in totals or totals[kind] <= 0:
            print(f"noise_post: no {kind} in {path}", file=sys.stderr)
            return 1
    # A device's own line is a name that other names extend with '_<part>'; its value is
    # not used (for the kit's compiled models it is not the device's sum). The parts are.
    names = sorted(entries)
    devices = {n for n in names if any(m.startswith(n + "_") for m in names)}
    parts = defaultdict(float)
    for name in names:
        if name in devices:
            continue
        owner = next((d for d in devices if name.startswith(d + "_")), name)
        parts[block_of(owner)] += sum(v ** 2 for v in entries[name])
    summed = math.sqrt(sum(parts.values()))
    if not parts or abs(summed / totals["onoise_total"] - 1) > 0.05:
        print(f"noise_post: the parts sum to {summed:.4e} V, ngspice's total is "
              f"{totals['onoise_total']:.4e} V: the summary was not read right", file=sys.stderr)
        return 1
    gain = totals["onoise_total"] / totals["inoise_total"]  # V per input volt (1 V = 1 nA)
    print(f"in_rms_pa = {totals['inoise_total'] * 1e3:.4f}")
    for block in ("int_amp", "switch", "diff_amp", "ladder", "bias", "comparator", "other"):
        print(f"noise_{block}_pa = {math.sqrt(parts.get(block, 0.0)) / gain * 1e3:.4f}")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    transimpedance = gain / 1e-9              # Ohm: OUT volts per ampere into IN
    r_ladder = transimpedance * C1_OVER_CS
    in_r = math.sqrt(4 * K_B * temp * r_ladder * 1e4) / transimpedance  # 10 kHz band
    print(f"r_4ktr_pa = {in_r * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    sys.exit(main(os.path.join(folder, "noise_totals.txt")))
