"""The datasheet's PNG plots in doc/, drawn from sign-off or single-bench runs."""

from __future__ import annotations

import argparse
import datetime
import math
import os
import re
import sys
from dataclasses import dataclass
from typing import Dict, List, Sequence, Tuple

from alcitrim import readout
from benches.figures import FigureError, parse_figures
from benches.frame_post import LINEARITY_NA

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
CONFIG = "signoff/alcitrim.toml"
TARGET_OHM = 2.4e6
GAIN_BAND_PCT = 2.0          # the trimmed gain row
OFFSET_BAND_PA = 20.0        # the offset row
GAIN_ROW_MOHM = (2.352, 2.448)
# The run folder at a corner that holds each plot's condition: the locked rows' runs, not
# the VCM rows' (linearity at VCM 1.65 V when swept with --at), and the trim at 27 C.
RUN_SUFFIX = {
    "linearity": r"(_vcm_1\.65)?",
    "trim": r"_temp_27(\.0)?",
    "noise": r"",
    "model": r"",
}
READING = re.compile(r"^reading_(\d+(?:\.\d+)?)p_uv$")
LOGS = ("command.log", "run.log", "post.log")


class PlotError(RuntimeError):
    pass


# ---- where the data lie

@dataclass
class Source:
    """A bench's folder of runs (RUN/spec/<bench>) and the command that made it."""

    bench: str
    folder: str

    @property
    def command(self) -> str:
        # a full sign-off leaves report.json beside spec/; `signoff sim` does not
        root = os.path.dirname(os.path.dirname(os.path.abspath(self.folder)))
        if os.path.isfile(os.path.join(root, "report.json")):
            return f"signoff run {CONFIG}"
        return f"signoff sim {CONFIG} {self.bench}"

    def corner(self, corner: str) -> str:
        """The one run folder at this corner that holds the plotted condition."""
        if not os.path.isdir(self.folder):
            raise PlotError(f"no folder {self.folder} for the {self.bench} bench")
        pattern = re.compile(re.escape(corner) + RUN_SUFFIX[self.bench] + "$")
        found = sorted(name for name in os.listdir(self.folder)
                       if pattern.match(name) and os.path.isdir(os.path.join(self.folder, name)))
        if not found:
            raise PlotError(f"no {corner} run of the {self.bench} bench in {self.folder}")
        if len(found) > 1:
            raise PlotError(f"{len(found)} {corner} runs of the {self.bench} bench in "
                            f"{self.folder}: {', '.join(found)}")
        return os.path.join(self.folder, found[0])


def sources(run: str, named: Dict[str, str], sim: bool) -> Dict[str, Source]:
    """Each bench's folder: named on the command line, else the last `signoff sim` of that
    bench (with sim), else the full run's."""
    found = {}
    for bench in RUN_SUFFIX:
        if bench in named:
            folder = named[bench]
            nested = os.path.join(folder, "spec", bench)
            found[bench] = Source(bench, nested if os.path.isdir(nested) else folder)
        elif sim:
            found[bench] = Source(bench, os.path.join(
                "build", "signoff", f"alcitrim.sim.{bench}", "spec", bench))
        else:
            found[bench] = Source(bench, os.path.join(run, "spec", bench))
    return found


def view(folder: str) -> str:
    """'extracted core' when the run's netlist holds diff_core flat, 'schematic' when it
    holds diff_amp's subcircuit."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            heads = {line.split()[1].lower() for line in handle
                     if line.lower().startswith(".subckt") and len(line.split()) > 1}
    except OSError as err:
        raise PlotError(f"no netlist to name the view: {err}") from None
    if "diff_core" not in heads:
        raise PlotError(f"{path}: no subcircuit diff_core")
    return "schematic" if "diff_amp" in heads else "extracted core"


def run_date(paths: Sequence[str]) -> str:
    return datetime.date.fromtimestamp(max(os.path.getmtime(p) for p in paths)).isoformat()


# ---- data

def figures(text: str) -> Dict[str, float]:
    """A bench's printed figures, `name = value` a line; a name printed twice is an error."""
    try:
        return parse_figures(text)
    except FigureError as err:
        raise PlotError(str(err)) from None


def run_figures(folder: str) -> Tuple[Dict[str, float], List[str]]:
    """The figures of one run folder's logs, and the logs read."""
    read, text = [], ""
    for log in LOGS:
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path, encoding="ascii", errors="replace") as handle:
                text += handle.read() + "\n"
            read.append(path)
    if not read:
        raise PlotError(f"no log in {folder}")
    return figures(text), read


