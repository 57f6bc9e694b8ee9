"""The crossed-corner document reads signoff's row table, and fails on a row it can't read."""

import pytest

from benches import crossed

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


def test_netlists_from_signoffs_closing_line():
    text = ("row x, met on the schematic: 1 (at least 0)\n"
            "Not a sign-off. Schematic of integrator, bias; runs in build/crossed/run/spec\n")
    assert crossed.netlists(text) == "Schematic of integrator, bias"


def test_no_closing_line_fails():
    with pytest.raises(SystemExit, match="no closing line"):
        crossed.netlists("row x, met: 1\n")


def test_core_view_follows_signoffs_account():
    assert "extraction" in crossed.core_view("Schematic of integrator, bias")
    assert "schematic" in crossed.core_view("Schematic of integrator, diff_core, bias")
