"""The loop bench's netlist surgery and phase-margin reading, on small known cases."""

import cmath

import pytest

from alcitrim.channel import ChannelError
from alcitrim.loop_bench import break_loop, phase_margin

NETLIST = """* two cells
.subckt amp VDD VSS INP INN OUT IB
r1 INP OUT 1k
.ends amp
.subckt core VDD VSS A B IB
XA VDD VSS A B
+ B IB amp
c1 A B 1p
.ends core
"""


def test_break_loop_moves_the_output_and_adds_the_probe():
    text = break_loop(NETLIST, "core", "amp", "t")
    assert "XA VDD VSS A B lp_t_x IB amp" in text
    assert "vlp_t lp_t_x B dc 0 ac 0" in text
    assert "ilp_t 0 lp_t_x dc 0 ac 0" in text
    assert "r1 INP OUT 1k" in text  # the amplifier itself is untouched


def test_break_loop_fails_without_the_instance():
    with pytest.raises(ChannelError, match="no instance of amp inside other"):
        break_loop(NETLIST, "other", "amp", "t")
    with pytest.raises(ChannelError, match="no subcircuit nosuch"):
        break_loop(NETLIST, "core", "nosuch", "t")


def test_phase_margin_of_a_two_pole_loop():
    # A0 = 1e4, poles at 100 Hz and 1 MHz: crossover 786 kHz, margin 51.8 degrees
    freq = [10 ** (k / 40) for k in range(0, 361)]
    loop = [1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e6)) for f in freq]
    margin, crossover = phase_margin(freq, loop)
    assert margin == pytest.approx(51.8, abs=0.2)
    assert crossover == pytest.approx(786e3, rel=0.01)


def test_phase_margin_needs_a_crossing():
    freq = [1.0, 10.0, 100.0]
    with pytest.raises(ChannelError, match="never crosses"):
        phase_margin(freq, [cmath.rect(0.5, 0)] * 3)
