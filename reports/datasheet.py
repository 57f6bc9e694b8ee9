"""Writes doc/datasheet.md from a finished sign-off run: python3 -m reports.datasheet [RUN CORE OUT GDS]."""

from __future__ import annotations

import datetime
import json
import math
import os
import statistics
import sys
from typing import Dict, List, Optional, Sequence, Tuple

from .results_doc import bench_figures

CORNERS = ("tt", "slow", "fast")
EXTRACTED, SCHEMATIC, MODEL, RTL = "extracted core", "schematic", "model", "RTL / routed"
TARGET_MOHM = 2.4


class DatasheetError(RuntimeError):
    """A figure that the datasheet needs is missing from the run."""


class Run:
    """The figures of one sign-off run, by bench, figure and run name."""

    def __init__(self, folder: str):
        self.folder = folder
        self.spec = os.path.join(folder, "spec")
        table = os.path.join(self.spec, "table.md")
        if not os.path.isfile(table):
            raise DatasheetError(f"no {table}: run the sign-off first")
        self.date = datetime.datetime.fromtimestamp(os.path.getmtime(table)).strftime(
            "%Y-%m-%d")
        self._benches: Dict[str, Dict[str, Dict[str, List[float]]]] = {}

    def bench(self, name: str) -> Dict[str, Dict[str, List[float]]]:
        if name not in self._benches:
            folder = os.path.join(self.spec, name)
            if not os.path.isdir(folder):
                raise DatasheetError(f"the run has no bench {name} ({folder})")
            self._benches[name] = bench_figures(folder)
        return self._benches[name]

    def nominal(self, bench: str, figure: str, corner: str) -> float:
        """The nominal run's value at a corner: the run named after it, or its 27 C run."""
        runs = self.bench(bench).get(figure)
        if not runs:
            raise DatasheetError(f"bench {bench} printed no {figure}")
        for name in (corner, f"{corner}_temp_27"):
            if runs.get(name):
                return runs[name][0]
        raise DatasheetError(f"bench {bench} printed no {figure} at {corner}")

    def corners(self, bench: str, figure: str, corners: Sequence[str] = CORNERS) -> List[float]:
        return [self.nominal(bench, figure, c) for c in corners]

    def samples(self, bench: str, figure: str, corner: str) -> List[float]:
        values = self.bench(bench).get(figure, {}).get(f"{corner} samples", [])
        if len(values) < 2:
            raise DatasheetError(f"bench {bench} has no mismatch samples of {figure} at {corner}")
        return values


def mean_3sigma(values: Sequence[float]) -> Tuple[float, float]:
    return statistics.fmean(values), 3 * statistics.stdev(values)


def number(value: float, digits: int = 3) -> str:
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    return f"{value:.{digits}g}" if abs(value) < 1e4 else f"{value:.0f}"


def spread(values: Sequence[float], typ: Optional[float], digits: int = 3) -> List[str]:
    """min, typ, max cells over the corners."""
    return [number(min(values), digits), number(typ, digits) if typ is not None else "",
            number(max(values), digits)]


