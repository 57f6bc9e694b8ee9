"""The start-up post script on synthetic bias currents whose settling times are known."""

import math
import os

import pytest

from benches import startup_post

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def figures(monkeypatch, folder, capsys, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, folder))
    assert startup_post.main(list(argv)) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_start_is_the_slowest_output(monkeypatch, capsys):
    found = figures(monkeypatch, "startup", capsys)
    # ib_diff: 4 us + 1.5 us x ln 20
    assert found["t_start_us"] == pytest.approx(4 + 1.5 * math.log(20), abs=0.015)
    assert found["ib_min_ua"] == pytest.approx(1.8, abs=1e-4)
    assert found["ib_max_ua"] == pytest.approx(2.3, abs=1e-4)
    assert found["comp_defined"] == 1
    assert found["comp_powerup_v"] == pytest.approx(1e-3)
    assert "t_restart_us" not in found


def test_comp_at_one_or_undecided_is_not_defined(monkeypatch, capsys):
    # COMP rises to 1 only at 150 us: the read at 160 us sees it
    assert figures(monkeypatch, "startup_comp", capsys)["comp_defined"] == 0
    assert figures(monkeypatch, "startup_undecided", capsys)["comp_defined"] == 0


def test_a_dead_output_reads_the_whole_window(monkeypatch, capsys):
    found = figures(monkeypatch, "startup_dead", capsys)
    assert found["t_start_us"] == 100.0
    assert found["ib_min_ua"] == pytest.approx(0.5, abs=1e-4)


def test_restart_is_the_slowest_output(monkeypatch, capsys):
    # ib_diff, after the release at 21 us: 0.1 us + 0.1 us x ln 20
    found = figures(monkeypatch, "restart", capsys, "--restart")
    assert found == {"t_restart_us": pytest.approx(0.1 + 0.1 * math.log(20), abs=0.015)}


def test_a_stuck_or_idle_bias_reads_the_whole_restart_window(monkeypatch, capsys):
    assert figures(monkeypatch, "restart_stuck", capsys, "--restart")["t_restart_us"] == 40.0
    assert figures(monkeypatch, "restart_idle", capsys, "--restart")["t_restart_us"] == 40.0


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


def test_a_short_or_garbled_trace_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "startup.dat").write_text("time ib_int ib_diff ib_cmp ib_ovr comp vddl\n"
                                          "0 0 0 0 0 0 0\n9e-5 2e-6 2e-6 2e-6 2e-6 0 1.2\n")
    assert startup_post.main([]) == 1
    assert "ends at" in capsys.readouterr().err
    (tmp_path / "restart.dat").write_text("time ib_int ib_diff ib_cmp\n0 0 0 0\n"
                                          "2e-4 2e-6 2e-6 2e-6\n")
    assert startup_post.main(["--restart"]) == 1
    assert "no column 'ib_ovr'" in capsys.readouterr().err
    (tmp_path / "startup.dat").unlink()
    assert startup_post.main([]) == 1
    assert "startup.dat" in capsys.readouterr().err
    assert startup_post.main(["--nosuch"]) == 2
