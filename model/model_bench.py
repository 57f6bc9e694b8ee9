"""signoff command bench "model": the real-number model against the transistors."""

from __future__ import annotations

import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import Dict, List, Sequence, Tuple

from alcitrim import tools
from alcitrim.readout import ReadoutError
from benches.channel import ROOT, Channel, ChannelError, run_deck, tagged, with_sparse_retry
from benches.figures import FigureError, parse_figures

from . import blocks

TRIM_TEMP = 27.0
DRIFT_TEMPS = (0.0, 70.0)
# mismatch instances of diff_core and of the front end (integrator and comparator), and the
# model's draws
LADDER_SAMPLES = 10
FRONT_SAMPLES = 10
DRAWS = 200
READ_NA = 100.0
# the code of the zero-input frame that gives the model its phase offsets (the offset bench's)
OFFSET_CODE = 31
# node tolerance well below the microvolts of a zero-input reading, as in the offset bench,
# and the configuration's reltol (1e-4) rather than the readings' default
ZERO_OPTIONS = ".option vntol=1e-9 reltol=1e-4"
MODEL_TIMEOUT_S = 600
# the model bench's figures from tb_model.sv, all of which must be there
TB_FIGURES = ["trim_failures", "nominal_code", "nominal_trip_mv", "nominal_gain_ohm",
              "read_gain_ohm", "read_zero_v", "drift_cold_pct", "drift_hot_pct", "mc_draws", "mc_gain_dev_pct",
              "mc_gain_min_ohm", "mc_gain_max_ohm", "mc_gain_mean_ohm", "mc_gain_sigma_ohm",
              "mc_code_min", "mc_code_max", "drift_pct"]


class ModelError(RuntimeError):
    """A model run that failed or printed no usable figure."""


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figures(text: str, names: Sequence[str]) -> Dict[str, float]:
    """Every `name = number` line of TEXT; each of NAMES must be there, once, as a finite
    number."""
    try:
        found = parse_figures(text)
    except FigureError as err:
        raise ModelError(str(err)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no {', '.join(missing)} in the model's output")
    return found


def write_parameters(path: str, values: Dict[str, float], title: str) -> None:
    """A file of `name value` lines, as alcitrim_model.load and tb_model.sv read them."""
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f"# {title}\n")
        for name, value in values.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is {value!r}")
            handle.write(f"{name} {value!r}\n")


def agreement(model_gain: float, transistor_gain: float) -> Tuple[float, float]:
    """The model's gain against the transistors', in %: (magnitude, signed)."""
    if not (math.isfinite(model_gain) and math.isfinite(transistor_gain)) or transistor_gain <= 0:
        raise ModelError(f"gains {model_gain!r} (model) and {transistor_gain!r} (transistors)")
    signed = (model_gain / transistor_gain - 1.0) * 100.0
    return abs(signed), signed


