"""The loop benches' netlist surgery, Tian's probe and the phase-margin reading, on known cases."""

import math
import os
import subprocess

import pytest

from alcitrim import readout
from benches.channel import ChannelError
from benches.core_loop import instance
from benches.loop_bench import (break_at_input, break_at_output, phase_margin, tian_control,
                                 worst)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name), encoding="ascii") as handle:
        return handle.read()


def lines_of(text):
    return [" ".join(line.split()) for line in text.splitlines()]


def test_break_at_output_moves_int_amps_output():
    text = break_at_output(case("loop_schematic.spice"), "integrator", "int_amp", "int")
    lines = lines_of(text)
    assert "XA VDD VSS VCM IN lp_int_x IB int_amp" in lines
    assert "vlp_int lp_int_x V1 dc 0 ac 0" in lines
    assert "ilp_int 0 lp_int_x dc 0 ac 0" in lines
    # the probe sits inside the integrator, before its .ends
    assert lines.index("ilp_int 0 lp_int_x dc 0 ac 0") < lines.index(".ends integrator")
    assert lines.index("vlp_int lp_int_x V1 dc 0 ac 0") > lines.index(
        ".subckt integrator VDD VSS VCM IN V1 RST RSTB IB")


def test_break_at_input_in_the_schematic_moves_inn_only():
    text, moved = break_at_input(case("loop_schematic.spice"), "diff_core", "diff_amp", "inn",
                                 "x", "dif")
    lines = lines_of(text)
    assert moved == 1
    # the instance was written over a continuation line
    assert "XA VDD VSS VCM lp_dif_x OUT IB diff_amp" in lines
    assert "vlp_dif lp_dif_x x dc 0 ac 0" in lines
    assert "ilp_dif 0 lp_dif_x dc 0 ac 0" in lines
    # diff_amp's own gate on INN, the ladder and Cs stay where they were
    assert "XM1 N3 INN TAIL TAIL sg13_hv_pmos w=160u l=2u ng=16 m=1" in lines
    assert "XR VDD VSS X OUT T0 SRCH trim_ladder" in lines
    assert "XCS1 X V1 cap_cmim w=57.7u l=57.7u m=1" in lines


def test_break_at_input_in_the_extraction_moves_every_gate_on_x():
    text, moved = break_at_input(case("loop_extracted.spice"), "diff_core", "diff_amp", "inn",
                                 "x", "dif")
    lines = lines_of(text)
    assert moved == 2
    assert "X2 xa_n3 lp_dif_x xa_tail xa_tail sg13_hv_pmos w=80u l=2u ng=8 m=1 " \
           "pre_layout=0" in lines
    assert "X5 xa_n3 lp_dif_x xa_tail xa_tail sg13_hv_pmos w=80u l=2u ng=8 m=1 " \
           "pre_layout=0" in lines
    # drains, resistors, capacitors and a gate on a net named xx stay
    for kept in ("X6 x xr_t0b xr_n0 VSS", "X7 xr_t0b xx VSS VSS", "X8 x xr_n0 VSS rppd",
                 "X0 x V1 cap_cmim", "X3 xa_n1 VCM xa_tail", "Rw0 x x__2 0.52"):
        assert any(line.startswith(kept) for line in lines), kept
    assert "vlp_dif lp_dif_x x dc 0 ac 0" in lines
    assert lines.index("ilp_dif 0 lp_dif_x dc 0 ac 0") == lines.index(".ends diff_core") - 1


def test_break_fails_when_nothing_is_found():
    flat_without_pair = "\n".join(line for line in case("loop_extracted.spice").splitlines()
                                  if "sg13_hv_pmos" not in line)
    with pytest.raises(ChannelError, match="neither an instance of diff_amp nor a MOS gate"):
        break_at_input(flat_without_pair, "diff_core", "diff_amp", "inn", "x", "dif")
    with pytest.raises(ChannelError, match="no subcircuit other"):
        break_at_input(case("loop_schematic.spice"), "other", "diff_amp", "inn", "x", "dif")
    with pytest.raises(ChannelError, match="no instance of int_amp inside diff_core"):
        break_at_output(case("loop_schematic.spice"), "diff_core", "int_amp", "int")
    with pytest.raises(ChannelError, match="no subcircuit nosuch"):
        break_at_output(case("loop_schematic.spice"), "integrator", "nosuch", "int")


def test_break_fails_when_inn_is_not_on_x():
    wrong = case("loop_schematic.spice").replace("XA VDD VSS VCM X ", "XA VDD VSS X VCM ")
    assert wrong != case("loop_schematic.spice")
    with pytest.raises(ChannelError, match="diff_amp's inn is on VCM, not on x"):
        break_at_input(wrong, "diff_core", "diff_amp", "inn", "x", "dif")


def test_core_instance_takes_ports_by_name():
    flat = case("loop_extracted.spice").replace(
        "VDD VSS VCM V1 OUT T0 SRCH IB", "VSS VDD V1 VCM OUT T0 T1 T2 T3 T4 T5 SRCH IB")
    assert instance(flat) == ("xdiff 0 vdd v1 vcm out t0 t1 t2 t3 t4 t5 srch ib diff_core")
    with pytest.raises(ChannelError, match="are not"):
        instance(case("loop_extracted.spice"))   # T1..T5 missing
    with pytest.raises(ChannelError, match="no subcircuit diff_core"):
        instance(case("tian_loop.spice").replace("diff_core", "core"))


