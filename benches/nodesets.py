"""Writes the benches' starting guesses for the operating point (`make nodesets`).

The kit's PSP and r3_cmc models, compiled through OSDI, come with no Newton voltage limiting:
from ngspice's all-zero start the direct operating-point solve of the channel diverges, and
every run falls back to dynamic gmin stepping (about 1,700 iterations at typical and 5,000 at
fast, where a run's whole 200 us transient takes 5,800). A .nodeset near the answer lets the
direct solve converge in 15 to 30 iterations. A nodeset is a starting guess only: ngspice
holds the nodes there, converges, releases them and converges again, so the operating point
is the circuit's own; where the guess is too far off, ngspice falls back to gmin stepping as
before. A nodeset on a node that a deck lacks is ignored with a warning.

Two files, each generated here and committed (their first lines say so):
  benches/nodesets.spice             the channel in the frame harness (benches/frame.spice
                                     includes it): its reset phase with STROBE low and no
                                     input current, the state where every transient starts
  benches/nodesets_comparator.spice  the comparator bench's cells with STROBE low

Each holds one block a corner of the specification (typical, slow, fast at their own
supplies and temperatures), chosen in the deck by .if on the supply (an alterparam and
reset choose again). The channel has two states a corner: the reset phase (rstdc = 1, where
every transient starts) and the integrate phase (rstdc = 0) with the 20 GOhm DC path across
C1 that the noise and loop benches add; a supply ramp (ramp = 1) gets none. The values come
from the nominal (mismatch-free) channel at each corner with diff_core's extracted netlist,
the view of the sign-off runs: its inner nodes carry Magic's names, which the schematic view
lacks (there ngspice ignores them, and without them the direct solve failed in 6 of 30
mismatch samples at fast). A changed layout calls for `make nodesets` again; stale guesses
only cost time. Nodes held by ideal sources are left out. The level shifters of TRIM0..5
and SEARCH, and the ladder's switches, follow the deck's code and srch: a node that a bit
moves is written as an expression of that bit (channel_block).
"""

from __future__ import annotations

import math
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
import tomllib
from typing import Dict, List, Tuple

from .channel import ROOT, ChannelError, run_deck, with_sparse_retry, write_spiceinit

LIMITS = os.path.join(ROOT, "signoff", "alcitrim.limits.toml")
CHANNEL_OUT = os.path.join(ROOT, "benches", "nodesets.spice")
COMPARATOR_OUT = os.path.join(ROOT, "benches", "nodesets_comparator.spice")
LEAVES = ["level_up", "level_down", "bias", "integrator", "comparator", "tia", "tia_gears",
          "rbuf", "ovr", "alcitrim"]
# the range register's latches, held at RANGE = 0 while the guesses are solved: a latch's
# state is whatever the solve lands on, and every bench starts in the range-0 state (the
# harness's first RST rise then loads the register from the pins in any case)
REGISTER = "xdut.xgears.xreg"
REGISTER_ZERO = [f".nodeset v({REGISTER}.x{k})=0 v({REGISTER}.y{k})={{vdd}}" for k in range(3)] + [
    # its decode, and the resistive range's lines as RANGE = 0 leaves them (the sense line has
    # no DC path but through switches that these gates close)
    ".nodeset v(xdut.act)=0 v(xdut.actb)={vdd} v(xdut.hs)=0 v(xdut.hsb)={vdd}",
    ".nodeset v(xdut.s)={vcm} v(xdut.f)={vcm} v(xdut.gs)={vcm}"]
# the view that every sign-off bench simulates: the drawn core's extraction (`make layout`)
EXTRACTED = os.path.join(ROOT, "build", "extracted", "diff_core_fingers.spice")
# a node of this name (no OSDI inner node) takes a starting guess
GUESSABLE = re.compile(r"^[a-z0-9_.]+$")
NODESET_INCLUDE = re.compile(r"^\.include\s+\S*nodesets\S*\.spice\s*$", re.M | re.I)

# supply thresholds between the corners' VDD (3.0, 3.3, 3.6 V): the .if that picks a block
SLOW_BELOW, FAST_ABOVE = 3.15, 3.45
# the code of the operating point that the guesses start from; one bit at a time moves off it
BASE_CODE = 31
# ngspice runs at once, one thread each, no more than the machine's cores
WORKERS = min(8, os.cpu_count() or 1)


