"""The model bench's measurement and parsing code, and the model itself in Icarus."""

import math
import os
import subprocess

import pytest

from model import blocks, model_bench
from model.blocks import BlockError, Front, Ladder
from model.model_bench import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"


# ---- block measurements

def ladder(fixed=900e3, unit=9500.0, half=4750.0, rcs=24e-6, scale=None, offset=-2e-4):
    """A diff_core instance with R(0) = FIXED, segment k of 2^k UNITs (each times
    scale[k]), the half unit HALF, and R x Cs = RCS at the AC state."""
    scale = scale or [1.0] * 6
    r_ohm = {(0, 1): fixed, (0, 0): fixed + half}
    for k in range(6):
        r_ohm[(1 << k, 1)] = fixed + (1 << k) * unit * scale[k]
    return Ladder(r_ohm=r_ohm, rcs=rcs, r_ac_ohm=r_ohm[(32, 1)], out_offset_v=offset)


def test_ladder_parts():
    item = ladder(scale=[1, 1, 1, 1, 1, 1.01])
    assert item.r_fixed_ohm == 900e3
    assert item.r_half_ohm == pytest.approx(4750.0)
    assert item.r_seg_ohm[0] == pytest.approx(9500.0)
    assert item.r_seg_ohm[5] == pytest.approx(32 * 9500.0 * 1.01)
    assert item.cs_f == pytest.approx(24e-6 / (900e3 + 32 * 9500 * 1.01))


def test_parameters_known_answer():
    item = ladder(rcs=20e-12 * 1.204e6, fixed=900e3, unit=9500.0)
    item.r_ac_ohm = 1.204e6
    front = Front(c1_f=10e-12, leak_a=1e-12, cmp_offset_v=2e-3, floor_v=0.35)
    params = blocks.parameters(item, front, 1.65)
    assert params["c_ratio"] == pytest.approx(2.0)
    assert params["r_fixed_ohm"] == 900e3
    assert params["r_seg_ohm[3]"] == pytest.approx(8 * 9500.0)
    # 1 pA through the gain at code 32 (SEARCH 1): 2 x (900k + 304k) x 1 pA above the reset
    assert params["out_offset_int_v"] - params["out_offset_reset_v"] == pytest.approx(
        2.0 * (900e3 + 32 * 9500.0) * 1e-12)
    assert params["cmp_offset_v"] == 2e-3
    # 10 pF over 1.3 V in 49.5 us
    assert params["i_floor_a"] == pytest.approx(10e-12 * 1.3 / 49.5e-6)


def test_comparator_offset_known_answers():
    gain = 14.0
    for offset in (1e-3, -3e-3, 0.0):
        # output = gain x (OUT - VREFC - offset), VREFC at OUT - 2 mV, then OUT + 2 mV
        under = gain * (2e-3 - offset)
        over = gain * (-2e-3 - offset)
        assert blocks.comparator_offset(under, over) == pytest.approx(offset, abs=1e-12)


def test_comparator_offset_garbled():
    with pytest.raises(BlockError):
        blocks.comparator_offset(-0.03, 0.03)      # output rose with VREFC
    with pytest.raises(BlockError):
        blocks.comparator_offset(0.02, 0.02)
    with pytest.raises(BlockError):
        blocks.comparator_offset(float("nan"), 0.02)


def floor_sweep(floor_v, gain_high=1e5, gain_low=100.0, points=16):
    """V1 from 1.65 V down to 0 in even steps; the integrator's input error grows with
    GAIN_HIGH's slope above FLOOR_V and GAIN_LOW's below."""
    v1 = [1.65 * (1 - j / (points - 1)) for j in range(points)]
    vin = []
    for value in v1:
        swing = 1.65 - value
        if value >= floor_v:
            vin.append(swing / gain_high)
        else:
            vin.append((1.65 - floor_v) / gain_high + (floor_v - value) / gain_low)
    return v1, vin


def floor_crossing(floor_v, gain_high=1e5, gain_low=100.0, gain=1200.0):
    """Where the gain over the swing from floor_sweep's second point (1.54 V) falls to GAIN,
    under the sweep's knee."""
    ref = 1.65 - 0.11
    top = ref / gain - (ref - floor_v) / gain_high - floor_v / gain_low
    return top / (1 / gain - 1 / gain_low)


def test_floor_level_known_answer():
    # the gain over the swing reaches 1200 well under the knee (0.4066 V for a knee at
    # 0.5 V), between two points both under it, where the interpolation is exact
    assert floor_crossing(0.5) == pytest.approx(0.4066, abs=1e-4)
    assert blocks.floor_level(*floor_sweep(0.5)) == pytest.approx(floor_crossing(0.5), rel=1e-9)
    assert blocks.floor_level(*floor_sweep(0.2)) == pytest.approx(floor_crossing(0.2), rel=1e-9)