def block_parameters(channel: Channel, vdd: float, corner_temp: float,
                     pool: ThreadPoolExecutor) -> Tuple[Dict[float, Dict[str, float]],
                                                        Dict[str, float], Dict[str, float]]:
    """Nominal parameters at 27 C, the drift temperatures and the corner's own, and the
    mismatch spreads. Returns (parameters by temperature, spreads, nominal figures)."""
    workdir = channel.workdir
    with open(channel.header, encoding="ascii") as handle:
        header = handle.read()
    nominal = os.path.join(workdir, "model_nominal.spice")
    mismatch_ladder = os.path.join(workdir, "model_mismatch_ladder.spice")
    mismatch_front = os.path.join(workdir, "model_mismatch_front.spice")
    with open(nominal, "w", encoding="ascii") as handle:
        handle.write(blocks.header_variant(header, temp=TRIM_TEMP))
    with open(mismatch_ladder, "w", encoding="ascii") as handle:
        handle.write(blocks.header_variant(header, temp=TRIM_TEMP, mismatch=True, seed=1))
    with open(mismatch_front, "w", encoding="ascii") as handle:
        handle.write(blocks.header_variant(header, temp=TRIM_TEMP, mismatch=True, seed=2))

    # the drift's ends in one sweep, the corner's own temperature apart if it is neither
    sweeps = [list(DRIFT_TEMPS)]
    if corner_temp not in DRIFT_TEMPS and corner_temp != TRIM_TEMP:
        sweeps.append([corner_temp])
    temps = [TRIM_TEMP] + [t for sweep in sweeps for t in sweep]
    netlist, vcm = channel.netlist, channel.vcm

    def run(name: str, text: str) -> Dict[str, float]:
        def once(stem: str, extra: str) -> str:
            body = text.replace("\n.control\n", f"\n{extra}\n.control\n", 1)
            return run_deck(workdir, stem, body)
        return blocks.values(with_sparse_retry(once, name))

    # the ladder runs need no starting guesses; the front end's take them from its first run
    ladder_nominal = pool.submit(run, "model_ladder", blocks.deck(
        nominal, netlist, vdd, vcm, 1, 0, False, [[TRIM_TEMP]] + sweeps, TRIM_TEMP))
    ladder_spread = pool.submit(run, "model_ladder_mismatch", blocks.deck(
        mismatch_ladder, netlist, vdd, vcm, LADDER_SAMPLES, 0, False, [[TRIM_TEMP]], TRIM_TEMP))
    front_first = run("model_front", blocks.deck(
        nominal, netlist, vdd, vcm, 0, 1, True, [[TRIM_TEMP]], None, nodes_out="model_nodes.ic"))
    nodes = os.path.join(workdir, "model_nodes.ic")
    front_rest = pool.submit(run, "model_front_drift", blocks.deck(
        nominal, netlist, vdd, vcm, 0, 1, True, sweeps, TRIM_TEMP,
        guess_lines=blocks.guesses(nodes, 0, 1, True), first_index=1))
    front_spread = run("model_front_mismatch", blocks.deck(
        mismatch_front, netlist, vdd, vcm, 0, FRONT_SAMPLES, False, [[TRIM_TEMP]], TRIM_TEMP,
        guess_lines=blocks.guesses(nodes, 0, FRONT_SAMPLES, False)))

    ladders, _ = blocks.measured(ladder_nominal.result(), temps, 1, 0, False)
    _, fronts = blocks.measured({**front_first, **front_rest.result()}, temps, 0, 1, True)
    by_temp = {t: blocks.parameters(ladders[t][0], fronts[t][0], vcm) for t in temps}
    # Cs/C1 from the AC run at 27 C serves every temperature: both are cmim, and AC runs at
    # 0 and 70 C moved it by 0.002 % at tt in development (2026-12-20)
    spread_ladders, _ = blocks.measured(ladder_spread.result(), [TRIM_TEMP], LADDER_SAMPLES, 0,
                                        False)
    _, spread_fronts = blocks.measured(front_spread, [TRIM_TEMP], 0, FRONT_SAMPLES, False)
    spreads = blocks.spreads(spread_ladders[TRIM_TEMP], spread_fronts[TRIM_TEMP])
    base = by_temp[TRIM_TEMP]
    mid_gain = ladders[TRIM_TEMP][0].r_ohm[(32, 1)] * base["c_ratio"]
    spreads["sigma_reading_offset_v"] = spreads["sigma_leak_a"] * mid_gain
    # the kit's mismatch sections also move the mean: the draws are centred on it (design
    # review DR37)
    instances = spread_ladders[TRIM_TEMP]
    spreads.update({
        "shift_r_fixed_rel": mean([item.r_fixed_ohm for item in instances])
        / base["r_fixed_ohm"] - 1,
        **{f"shift_r_seg_rel[{k}]": mean([item.r_seg_ohm[k] for item in instances])
           / base[f"r_seg_ohm[{k}]"] - 1 for k in range(6)},
        "shift_r_half_rel": mean([item.r_half_ohm for item in instances]) / base["r_half_ohm"]
        - 1,
        "shift_c_ratio_rel": mean([item.cs_f for item in instances])
        / mean([item.c1_f for item in spread_fronts[TRIM_TEMP]]) / base["c_ratio"] - 1,
    })
    return by_temp, spreads, {"mid_gain_ohm": mid_gain}


def mean(items: Sequence[float]) -> float:
    return sum(items) / len(items)


