"""Post script of the noise bench: each block's share of the input-referred noise."""

from __future__ import annotations

import math
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from typing import Dict, List, Sequence, Set, Tuple

from .netlist import logical_lines

K_B = 1.380649e-23
C1_OVER_CS = 10e-12 / 20e-12
BAND_HZ = 1e4
BLOCKS = ("int_amp", "switch", "diff_amp", "ladder", "bias", "comparator", "resistive",
          "other")
# the top cell's instances (cells/alcitrim.spice)
DIFF_CORE = "xdut.xdiff"
# the resistive range's cells sit on IN while RANGE = 0, powered down
TOP = {"xbias": "bias", "xcmp": "comparator", "xgears": "resistive", "xtia": "resistive",
       "xrbuf": "resistive", "xovr": "resistive"}

MOS_MODEL = re.compile(r"sg13_(?:hv|lv)_[np]mos$")
LINE = re.compile(r"^(onoise_total|inoise_total)(?:_(\S.*?))?\s*=\s*(\S+)\s*$")


class NoiseError(ValueError):
    pass


@dataclass
class Element:
    model: str            # a subcircuit or kit model; "" for a plain R, C, V or I
    nets: Tuple[str, ...]


def read_summary(text: str, source: str) -> Tuple[Dict[str, float], Dict[str, float]]:
    """ngspice's totals and each noise generator's output noise power, its parts summed."""
    totals: Dict[str, float] = {}
    entries: Dict[str, List[float]] = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{source}:{number}: not a noise summary line: {line!r}")
        kind, name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise NoiseError(f"{source}:{number}: {value!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{source}:{number}: {kind}_{name} = {value}")
        if name is None:
            totals[kind] = value
        elif kind == "onoise_total":
            # a name can repeat (ngspice lists a part twice): keep every line
            entries.setdefault(name, []).append(value)
    for kind in ("onoise_total", "inoise_total"):
        if totals.get(kind, 0) <= 0:
            raise NoiseError(f"{source}: no {kind}")
    # A generator's own line is a name that other names extend with '_<part>'; its value is
    # not used (for the kit's compiled models it is not the sum of its parts). The parts are.
    names = sorted(entries)
    owners = {n for n in names if any(m.startswith(n + "_") for m in names)}
    power: Dict[str, float] = defaultdict(float)
    for name in names:
        if name in owners:
            continue
        owner = max((d for d in owners if name.startswith(d + "_")), key=len, default=name)
        power[owner] += sum(v ** 2 for v in entries[name])
    return totals, dict(power)


def read_subcircuits(text: str) -> Dict[str, Tuple[List[str], List[Tuple[str, Element]]]]:
    lines = logical_lines(text)
    found: Dict[str, Tuple[List[str], List[Tuple[str, Element]]]] = {}
    current = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] in "*$":
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1].lower()
            found[current] = ([f.lower() for f in fields[2:] if "=" not in f], [])
        elif head.startswith(".ends"):
            current = None
        elif current and not head.startswith("."):
            plain = [f.lower() for f in fields[1:] if "=" not in f]
            if head[0] == "x":
                element = Element(plain[-1], tuple(plain[:-1]))
            else:
                element = Element("", tuple(plain[:2]))
            found[current][1].append((head, element))
    return found


def flatten(subcircuits, cell: str) -> Dict[str, Element]:
    """Every leaf element of `cell` by its instance path; inner nets get their path."""
    if cell not in subcircuits:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    leaves: Dict[str, Element] = {}

    def walk(name: str, nets: Dict[str, str], prefix: str, depth: int) -> None:
        if depth > 20:
            raise NoiseError(f"subcircuit {name} nests too deep")
        for head, element in subcircuits[name][1]:
            mapped = tuple(n if n == "0" else nets.get(n, prefix + n) for n in element.nets)
            if element.model in subcircuits:
                ports = subcircuits[element.model][0]
                if len(ports) != len(mapped):
                    raise NoiseError(f"{prefix}{head}: {len(mapped)} nodes for "
                                     f"{element.model}'s {len(ports)} ports")
                walk(element.model, dict(zip(ports, mapped)), prefix + head + ".", depth + 1)
            else:
                leaves[prefix + head] = Element(element.model, mapped)

    ports = subcircuits[cell][0]
    walk(cell, {p: p for p in ports}, "", 0)
    return leaves


