"""Long records on the real-number model at every corner, outside CI (make model-records)."""

from __future__ import annotations

import datetime
import math
import os
import re
import subprocess
import sys
import textwrap
from typing import Dict, List, Sequence, Tuple

from alcitrim import tools

from .model_bench import ModelError, figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT_DIR = os.path.join("build", "model_records")
DOC = os.path.join("doc", "model-records.md")
TRIM_MC_DOC = os.path.join("doc", "trim-mc.md")
CORNERS = ["tt", "slow", "fast"]
BENCH_FIGURES = ["gain_err_pct", "gain_err_signed_pct", "mc_gain_dev_pct", "drift_pct", "code",
                 "transistor_gain_mohm", "model_gain_mohm", "model_trimmed_gain_mohm",
                 "mc_gain_min_mohm", "mc_gain_max_mohm", "mc_code_min", "mc_code_max",
                 "drift_cold_pct", "drift_hot_pct", "reading_noise_na", "i_floor_na",
                 "mismatch_shift_r_fixed_pct"]
RECORD_FIGURES = ["code_searches", "code_misses", "code_neighbours", "noise_frames",
                  "noise_mean_gain_ohm", "noise_rms_a", "noise_rms16_a", "noise_rms256_a",
                  "noise_expected_a"]
# the linearity bench's range and limit
LINE_FROM_A, LINE_TO_A, INL_LIMIT_PCT = 100e-12, 200e-9, 0.3
FOLD_DROP = 0.01


def read_table(path: str, columns: int) -> List[List[float]]:
    """A record file: a header line, then rows of COLUMNS numbers."""
    rows = []
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ModelError(f"{path} is empty")
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != columns:
            raise ModelError(f"{path} line {number}: {len(parts)} columns, expected {columns}")
        try:
            rows.append([float(part) for part in parts])
        except ValueError:
            raise ModelError(f"{path} line {number}: {line!r}") from None
    if not rows:
        raise ModelError(f"{path} has no rows")
    return rows


def line_fit(points: Sequence[Tuple[float, float]]) -> Tuple[float, float]:
    """Least-squares line y = slope x + offset through POINTS."""
    count = len(points)
    if count < 2:
        raise ModelError(f"{count} points cannot fix a line")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ModelError("every point at one current")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def linearity(rows: List[List[float]]) -> Dict[str, float]:
    """INL over LINE_FROM_A..LINE_TO_A in % of the reading at LINE_TO_A (as the linearity
    bench gives it), the line's offset in A, and the first current above the range where the
    reading falls FOLD_DROP under the line (the integrator's floor)."""
    points = sorted((current, reading) for current, reading in rows)
    inside = [(x, y) for x, y in points if LINE_FROM_A * 0.999 <= x <= LINE_TO_A * 1.001]
    if not inside or inside[-1][0] < LINE_TO_A * 0.999:
        raise ModelError(f"no reading at {LINE_TO_A:g} A")
    slope, offset = line_fit(inside)
    full_scale = inside[-1][1]
    inl = max(abs(y - (slope * x + offset)) for x, y in inside) / full_scale * 100
    fold = math.nan
    for x, y in points:
        if x > LINE_TO_A and y < (1 - FOLD_DROP) * (slope * x + offset):
            fold = x
            break
    return {"inl_pct_fs": inl, "offset_a": offset / slope, "gain_ohm": slope, "fold_a": fold}


def trim_mc_samples(path: str) -> List[Tuple[float, int]]:
    """(gain in MOhm, code) of each transistor sample in doc/trim-mc.md's table."""
    samples = []
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            match = re.match(r"^\|\s*\d+\s*\|\s*([0-9.]+)\s*\|[^|]*\|\s*(\d+)\s*\|", line)
            if match:
                samples.append((float(match.group(1)), int(match.group(2))))
    if not samples:
        raise ModelError(f"{path} has no sample rows")
    return samples


def run_records(folder: str, code: int, prefix: str) -> Dict[str, float]:
    binary = os.path.join(OUT_DIR, "tb_records.vvp")
    subprocess.run([tools.iverilog(), "-g2012", "-I", os.path.join(ROOT, "model"), "-o", binary,
                    os.path.join(ROOT, "model", "alcitrim.sv"),
                    os.path.join(ROOT, "model", "tb_records.sv")], check=True)
    proc = subprocess.run([tools.vvp(), "-n", binary, f"+params={folder}/model_trim.txt",
                           f"+code={code}", f"+out={prefix}"], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, check=False)
    text = proc.stdout.decode(errors="replace")
    if proc.returncode != 0 or "FATAL" in text:
        raise ModelError(f"tb_records at {folder}: {text[-2000:]}")
    return figures(text, RECORD_FIGURES)


def bench_figures(folder: str) -> Dict[str, float]:
    with open(os.path.join(folder, "command.log"), encoding="utf-8", errors="replace") as handle:
        return figures(handle.read(), BENCH_FIGURES)


def draws(folder: str) -> List[List[float]]:
    """The model bench's draws (draw, code, trip in mV, gains at 27 C, cold, hot); draw 0 is
    the nominal model."""
    return read_table(os.path.join(folder, "model_draws.txt"), 6)


