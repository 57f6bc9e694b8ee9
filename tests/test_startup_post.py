"""The start-up post script on synthetic bias currents whose settling times are known."""

import math
import os

import pytest

from benches import startup_post

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def figures(folder, capsys):
    assert startup_post.main(os.path.join(CASES, folder, "startup.dat")) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_start_and_restart_are_the_slowest_outputs(capsys):
    found = figures("startup", capsys)
    # ib_diff: 4 us + 1.5 us x ln 20; after the release, 0.1 us + 0.1 us x ln 20
    assert found["t_start_us"] == pytest.approx(4 + 1.5 * math.log(20), abs=0.015)
    assert found["t_restart_us"] == pytest.approx(0.1 + 0.1 * math.log(20), abs=0.015)
    assert found["ib_min_ua"] == pytest.approx(1.8, abs=1e-4)
    assert found["ib_max_ua"] == pytest.approx(2.3, abs=1e-4)


def test_a_dead_output_reads_the_whole_window(capsys):
    found = figures("startup_dead", capsys)
    assert found["t_start_us"] == 100.0
    assert found["ib_min_ua"] == pytest.approx(0.5, abs=1e-4)


def test_settle_time_takes_the_last_entry_in_either_order():
    time = [k * 1e-7 for k in range(1002)]

    def approach(start, tau):
        return [1e-6 * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0 for t in time]

    fast, slow = approach(1e-6, 1e-6), approach(2e-6, 4e-6)
    finals = {"a": 1e-6, "b": 1e-6}
    entry = 2 + 4 * math.log(20)
    for columns in ({"a": fast, "b": slow}, {"a": slow, "b": fast}):
        settled = startup_post.settle_time(time, columns, finals, 0.0, 100e-6)
        assert settled * 1e6 == pytest.approx(entry, abs=0.1)


def test_a_short_or_garbled_trace_fails(tmp_path, capsys):
    short = tmp_path / "startup.dat"
    short.write_text("time ib_int ib_diff ib_cmp\n0 0 0 0\n1e-4 2e-6 2e-6 2e-6\n")
    assert startup_post.main(str(short)) == 1
    assert "ends at" in capsys.readouterr().err
    missing = tmp_path / "other.dat"
    missing.write_text("time ib_int ib_diff\n0 0 0\n2e-4 2e-6 2e-6\n")
    assert startup_post.main(str(missing)) == 1
    assert "no column 'ib_cmp'" in capsys.readouterr().err
    assert startup_post.main(str(tmp_path / "none.dat")) == 1
    assert "none.dat" in capsys.readouterr().err
