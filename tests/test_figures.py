"""The shared reader of printed figures, `name = number` a line."""

import pytest

from benches.figures import FigureError, parse_figures


def test_reads_figures_and_skips_other_lines():
    text = "No. of Data Rows : 195\n  gain_mohm = 2.3917  \ncode = 30\nt_up = 4.6e-09 targ= 1\n"
    assert parse_figures(text) == {"gain_mohm": 2.3917, "code": 30.0}


@pytest.mark.parametrize("text", ["gain = 1\ngain = 2\n", "gain = abc\n", "gain = nan\n",
                                  "gain = inf\n"])
def test_refuses_a_repeat_or_no_finite_number(text):
    with pytest.raises(FigureError):
        parse_figures(text)