def corners() -> List[dict]:
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


def header(corner: dict) -> str:
    """The corner's model sections, as the kit's ngspice corner files name them."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ChannelError("PDK_ROOT is not set")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    proc = corner["process"]
    rc = {k: corner.get(k, "typ") for k in ("res", "cap", "hbt")}
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{proc}",
        f".lib {models}/cornerMOShv.lib mos_{proc}",
        f".lib {models}/cornerRES.lib res_{rc['res']}",
        f".lib {models}/cornerCAP.lib cap_{rc['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{rc['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{proc}",
        ".option method=gear reltol=1e-4 gmin=1e-15 klu",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vddl={corner['params']['vddl']}",
    ]
    return "\n".join(lines)


def cells() -> str:
    if not os.path.isfile(EXTRACTED):
        raise ChannelError(f"{EXTRACTED} is missing: run `make layout` first")
    paths = [f"{ROOT}/cells/{name}.spice" for name in LEAVES] + [EXTRACTED]
    return "\n".join(f".include {path}" for path in paths)


HARNESS_INCLUDE = re.compile(r"^\.include\s+(frame_core\.spice)\s*$", re.M | re.I)


def bench_text(name: str) -> str:
    """A harness file without its include of the nodesets (never guess from a guess), with
    the harness files that it includes written in."""
    with open(os.path.join(ROOT, "benches", name), encoding="ascii") as handle:
        text = handle.read()
    text = HARNESS_INCLUDE.sub(lambda match: bench_text(match.group(1)), text)
    return NODESET_INCLUDE.sub("", text)


def operating_point(workdir: str, stem: str, corner: dict, body: str,
                    start: Dict[str, float] | None = None) -> Dict[str, float]:
    """Node voltages of one operating point, from ngspice's wrnodev. Where KLU finds no
    operating point, Sparse is tried (as Channel.run does). `start`, the same circuit's
    operating point in the other phase, seeds the solve (the integrate phase's direct solve
    otherwise fell back to gmin stepping for minutes); a seeded solve runs on KLU alone."""
    out = os.path.join(workdir, stem + ".ic")
    seeds = guess_lines(start or {})

    def run_once(name: str, extra: str) -> str:
        return run_deck(workdir, name, "\n".join([
            f"nodesets {name}", header(corner), cells(), body, *seeds, extra, ".control",
            "set num_threads=1", "op", f"wrnodev {out}", ".endc", ".end", ""]))
    if start:
        # a seeded solve that KLU cannot finish is not handed to Sparse: from the seed, Sparse's
        # gmin stepping ran for over 13 minutes at slow without an answer
        run_once(stem, "")
    else:
        with_sparse_retry(run_once, stem)
    return node_values(out)


def node_values(path: str) -> Dict[str, float]:
    """Node voltages from a file that ngspice's wrnodev wrote (.ic v(node) = value lines), by
    lower-case node name."""
    values: Dict[str, float] = {}
    try:
        with open(path, encoding="ascii") as handle:
            for line in handle:
                match = re.match(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", line.strip(), re.I)
                if match:
                    values[match.group(1).lower()] = float(match.group(2))
    except (OSError, ValueError) as err:
        raise ChannelError(f"{path}: {err}") from None
    if not values:
        raise ChannelError(f"{path}: no node voltages")
    return values


def guess_lines(values: Dict[str, float]) -> List[str]:
    """.nodeset lines for every node of an operating point that the harness's guesses cover
    (keep_channel) and no OSDI inner node; a deck that puts them after the harness's nodesets
    overrides those, since ngspice takes the later guess."""
    lines = []
    for node, value in sorted(values.items()):
        if not (GUESSABLE.match(node) and keep_channel(node)):
            continue
        if not math.isfinite(value):
            raise ChannelError(f"node {node} is {value}")
        lines.append(f".nodeset v({node})={fmt(value)}")
    return lines


# the integrate phase has no DC path across C1: the benches that solve it (noise, loop, the
# trim's decision noise) add this noiseless bench resistor, and so does its guess here
DC_PATH = "rdcpath in xdut.v1 20g noisy=0"


def channel_body(code: int, srch: int, rstdc: int) -> str:
    params = (f".param vcm={NOMINAL['vcm']} code={code} srch={srch} vrefc={NOMINAL['vrefc']} "
              f"strobe=0 rstdc={rstdc} ramp=0")
    lines = [bench_text("sensor.spice"), bench_text("frame.spice"), params, "viset iset 0 0",
             *REGISTER_ZERO]
    if not rstdc:
        lines.append(DC_PATH)
    return "\n".join(lines)


def bit_expression(k: int) -> str:
    """TRIM bit k (0..5) of the deck's code, or SEARCH (k = 6), as an expression."""
    if k == 6:
        return "srch"
    return f"(floor(code/{2 ** k})-2*floor(code/{2 ** (k + 1)}))"