def linearity_readings(path: str) -> Tuple[List[float], List[float]]:
    """(currents in A, readings in V) of the linearity bench's trace, one frame a current."""
    frames = readout.frames(readout.read_wrdata(path))
    if len(frames) != len(LINEARITY_NA):
        raise PlotError(f"{path}: {len(frames)} frames, the linearity bench reads "
                        f"{len(LINEARITY_NA)}")
    return [i * 1e-9 for i in LINEARITY_NA], [frame.reading for frame in frames]


def residuals_pct_fs(currents: Sequence[float], readings: Sequence[float]) -> List[float]:
    """Each reading's distance from the least-squares line, in % of the full-scale reading
    (as the nonlinearity row's inl_pct_fs takes its worst)."""
    full = readings[max(range(len(currents)), key=lambda k: currents[k])]
    if full == 0:
        raise PlotError("the full-scale reading is zero")
    return [100.0 * r / abs(full) for r in readout.residuals(currents, readings)]


def trim_readings(found: Dict[str, float]) -> Dict[float, float]:
    """{current in A: reading in V} from the trim bench's reading_<I>p_uv figures."""
    readings = {}
    for name, value in found.items():
        match = READING.match(name)
        if match:
            readings[float(match.group(1)) * 1e-12] = value * 1e-6
    if 0.0 not in readings:
        raise PlotError("no zero-input reading (reading_0p_uv)")
    if len(readings) < 3:
        raise PlotError(f"{len(readings)} readings; the plot needs zero input and two currents")
    return dict(sorted(readings.items()))


@dataclass
class TrimErrors:
    offset_pa: float                       # the zero-input reading over 2.4 MOhm
    error_pa: List[Tuple[float, float]]    # (current in A, reading / 2.4 MOhm - current)
    gain_pct: List[Tuple[float, float]]    # (current in A, gain error less the offset)


def trim_errors(readings: Dict[float, float]) -> TrimErrors:
    zero = readings[0.0]
    currents = [i for i in readings if i > 0]
    return TrimErrors(
        zero / TARGET_OHM * 1e12,
        [(i, (readings[i] / TARGET_OHM - i) * 1e12) for i in currents],
        [(i, ((readings[i] - zero) / i / TARGET_OHM - 1) * 100) for i in currents])


def noise_density(path: str) -> Tuple[List[float], List[float]]:
    """(frequency in Hz, input-referred density in pA/rtHz) from the noise bench's
    noise_spectrum.dat, where 1 V of ISET is 1 nA."""
    trace = readout.read_wrdata(path)
    frequency, density = trace.scale, trace["inoise_spectrum"]
    if list(trace.columns)[0] != "frequency":
        raise PlotError(f"{path}: first column is not frequency")
    if min(frequency) <= 0 or min(density) <= 0:
        raise PlotError(f"{path}: a frequency or density at or below zero")
    return frequency, [d * 1e3 for d in density]


def integrated_pa(frequency: Sequence[float], density: Sequence[float]) -> float:
    """rms over the sweep, by the trapezoid rule on the power density."""
    return math.sqrt(sum((f1 - f0) * (d0 ** 2 + d1 ** 2) / 2 for f0, f1, d0, d1 in
                         zip(frequency, frequency[1:], density, density[1:])))


def read_gains(path: str) -> List[float]:
    """The model's trimmed gains in MOhm, one a line."""
    gains = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                gain = float(line)
            except ValueError:
                raise PlotError(f"{path}:{number}: {line.strip()!r} is not a gain") from None
            # the untrimmed ladder spans 1.8 to 3.0 MOhm: far outside is a unit slip
            if not math.isfinite(gain) or not 0.5 < gain < 10:
                raise PlotError(f"{path}:{number}: {gain} is no gain in MOhm")
            gains.append(gain)
    if len(gains) < 2:
        raise PlotError(f"{path}: {len(gains)} gains; a histogram needs two at least")
    return gains


def bin_edges(values: Sequence[float], count: int) -> List[float]:
    """`count` equal bins over every value, widened to 0.01 % of their mean if all agree."""
    low, high = min(values), max(values)
    if high - low < 1e-4 * abs(low):
        middle, half = (low + high) / 2, 5e-5 * abs(low)
        low, high = middle - half, middle + half
    step = (high - low) / count
    return [low + k * step for k in range(count)] + [high]