def noise_parameters(channel: Channel, vdd: float, vddl: float) -> Dict[str, float]:
    """OUT's rms noise over 1 Hz..100 MHz in each phase, the 10 kHz input-referred noise and
    the comparator's decision noise (design review DR11 and DR17), from one .noise deck of
    the channel at code 31 with the noise bench's 20 GOhm DC path across C1. ngspice has no
    periodic noise analysis: each phase is a .noise at its own operating point. After each
    noise command the current plot is that run's integrated totals."""
    preamp = "v(xdut.xcmp.op,xdut.xcmp.om)"
    control = "\n".join([
        "alter vvrefc ac 1",
        "op",
        # the preamplifier's DC gain from a 1 Hz point, far under its band limit, as
        # Channel.decision_noise takes it
        "ac lin 1 1 1",
        f"let preamp_gain = mag({preamp})",
        'echo "preamp_gain $&preamp_gain"',
        f"noise {preamp} vvrefc dec 10 1 10meg",
        'echo "preamp_noise_v $&onoise_total"',
        "alter vvrefc ac 0",
        "alter viset ac 1",
        # ISET: 1 V = 1 nA
        "noise v(out) viset dec 10 1 10k",
        'echo "in_rms_na $&inoise_total"',
        "noise v(out) viset dec 10 1 100meg",
        'echo "out_int_v $&onoise_total"',
        "alterparam rstdc=1",
        "reset",
        "noise v(out) viset dec 10 1 100meg",
        'echo "out_reset_v $&onoise_total"',
    ])
    params = dict(vdd=vdd, vddl=vddl, code=31, srch=0, vrefc=channel.vcm, strobe=0, rstdc=0,
                  ramp=0)
    # KLU, which the configuration selects for speed, breaks .noise: Sparse here
    text = channel.run("model_noise", params, "dc 0 ac 0", control,
                       extra="rdcpath in xdut.v1 20g noisy=0\n.option sparse")
    found = {tag: tagged(text, tag, "model_noise") for tag in
             ("preamp_gain", "preamp_noise_v", "in_rms_na", "out_int_v", "out_reset_v")}
    for tag, value in found.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"model_noise: {tag} = {value!r}")
    if found["preamp_gain"] < 1:
        raise ModelError(f"model_noise: preamplifier gain {found['preamp_gain']!r} is under 1")
    return {
        "cmp_noise_v": found["preamp_noise_v"] / found["preamp_gain"],
        "in_rms_a": found["in_rms_na"] * 1e-9,
        "noise_int_v": found["out_int_v"],
        "noise_reset_v": found["out_reset_v"],
    }


def run_model(workdir: str, files: Dict[str, str], draws: int, seed: int,
              records: str | None = None) -> Dict[str, float]:
    """Compiles and runs tb_model.sv; returns its figures."""
    binary = os.path.join(workdir, "tb_model.vvp")
    try:
        iverilog, vvp = tools.iverilog(), tools.vvp()
    except tools.ToolError as err:
        raise ModelError(str(err)) from None
    compile_cmd = [iverilog, "-g2012", "-I", os.path.join(ROOT, "model"), "-o", binary,
                   os.path.join(ROOT, "model", "alcitrim.sv"),
                   os.path.join(ROOT, "model", "tb_model.sv")]
    proc = subprocess.run(compile_cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          check=False)
    if proc.returncode != 0:
        raise ModelError("iverilog failed:\n" + proc.stdout.decode(errors="replace"))
    args = [vvp, "-n", binary] + [f"+{key}={path}" for key, path in files.items()]
    args += [f"+draws={draws}", f"+seed={seed}"]
    if records:
        args.append(f"+records={records}")
    try:
        proc = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=MODEL_TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise ModelError(f"vvp ran past {MODEL_TIMEOUT_S} s") from None
    text = proc.stdout.decode(errors="replace")
    with open(os.path.join(workdir, "tb_model.log"), "w", encoding="utf-8") as handle:
        handle.write(text)
    if proc.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"vvp exited {proc.returncode}:\n{text[-2000:]}")
    # a failed trim is a figure (trim_failures), not a failed run: its part's gain is in the
    # worst trimmed gain as well
    return figures(text, TB_FIGURES)


