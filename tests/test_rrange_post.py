"""The resistive range's post scripts on synthetic frames whose answers are known."""

import math
import os

import pytest

from benches import rrange_post, steps_post, switchover_post

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
# tests/cases/make_cases.py: RRANGE_GAIN_ERR, RRANGE_ZERO_V, SWITCH_FIRST_ERR, SWITCH_EXC_V
GAIN_ERR = [0.0, 0.2, -0.3, 0.0, 0.5, 0.0, -0.1]
ZERO_V = [10e-6, 0.0, -20e-6, 0.0, 0.0, 30e-6, -85e-6]


def run(module, monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, folder))
    status = module.main([])
    out, err = capsys.readouterr()
    if status:
        return status, err
    return status, {n: float(v) for n, v in (line.split(" = ") for line in out.splitlines())}


def test_gains_against_gear_1_calibration_and_zero_readings(monkeypatch, capsys):
    status, found = run(rrange_post, monkeypatch, capsys, "rrange")
    assert status == 0
    for gear in range(1, 8):
        # gear 1's own calibration: its line through zero and 200 nA, read at full scale
        assert found[f"gain_g{gear}_err_pct"] == pytest.approx(GAIN_ERR[gear - 1], abs=1e-4)
        assert found[f"zero_g{gear}_pct_fs"] == pytest.approx(ZERO_V[gear - 1] / 0.85 * 100,
                                                              abs=1e-5)
    # the worst by magnitude, with its sign: +0.5 % against -0.3 %, -0.01 % FS
    assert found["gain_err_max_pct"] == pytest.approx(0.5, abs=1e-4)
    assert found["zero_max_pct_fs"] == pytest.approx(-0.01, abs=1e-5)
    assert found["err_2fs_g1_pct"] == pytest.approx(-5.0, abs=1e-3)
    assert found["err_2fs_g7_pct"] == pytest.approx(0.0, abs=1e-3)
    assert (found["ovr_full_scale"], found["ovr_missed"], found["ovr_over"]) == (0, 0, 7)
    assert (found["ovr_in_range"], found["ovr_after_over"]) == (0, 0)
    assert found["in_exc_mv"] == pytest.approx(1.0, abs=1e-6)


def test_over_range_without_ovr_and_ovr_at_full_scale_are_counted(monkeypatch, capsys):
    _, missed = run(rrange_post, monkeypatch, capsys, "rrange_missed")
    assert (missed["ovr_missed"], missed["ovr_over"], missed["ovr_full_scale"]) == (1, 6, 0)
    _, at_fs = run(rrange_post, monkeypatch, capsys, "rrange_fsovr")
    assert (at_fs["ovr_full_scale"], at_fs["ovr_missed"]) == (1, 0)


def test_worst_picks_magnitude_in_either_order():
    base = [rrange_post.Reading(1, 0.0, 0.0, 0, 0.0), rrange_post.Reading(1, 200e-9, 0.17, 0, 0.0),
            rrange_post.Reading(1, 1e-6, 0.85, 0, 0.0)]
    for sign in (1, -1):
        items = list(base)
        for gear in range(2, 8):
            fs = 1e-6 * math.sqrt(10) ** (gear - 1)
            err = sign * (0.004 if gear == 3 else -0.001 if gear == 6 else 0.0)
            items += [rrange_post.Reading(gear, 0.0, 0.0, 0, 0.0),
                      rrange_post.Reading(gear, fs, 0.85 * (1 + err), 0, 0.0)]
        found = dict(line.split(" = ") for line in rrange_post.figures(items))
        assert float(found["gain_err_max_pct"]) == pytest.approx(sign * 0.4, abs=1e-6)


def test_missing_gear_or_garbled_trace_fails(monkeypatch, capsys, tmp_path):
    items = [rrange_post.Reading(1, 0.0, 0.0, 0, 0.0), rrange_post.Reading(1, 200e-9, 0.17, 0, 0.0)]
    with pytest.raises(rrange_post.PostError, match="no frames of gear 2"):
        rrange_post.figures(items)
    text = open(os.path.join(CASES, "rrange", "rrange.dat")).read().splitlines()
    (tmp_path / "rrange.dat").write_text("\n".join(text[:2] + ["0.1 nan"] + text[3:]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rrange_post.main([]) == 1
    (tmp_path / "rrange.dat").unlink()
    assert rrange_post.main([]) == 1
    assert rrange_post.main(["x"]) == 2


def test_switchover_first_readings_and_excursions(monkeypatch, capsys):
    status, found = run(switchover_post, monkeypatch, capsys, "switch")
    assert status == 0
    # first reading +0.1 %, -0.2 %, +0.3 % off the steady one
    assert found["first_01_pct"] == pytest.approx(0.1, abs=1e-6)
    assert found["first_10_pct"] == pytest.approx(-0.2, abs=1e-6)
    assert found["first_67_pct"] == pytest.approx(0.3, abs=1e-6)
    assert found["in_exc_01_mv"] == pytest.approx(4.0, abs=1e-6)
    assert found["in_exc_10_mv"] == pytest.approx(6.0, abs=1e-6)
    assert found["in_exc_67_mv"] == pytest.approx(9.0, abs=1e-6)
    assert (found["ovr_over"], found["ovr_in_range"]) == (1, 0)


def test_switchover_in_the_wrong_range_fails(monkeypatch, capsys):
    status, err = run(switchover_post, monkeypatch, capsys, "switch_stuck")
    assert status == 1 and "expected 0" in err


def test_steps_pick_the_gear_through_gear_7(monkeypatch, capsys):
    status, found = run(steps_post, monkeypatch, capsys, "steps")
    assert status == 0
    # 10 uA: gear 7 reads 8.5 mV and picks gear 4 (full scale 31.6 uA): four frames
    assert (found["ovr_10u"], found["gear_10u"], found["frames_10u"], found["right_10u"]) == \
        (1, 4, 4, 1)
    # 1 mA: gear 7 holds it: two frames
    assert (found["ovr_1m"], found["gear_1m"], found["frames_1m"], found["right_1m"]) == \
        (1, 7, 2, 1)
    assert found["in_exc_10u_mv"] == pytest.approx(300.0, abs=1e-6)
    assert found["in_exc_1m_mv"] == pytest.approx(1100.0, abs=1e-6)


def test_steps_with_a_missing_run_fail(monkeypatch, capsys, tmp_path):
    (tmp_path / "steps_10u.dat").write_text(open(os.path.join(CASES, "steps", "steps_10u.dat")).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert steps_post.main([]) == 1
    assert "steps_1m.dat" in capsys.readouterr().err


def test_ovr_after_an_over_range_frame_is_counted_apart():
    def item(gear, share, ovr):
        fs = 1e-6 * math.sqrt(10) ** (gear - 1)
        return rrange_post.Reading(gear, share * fs, 0.85 * share, ovr, 0.0)
    items = [item(1, 0, 0), rrange_post.Reading(1, 200e-9, 0.17, 0, 0.0), item(1, 1, 0),
             item(1, 2, 1)]
    # gear 2's zero frame follows gear 1's over-range frame; gear 3's follows a full scale
    items += [item(2, 0, 1), item(2, 1, 0), item(3, 0, 1), item(3, 1, 0)]
    items += [x for g in range(4, 8) for x in (item(g, 0, 0), item(g, 1, 0))]
    found = dict(line.split(" = ") for line in rrange_post.figures(items))
    assert (found["ovr_after_over"], found["ovr_in_range"], found["ovr_full_scale"]) == \
        ("1", "1", "0")