def characteristics(run: Run) -> List[str]:
    rows: List[List[str]] = []

    def add(parameter, condition, cells, unit, view):
        rows.append([parameter, condition, *cells, unit, view])

    def over_corners(bench, figure, digits=3, scale=1.0, corners=CORNERS):
        values = [v * scale for v in run.corners(bench, figure, corners)]
        typ = values[corners.index("tt")] if "tt" in corners else None
        return spread(values, typ, digits)

    gains = run.corners("trim", "gain_mohm")
    add("Transimpedance after the tester's trim search", "100 nA, 27 C, trimmed at 3.3 V",
        spread(gains, gains[0], 5), "MOhm", EXTRACTED)
    errors = [(g / TARGET_MOHM - 1) * 100 for g in gains]
    add("Gain error after trim", "against 2.4 MOhm", spread(errors, errors[0]), "%", EXTRACTED)
    onchip = run.nominal("trim_onchip", "gain_mohm", "tt")
    add("Transimpedance after the on-chip search", "tt, RTL through d_cosim",
        ["", number(onchip, 5), ""], "MOhm", EXTRACTED)
    add("Worst trimmed gain deviation under mismatch", ">= 200 model draws a corner",
        ["", "", number(max(run.corners("model", "mc_gain_dev_pct")))], "%", MODEL)
    add("Gain drift after a 27 C trim", "0 to 70 C",
        ["", "", number(max(run.corners("model", "drift_pct")))], "%", MODEL)
    add("Model against transistors", "gain at 100 nA",
        ["", "", number(max(run.corners("model", "gain_err_pct")))], "%", MODEL)
    add("Nonlinearity", "100 pA to 200 nA, code 31", over_corners("linearity", "inl_pct_fs"),
        "% FS", EXTRACTED)
    vcm_runs = {name: values[0] for name, values in
                run.bench("linearity").get("inl_pct_fs", {}).items()
                if "vcm" in name and values}
    if len(vcm_runs) < 2:
        raise DatasheetError("the linearity bench printed no runs at VCM 1.60 and 1.70 V")
    add("Nonlinearity at VCM 1.60 and 1.70 V", ", ".join(sorted(vcm_runs)),
        ["", "", number(max(vcm_runs.values()))], "% FS", EXTRACTED)
    add("Input-referred noise", "1 Hz to 10 kHz, 100 pF electrode, .noise",
        over_corners("noise", "in_rms_pa"), "pA rms", EXTRACTED)
    add("Noise of one reading", "whole band, one sample a phase (estimate)",
        over_corners("noise", "reading_pa", scale=1e-3), "nA rms", EXTRACTED)
    add("Noise from a 10 nV/rtHz VCM source", "1 Hz to 10 kHz",
        over_corners("noise", "in_vcm10_pa"), "pA rms", EXTRACTED)
    means, threes = [], []
    for corner in CORNERS:
        mean, three = mean_3sigma(run.samples("offset", "offset_pa", corner))
        means.append(mean)
        threes.append(three)
    add("Zero-input offset, untrimmed, mean", "30 mismatch samples a corner, code 31",
        spread(means, means[0]), "pA", EXTRACTED)
    add("Zero-input offset, untrimmed, 3 sigma", "about each corner's mean (the offset row)",
        spread(threes, threes[0]), "pA", EXTRACTED)
    vin = []
    for corner in CORNERS:
        mean, three = mean_3sigma(run.samples("offset", "vin_os_uv", corner))
        vin += [mean - three, mean + three]
    add("V(IN) - VCM", "integrate, mean +- 3 sigma of 30 samples",
        [number(min(vin) * 1e-3), "", number(max(vin) * 1e-3)], "mV", EXTRACTED)
    add("Phase margin, integrator", "both phases, at signal",
        over_corners("loop", "pm_int_deg"), "deg", EXTRACTED)
    add("Phase margin, differentiator", "both phases, codes 0/32/63, at signal",
        over_corners("loop", "pm_diff_deg"), "deg", EXTRACTED)
    add("Bias start-up", "after a 10 us supply ramp", over_corners("startup", "t_start_us"),
        "us", EXTRACTED)
    add("Supply current, VDD + VDDL, RANGE = 0", "mean over a frame, 200 nA, from power-up",
        ["", number(run.nominal("idd", "idd_ua", "tt")), ""], "uA", EXTRACTED)
    add("Supply current, VDD + VDDL, RANGE > 0", "mean over a frame in gear 1, 300 nA",
        ["", number(run.nominal("switchover", "idd_gear_ua", "tt")), ""], "uA", EXTRACTED)
    add("Leakage of the gears into IN", "RANGE = 0, every gear switch open, 70 C",
        ["", "", number(run.nominal("gears", "leak_s_pa", "fast"))], "pA", SCHEMATIC)
    for frequency in ("1k", "10k", "100k"):
        add(f"Supply rejection, {frequency}Hz VDD ripple", "referred to input current",
            over_corners("psrr", f"psr_{frequency}_pa_per_mv"), "pA/mV", EXTRACTED)
    add("Reading at 300 nA (over range)", "DR7", over_corners("overrange", "reading_300n_mv"),
        "mV", EXTRACTED)
    add("Reading at 1 uA (over range)", "DR7", over_corners("overrange", "reading_1u_mv"),
        "mV", EXTRACTED)
    add("IN excursion at 1 uA", "DR7", over_corners("overrange", "in_exc_1u_mv"), "mV",
        EXTRACTED)
    add("First 100 nA frame after 1 uA", "against 100 nA before it",
        over_corners("overrange", "next_err_pct"), "%", EXTRACTED)
    trips = []
    for corner in CORNERS:
        trips += run.samples("comparator", "trip_vcm_mv", corner)
    add("Comparator offset", "30 mismatch samples a corner",
        [number(min(trips)), "", number(max(trips))], "mV", SCHEMATIC)
    add("Comparator decision time", "10 mV overdrive", over_corners("comparator", "t_decide_ns"),
        "ns", SCHEMATIC)
    add("Ladder R, code 0 to 63", "SEARCH = 0", [
        number(min(run.corners("ladder", "r_min_mohm")), 4), "",
        number(max(run.corners("ladder", "r_max_mohm")), 4)], "MOhm", EXTRACTED)
    lines = ["| Parameter | Condition | Min | Typ | Max | Unit | View |",
             "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def leakage_table(run: Run) -> List[str]:
    worst = 0.0
    for corner in CORNERS:
        mean, three = mean_3sigma(run.samples("offset", "vin_os_uv", corner))
        worst = max(worst, abs(mean) + three)
    lines = [f"| Electrode resistance | Offset current at {worst / 1e3:.2f} mV |", "|---|---|"]
    for ohms, label in ((1e8, "100 MOhm"), (1e9, "1 GOhm"), (1e10, "10 GOhm"),
                        (1e11, "100 GOhm")):
        lines.append(f"| {label} | {worst * 1e-6 / ohms * 1e12:.3g} pA |")
    return lines


def flow_table(run: Run) -> List[str]:
    lines = ["| Figure | Value |", "|---|---|"]
    for name, label in (("route_violations", "routing violations"),
                        ("setup_slack_slow_ns", "setup slack, slow (ns)"),
                        ("hold_slack_slow_ns", "hold slack, slow (ns)"),
                        ("setup_slack_fast_ns", "setup slack, fast (ns)"),
                        ("hold_slack_fast_ns", "hold slack, fast (ns)")):
        lines.append(f"| {label} | {run.nominal('flow', name, 'tt'):g} |")
    return lines


def layout_size(folder: str, gds: str) -> str:
    """The drawn core's size: its area from signoff's report of diff_core, its sides from the
    GDS that was signed off."""
    report = os.path.join(folder, "report.json")
    if not os.path.isfile(report):
        raise DatasheetError(f"no {report}: run the sign-off of diff_core first")
    with open(report, encoding="utf-8") as handle:
        area = json.load(handle).get("figures", {}).get("diff_core.area_um2")
    if area is None:
        raise DatasheetError(f"{report} gives no area of diff_core")
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("the klayout module is missing: run with $PYTHON_EXE") from None
    if not os.path.isfile(gds):
        raise DatasheetError(f"no {gds}")
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    return f"{box.width():.1f} x {box.height():.1f} um ({area:,.0f} um^2)"


def main(argv: List[str]) -> int:
    folder = argv[0] if argv else os.path.join("build", "signoff", "alcitrim")
    core = argv[1] if len(argv) > 1 else os.path.join("build", "signoff", "diff_core")
    output = argv[2] if len(argv) > 2 else os.path.join("doc", "datasheet.md")
    gds = argv[3] if len(argv) > 3 else os.path.join("build", "diff_core.gds")
    try:
        run = Run(folder)
        text = TEMPLATE.format(
            date=run.date, characteristics="\n".join(characteristics(run)),
            leakage="\n".join(leakage_table(run)), flow="\n".join(flow_table(run)),
            size=layout_size(core, gds),
            code_tt=f"{run.nominal('trim', 'code', 'tt'):.0f}",
            onchip_code=f"{run.nominal('trim_onchip', 'code', 'tt'):.0f}")
    except DatasheetError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    with open(output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


TEMPLATE = open(os.path.join(os.path.dirname(os.path.abspath(__file__)),
                             "datasheet_template.md"), encoding="utf-8").read()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
