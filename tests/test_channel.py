"""Decision noise of the trim: the preamplifier's output noise over its DC gain (design
review DR11)."""

import pytest

from benches.channel import ChannelError, decision_sigma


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
