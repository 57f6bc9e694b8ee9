"""Readout of the channel's samples from ngspice output.

The converter samples OUT at the end of each phase; the reading of a frame is the integrate
sample minus the reset sample (specification, "two phases"). Here the phase ends are found
from the RST trace itself: a reset phase ends where RST falls, an integrate phase where RST
rises again, and each sample is taken `ahead` seconds before its edge (0.5 us in the frame of
architecture section 2).

Input is the text that ngspice's `wrdata` writes with `set wr_singlescale` and
`set wr_vecnames`: a header line of vector names, then one row of numbers a time point.
Lines starting with '#' are comments. Anything else -- a cut row, a field that is not a
number, NaN or infinity, time running backwards, a frame with a missing phase edge -- raises
ReadoutError naming the file and line.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Dict, Iterable, List, Sequence, Tuple

FRAME = 100e-6
AHEAD = 0.5e-6


class ReadoutError(ValueError):
    """Input that cannot be read as a clean ngspice trace."""


@dataclass
class Trace:
    """Named columns sharing one time axis."""

    source: str
    columns: Dict[str, List[float]]

    @property
    def scale(self) -> List[float]:
        """The first column: time, or frequency for an AC analysis."""
        return next(iter(self.columns.values()))

    @property
    def time(self) -> List[float]:
        return self["time"]

    def __getitem__(self, name: str) -> List[float]:
        try:
            return self.columns[name]
        except KeyError:
            raise ReadoutError(f"{self.source}: no column {name!r} "
                               f"(have {', '.join(self.columns)})") from None


def parse_wrdata(text: str, source: str = "<text>") -> Trace:
    """Parse wrdata output (single time scale, vector names on the first data line)."""
    names: List[str] = []
    rows: List[List[float]] = []
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if not names:
            names = [_column_name(f) for f in fields]
            if names[0] not in ("time", "frequency"):
                raise ReadoutError(f"{source}:{lineno}: first column is {fields[0]!r}, not "
                                   "time or frequency (wrdata needs wr_singlescale and "
                                   "wr_vecnames)")
            if len(set(names)) != len(names):
                raise ReadoutError(f"{source}:{lineno}: repeated column names {fields}")
            continue
        if len(fields) != len(names):
            raise ReadoutError(f"{source}:{lineno}: {len(fields)} fields where the header "
                               f"has {len(names)} (cut or garbled row)")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise ReadoutError(f"{source}:{lineno}: {name} = {field!r} is not a "
                                   "number") from None
            if not math.isfinite(value):
                raise ReadoutError(f"{source}:{lineno}: {name} = {field} is not finite")
            row.append(value)
        if rows and row[0] < rows[-1][0]:
            raise ReadoutError(f"{source}:{lineno}: time runs backwards "
                               f"({row[0]:g} after {rows[-1][0]:g})")
        rows.append(row)
    if not names:
        raise ReadoutError(f"{source}: no header line")
    if len(rows) < 2:
        raise ReadoutError(f"{source}: {len(rows)} data rows; a trace needs at least two")
    columns = {name: [r[i] for r in rows] for i, name in enumerate(names)}
    return Trace(source, columns)


def read_wrdata(path: str) -> Trace:
    with open(path, encoding="ascii", errors="strict") as handle:
        return parse_wrdata(handle.read(), path)


def _column_name(field: str) -> str:
    """v(out) -> out, v(xdut.x1.n) -> xdut.x1.n, time -> time."""
    field = field.lower()
    if field.startswith("v(") and field.endswith(")"):
        return field[2:-1]
    return field


def logic_level(value: float, vddl: float, what: str) -> int:
    """A pin's voltage as a logic level: within 10 % of VDDL of either rail, else fails."""
    if value > 0.9 * vddl:
        return 1
    if value < 0.1 * vddl:
        return 0
    raise ReadoutError(f"{what} at {value:.3f} V is no logic level (VDDL {vddl} V): undecided")


def value_at(time: Sequence[float], values: Sequence[float], t: float) -> float:
    """Linear interpolation of a trace at time t, which must lie inside it."""
    if not time or t < time[0] or t > time[-1]:
        raise ReadoutError(f"sample time {t:.4e} s lies outside the trace "
                           f"({time[0]:.4e} .. {time[-1]:.4e} s)")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = time[lo], time[hi]
    if t1 == t0:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - t0) / (t1 - t0)


def edges(time: Sequence[float], logic: Sequence[float], level: float) -> List[Tuple[float, int]]:
    """Threshold crossings of a logic trace: (time, +1 rising or -1 falling)."""
    found = []
    high = logic[0] > level
    for i in range(1, len(time)):
        now = logic[i] > level
        if now != high:
            y0, y1 = logic[i - 1], logic[i]
            t = time[i - 1] + (time[i] - time[i - 1]) * (level - y0) / (y1 - y0)
            found.append((t, 1 if now else -1))
            high = now
    return found


