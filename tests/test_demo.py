"""The demo: its reader of the trim bench's line, its walk under the switching rule on
synthetic frames, and its refusals."""

import math
import os

import pytest

from alcitrim import ranging
from benches import demo

LINE = ("trim tt temp=27 vcm=1.65: gain_mohm=2.3917, code=30, trip_mv=-0.195, decisions=15, "
        "reading_0p_uv=6.0, reading_100000p_uv=239170.0, gain_100000p_mohm=2.3917, "
        "err_100000p_pct=-0.346")


def test_figures_of_the_trim_line():
    values = demo.figures("noise\n" + LINE + "\nmore\n")
    assert values["code"] == 30 and values["gain_mohm"] == 2.3917


@pytest.mark.parametrize("text, message", [
    ("", "no line"),
    ("trim tt: gain_mohm=2.39, code=thirty, trip_mv=0", "not a number"),
    ("trim tt: gain_mohm=2.39 code=30", "not a number"),
    ("trim tt: gain_mohm 2.39, code=30, trip_mv=0", "garbled"),
    ("trim tt: code=30, trip_mv=0", "no gain_mohm"),
])
def test_empty_or_garbled_run_fails(text, message):
    with pytest.raises(demo.DemoError, match=message):
        demo.figures(text)


class FakeChannel:
    """Readings at the nominal transimpedance; past full scale the reading clips at 1.2 V
    and OVR is set (range 0: at 200 nA x 1.1)."""

    def __init__(self):
        self.calls = []

    def range_frame(self, name, vdd, vddl, code, rangecode, current_na):
        self.calls.append((rangecode, current_na))
        current = current_na * 1e-9
        gain = ranging.transimpedance_ohm(rangecode)
        over = current > ranging.full_scale_a(rangecode) * 1.1
        return (1.2 if over else gain * current), int(over)


def test_the_walk_goes_up_through_gear_7_and_down_by_the_pick():
    frames = demo.Frames(FakeChannel())
    lines = demo.walk(frames, 2.4e6, lambda line: None)
    ranges = [int(line.split("range ")[1].split()[0]) for line in lines]
    # 10 pA .. 100 nA in range 0, one frame each
    assert ranges[:5] == [0] * 5
    # 1 uA floods range 0 (two frames), gear 7 reads it (two frames), gear 2 holds it
    assert ranges[5:10] == [0, 0, 7, 7, 2]
    # on the way down every pick lies below: 100 uA read in gear 7 moves to gear 6 at once
    assert 6 in ranges and ranges[-1] == 0
    assert all("void" in line for line in lines if " 1.000 uA  range 0" in line)
    # every reading in range within 0.001 % of its current (the fake is exact)
    for line in lines:
        if "void" not in line:
            assert abs(float(line.split()[-2])) < 1e-3


def test_predicted_frames_cover_the_walk():
    predicted = set(demo.predicted_gear_frames())
    fake = FakeChannel()
    demo.walk(demo.Frames(fake), 2.4e6, lambda line: None)
    walked = {(na * 1e-9, r) for r, na in fake.calls if r}
    assert all(any(math.isclose(c, p[0]) and r == p[1] for p in predicted) for c, r in walked)


def test_help_prints_usage_and_runs_nothing(capsys):
    with pytest.raises(SystemExit) as stop:
        demo.main(["--help"])
    assert stop.value.code == 0
    assert "usage:" in capsys.readouterr().out


def test_missing_kit_or_tool_stops_in_one_line(monkeypatch, capsys, tmp_path):
    kit = os.environ["PDK_ROOT"]
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert demo.main([]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "PDK_ROOT is not set" in err[0]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert demo.main([]) == 1
    assert "holds no ihp-sg13g2" in capsys.readouterr().err
    monkeypatch.setenv("PDK_ROOT", kit)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert demo.main([]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "signoff is not on PATH" in err[0]