def symlog_span(values: Sequence[float], band: float) -> Tuple[float, float]:
    """Limits of a symlog axis, linear within +-band, that hold the band and every value
    with a margin (a third of a decade beyond the band, a fifth of the band within it)."""
    low, high = min(list(values) + [-band]), max(list(values) + [band])
    return (low * 2.2 if low < -band else -1.2 * band, high * 2.2 if high > band else 1.2 * band)


def symlog_ticks(low: float, high: float, band: float) -> List[float]:
    ticks = [0.0, -band, band]
    decade = 10 ** math.ceil(math.log10(band * 1.01))
    while decade < max(-low, high):
        ticks += [v for v in (-decade, decade) if low <= v <= high]
        decade *= 10
    return sorted(ticks)


def span(values: Sequence[float], margin: float = 0.08, floor: float = 0.0) -> Tuple[float, float]:
    """Axis limits holding every value (and the band edges given), with a margin."""
    low, high = min(values), max(values)
    width = max(high - low, floor)
    return low - margin * width, high + margin * width


# ---- figures

def caption(view_name: str, source: Source, corners: str, paths: Sequence[str]) -> str:
    return f"{view_name}; {source.command}, {corners}, {run_date(paths)}"


def save(fig, out: str, text: str) -> None:
    fig.text(0.01, 0.005, text, fontsize=7, color="0.3", ha="left", va="bottom")
    fig.savefig(out, dpi=90, metadata={
        "Description": f"generated by python3 -m reports.plots; {text}"})


def transfer_plot(plt, found: Dict[str, Source], out: str) -> None:
    source = found["linearity"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.4), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 2]})
    paths, views, every = [], set(), []
    for corner in CORNERS:
        folder = source.corner(corner)
        path = os.path.join(folder, "lin.dat")
        currents, readings = linearity_readings(path)
        paths.append(path)
        views.add(view(folder))
        residual = residuals_pct_fs(currents, readings)
        every += residual
        worst = max(residual, key=abs)
        nano = [i * 1e9 for i in currents]
        top.loglog(nano, [r * 1e3 for r in readings], marker="o", ms=4, lw=1,
                   color=COLOURS[corner], label=corner)
        bottom.semilogx(nano, residual, marker="o", ms=4, lw=1, color=COLOURS[corner],
                        label=f"{corner}: worst {abs(worst):.4f} % FS")
    ideal = [LINEARITY_NA[0], LINEARITY_NA[-1]]
    top.loglog(ideal, [i * 1e-9 * TARGET_OHM * 1e3 for i in ideal], color="0.5", lw=0.8,
               ls="--", label="2.4 MOhm x I")
    top.set_ylabel("reading (mV)")
    top.set_title("alcitrim transfer, code 31 untrimmed (linearity bench)", fontsize=10)
    top.grid(alpha=0.3, which="both")
    top.legend(fontsize=8)
    bottom.axhline(0, color="0.5", lw=0.8)
    bottom.set_ylim(*span(every + [0.0], 0.15, 1e-3))
    bottom.set_ylabel("residual (% FS)")
    bottom.set_xlabel("input current (nA)")
    bottom.grid(alpha=0.3, which="both")
    bottom.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, caption(" / ".join(sorted(views)), source, "tt, slow, fast", paths))
    plt.close(fig)