def follows_code(node: str) -> bool:
    """Nodes that the TRIM and SEARCH pins set: their level shifters and pins, and the core
    (ladder switches). The comparator's SR latch is left out: with STROBE low either of its
    states solves the operating point, and gmin stepping picked the other one for code 63."""
    return bool(re.match(r"^(?:xdut\.xl_(?:t\d|srch)\..*|xdut\.(?:t\d|srch)_hb?|t\d|srch|"
                         r"xdut\.xdiff\..*)$", node))


def keep_channel(node: str) -> bool:
    """The macro's nodes and its pins, without source-held nodes."""
    if node.startswith("xdut."):
        return True
    return node in {"in", "vcm", "vrefc", "rst", "stb", "t0", "t1", "t2", "t3", "t4", "t5",
                    "srch", "out", "comp", "rg0", "rg1", "rg2", "outr", "ovr"}


def fmt(value: float) -> str:
    return f"{value:.6g}"


# pins that the harness drives from a deck parameter through a resistor, and the level that
# channel_body solves them at
PARAMETER_PINS = {"vrefc": "vrefc", "vcm": "vcm"}
NOMINAL = {"vrefc": 1.65, "vcm": 1.65}

STATES = [(BASE_CODE, 0)] + [(BASE_CODE ^ (1 << k), 0) for k in range(6)] + [(BASE_CODE, 1)]


def channel_ops(workdir: str, corner: dict, rstdc: int,
                starts: List[Dict[str, float]] | None = None) -> List[Dict[str, float]]:
    """The channel's operating point in each of STATES, in phase rstdc, each seeded by the
    same state's entry of `starts` where given. Where a seeded state does not solve (KLU and
    Sparse alike), its seed stands in as its guess, and the generator says so."""
    tag = f"{corner['name']}_rst{rstdc}"

    def one(k: int) -> Dict[str, float]:
        try:
            return operating_point(workdir, f"{tag}_state{k}", corner,
                                   channel_body(*STATES[k], rstdc), starts[k] if starts else None)
        except ChannelError as err:
            if not starts:
                raise
            print(f"note: {tag} state {k} did not solve ({err}); the other phase's point "
                  "stands in as its guess", file=sys.stderr)
            return starts[k]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, range(len(STATES))))


def channel_block(tag: str, ops: List[Dict[str, float]]) -> List[str]:
    """Each node as its value at code 31 (SEARCH 0) plus, for every TRIM or SEARCH bit that
    moves it by more than 1 mV, that move times the bit's change from code 31: exact for
    the level shifters and for one bit changed, a first-order guess otherwise."""
    base = ops[0]
    for k, values in enumerate(ops):
        if values.get("xdut.act", 1.0) > 0.1:
            raise ChannelError(f"{tag}, state {k}: the range register solved to RANGE > 0 "
                               f"(ACT {values.get('xdut.act')!r} V)")
    moves = []
    for k in range(7):
        was = (BASE_CODE >> k) & 1 if k < 6 else 0
        moves.append((k, was, ops[k + 1]))
    lines = []
    for node in sorted(base):
        if not keep_channel(node):
            continue
        if node in PARAMETER_PINS:
            # a pin behind its source's resistor, at the deck's own level: a trim decision's
            # VREFC lies 0.48 V above the 1.65 V of the solve, and the fixed guess sent its
            # operating point into gmin stepping (14 of 35 s, fast, 2026-12-21)
            name = PARAMETER_PINS[node]
            lines.append(f".nodeset v({node})={{{name}+({fmt(base[node] - NOMINAL[name])})}}")
            continue
        terms = []
        for k, was, toggled in moves if follows_code(node) else []:
            if node not in toggled:
                raise ChannelError(f"node {node} is missing from the run with bit {k} changed")
            step = toggled[node] - base[node]
            if abs(step) <= 1e-3:
                continue
            # the value moves by `step` when the bit leaves its code-31 level
            rise = step if was == 0 else -step
            shift = f"-{was}" if was else ""
            terms.append(f"({fmt(rise)})*({bit_expression(k)}{shift})")
        if terms:
            lines.append(f".nodeset v({node})={{{fmt(base[node])}+{'+'.join(terms)}}}")
        else:
            lines.append(f".nodeset v({node})={fmt(base[node])}")
    return lines