def known_loop(freq):
    gm1, r1, c1, gm2, r2, c2, rf, cx = 1e-4, 1e6, 1e-12, 1e-3, 1e5, 10e-12, 1e4, 10e-12
    values = []
    for f in freq:
        s = 2j * math.pi * f
        z1 = r1 / (1 + s * r1 * c1)
        z2 = r2 / (1 + s * r2 * c2)
        branch = rf + 1 / (s * cx)
        values.append(gm1 * z1 * gm2 * (z2 * branch / (z2 + branch)) / (1 + s * rf * cx))
    return values


def test_tian_probe_at_the_input_reads_the_known_loop(tmp_path):
    netlist, moved = break_at_input(case("tian_loop.spice"), "diff_core", "diff_amp", "inn",
                                    "x", "dif")
    assert moved == 1
    data = str(tmp_path / "t.dat")
    deck = "\n".join(["tian probe case", netlist, "xdiff 0 0 0 0 out 0 0 0 diff_core",
                      ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      *tian_control("xdiff", "dif", data, []), ".endc", ".end", ""])
    (tmp_path / "t.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    trace = readout.read_wrdata(data)
    simulated = [complex(a, b) for a, b in zip(trace["real(tl)"], trace["imag(tl)"])]
    expected = known_loop(trace.scale)
    assert len(simulated) == 91    # 10 points a decade, 1 Hz..1 GHz
    assert max(abs(s / e - 1) for s, e in zip(simulated, expected)) < 1e-6
    assert abs(expected[0]) == pytest.approx(1e4, rel=1e-6)


def test_phase_margin_of_a_two_pole_loop():
    # A0 = 1e4, poles at 100 Hz and 1 MHz: crossover 786 kHz, margin 51.8 degrees
    freq = [10 ** (k / 40) for k in range(0, 361)]
    loop = [1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e6)) for f in freq]
    margin, crossover = phase_margin(freq, loop)
    assert margin == pytest.approx(51.8, abs=0.2)
    assert crossover == pytest.approx(786e3, rel=0.01)


def two_crossings(first_margin, second_margin):
    """|T| = 1 at 10 kHz (falling) and at 1 MHz (rising), log|T| and the phase linear in log f
    on each side, so interpolation is exact; margins as given at each crossing."""
    freq = [10 ** (3 + (k + 0.5) / 20) for k in range(0, 80)]
    gain = []
    for f in freq:
        u = math.log10(f)
        log_mag = 4 - u if u <= 5 else u - 6
        phase = first_margin - 180 + (second_margin - first_margin) * (u - 4) / 2
        gain.append(10 ** log_mag * complex(math.cos(math.radians(phase)),
                                            math.sin(math.radians(phase))))
    return freq, gain


def test_phase_margin_takes_the_worse_of_two_crossings_in_either_order():
    margin, crossover = phase_margin(*two_crossings(60.0, 30.0))
    assert margin == pytest.approx(30.0, abs=1e-9)
    assert crossover == pytest.approx(1e6, rel=1e-9)
    margin, crossover = phase_margin(*two_crossings(30.0, 60.0))
    assert margin == pytest.approx(30.0, abs=1e-9)
    assert crossover == pytest.approx(1e4, rel=1e-9)


def test_phase_margin_unwraps_past_minus_180():
    # the phase runs from -90 to -270 degrees; |T| = 1 where it is -200: margin -20 degrees
    freq = [10 ** (k / 20) for k in range(0, 121)]
    gain = []
    for f in freq:
        u = math.log10(f)
        phase = -90 - 30 * u
        gain.append(10 ** (11 / 3 - u) * complex(math.cos(math.radians(phase)),
                                                 math.sin(math.radians(phase))))
    margin, crossover = phase_margin(freq, gain)
    assert margin == pytest.approx(-20.0, abs=1e-9)
    assert crossover == pytest.approx(10 ** (11 / 3), rel=1e-9)


def test_phase_margin_needs_a_crossing_and_matching_lengths():
    with pytest.raises(ChannelError, match="never crosses"):
        phase_margin([1.0, 10.0, 100.0], [complex(0.5, 0)] * 3)
    with pytest.raises(ChannelError, match="3 frequencies against 2"):
        phase_margin([1.0, 10.0, 100.0], [complex(2, 0), complex(0.5, 0)])


def test_worst_case_of_each_amplifier_in_either_order():
    results = {"int_reset": (92.3, 5e5), "int_integrate": (88.1, 2e5),
               "dif_reset_c0": (74.2, 6e5), "dif_integrate_c0": (89.0, 1e6)}
    assert worst(results, "int") == 88.1
    assert worst(results, "dif") == 74.2
    backwards = dict(reversed(list(results.items())))
    assert worst(backwards, "int") == 88.1
    assert worst(backwards, "dif") == 74.2
    with pytest.raises(ChannelError, match="no case core"):
        worst(results, "core")
