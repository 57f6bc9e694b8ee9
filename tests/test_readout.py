"""Readout on synthetic traces with known answers (tests/cases/, see make_cases.py there),
and garbled traces that must fail with a clear error."""

import math
import os

import pytest

from alcitrim import readout

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_steps_readings_match_construction():
    frames = readout.frames(readout.read_wrdata(case("steps.dat")))
    assert len(frames) == 8
    for frame, current in zip(frames, [0, 0, 10, 10, 100, 100, 200, 200]):
        expected = 2.4e6 * current * 1e-9 * (1 - math.exp(-49.5 / 1.2))
        assert frame.reading == pytest.approx(expected, abs=1e-9)
        assert frame.reset_sample == pytest.approx(1.651, abs=1e-12)
        # RST falls from 50 us over 10 ns: the phase edge is its midpoint
        assert frame.t_reset_end == pytest.approx(frame.index * 100e-6 + 50.005e-6, abs=1e-10)


def test_ramp_reading_is_slope_times_interval():
    # samples 0.5 us before each edge's midpoint: 49.505 us (V1 still at VCM) and 99.495 us,
    # 49.495 us into a ramp of -150 nA / 10 pF that starts at 50 us
    frames = readout.frames(readout.read_wrdata(case("ramp.dat")), out="v1")
    expected = -150e-9 * 49.495e-6 / 10e-12
    assert [f.reading for f in frames] == pytest.approx([expected, expected], rel=1e-9)


def test_line_fit_and_worst_residual():
    x = [0.1, 1, 10, 50, 100, 150, 200]
    y = [2.4e-3 * v + 1e-4 for v in x]
    line = readout.fit_line(x, y)
    assert line.slope == pytest.approx(2.4e-3)
    assert line.intercept == pytest.approx(1e-4)
    y[4] += 0.48e-3  # a bump of 0.1 % FS at 100 nA
    at, worst = readout.worst_residual(x, y)
    assert at == 100
    # the fit takes up the bump's leverage share h = 1/n + (x_k - mean)^2 / Sxx
    mean = sum(x) / len(x)
    leverage = 1 / len(x) + (100 - mean) ** 2 / sum((v - mean) ** 2 for v in x)
    assert worst == pytest.approx(0.48e-3 * (1 - leverage), rel=1e-9)   # 0.4022 mV
    assert readout.inl_pct_fs(x, y) == pytest.approx(100 * 0.48e-3 * (1 - leverage) / 0.4801,
                                                     rel=1e-9)


def test_worst_residual_keeps_its_sign_and_picks_the_larger_in_either_order():
    # -0.3, +0.4, +0.1, -0.2 mV at 50..200 nA: the pattern sums to zero, as does its product
    # with I, so the line does not take it up and the residuals are the pattern itself
    x = [0.1, 1, 10, 50, 100, 150, 200]
    pattern = [0, 0, 0, -0.3e-3, 0.4e-3, 0.1e-3, -0.2e-3]
    for sign in (1, -1):
        y = [2.4e-3 * v + sign * p for v, p in zip(x, pattern)]
        for xs, ys in ((x, y), (x[::-1], y[::-1])):
            assert readout.fit_line(xs, ys).slope == pytest.approx(2.4e-3, rel=1e-9)
            at, worst = readout.worst_residual(xs, ys)
            assert at == 100
            assert worst == pytest.approx(sign * 0.4e-3, rel=1e-9)


def test_differences_and_worst_case():
    assert readout.differences([1.0, 1.5, 1.75]) == [0.5, 0.25]
    assert readout.worst_case([0.1, -0.4, 0.3]) == -0.4
    assert readout.worst_case([0.3, -0.4, 0.1][::-1]) == -0.4
    assert readout.worst_case([0.45, -0.3]) == 0.45
    assert readout.worst_case([-0.3, 0.45]) == 0.45
    assert readout.worst_case([2.3, 2.45, 2.41], target=2.4) == 2.3
    assert readout.worst_case([2.41, 2.45, 2.3], target=2.4) == 2.3


@pytest.mark.parametrize("name, message", [
    ("cut.dat", "cut or garbled row"),
    ("text.dat", "is not a number"),
    ("nan.dat", "is not finite"),
    ("noedge.dat", "missing"),
])
def test_garbled_traces_fail_clearly(name, message):
    with pytest.raises(readout.ReadoutError, match=message):
        readout.frames(readout.read_wrdata(case(name)))


def test_sample_outside_trace_fails():
    with pytest.raises(readout.ReadoutError, match="outside the trace"):
        readout.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_line_fit_rejects_nan_and_degenerate_input():
    with pytest.raises(readout.ReadoutError, match="non-finite"):
        readout.fit_line([1, 2, 3], [1, float("nan"), 3])
    with pytest.raises(readout.ReadoutError, match="all x values are equal"):
        readout.fit_line([1, 1], [1, 2])
    with pytest.raises(readout.ReadoutError, match="non-finite"):
        readout.worst_case([1.0, float("nan")])