def gain_error_plot(plt, found: Dict[str, Source], out: str) -> None:
    source = found["trim"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6.6), sharex=True,
                                      gridspec_kw={"height_ratios": [4, 3]})
    paths, views, errors_pa, gains_pct, nano = [], set(), [], [], []
    for corner in CORNERS:
        folder = source.corner(corner)
        values, read = run_figures(folder)
        paths += read
        views.add(view(folder))
        result = trim_errors(trim_readings(values))
        code = values.get("code")
        label = f"{corner}, code {code:g}" if code is not None else corner
        colour = COLOURS[corner]
        x = [i * 1e9 for i, _ in result.error_pa]
        nano += x
        errors_pa += [e for _, e in result.error_pa] + [result.offset_pa]
        gains_pct += [g for _, g in result.gain_pct]
        top.semilogx(x, [e for _, e in result.error_pa], marker="o", ms=4, lw=1, color=colour,
                     label=label)
        top.axhline(result.offset_pa, color=colour, lw=1, ls=":",
                    label=f"{corner} at zero input: {result.offset_pa:+.2f} pA")
        bottom.semilogx(x, [g for _, g in result.gain_pct], marker="o", ms=4, lw=1,
                        color=colour, label=label)
    # linear within the offset row's band, logarithmic beyond it
    top.set_yscale("symlog", linthresh=OFFSET_BAND_PA, linscale=1.5)
    top.axhspan(-OFFSET_BAND_PA, OFFSET_BAND_PA, color="tab:green", alpha=0.08,
                label=f"offset row +-{OFFSET_BAND_PA:g} pA")
    low, high = symlog_span(errors_pa, OFFSET_BAND_PA)
    top.set_ylim(low, high)
    ticks = symlog_ticks(low, high, OFFSET_BAND_PA)
    top.yaxis.set_major_locator(plt.FixedLocator(ticks))
    top.yaxis.set_major_formatter(plt.FuncFormatter(lambda value, _: f"{value:g}"))
    top.yaxis.set_minor_locator(plt.NullLocator())
    top.set_ylabel("reading / 2.4 MOhm - I (pA)")
    top.set_title("trimmed channel's error (trim bench, 27 C)", fontsize=10)
    top.grid(alpha=0.3, which="both")
    handles, labels = top.get_legend_handles_labels()
    keep = [k for k, label in enumerate(labels) if "code" not in label]
    top.legend([handles[k] for k in keep], [labels[k] for k in keep], fontsize=7)
    bottom.axhspan(-GAIN_BAND_PCT, GAIN_BAND_PCT, color="tab:green", alpha=0.08,
                   label=f"+-{GAIN_BAND_PCT:g} %")
    bottom.set_ylim(*span(gains_pct + [-GAIN_BAND_PCT, GAIN_BAND_PCT], 0.1))
    bottom.set_xlim(min(nano) / 2, max(nano) * 2)
    bottom.set_ylabel("gain error less offset (%)")
    bottom.set_xlabel("input current (nA)")
    bottom.grid(alpha=0.3, which="both")
    bottom.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, caption(" / ".join(sorted(views)), source, "tt, slow, fast at 27 C", paths))
    plt.close(fig)


def noise_plot(plt, found: Dict[str, Source], out: str) -> None:
    source = found["noise"]
    fig, axis = plt.subplots(figsize=(7, 4.0))
    paths, views, every = [], set(), []
    for corner in CORNERS:
        folder = source.corner(corner)
        path = os.path.join(folder, "noise_spectrum.dat")
        frequency, density = noise_density(path)
        values, read = run_figures(folder)
        if "in_rms_pa" not in values:
            raise PlotError(f"no in_rms_pa in {folder}'s logs")
        # the spectrum must be the one that the figure integrates (same run, same units)
        if abs(integrated_pa(frequency, density) / values["in_rms_pa"] - 1) > 0.02:
            raise PlotError(f"{path} integrates to {integrated_pa(frequency, density):.4g} "
                            f"pA, the bench printed {values['in_rms_pa']:.4g} pA")
        paths += [path] + read
        views.add(view(folder))
        every += density
        axis.loglog(frequency, density, lw=1.2, color=COLOURS[corner],
                    label=f"{corner}: {values['in_rms_pa']:.2f} pA rms, 1 Hz..10 kHz")
    axis.set_ylim(min(every) / 1.5, max(every) * 1.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/rtHz)")
    axis.set_title("input-referred noise density, 100 pF electrode, integrate phase "
                   "(noise bench)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, out, caption(" / ".join(sorted(views)), source, "tt, slow, fast", paths))
    plt.close(fig)


def frames_plot(plt, found: Dict[str, Source], out: str) -> None:
    source = found["linearity"]
    folder = source.corner("tt")
    path = os.path.join(folder, "lin.dat")
    trace = readout.read_wrdata(path)
    # the 50, 100 and 150 nA frames: 300 to 600 us of the linearity bench
    keep = [i for i, t in enumerate(trace.time) if 300e-6 <= t <= 600e-6]
    if not keep:
        raise PlotError(f"{path}: no samples from 300 to 600 us")
    time = [trace.time[i] * 1e6 for i in keep]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.4), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, [trace["out"][i] for i in keep], lw=1)
    top.set_ylabel("OUT (V)")
    top.set_title("alcitrim at tt: 50, 100, 150 nA, one frame each (linearity bench)",
                  fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(time, [trace["rst"][i] for i in keep], lw=1, color="tab:gray")
    bottom.set_ylabel("RST (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, out, caption(view(folder), source, "tt", [path]))
    plt.close(fig)


def histogram_plot(plt, found: Dict[str, Source], out: str) -> None:
    source = found["model"]
    gains, paths = {}, []
    for corner in CORNERS:
        path = os.path.join(source.corner(corner), "mc_gains.txt")
        if not os.path.isfile(path):
            raise PlotError(f"no {path}: the model bench did not leave its gains")
        gains[corner] = read_gains(path)
        paths.append(path)
    every = [g for values in gains.values() for g in values]
    edges = bin_edges(every, 30)
    fig, axes = plt.subplots(len(gains), 1, figsize=(7, 5.0), sharex=True)
    for axis, (corner, values) in zip(axes, gains.items()):
        mean = sum(values) / len(values)
        axis.hist(values, bins=edges, color=COLOURS[corner], alpha=0.8,
                  label=f"{corner}: {len(values)} draws, {min(values):.4f} .. "
                        f"{max(values):.4f} MOhm, mean {mean:.4f}")
        for limit in GAIN_ROW_MOHM:
            axis.axvline(limit, color="tab:red", lw=1, ls="--")
        axis.axvline(TARGET_OHM / 1e6, color="0.5", lw=0.8)
        axis.set_ylabel("draws")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="upper left")
    axes[0].set_title("trimmed gain over the model's mismatch draws (model bench)",
                      fontsize=10)
    axes[-1].set_xlim(*span(every + list(GAIN_ROW_MOHM), 0.05))
    axes[-1].set_xlabel("trimmed gain (MOhm); dashed: the row's 2.4 MOhm +-2 %")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, out, caption("real-number model", source, "tt, slow, fast", paths))
    plt.close(fig)


