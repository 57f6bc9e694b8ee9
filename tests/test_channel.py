"""The channel runner: decision noise (the preamplifier's output noise over its DC gain, design
review DR11), logic levels and the rerun of a stopped decision."""

import pytest

from alcitrim.readout import ReadoutError
from benches.channel import (DECISION_OPTIONS, DECISION_RETRY_OPTIONS, ChannelError,
                             decision_sigma, logic_level, with_decision_retry)


def test_decision_sigma_is_output_over_gain():
    assert decision_sigma(3.0e-3, 15.0) == pytest.approx(2.0e-4, rel=1e-12)
    assert decision_sigma(1.5e-3, 15.0) == pytest.approx(1.0e-4, rel=1e-12)
    # the review's case: 3.08 mV at the preamp over a gain of 13.74 is 0.224 mV, 5.5 times
    # less than the input-referred total of 1.24 mV that the first cut used
    assert decision_sigma(3.08e-3, 13.74) == pytest.approx(0.2242e-3, rel=1e-3)


@pytest.mark.parametrize("noise, gain", [(1e-3, 0.5), (0.0, 14.0), (float("nan"), 14.0),
                                         (1e-3, float("inf")), (-1e-3, 14.0)])
def test_decision_sigma_refuses_nonsense(noise, gain):
    with pytest.raises(ChannelError):
        decision_sigma(noise, gain)


def test_logic_level_takes_either_rail_and_refuses_the_middle():
    assert logic_level(1.19, 1.2, "COMP") == 1
    assert logic_level(0.05, 1.2, "COMP") == 0
    with pytest.raises(ReadoutError, match="undecided"):
        logic_level(0.6, 1.2, "COMP")


def test_a_stopped_decision_runs_once_more_at_trtol_1():
    calls = []

    def run(stem, extra):
        calls.append((stem, extra))
        if len(calls) == 1:
            raise ChannelError(f"{stem}: doAnalyses: TRAN:  Timestep too small; time = 8.8e-05")
        return "decision_comp 1.2"
    assert with_decision_retry(run, "trip1") == "decision_comp 1.2"
    assert calls == [("trip1", DECISION_OPTIONS), ("trip1_trtol1", DECISION_RETRY_OPTIONS)]


def test_a_decision_stopped_twice_or_failed_otherwise_fails():
    def stops(stem, extra):
        raise ChannelError(f"{stem}: Timestep too small")
    with pytest.raises(ChannelError, match="trip1_trtol1"):
        with_decision_retry(stops, "trip1")
    calls = []

    def exits(stem, extra):
        calls.append(stem)
        raise ChannelError(f"{stem}: ngspice exited 1")
    with pytest.raises(ChannelError, match="exited"):
        with_decision_retry(exits, "trip1")
    assert calls == ["trip1"]