@dataclass
class Frame:
    """One reset phase and the integrate phase after it."""

    index: int
    t_reset_end: float
    t_integrate_end: float
    reset_sample: float
    integrate_sample: float

    @property
    def reading(self) -> float:
        return self.integrate_sample - self.reset_sample


def frames(trace: Trace, out: str = "out", rst: str = "rst", level: float | None = None,
           ahead: float = AHEAD, period: float = FRAME, tolerance: float = 0.02) -> List[Frame]:
    """Every whole frame of the trace: a reset phase ended by RST's fall and an integrate
    phase ended by its next rise, each 50 us within `tolerance` of the period."""
    time, logic, signal = trace.time, trace[rst], trace[out]
    if level is None:
        level = 0.5 * (max(logic) + min(logic))
        if max(logic) - min(logic) <= 0:
            raise ReadoutError(f"{trace.source}: {rst} never switches")
    found = edges(time, logic, level)
    result = []
    half = period / 2
    for i, (t_fall, kind) in enumerate(found):
        if kind != -1:
            continue
        # the reset phase that this fall ends must have begun half a period earlier
        start = found[i - 1][0] if i > 0 else time[0]
        if i > 0 and abs((t_fall - start) - half) > tolerance * half:
            raise ReadoutError(f"{trace.source}: reset phase ending at {t_fall:.4e} s lasts "
                               f"{t_fall - start:.4e} s, not {half:.4e} s (missing edge)")
        if i + 1 >= len(found):
            if time[-1] - t_fall > (1 + tolerance) * half:
                raise ReadoutError(f"{trace.source}: RST does not rise after {t_fall:.4e} s "
                                   "(missing phase edge)")
            break  # the trace ends inside this integrate phase: no whole frame
        t_rise = found[i + 1][0]
        if abs((t_rise - t_fall) - half) > tolerance * half:
            raise ReadoutError(f"{trace.source}: integrate phase {t_fall:.4e}..{t_rise:.4e} s "
                               f"is not {half:.4e} s long (missing phase edge)")
        if t_fall - ahead < time[0]:
            continue  # the first reset phase began before the trace: not a whole frame
        result.append(Frame(len(result), t_fall, t_rise,
                            value_at(time, signal, t_fall - ahead),
                            value_at(time, signal, t_rise - ahead)))
    if not result:
        raise ReadoutError(f"{trace.source}: no whole frame in the trace")
    return result


def differences(values: Sequence[float]) -> List[float]:
    return [b - a for a, b in zip(values, values[1:])]


@dataclass
class Line:
    slope: float
    intercept: float

    def __call__(self, x: float) -> float:
        return self.slope * x + self.intercept


def fit_line(x: Sequence[float], y: Sequence[float]) -> Line:
    """Least-squares straight line through (x, y)."""
    if len(x) != len(y):
        raise ReadoutError(f"{len(x)} x values against {len(y)} y values")
    if len(x) < 2:
        raise ReadoutError("a line needs two points at least")
    for v in list(x) + list(y):
        if not math.isfinite(v):
            raise ReadoutError(f"non-finite value {v} in a line fit")
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise ReadoutError("all x values are equal: no line")
    sxy = sum((a - mx) * (b - my) for a, b in zip(x, y))
    slope = sxy / sxx
    return Line(slope, my - slope * mx)


def residuals(x: Sequence[float], y: Sequence[float], line: Line | None = None) -> List[float]:
    line = line or fit_line(x, y)
    return [b - line(a) for a, b in zip(x, y)]


def worst_residual(x: Sequence[float], y: Sequence[float]) -> Tuple[float, float]:
    """(x, residual) of the point farthest from the least-squares line, sign kept."""
    res = residuals(x, y)
    i = max(range(len(res)), key=lambda k: abs(res[k]))
    return x[i], res[i]


def inl_pct_fs(currents: Sequence[float], readings: Sequence[float]) -> float:
    """Worst deviation from the best-fit line, in percent of the reading at full scale
    (the largest current): the locked nonlinearity row's figure."""
    full = readings[max(range(len(currents)), key=lambda k: currents[k])]
    if full == 0:
        raise ReadoutError("full-scale reading is zero")
    _, worst = worst_residual(currents, readings)
    return 100.0 * abs(worst) / abs(full)


def worst_case(values: Iterable[float], target: float = 0.0) -> float:
    """The value farthest from target over several runs (sign kept)."""
    values = list(values)
    if not values:
        raise ReadoutError("no runs to take a worst case over")
    for v in values:
        if not math.isfinite(v):
            raise ReadoutError(f"non-finite value {v} among the runs")
    return max(values, key=lambda v: abs(v - target))
