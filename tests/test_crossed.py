"""The crossed-corner document reads signoff's row table, and fails on a row it can't read."""

import pytest

from alcitrim import crossed

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| noise in 10 kHz | at most 25 | 9.5 | pA rms | ss_3v0_70c_bcs | 7.9 | 9.5 | met |
| smallest step | at least 0.9 | 0.89 | units | ss_3v0_70c_bcs | 0.89 | 1.08 | missed |"""


def test_statuses_in_table_order():
    assert crossed.row_statuses(TABLE) == [("noise in 10 kHz", "met"),
                                           ("smallest step", "missed")]


def test_a_row_with_a_missing_cell_fails():
    with pytest.raises(SystemExit, match="unparsed row"):
        crossed.row_statuses(TABLE + "\n| broken | at most 1 | 2 |")


def test_an_empty_table_fails():
    with pytest.raises(SystemExit, match="no rows"):
        crossed.row_statuses("| Row | Limit |\n|---|---|")