def document(command: str, results: Dict[str, Dict], transistors: List[Tuple[float, int]]) -> str:
    today = datetime.date.today().isoformat()
    intro = ("Records too long for CI, run on the real-number model (model/alcitrim.sv) with "
             "the parameters that the model bench takes from its block runs at each corner, the "
             f"same runs that CI makes. Run by `{command}` and Icarus on model/tb_records.sv on "
             f"{today}. Every search and reading is listed or counted below, misses too.")
    lines = [
        "<!-- generated by model/records.py (make model-records); do not edit by hand -->",
        "# Real-number model records",
        "",
        *textwrap.fill(intro, width=95).splitlines(),
        "",
        "## The model bench at each corner",
        "",
        "| corner | code | transistors (MOhm) | model (MOhm) | agreement | trimmed, 27 C (MOhm) "
        "| mismatch draws (MOhm) | worst deviation | drift 0 / 70 C |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        bench = result["bench"]
        lines.append(
            f"| {corner} | {int(bench['code'])} | {bench['transistor_gain_mohm']:.5f} "
            f"| {bench['model_gain_mohm']:.5f} | {bench['gain_err_signed_pct']:+.4f} % "
            f"| {bench['model_trimmed_gain_mohm']:.5f} "
            f"| {bench['mc_gain_min_mohm']:.4f}..{bench['mc_gain_max_mohm']:.4f} "
            f"(codes {int(bench['mc_code_min'])}..{int(bench['mc_code_max'])}) "
            f"| {bench['mc_gain_dev_pct']:.3f} % "
            f"| {bench['drift_cold_pct']:+.3f} / {bench['drift_hot_pct']:+.3f} % |")
    lines += [
        "",
        "The transistors are read at 100 nA at the nominal model's trimmed code, at the corner's",
        "own temperature; the trimmed gain and the mismatch draws are at 27 C, each draw trimmed",
        "by the production search with the comparator's decision noise.",
        "",
        "## Trim over every code",
        "",
        "Cs/C1 of the model is scaled so that 2.4 MOhm lies 0.02, 0.5 or 0.98 of the way from",
        "the SEARCH = 1 gain of code n to that of n + 1, for every n from 0 to 63, and once past",
        "each end of the span (expected -1 and 64). Each case runs the production search with",
        "decision noise and reads the trimmed gain at 100 nA. A miss is a gain more than 2 %",
        "from 2.4 MOhm or a search whose trip lay outside its window; a",
        "neighbour is a search that ended one code off, near a boundary, within 2 %.",
        "",
        "| corner | searches | misses | neighbours | trimmed gain inside the span |",
        "|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        record, codes = result["record"], result["codes"]
        inside = [row[4] for row in codes if 0 <= row[0] <= 63]
        lines.append(f"| {corner} | {int(record['code_searches'])} | {int(record['code_misses'])}"
                     f" | {int(record['code_neighbours'])} | {min(inside):+.3f}.."
                     f"{max(inside):+.3f} % |")
    lines.append("")
    misses = [(corner, row) for corner, result in results.items() for row in result["codes"]
              if row[5]]
    if misses:
        lines += ["Misses:", "", "| corner | expected | fraction | found | gain (MOhm) | error |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {corner} | {int(row[0])} | {row[1]:.2f} | {int(row[2])} "
                  f"| {row[3] / 1e6:.5f} | {row[4]:+.3f} % |" for corner, row in misses]
    else:
        lines.append("No search missed.")
    lines += [
        "",
        "Past the span's ends the search stops on code 0 or 63: the rows expected -1 and 64",
        "read " + "; ".join(
            f"{corner} {row[4]:+.3f} % and {other[4]:+.3f} %"
            for corner, result in results.items()
            for row, other in [(result["codes"][0], result["codes"][-1])]) + ".",
        "",
        "## Noise of one reading",
        "",
        "At the trimmed code and 100 nA, each reading with OUT's noise drawn once a phase with",
        "the rms that the model bench takes from .noise over 1 Hz..100 MHz (an estimate:",
        "ngspice has no periodic noise analysis), referred to the input by the gain.",
        "",
        "| corner | readings | one reading | expected | mean of 16 | mean of 256 |",
        "|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        record = result["record"]
        lines.append(f"| {corner} | {int(record['noise_frames'])} "
                     f"| {record['noise_rms_a'] * 1e9:.4f} nA "
                     f"| {record['noise_expected_a'] * 1e9:.4f} nA "
                     f"| {record['noise_rms16_a'] * 1e12:.1f} pA "
                     f"| {record['noise_rms256_a'] * 1e12:.1f} pA |")
    lines += [
        "",
        "## Linearity",
        "",
        "Readings at the trimmed code from 10 pA to 1 uA (16 a decade) and every 5 nA from 150",
        "to 350 nA, without noise. The nonlinearity is the worst residual from the least-squares",
        "line over 100 pA..200 nA, in % of the 200 nA reading, against the specification's",
        f"{INL_LIMIT_PCT} % FS; the fold is the first current above 200 nA that reads 1 % under",
        "the line (the integrator's floor, design review DR7).",
        "",
        "| corner | nonlinearity | offset | fold | status |",
        "|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        line = result["linearity"]
        status = "met" if line["inl_pct_fs"] <= INL_LIMIT_PCT else "missed"
        fold = f"{line['fold_a'] * 1e9:.0f} nA" if math.isfinite(line["fold_a"]) else "none"
        lines.append(f"| {corner} | {line['inl_pct_fs']:.2e} % FS "
                     f"| {line['offset_a'] * 1e12:.3f} pA | {fold} | {status} |")
    lines += [
        "",
        "The model is linear by its equations, so this record checks the floor and the",
        "offset, not the transistors' nonlinearity (the linearity bench's row).",
        "",
        "## Mismatch: the model's draws and the transistor samples",
        "",
    ]
    lines += compare_mismatch(results.get("tt"), transistors)
    return "\n".join(lines) + "\n"


def compare_mismatch(result: Dict | None, transistors: List[Tuple[float, int]]) -> List[str]:
    if result is None:
        return ["No model run at tt to compare."]
    rows = result["draws"][1:]
    codes = sorted({int(row[1]) for row in rows})
    lines = [f"At tt the model bench's {len(rows)} draws ended on codes "
             + ", ".join(f"{code} ({sum(1 for row in rows if int(row[1]) == code)} draws, "
                         f"{min(row[3] for row in rows if int(row[1]) == code) / 1e6:.4f}.."
                         f"{max(row[3] for row in rows if int(row[1]) == code) / 1e6:.4f} MOhm)"
                         for code in codes) + ".",
             f"The five transistor samples of {TRIM_MC_DOC} (`make trim-mc`) ended on codes "
             + ", ".join(str(code) for _, code in transistors) + " with "
             + f"{min(g for g, _ in transistors):.4f}..{max(g for g, _ in transistors):.4f} MOhm."]
    for code in sorted({code for _, code in transistors}):
        model = [row[3] / 1e6 for row in rows if int(row[1]) == code]
        samples = [g for g, c in transistors if c == code]
        if not model:
            lines.append(f"No draw of the model ended on code {code}.")
            continue
        share = len(model) / len(rows)
        shift = result["bench"]["mismatch_shift_r_fixed_pct"] / 100
        lines.append(
            f"On code {code} the model's draws span {min(model):.4f}..{max(model):.4f} MOhm "
            f"(sigma {stdev(model) * 1e3:.2f} kOhm) and the transistors "
            f"{min(samples):.4f}..{max(samples):.4f} MOhm; {share * 100:.0f} % of the draws end "
            f"there, so all five samples would land on it with a chance of "
            f"{share ** len(transistors) * 100:.0f} %.")
        lines.append(
            f"The transistor samples sit above the draws by about the shift of the mean that "
            f"the kit's mismatch sections bring: the model bench's ten mismatch instances of "
            f"diff_core read the ladder's fixed part {shift * 100:+.3f} % from the nominal run "
            f"(mismatch_shift_r_fixed_pct). The model draws spreads about the nominal "
            f"parameters only; moved by that much, its draws on code {code} would span "
            f"{min(model) * (1 + shift):.4f}..{max(model) * (1 + shift):.4f} MOhm.")
    return textwrap.fill(" ".join(lines), width=95).splitlines()


def stdev(items: Sequence[float]) -> float:
    if len(items) < 2:
        return 0.0
    mean = sum(items) / len(items)
    return math.sqrt(sum((x - mean) ** 2 for x in items) / (len(items) - 1))


def main(argv: List[str]) -> int:
    cores = int(argv[0]) if argv else 2
    os.makedirs(OUT_DIR, exist_ok=True)
    run_dir = os.path.join(OUT_DIR, "run")
    command = ["signoff", "sim", "signoff/alcitrim.toml", "model", "--corner", ",".join(CORNERS),
               "-j", str(cores), "--out", run_dir]
    proc = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=False)
    with open(os.path.join(OUT_DIR, "sim.log"), "wb") as handle:
        handle.write(proc.stdout)
    results: Dict[str, Dict] = {}
    failed = []
    for corner in CORNERS:
        folder = os.path.join(run_dir, "spec", "model", corner)
        try:
            bench = bench_figures(folder)
            prefix = os.path.join(OUT_DIR, corner)
            record = run_records(folder, int(bench["code"]), prefix)
            results[corner] = {
                "bench": bench,
                "record": record,
                "codes": read_table(prefix + "_codes.txt", 6),
                "linearity": linearity(read_table(prefix + "_linearity.txt", 2)),
                "draws": draws(folder),
            }
        except (OSError, ModelError, subprocess.CalledProcessError) as err:
            failed.append(f"{corner}: {err}")
    if failed:
        print("model records failed:\n" + "\n".join(failed) + f"\nsee {OUT_DIR}/sim.log",
              file=sys.stderr)
        return 1
    text = document(" ".join(command[:6] + ["-j", str(cores)]), results,
                    trim_mc_samples(TRIM_MC_DOC))
    with open(DOC, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"model records: {DOC} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
