"""The comparator bench's deck and its rerun of a stopped transient, on synthetic logs."""

import os

import pytest

from benches import comparator_bench as bench
from benches.channel import ChannelError

TRIPS = "trip_vcm_mv = -3.39709\ntrip_vcm05_mv = -3.40378\ntrip_shift_mv = -0.00668205\n"
RESOLUTION = ("t_up                =  4.666669e-09 targ=  2.59e-05 trig=  2.59e-05\n"
              "t_dn                =  4.906550e-09 targ=  5.33e-05 trig=  5.33e-05\n"
              "iavg                =  -1.007478e-05 from=  1.0e-06 to=  2.36e-04\n"
              "resolution_mv = 0.1\ncomp_hold = 1\nt_decide_ns = 4.90655\ni_cmp_ua = 10.0748\n")
STOP = "doAnalyses: TRAN:  Timestep too small; time = 2.6e-05, timestep = 1.2e-19\n"
TRIP_STOP = "doAnalyses: TRAN:  Timestep too small; time = 6.1e-08, timestep = 1.2e-19\n"


def test_deck_takes_signoffs_cells_and_the_control_variables():
    text = bench.deck_text("/h/header.spice", "/h/cells.spice", (3, 7))
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert not any(line.startswith(".include cells/") for line in lines)
    nodesets = [line for line in lines if "nodesets_comparator" in line]
    guesses = os.path.join(bench.ROOT, "benches", "nodesets_comparator.spice")
    assert nodesets == [f".include {guesses}"]
    k = lines.index(".control")
    assert lines[k + 1:k + 3] == ["set trip_trtol = 3", "set res_trtol = 7"]
    assert "set trip_mv" not in text
    again = bench.deck_text("/h/header.spice", "/h/cells.spice", (1, 1), trip_mv="-3.39709")
    assert "set res_trtol = 1\nset trip_mv = -3.39709\n" in again


def test_the_stop_is_placed_by_its_time_not_its_line():
    # ngspice's error stream comes first in the log, before the echoed trips
    assert bench.stopped_in_resolution(STOP + TRIPS) == (True, 2.6e-05)
    assert bench.stopped_in_resolution(TRIP_STOP + TRIPS)[0] is False
    assert bench.stopped_in_resolution(STOP + "trip_vcm_mv = -3.39709\n")[0] is False
    stopped_trip = STOP + "error: transient stopped early at 1e-07\n" + TRIPS
    assert bench.stopped_in_resolution(stopped_trip)[0] is False
    assert bench.stopped_in_resolution(STOP + STOP + TRIPS)[0] is False


class FakeRuns:
    """Stands in for run_deck: each call takes the next log; a log with a stop raises, as
    run_deck does, after writing the log."""

    def __init__(self, tmp_path, logs):
        self.tmp_path, self.logs, self.calls = tmp_path, list(logs), []

    def __call__(self, workdir, stem, text):
        self.calls.append((stem, text))
        log = self.logs.pop(0)
        (self.tmp_path / (stem + ".log")).write_text(log)
        if "timestep too small" in log.lower():
            raise ChannelError(f"{stem}: {STOP.strip()}")
        return log


def run_with(monkeypatch, tmp_path, logs):
    fake = FakeRuns(tmp_path, logs)
    monkeypatch.setattr(bench, "run_deck", fake)
    return bench.run("/h/header.spice", "/h/cells.spice", str(tmp_path)), fake.calls


def test_no_stop_runs_once(monkeypatch, tmp_path):
    values, calls = run_with(monkeypatch, tmp_path, [TRIPS + RESOLUTION])
    assert [stem for stem, _ in calls] == ["001_comparator"]
    assert values["trip_vcm_mv"] == -3.39709 and values["t_decide_ns"] == 4.90655
    assert "t_up" not in values


def test_a_stop_in_the_resolution_run_reruns_it_alone_from_the_trip(monkeypatch, tmp_path):
    values, calls = run_with(monkeypatch, tmp_path, [STOP + TRIPS, RESOLUTION])
    assert [stem for stem, _ in calls] == ["001_comparator", "002_resolution"]
    assert "set trip_trtol = 1\nset res_trtol = 1\nset trip_mv = -3.39709\n" in calls[1][1]
    assert values["trip_shift_mv"] == -0.00668205 and values["comp_hold"] == 1


def test_a_stop_in_a_trip_run_reruns_the_whole_deck(monkeypatch, tmp_path):
    partial = TRIP_STOP + "trip_vcm_mv = -3.39709\ntrip_vcm05_mv = -3.5\ntrip_shift_mv = 0.1\n"
    values, calls = run_with(monkeypatch, tmp_path, [partial, TRIPS + RESOLUTION])
    assert [stem for stem, _ in calls] == ["001_comparator", "002_comparator"]
    assert "set trip_mv" not in calls[1][1]
    assert values["trip_vcm05_mv"] == -3.40378


def test_a_second_stop_fails(monkeypatch, tmp_path):
    with pytest.raises(ChannelError):
        run_with(monkeypatch, tmp_path, [STOP + TRIPS, STOP])


def test_a_missing_figure_fails(monkeypatch, tmp_path):
    with pytest.raises(ChannelError, match="comp_hold"):
        run_with(monkeypatch, tmp_path, [TRIPS + RESOLUTION.replace("comp_hold = 1\n", "")])


def test_a_garbled_figure_fails(monkeypatch, tmp_path):
    with pytest.raises(ChannelError, match="not a number"):
        run_with(monkeypatch, tmp_path, [TRIPS + RESOLUTION.replace("= 0.1", "= 0.1x")])


def test_another_error_is_not_rerun(monkeypatch, tmp_path):
    def broken(workdir, stem, text):
        raise ChannelError(f"{stem}: ngspice exited 1")
    monkeypatch.setattr(bench, "run_deck", broken)
    with pytest.raises(ChannelError, match="exited 1"):
        bench.run("/h/header.spice", "/h/cells.spice", str(tmp_path))