PLOTS = {
    "transfer": transfer_plot,
    "gain_error": gain_error_plot,
    "noise_spectrum": noise_plot,
    "frames_tt": frames_plot,
    "model_histogram": histogram_plot,
}


def named_folders(pairs: Sequence[str]) -> Dict[str, str]:
    named = {}
    for pair in pairs:
        bench, sep, folder = pair.partition("=")
        if not sep or bench not in RUN_SUFFIX or not folder:
            raise PlotError(f"--bench {pair!r}: give BENCH=FOLDER, BENCH one of "
                            f"{', '.join(RUN_SUFFIX)}")
        named[bench] = folder
    return named


def main(argv: Sequence[str]) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m reports.plots",
        description="Draws doc/<plot>.png from a full sign-off run's bench folders "
                    "(RUN_FOLDER/spec/<bench>/<corner>), or from single-bench runs.")
    parser.add_argument("run", nargs="?", default=os.path.join("build", "signoff", "alcitrim"),
                        metavar="RUN_FOLDER")
    parser.add_argument("--bench", action="append", default=[], metavar="BENCH=FOLDER",
                        help="a bench's runs from FOLDER (a signoff --out folder, or its "
                             "spec/<bench>); benches: " + ", ".join(RUN_SUFFIX))
    parser.add_argument("--sim", action="store_true",
                        help="benches not named: from build/signoff/alcitrim.sim.<bench>")
    parser.add_argument("--only", default=",".join(PLOTS),
                        help="plots to draw, with commas: " + ", ".join(PLOTS))
    parser.add_argument("--keep-going", action="store_true",
                        help="draw the other plots after one fails (the exit is still 1)")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    args = parser.parse_args(argv)
    chosen = [name for name in args.only.split(",") if name]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not chosen:
        parser.error(f"--only: no plot {', '.join(unknown) or '(none)'}")
    try:
        found = sources(args.run, named_folders(args.bench), args.sim)
    except PlotError as err:
        parser.error(str(err))
    try:
        import matplotlib
    except ImportError:
        print("plots: FAILED: python3 -m reports.plots needs matplotlib", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    failed = []
    for name in chosen:
        out = os.path.join(args.out, f"{name}.png")
        try:
            PLOTS[name](plt, found, out)
        except (PlotError, readout.ReadoutError, OSError) as err:
            plt.close("all")
            print(f"plots: {name}: FAILED: {err}", file=sys.stderr)
            failed.append(name)
            if not args.keep_going:
                break
            continue
        print(f"plots: {out} ({os.path.getsize(out) / 1e3:.0f} kB)")
    if failed:
        print(f"plots: {len(failed)} failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
