"""The frame benches' post scripts on synthetic traces whose figures are known (make_cases.py)."""

import math
import os

import pytest

from benches import frame_post

FRAMES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "frames")


def run(monkeypatch, bench, folder=FRAMES):
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    lines = frame_post.BENCHES[bench]()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_offset_reads_the_zero_frame_over_the_100n_frame(monkeypatch):
    found = run(monkeypatch, "offset")
    gain = (0.24 + 12e-6) / 100e-9
    assert found["gain_100n_mohm"] == pytest.approx(gain / 1e6, abs=1e-5)
    assert found["offset_pa"] == pytest.approx(12e-6 / gain * 1e12, abs=1e-5)   # 4.99975
    assert found["vin_os_uv"] == pytest.approx(150.0, abs=1e-3)


def test_linearity_residual_and_gains(monkeypatch):
    found = run(monkeypatch, "linearity")
    # residuals -0.1, +0.2, -0.1 mV at 50, 100, 150 nA over 0.48 V + 0.1 mV at 200 nA
    assert found["inl_pct_fs"] == pytest.approx(100 * 0.2e-3 / 0.4801, abs=1e-5)
    assert found["gain_100n_mohm"] == pytest.approx((0.24 + 0.1e-3 + 0.2e-3) / 100e-9 / 1e6,
                                                    abs=1e-5)
    assert found["gain_0p1n_mohm"] == pytest.approx((0.24e-3 + 0.1e-3) / 0.1e-9 / 1e6,
                                                    abs=1e-5)
    # OVR is set in frame 0 only, whose latch the bench does not judge
    assert found["ovr_200n"] == 0


def test_overrange_recovery_readings_and_excursions(monkeypatch):
    found = run(monkeypatch, "overrange")
    assert found["recovery_uv"] == pytest.approx(0.6 * math.exp(-35 / 3) * 1e6, rel=1e-4)
    assert found["t_recover_us"] == pytest.approx(3 * math.log(6000), abs=0.015)
    assert found["reading_300n_mv"] == pytest.approx(593.0, abs=1e-4)
    assert found["reading_1u_mv"] == pytest.approx(0.9, abs=1e-4)
    assert found["in_exc_300n_mv"] == pytest.approx(7.0, abs=1e-3)
    assert found["in_exc_1u_mv"] == pytest.approx(327.0, abs=1e-3)
    assert found["next_err_pct"] == pytest.approx(0.01, abs=1e-6)
    # OVR clear in frame 5 (300 nA, reading 18 % low): one miss; set in frame 8 (100 nA)
    assert found["ovr_missed"] == 1
    assert found["ovr_in_range"] == 1


def test_a_run_that_left_range_0_fails(monkeypatch, tmp_path, capsys):
    text = open(os.path.join(FRAMES, "off.dat")).read().splitlines()
    # OUTR is the last column: 1.2 V from one row on, as with rbuf running
    lines = text[:60] + [" ".join(line.split()[:-1] + ["1.2e+00"]) for line in text[60:]]
    (tmp_path / "off.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "gain.dat").write_text(open(os.path.join(FRAMES, "gain.dat")).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frame_post.main(["offset"]) == 1
    assert "left RANGE = 0" in capsys.readouterr().err


def test_floor_and_strobe_kick(monkeypatch):
    floor = run(monkeypatch, "floor")
    assert floor["floor_dev_pct"] == pytest.approx(-0.5, abs=1e-5)
    # 0.5 % low with OVR set: no miss
    assert floor["ovr_missed"] == 0
    assert run(monkeypatch, "strobe_kick")["strobe_kick_uv"] == pytest.approx(3.0, abs=1e-5)


def test_wrong_frame_count_and_missing_files_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(FRAMES, "extra"))
    with pytest.raises(frame_post.PostError, match="2 frames .* expected 1"):
        frame_post.offset()
    assert frame_post.main(["offset"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frame_post.main(["linearity"]) == 1
    assert "lin.dat" in capsys.readouterr().err
    # the zero frame without its gain frame
    (tmp_path / "off.dat").write_text(open(os.path.join(FRAMES, "off.dat")).read())
    assert frame_post.main(["offset"]) == 1
    assert "gain.dat" in capsys.readouterr().err
    assert frame_post.main(["nosuch"]) == 2
