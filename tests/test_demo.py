"""The demo's reader of the trim bench's line."""

import pytest

from benches import demo

LINE = ("trim tt temp=27 vcm=1.65: gain_mohm=2.3917, code=30, trip_mv=-0.195, decisions=15, "
        "reading_0p_uv=6.0, reading_10p_uv=30.0, gain_10p_mohm=3.0, err_10p_pct=25.0, "
        "reading_100000p_uv=239170.0, gain_100000p_mohm=2.3917, err_100000p_pct=-0.346")


def test_table_gives_offset_apart_and_error_in_pa():
    lines = demo.table(demo.figures("noise\n" + LINE + "\nmore\n"))
    assert "offset (zero input) +2.500 pA" in lines[1]
    ten = next(line for line in lines if line.strip().startswith("10.000 pA"))
    # 30 uV over 2.4 MOhm is 12.5 pA: 2.5 pA over 10 pA, all of it the offset
    assert "+2.500 pA" in ten and "+25.000 %" in ten and "+0.000 %" in ten
    hundred = next(line for line in lines if line.strip().startswith("100.000 nA"))
    assert "-345.833 pA" in hundred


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


def test_run_without_zero_input_reading_fails():
    with pytest.raises(demo.DemoError, match="zero-input"):
        demo.table(demo.figures(LINE.replace("reading_0p_uv=6.0, ", "")))