def write_gains(records: str, out: str) -> None:
    """The mismatch draws' trimmed gains at 27 C in MOhm, one a line, for the datasheet's
    histogram (draw 0 is the nominal model and is left out)."""
    gains = []
    with open(records, encoding="ascii") as handle:
        header = handle.readline().split()
        if header[:4] != ["draw", "code", "trip_mv", "gain_27c_ohm"]:
            raise ModelError(f"{records}: unexpected header {header}")
        for number, line in enumerate(handle, 2):
            fields = line.split()
            try:
                draw, gain = int(fields[0]), float(fields[3])
            except (IndexError, ValueError):
                raise ModelError(f"{records}:{number}: garbled line {line.strip()!r}") from None
            if draw:
                gains.append(gain / 1e6)
    if len(gains) != DRAWS:
        raise ModelError(f"{records}: {len(gains)} draws, expected {DRAWS}")
    with open(out, "w", encoding="ascii") as handle:
        handle.writelines(f"{gain:.6f}\n" for gain in gains)


def main(argv: List[str]) -> int:
    """At the corner (SIGNOFF_*), through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
    $SIGNOFF_DIR: block runs of diff_core (extracted), the integrator and the comparator give
    the model its parameters at 27 C, at 0 and 70 C and at the corner's own temperature, and
    its mismatch spreads and the mismatch instances' mean (model/blocks.py); .noise decks of
    the channel give OUT's noise in each phase and the 10 kHz input noise at the corner's
    temperature, and the comparator's decision noise at 27 C; a zero-input frame of the
    channel at code 31 gives the phase offsets. Icarus then runs model/tb_model.sv: the
    production trim on the nominal model and on mismatch draws with decision noise, each read
    at 100 nA at 27 C and at 0 and 70 C. The channel on transistors is read at zero input and
    at 100 nA at the nominal model's trimmed code at the corner's temperature, and both
    readings are compared with the model's. Any failed simulation or missing figure returns
    1."""
    if argv:
        print("usage: python3 -m model.model_bench", file=sys.stderr)
        return 2
    try:
        channel = Channel.from_environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except (ChannelError, KeyError, ValueError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    workdir = channel.workdir
    try:
        # .noise at the corner's temperature for the readings and the records, and at 27 C,
        # where the trim runs, for the comparator's decisions (design review DR37)
        with open(channel.header, encoding="ascii") as handle:
            text = handle.read()
        noise_header = os.path.join(workdir, "model_noise_header.spice")
        with open(noise_header, "w", encoding="ascii") as handle:
            handle.write(blocks.header_variant(text, temp=TRIM_TEMP))
        noisy = Channel(noise_header, channel.netlist, workdir, vcm=channel.vcm)
        with ThreadPoolExecutor(max_workers=2) as pool:
            trim_noise_job = pool.submit(noise_parameters, noisy, vdd, vddl)
            by_temp, spreads, extra = block_parameters(channel, vdd, corner_temp, pool)
            trim_noise = trim_noise_job.result()
        noise = trim_noise if corner_temp == TRIM_TEMP else \
            noise_parameters(channel, vdd, vddl)
        noise["cmp_noise_v"] = trim_noise["cmp_noise_v"]

        # the phase offsets from the transistor channel's zero-input frame at the corner
        # (design review DR36): the converter's kick and the switches' tails are in no block
        zero = channel.readings("model_offsets", vdd, vddl, OFFSET_CODE, 0, [0.0],
                                extra=ZERO_OPTIONS)
        if len(zero) != 1:
            raise ModelError(f"{len(zero)} zero-input frames read, expected 1")
        offsets = {"out_offset_reset_v": zero[0].reset_sample - channel.vcm,
                   "out_offset_int_v": zero[0].integrate_sample - channel.vcm}

        files = {}
        for key, temp in (("trim", TRIM_TEMP), ("read", corner_temp), ("cold", DRIFT_TEMPS[0]),
                          ("hot", DRIFT_TEMPS[1])):
            path = os.path.join(workdir, f"model_{key}.txt")
            write_parameters(path, {**by_temp[temp], **offsets, **noise},
                             f"alcitrim_model at {temp:g} C, {os.environ.get('SIGNOFF_CORNER')}")
            files[key] = path
        files["spreads"] = os.path.join(workdir, "model_spreads.txt")
        write_parameters(files["spreads"],
                         {k: v for k, v in spreads.items()
                          if k.startswith(("sigma_", "shift_")) and k not in ("sigma_unit_rel",
                                                                              "sigma_leak_a")},
                         "mismatch spreads (1 sigma) and the mismatch instances' mean shifts")
        model = run_model(workdir, files, DRAWS, seed,
                          records=os.path.join(workdir, "model_draws.txt"))
        write_gains(os.path.join(workdir, "model_draws.txt"),
                    os.path.join(workdir, "mc_gains.txt"))

        # the transistors at the nominal model's trimmed code: zero input, then 100 nA
        code = int(model["nominal_code"])
        frames = channel.readings("model_read", vdd, vddl, code, 0, [0.0, READ_NA],
                                  extra=ZERO_OPTIONS)
        if len(frames) != 2:
            raise ModelError(f"{len(frames)} frames read, expected 2")
        transistor_zero = frames[0].reading
        transistor_gain = frames[1].reading / (READ_NA * 1e-9)
    except (ChannelError, ReadoutError, ModelError, OSError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        return 1

    error, signed = agreement(model["read_gain_ohm"], transistor_gain)
    base = by_temp[TRIM_TEMP]
    zero_err_pa = (model["read_zero_v"] - transistor_zero) / transistor_gain * 1e12
    lines = [
        ("gain_err_pct", error),
        ("gain_err_signed_pct", signed),
        ("zero_err_pa", zero_err_pa),
        ("transistor_zero_pa", transistor_zero / transistor_gain * 1e12),
        ("model_zero_pa", model["read_zero_v"] / transistor_gain * 1e12),
        ("mc_gain_dev_pct", model["mc_gain_dev_pct"]),
        ("trim_failures", model["trim_failures"]),
        ("drift_pct", model["drift_pct"]),
        ("code", code),
        ("transistor_gain_mohm", transistor_gain / 1e6),
        ("model_gain_mohm", model["read_gain_ohm"] / 1e6),
        ("model_trimmed_gain_mohm", model["nominal_gain_ohm"] / 1e6),
        ("model_trip_mv", model["nominal_trip_mv"]),
        ("mc_draws", model["mc_draws"]),
        ("mc_gain_min_mohm", model["mc_gain_min_ohm"] / 1e6),
        ("mc_gain_max_mohm", model["mc_gain_max_ohm"] / 1e6),
        ("mc_gain_sigma_pct", model["mc_gain_sigma_ohm"] / model["mc_gain_mean_ohm"] * 100),
        ("mc_code_min", model["mc_code_min"]),
        ("mc_code_max", model["mc_code_max"]),
        ("drift_cold_pct", model["drift_cold_pct"]),
        ("drift_hot_pct", model["drift_hot_pct"]),
        ("r_fixed_kohm", base["r_fixed_ohm"] / 1e3),
        ("r_unit_ohm", base["r_seg_ohm[5]"] / 32),
        ("r_half_ohm", base["r_half_ohm"]),
        ("c_ratio", base["c_ratio"]),
        ("out_offset_reset_uv", offsets["out_offset_reset_v"] * 1e6),
        ("out_offset_int_uv", offsets["out_offset_int_v"] * 1e6),
        ("cmp_offset_mv", base["cmp_offset_v"] * 1e3),
        ("i_floor_na", base["i_floor_a"] * 1e9),
        ("cmp_noise_uv", noise["cmp_noise_v"] * 1e6),
        ("noise_int_uv", noise["noise_int_v"] * 1e6),
        ("noise_reset_uv", noise["noise_reset_v"] * 1e6),
        ("reading_noise_na", math.hypot(noise["noise_int_v"], noise["noise_reset_v"])
         / extra["mid_gain_ohm"] * 1e9),
        ("in_rms_pa", noise["in_rms_a"] * 1e12),
        ("sigma_unit_pct", spreads["sigma_unit_rel"] * 100),
        ("sigma_r_fixed_pct", spreads["sigma_r_fixed_rel"] * 100),
        ("sigma_c_ratio_pct", spreads["sigma_c_ratio_rel"] * 100),
        ("sigma_out_offset_uv", spreads["sigma_out_offset_v"] * 1e6),
        ("sigma_cmp_offset_mv", spreads["sigma_cmp_offset_v"] * 1e3),
        ("mismatch_shift_r_fixed_pct", spreads["shift_r_fixed_rel"] * 100),
        ("mismatch_shift_c_ratio_pct", spreads["shift_c_ratio_rel"] * 100),
        ("cpu_s", cpu_seconds()),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