def ladder_of(leaves: Dict[str, Element], ports: Sequence[str], node: str = "x") -> Set[str]:
    """diff_core's elements that belong to the ladder, found by model and nets: the rppd
    strips joined to X through rppd alone, then every non-capacitor element that touches a net
    of theirs other than diff_core's ports and X (switches, their gate drive, its rail)."""
    outside = set(ports) | {node, "0"}
    strips = {p: e for p, e in leaves.items() if e.model == "rppd"}
    reached, ladder = {node}, set()
    grown = True
    while grown:
        grown = False
        for path, element in strips.items():
            if path not in ladder and reached & set(element.nets[:2]):
                ladder.add(path)
                reached |= set(element.nets[:2]) - (set(ports) - {node})
                grown = True
    if not ladder:
        raise NoiseError(f"no rppd strip on {node}: the ladder was not found")
    nets = {n for p in ladder for n in terminals(leaves[p])} - outside
    grown = True
    while grown:
        grown = False
        for path, element in leaves.items():
            letter = path.rsplit(".", 1)[-1][0]
            if path in ladder or element.model in ("cap_cmim", "rppd") or \
                    not element.model and letter == "c":
                continue
            if nets & terminals(element):
                ladder.add(path)
                nets |= terminals(element) - outside
                grown = True
    return ladder


def terminals(element: Element) -> Set[str]:
    """The nets that carry its signal: a MOS's drain, gate and source, two ends otherwise
    (not a body or substrate net, which would join unrelated devices)."""
    return set(element.nets[:3] if MOS_MODEL.match(element.model) else element.nets[:2])


def diff_core_blocks(netlist: str) -> Dict[str, str]:
    """{instance path under the bench: "ladder" or "diff_amp"} for diff_core's elements,
    schematic or flat extraction alike."""
    subcircuits = read_subcircuits(netlist)
    leaves = flatten(subcircuits, "diff_core")
    ladder = ladder_of(leaves, subcircuits["diff_core"][0])
    return {f"{DIFF_CORE}.{p}": "ladder" if p in ladder else "diff_amp" for p in leaves}


def block_of(generator: str, core: Dict[str, str]) -> str:
    path = generator.lower().split(".", 1)[-1]     # n.xdut.xint.xa.xm1.nsg13_hv_pmos
    parts = path.split(".")
    if path.startswith(DIFF_CORE + "."):
        for cut in range(len(parts), 2, -1):
            block = core.get(".".join(parts[:cut]))
            if block:
                return block
        raise NoiseError(f"noise generator {generator} is no element of diff_core")
    if len(parts) < 2 or parts[0] != "xdut":
        return "other"
    if parts[1] == "xint":  # integrator: xa is int_amp; xf and the gates hold the switch
        return "int_amp" if len(parts) > 2 and parts[2] == "xa" else "switch"
    return TOP.get(parts[1], "other")


def shares(summary: str, netlist: str, source: str = "<summary>") -> Tuple[Dict[str, float],
                                                                           Dict[str, float]]:
    """ngspice's totals, and each block's output noise in V rms."""
    totals, power = read_summary(summary, source)
    core = diff_core_blocks(netlist)
    blocks: Dict[str, float] = defaultdict(float)
    for generator, value in power.items():
        blocks[block_of(generator, core)] += value
    summed = math.sqrt(sum(blocks.values()))
    if abs(summed / totals["onoise_total"] - 1) > 0.05:
        raise NoiseError(f"{source}: the parts sum to {summed:.4e} V, ngspice's total is "
                         f"{totals['onoise_total']:.4e} V: the summary was not read right")
    return totals, {b: math.sqrt(blocks.get(b, 0.0)) for b in BLOCKS}


def figures(summary: str, netlist: str, temp_c: float, source: str = "<summary>") -> List[str]:
    totals, blocks = shares(summary, netlist, source)
    gain = totals["onoise_total"] / totals["inoise_total"]  # V per input volt (1 V = 1 nA)
    lines = [f"in_rms_pa = {totals['inoise_total'] * 1e3:.4f}"]
    lines += [f"noise_{b}_pa = {v / gain * 1e3:.4f}" for b, v in blocks.items()]
    transimpedance = gain / 1e-9              # Ohm: OUT volts per ampere into IN
    r_ladder = transimpedance * C1_OVER_CS
    kelvin = temp_c + 273.15
    in_r = math.sqrt(4 * K_B * kelvin * r_ladder * BAND_HZ) / transimpedance
    lines.append(f"r_4ktr_pa = {in_r * 1e12:.4f}")
    lines.append(f"ladder_4ktr_ratio = {blocks['ladder'] / gain * 1e-9 / in_r:.4f}")
    return lines


def main(folder: str) -> int:
    try:
        paths = [os.path.join(folder, name) for name in ("noise_totals.txt", "cells.spice")]
        summary, netlist = (open(p, encoding="ascii", errors="replace").read() for p in paths)
        lines = figures(summary, netlist, float(os.environ.get("SIGNOFF_TEMP", "27")),
                        paths[0])
    except (OSError, NoiseError) as err:
        print(f"noise_post: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