def test_floor_level_ignores_the_first_point():
    v1, vin = floor_sweep(0.5)
    vin[0] -= 3e-3
    assert blocks.floor_level(v1, vin) == pytest.approx(floor_crossing(0.5), rel=1e-9)


def test_floor_level_no_floor_and_garbled():
    v1, vin = floor_sweep(-1.0)
    assert blocks.floor_level(v1, vin) == v1[-1]
    with pytest.raises(BlockError):
        blocks.floor_level(v1[::-1], vin[::-1])
    with pytest.raises(BlockError):
        blocks.floor_level(v1[:2], vin[:2])
    with pytest.raises(BlockError):
        blocks.floor_level(v1, vin[:-1])


def test_spreads_pool_the_unit_strip():
    sigma = 0.003
    # deviations of -1, 0, +1 unit sigma a segment, shrunk by the root of its strips
    items = []
    for d in (-1.0, 0.0, 1.0):
        scale = [1 + d * sigma / math.sqrt(1 << k) for k in range(6)]
        item = ladder(scale=scale, half=4750.0 * (1 + d * sigma / math.sqrt(2)),
                      fixed=900e3 * (1 + d * 1e-4), offset=d * 1e-3)
        items.append(item)
    fronts = [Front(c1_f=10e-12, leak_a=d * 1e-15, cmp_offset_v=d * 2e-3) for d in (-1, 0, 1)]
    spread = blocks.spreads(items, fronts)
    # each deviation is taken from its group's mean, which is not quite the middle value
    assert spread["sigma_unit_rel"] == pytest.approx(sigma, rel=2e-3)
    assert spread["sigma_r_seg_rel[5]"] == pytest.approx(sigma / math.sqrt(32), rel=2e-3)
    assert spread["sigma_r_half_rel"] == pytest.approx(sigma / math.sqrt(2), rel=2e-3)
    assert spread["sigma_r_fixed_rel"] == pytest.approx(1e-4, rel=1e-3)
    assert spread["sigma_out_offset_v"] == pytest.approx(1e-3)
    assert spread["sigma_cmp_offset_v"] == pytest.approx(2e-3)
    assert spread["sigma_leak_a"] == pytest.approx(1e-15)
    with pytest.raises(BlockError):
        blocks.spreads(items[:2], fronts)


def test_values_and_measured():
    text = "\n".join(["r_0_0_0 = 1.2e6", "junk line", "rcs_0 = 2.4e-5"])
    assert blocks.values(text) == {"r_0_0_0": 1.2e6, "rcs_0": 2.4e-5}
    with pytest.raises(BlockError):
        blocks.values("r_0_0_0 = 1.2e6x")


def printed_ladder(segment_5=304e3):
    """What deck(...) prints for one diff_core at one temperature."""
    r = {(32, 1): 900e3 + segment_5, (0, 1): 900e3, (0, 0): 904.75e3}
    r.update({(1 << k, 1): 900e3 + (1 << k) * 9500 for k in range(5)})
    found = {f"r_0_{n}_0": r[state] for n, state in enumerate(blocks.STATES)}
    found.update(rcs_0=2.4e-5, outoff_0_0=-2e-4)
    return found


def test_measured_ladder():
    ladders, fronts = blocks.measured(printed_ladder(), [27.0], 1, 0, False)
    assert ladders[27.0][0].r_seg_ohm[5] == pytest.approx(304e3)
    assert ladders[27.0][0].r_ac_ohm == pytest.approx(1.204e6)
    assert fronts[27.0] == []


def test_measured_fails_on_missing_or_negative():
    found = printed_ladder()
    del found["rcs_0"]
    with pytest.raises(BlockError):
        blocks.measured(found, [27.0], 1, 0, False)
    with pytest.raises(BlockError):
        blocks.measured(printed_ladder(segment_5=-1.0), [27.0], 1, 0, False)
    found = printed_ladder()
    found["r_0_1_0"] = float("nan")
    with pytest.raises(BlockError):
        blocks.measured(found, [27.0], 1, 0, False)


HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear
.temp 70
.param vdd=3.3
"""


def test_header_variant():
    text = blocks.header_variant(HEADER, temp=27.0, mismatch=True, seed=5)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert ".temp 27.0" in text and ".temp 70" not in text
    assert "seed=5 method=gear" in text
    plain = blocks.header_variant(HEADER, temp=0.0)
    assert "mismatch" not in plain and ".temp 0.0" in plain
    with pytest.raises(BlockError):
        blocks.header_variant("* nothing\n.temp 27\n", mismatch=True)


def test_guesses(tmp_path):
    path = tmp_path / "nodes.ic"
    path.write_text("* Intermediate Transient Solution\n"
                    ".ic v(xi0.xa.f1) = 0.5\n"
                    ".ic v(n.xi0.xa.xm1.nsg13_hv_pmos#bi) = 1\n"
                    ".ic v(ini0) = 1.65\n"
                    ".ic v(vdd) = 3.3\n"
                    ".ic v(xfl.xa.f1) = 0.4\n")
    lines = blocks.guesses(str(path), 0, 2, True)
    assert ".nodeset v(xi0.xa.f1)=0.5" in lines
    assert ".nodeset v(xi1.xa.f1)=0.5" in lines
    assert ".nodeset v(ini1)=1.65" in lines
    assert ".nodeset v(xfl.xa.f1)=0.4" in lines
    assert not any("#" in line or "vdd" in line for line in lines)
    assert not any("xfl" in line for line in blocks.guesses(str(path), 0, 2, False))
    empty = tmp_path / "empty.ic"
    empty.write_text("* nothing\n")
    with pytest.raises(BlockError):
        blocks.guesses(str(empty), 0, 1, False)


def test_deck_names_every_printed_value():
    text = blocks.deck("h.spice", "n.spice", 3.3, 1.65, 2, 1, True, [[27.0], [0.0, 70.0]],
                       27.0)
    assert "dc vstate 0 15 1 temp 0.0 70.0 70.0" in text
    for name in ("r_2_7_1", "outoff_1_0", "leak_2_0", "cmpd1_0_0", "floorv1_2_15", "rcs_1",
                 "c1_0"):
        assert f"print {name}" in text
    with pytest.raises(BlockError):
        blocks.deck("h.spice", "n.spice", 3.3, 1.65, 1, 0, False, [[0.0, 27.0, 70.0]], None)


# ---- the bench's own parsing

def test_figures():
    text = "noise\nnominal_code = 30\nmc_gain_dev_pct = 0.48\n"
    assert model_bench.figures(text, ["nominal_code"]) == {"nominal_code": 30.0,
                                                          "mc_gain_dev_pct": 0.48}
    with pytest.raises(ModelError):
        model_bench.figures(text, ["drift_pct"])
    with pytest.raises(ModelError):
        model_bench.figures(text + "nominal_code = 31\n", [])
    with pytest.raises(ModelError):
        model_bench.figures("drift_pct = nan\n", ["drift_pct"])
    with pytest.raises(ModelError):
        model_bench.figures("drift_pct = 1.2.3\n", ["drift_pct"])


def test_agreement_both_orders():
    assert model_bench.agreement(2.412e6, 2.4e6) == pytest.approx((0.5, 0.5))
    assert model_bench.agreement(2.388e6, 2.4e6) == pytest.approx((0.5, -0.5))
    with pytest.raises(ModelError):
        model_bench.agreement(2.4e6, 0.0)
    with pytest.raises(ModelError):
        model_bench.agreement(float("nan"), 2.4e6)


def test_write_parameters(tmp_path):
    path = tmp_path / "p.txt"
    model_bench.write_parameters(str(path), {"c_ratio": 2.0, "r_seg_ohm[0]": 9524.0}, "test")
    assert path.read_text() == "# test\nc_ratio 2.0\nr_seg_ohm[0] 9524.0\n"
    with pytest.raises(ModelError):
        model_bench.write_parameters(str(path), {"c_ratio": float("inf")}, "test")


# ---- the model in Icarus

PARAMS = {
    "vcm": 1.6,
    "r_fixed_ohm": 1.0e6,
    **{f"r_seg_ohm[{k}]": 10e3 * (1 << k) for k in range(6)},
    "r_half_ohm": 5e3,
    "c_ratio": 2.5,
    "cf_f": 1e-12,
    "i_floor_a": 250e-9,
    "t_sample_ns": 49500.0,
}


def icarus(tmp_path, bench, args):
    if not (os.path.isfile(IVERILOG) and os.path.isfile(VVP)):
        pytest.fail(f"{IVERILOG} or {VVP} is missing")
    binary = tmp_path / f"{bench}.vvp"
    subprocess.run([IVERILOG, "-g2012", "-I", os.path.join(ROOT, "model"), "-o", str(binary),
                    os.path.join(ROOT, "model", "alcitrim.sv"),
                    os.path.join(ROOT, "model", f"{bench}.sv")], check=True)
    return subprocess.run([VVP, "-n", str(binary)] + args, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, check=False, timeout=120)


def frame(tmp_path, params, current, code, search=0):
    path = tmp_path / "params.txt"
    model_bench.write_parameters(str(path), params, "test")
    proc = icarus(tmp_path, "tb_frame", [f"+params={path}", f"+current={current!r}",
                                         f"+code={code}", f"+search={search}"])
    text = proc.stdout.decode()
    assert proc.returncode == 0, text
    return model_bench.figures(text, ["reading_v", "gain_ohm", "r_ohm"])


def test_model_reading_is_r_times_ratio_times_current(tmp_path):
    found = frame(tmp_path, PARAMS, 80e-9, 0b101001, search=0)
    r = 1.0e6 + 10e3 * (1 + 8 + 32) + 5e3
    assert found["r_ohm"] == pytest.approx(r, rel=1e-12)
    assert found["gain_ohm"] == pytest.approx(2.5 * r, rel=1e-12)
    assert found["reading_v"] == pytest.approx(2.5 * r * 80e-9, rel=1e-12)
    # SEARCH = 1 shorts the half unit
    found = frame(tmp_path, PARAMS, 80e-9, 0b101001, search=1)
    assert found["reading_v"] == pytest.approx(2.5 * (r - 5e3) * 80e-9, rel=1e-12)


def test_model_offsets_enter_the_reading(tmp_path):
    params = {**PARAMS, "out_offset_reset_v": 1e-3, "out_offset_int_v": 1.5e-3}
    found = frame(tmp_path, params, 0.0, 0)
    assert found["reading_v"] == pytest.approx(0.5e-3, rel=1e-9)


def test_model_folds_back_above_the_floor(tmp_path):
    r = 1.0e6 + 10e3 * 63 + 5e3
    below = frame(tmp_path, PARAMS, 240e-9, 63)["reading_v"]
    assert below == pytest.approx(2.5 * r * 240e-9, rel=1e-12)
    above = frame(tmp_path, PARAMS, 300e-9, 63)["reading_v"]
    # V1 floors 41.25 us into the 49.5 us ramp; OUT then decays through R x Cf
    expected = 2.5 * r * 300e-9 * math.exp(-(49.5e-6 - 41.25e-6) / (r * 1e-12))
    assert above == pytest.approx(expected, rel=1e-9)
    assert above < 0.01 * below


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    for text in ("c_ratio 2.0x\n", "c_ratio\n", "c_raito 2.0\n", "seed 1.5\n",
                 "c_ratio two\n"):
        path = tmp_path / "bad.txt"
        path.write_text(text)
        proc = icarus(tmp_path, "tb_frame", [f"+params={path}"])
        assert proc.returncode != 0, text
        assert b"FATAL" in proc.stdout
    proc = icarus(tmp_path, "tb_frame", [f"+params={tmp_path / 'missing.txt'}"])
    assert proc.returncode != 0


def expected_code(params, target=0.48, current=200e-9):
    """The largest code whose reading with SEARCH = 1 stays at or under TARGET."""
    best = 0
    for code in range(64):
        r = params["r_fixed_ohm"] + sum(params[f"r_seg_ohm[{k}]"] for k in range(6)
                                        if code >> k & 1)
        if r * params["c_ratio"] * current <= target:
            best = code
    return best


def test_production_trim_and_drift(tmp_path):
    # the ladder's scale puts the target between codes
    params = {**PARAMS, "c_ratio": 1.81, "vcm": 1.65, "cmp_offset_v": 3e-3,
              "out_offset_int_v": 1e-3, "out_offset_reset_v": 1e-3}
    code = expected_code(params)
    assert 0 < code < 63
    files = {}
    for key, scale in (("trim", 1.0), ("read", 1.0), ("cold", 0.99), ("hot", 1.01)):
        scaled = dict(params)
        for name in ["r_fixed_ohm", "r_half_ohm"] + [f"r_seg_ohm[{k}]" for k in range(6)]:
            scaled[name] = params[name] * scale
        files[key] = tmp_path / f"{key}.txt"
        model_bench.write_parameters(str(files[key]), scaled, key)
    files["spreads"] = tmp_path / "spreads.txt"
    model_bench.write_parameters(str(files["spreads"]), {"sigma_r_fixed_rel": 0.0}, "none")
    proc = icarus(tmp_path, "tb_model", [f"+{k}={v}" for k, v in files.items()] +
                  ["+draws=3"])
    text = proc.stdout.decode()
    assert proc.returncode == 0, text
    found = model_bench.figures(text, model_bench.TB_FIGURES)
    assert found["nominal_code"] == code
    assert found["mc_code_min"] == found["mc_code_max"] == code
    r = (params["r_fixed_ohm"] + params["r_half_ohm"] +
         sum(params[f"r_seg_ohm[{k}]"] for k in range(6) if code >> k & 1))
    assert found["nominal_gain_ohm"] == pytest.approx(r * 1.81, rel=1e-6)
    assert found["nominal_trip_mv"] == pytest.approx(-2.0, abs=0.25)
    assert found["drift_cold_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert found["drift_hot_pct"] == pytest.approx(1.0, rel=1e-6)
    assert found["drift_pct"] == pytest.approx(1.0, rel=1e-6)
    assert found["mc_gain_dev_pct"] == pytest.approx(abs(r * 1.81 / 2.4e6 - 1) * 100, rel=1e-5)


# ---- the records' measurements

def test_line_fit_and_linearity():
    from model import records
    assert records.line_fit([(0.0, 1.0), (1.0, 3.0), (2.0, 5.0)]) == pytest.approx((2.0, 1.0))
    with pytest.raises(ModelError):
        records.line_fit([(1.0, 1.0)])
    # 2.4 MOhm, 1 mV of offset, a 0.1 % bow at 100 nA, then the floor above 250 nA
    currents = [100e-12, 1e-9, 10e-9, 50e-9, 100e-9, 150e-9, 200e-9, 240e-9, 260e-9, 300e-9]
    rows = []
    for current in currents:
        reading = 2.4e6 * current + 1e-3
        if current == 100e-9:
            reading += 0.001 * 0.48
        if current > 250e-9:
            reading *= 0.5
        rows.append([current, reading])
    # in both orders
    for ordered in (rows, rows[::-1]):
        found = records.linearity(ordered)
        assert 0.05 < found["inl_pct_fs"] < 0.1
        assert found["gain_ohm"] == pytest.approx(2.4e6, rel=1e-3)
        assert found["fold_a"] == 260e-9
    flat = records.linearity([[c, 2.4e6 * c] for c in currents[:7]])
    assert flat["inl_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert math.isnan(flat["fold_a"])
    with pytest.raises(ModelError):
        records.linearity([[c, 2.4e6 * c] for c in currents[:5]])


def test_read_table_and_trim_mc_samples(tmp_path):
    from model import records
    path = tmp_path / "codes.txt"
    path.write_text("expected found\n1 1\n2 3\n")
    assert records.read_table(str(path), 2) == [[1.0, 1.0], [2.0, 3.0]]
    with pytest.raises(ModelError):
        records.read_table(str(path), 3)
    path.write_text("expected found\n1 x\n")
    with pytest.raises(ModelError):
        records.read_table(str(path), 2)
    path.write_text("expected found\n")
    with pytest.raises(ModelError):
        records.read_table(str(path), 2)
    doc = tmp_path / "trim-mc.md"
    doc.write_text("| sample | gain (MOhm) | error | code | trip |\n|---|---|---|---|---|\n"
                   "| 1 | 2.39300 | -0.29 % | 30 | -0.195 |\n| 2 | 2.41000 | +0.42 % | 31 | 0.5 |\n")
    assert records.trim_mc_samples(str(doc)) == [(2.393, 30), (2.41, 31)]
    doc.write_text("no table\n")
    with pytest.raises(ModelError):
        records.trim_mc_samples(str(doc))


def test_write_gains_leaves_out_the_nominal_and_fails_on_garbled_records(tmp_path):
    from model import model_bench
    records = tmp_path / "draws.txt"
    rows = ["draw code trip_mv gain_27c_ohm gain_cold_ohm gain_hot_ohm",
            "0 30 -0.195 2391740.000 2390000.000 2392000.000"]
    rows += [f"{k} 30 0.1 {2.39e6 + k:.3f} 2.39e6 2.39e6" for k in range(1, model_bench.DRAWS + 1)]
    records.write_text("\n".join(rows) + "\n")
    out = tmp_path / "gains.txt"
    model_bench.write_gains(str(records), str(out))
    gains = [float(x) for x in out.read_text().split()]
    assert len(gains) == model_bench.DRAWS
    assert gains[0] == pytest.approx(2.390001) and gains[-1] == pytest.approx(
        2.39 + model_bench.DRAWS * 1e-6)
    records.write_text("\n".join(rows[:-1] + ["7 30 0.1 two-point-four 1 1"]) + "\n")
    with pytest.raises(model_bench.ModelError, match="garbled"):
        model_bench.write_gains(str(records), str(out))
    records.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(model_bench.ModelError, match="draws, expected"):
        model_bench.write_gains(str(records), str(out))