def comparator_body() -> str:
    """The comparator bench's circuit, without its control section, at zero overdrive."""
    with open(os.path.join(ROOT, "benches", "comparator.sp"), encoding="ascii") as handle:
        deck = handle.read()
    body = deck.split(".control")[0]
    body = "\n".join(line for line in body.splitlines()[1:]
                     if not line.lower().startswith((".include", ".option")))
    return NODESET_INCLUDE.sub("", body)


def keep_comparator(node: str) -> bool:
    return node.startswith(("x1.", "xls.", "xld.")) or node in {
        "inp", "inn", "st", "st_h", "st_hb", "comp_h", "comp", "ibn"}


def comparator_block(workdir: str, corner: dict) -> List[str]:
    values = operating_point(workdir, f"{corner['name']}_comparator", corner,
                             comparator_body())
    return [f".nodeset v({node})={fmt(values[node])}" for node in sorted(values)
            if keep_comparator(node)]


def condition(corner: dict, guard: str) -> str:
    vdd = float(corner["vdd"])
    if vdd < SLOW_BELOW:
        test = f"vdd < {SLOW_BELOW}"
    elif vdd > FAST_ABOVE:
        test = f"vdd > {FAST_ABOVE}"
    else:
        test = f"vdd >= {SLOW_BELOW} && vdd <= {FAST_ABOVE}"
    return f"({guard}{test})" if guard else f"({test})"


Block = Tuple[dict, str, str, List[str]]   # corner, guard, words, nodesets


def write(path: str, title: str, blocks: List[Block]) -> None:
    lines = [f"* {title}",
             "* Generated by benches/nodesets.py (`make nodesets`); do not edit. Starting",
             "* guesses for the operating point, one block a corner and state from the nominal",
             "* channel; ngspice releases them once the solve has converged."]
    for k, (corner, guard, words, body) in enumerate(blocks):
        keyword = ".if" if k == 0 else ".elseif"
        lines.append(f"{keyword} {condition(corner, guard)}")
        lines.append(f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, "
                     f"{corner['temp']} C{words}")
        lines += body
    lines.append(".endif")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv: List[str]) -> int:
    if argv:
        print("usage: python3 -m benches.nodesets", file=sys.stderr)
        return 2
    chosen = corners()
    with tempfile.TemporaryDirectory(prefix="nodesets") as workdir:
        write_spiceinit(workdir)
        reset: List[Block] = []
        integrate: List[Block] = []
        for c in chosen:
            ops = channel_ops(workdir, c, 1)
            reset.append((c, "ramp == 0 && rstdc == 1 && ", ", reset phase",
                          channel_block(f"{c['name']}_rst1", ops)))
            ops = channel_ops(workdir, c, 0, ops)
            integrate.append((c, "ramp == 0 && rstdc == 0 && ",
                              ", integrate phase with the 20 GOhm DC path across C1",
                              channel_block(f"{c['name']}_rst0", ops)))
        channel = reset + integrate
        comparator: List[Block] = [(c, "", "", comparator_block(workdir, c)) for c in chosen]
    write(CHANNEL_OUT, "nodesets: the channel in the frame harness, STROBE low, no input "
          "current", channel)
    write(COMPARATOR_OUT, "nodesets_comparator: the comparator bench with STROBE low",
          comparator)
    for path in (CHANNEL_OUT, COMPARATOR_OUT):
        print(f"wrote {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
