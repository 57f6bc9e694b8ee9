"""Noise shares by block on summaries of known value, with diff_core hierarchical or flat."""

import os

import pytest

from benches import noise_post

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# the cases' generators (make_cases.py): output noise in uV rms by block, over a gain of
# 2.4 mV at OUT per nA, so 1 uV at OUT is 1/2.4 pA at the input
EXPECTED_PA = {"int_amp": 20 / 2.4, "switch": 1 / 2.4, "diff_amp": 26 / 2.4,
               "ladder": 13 / 2.4, "bias": 2 / 2.4, "comparator": 0.0, "other": 3 / 2.4}
# 4kTR of R = 2.4 MOhm x C1 / Cs = 1.2 MOhm at 27 C in 10 kHz, over 2.4 MOhm
R_4KTR_PA = 5.8765


def read(folder):
    with open(os.path.join(CASES, folder, "noise_totals.txt"), encoding="ascii") as handle:
        summary = handle.read()
    with open(os.path.join(CASES, folder, "cells.spice"), encoding="ascii") as handle:
        netlist = handle.read()
    return summary, netlist


def figures(folder, temp_c=27.0):
    lines = noise_post.figures(*read(folder), temp_c)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("folder", ["noise_schematic", "noise_extracted"])
def test_block_shares_are_the_known_ones(folder):
    found = figures(folder)
    for block, value in EXPECTED_PA.items():
        assert found[f"noise_{block}_pa"] == pytest.approx(value, abs=1e-4), block
    assert found["in_rms_pa"] == pytest.approx(14.7843, abs=1e-4)
    assert found["r_4ktr_pa"] == pytest.approx(R_4KTR_PA, abs=1e-4)
    assert found["ladder_4ktr_ratio"] == pytest.approx(13 / 2.4 / R_4KTR_PA, abs=1e-4)


def test_4ktr_follows_the_temperature():
    hot = figures("noise_schematic", temp_c=70.0)
    assert hot["r_4ktr_pa"] == pytest.approx(R_4KTR_PA * ((273.15 + 70) / 300.15) ** 0.5,
                                             abs=1e-4)


def test_ladder_found_by_model_and_nets_in_the_extraction():
    _, netlist = read("noise_extracted")
    blocks = noise_post.diff_core_blocks(netlist)
    ladder = sorted(p.split(".")[-1] for p, b in blocks.items() if b == "ladder")
    # strips on X's rppd path, the two switches, the inverter that drives a switch gate
    assert ladder == ["x12", "x13", "x14", "x5", "x6", "x7", "x8"]
    # the Miller resistor, the output devices on OUT and the pair stay diff_amp's
    for element in ("x9", "x11", "x15", "x3", "x4"):
        assert blocks[f"xdut.xdiff.{element}"] == "diff_amp"


def test_schematic_and_extraction_group_alike():
    schematic = noise_post.diff_core_blocks(read("noise_schematic")[1])
    assert schematic["xdut.xdiff.xr.xs0.xr"] == "ladder"
    assert schematic["xdut.xdiff.xr.xip0"] == "ladder"
    assert schematic["xdut.xdiff.xa.xrz"] == "diff_amp"
    assert schematic["xdut.xdiff.xa.xm5"] == "diff_amp"


def test_garbled_summaries_fail():
    summary, netlist = read("noise_schematic")
    text = summary.replace("onoise_total = ", "onoise_total = x", 1)
    with pytest.raises(noise_post.NoiseError, match="is not a number"):
        noise_post.figures(text, netlist, 27.0)
    without_total = "\n".join(line for line in summary.splitlines()
                              if not line.startswith("onoise_total = "))
    with pytest.raises(noise_post.NoiseError, match="no onoise_total"):
        noise_post.figures(without_total, netlist, 27.0)
    cut = summary.replace("onoise_total_n.xdut.xint.xa.xm1.nsg13_hv_pmos_flicker = ",
                          "onoise_total_n.xdut.xint.xa.xm1.nsg13_hv_pmos_flicker ")
    with pytest.raises(noise_post.NoiseError, match="not a noise summary line"):
        noise_post.figures(cut, netlist, 27.0)
    doubled = summary.replace("_idid = 1.6000000000e-05", "_idid = 3.2000000000e-05")
    with pytest.raises(noise_post.NoiseError, match="not read right"):
        noise_post.figures(doubled, netlist, 27.0)
    nan = summary.replace("_idid = 1.6000000000e-05", "_idid = nan")
    with pytest.raises(noise_post.NoiseError):
        noise_post.figures(nan, netlist, 27.0)


def test_a_generator_outside_the_netlist_fails():
    summary, netlist = read("noise_extracted")
    stray = summary + ("onoise_total_n.xdut.xdiff.x99.nsg13_hv_pmos = 0\n"
                       "onoise_total_n.xdut.xdiff.x99.nsg13_hv_pmos_idid = 0\n")
    with pytest.raises(noise_post.NoiseError, match="x99.nsg13_hv_pmos is no element"):
        noise_post.figures(stray, netlist, 27.0)


def test_netlist_without_diff_core_or_ladder_fails():
    summary, netlist = read("noise_extracted")
    with pytest.raises(noise_post.NoiseError, match="no subcircuit diff_core"):
        noise_post.figures(summary, netlist.replace("diff_core", "core"), 27.0)
    no_strips = "\n".join(line for line in netlist.splitlines() if " rppd " not in line)
    with pytest.raises(noise_post.NoiseError, match="the ladder was not found"):
        noise_post.figures(summary, no_strips, 27.0)


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert noise_post.main(str(tmp_path)) == 1
    assert "noise_totals.txt" in capsys.readouterr().err


def test_a_shared_substrate_net_does_not_join_diff_amp_to_the_ladder():
    summary, netlist = read("noise_extracted")
    untied = netlist.replace(" VSS rppd", " substrate rppd").replace(
        "xa_n1 VSS VSS sg13", "xa_n1 VSS substrate sg13")
    assert "substrate" in untied
    found = {name: float(value) for name, value in
             (line.split(" = ") for line in noise_post.figures(summary, untied, 27.0))}
    assert found["noise_ladder_pa"] == pytest.approx(EXPECTED_PA["ladder"], abs=1e-4)
    assert found["noise_diff_amp_pa"] == pytest.approx(EXPECTED_PA["diff_amp"], abs=1e-4)
