"""The controller bench's reading of the Icarus benches' figure lines."""

import pytest

from rtl import controller_bench
from rtl.controller_bench import BenchError, figures

NAMES = ["checks", "failures"]


def test_figures_are_read_in_any_order():
    text = "FAIL at 1.000 us: CODE 3\nfailures = 2\nchecks = 8840\n$finish called\n"
    assert figures(text, NAMES) == {"checks": 8840, "failures": 2}
    assert figures("checks = 5\nfailures = 0\n", NAMES) == {"checks": 5, "failures": 0}


def test_a_longer_name_is_not_its_prefix():
    text = "unknown_outputs_unreset = 14\nunknown_outputs = 0\n"
    assert figures(text, ["unknown_outputs"]) == {"unknown_outputs": 0}
    with pytest.raises(BenchError, match="no figure line for unknown_outputs"):
        figures("unknown_outputs_unreset = 14\n", ["unknown_outputs"])


def test_a_missing_figure_fails():
    with pytest.raises(BenchError, match="no figure line for failures"):
        figures("checks = 8840\n", NAMES)
    with pytest.raises(BenchError, match="no figure line"):
        figures("", NAMES)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5",
                                  "failures =", "failures = 3 of 8", "failures=2"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        figures(f"checks = 10\n{line}\n", NAMES)


def test_a_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        figures("checks = 10\nfailures = 0\nfailures = 0\n", NAMES)


def test_a_bench_that_cannot_see_a_fault_fails():
    with pytest.raises(BenchError, match="no check"):
        controller_bench.judge("tb_trim_sar", {"checks": 0, "failures": 0})
    with pytest.raises(BenchError, match="cannot see"):
        controller_bench.judge("tb_reset", {"unknown_outputs_unreset": 0,
                                            "unknown_outputs": 0})
    controller_bench.judge("tb_reset", {"unknown_outputs_unreset": 14, "unknown_outputs": 0})


def test_a_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("`timescale 1ns / 1ps\nmodule broken; initial begin end\n")
    with pytest.raises(BenchError, match="iverilog exited"):
        controller_bench.run_bench("broken", [str(broken)], NAMES, str(tmp_path))


def test_a_fatal_in_the_bench_fails(tmp_path):
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("`timescale 1ns / 1ps\nmodule fatal;\n  initial begin\n"
                     '    $display("checks = 1"); $display("failures = 0");\n'
                     '    $fatal(1, "stopped");\n  end\nendmodule\n')
    with pytest.raises(BenchError, match="vvp exited with 1"):
        controller_bench.run_bench("fatal", [str(fatal)], NAMES, str(tmp_path))


def test_a_bench_without_its_figures_fails(tmp_path):
    quiet = tmp_path / "quiet.sv"
    quiet.write_text("`timescale 1ns / 1ps\nmodule quiet;\n"
                     '  initial begin $display("checks = 3"); $finish; end\nendmodule\n')
    with pytest.raises(BenchError, match="no figure line for failures"):
        controller_bench.run_bench("quiet", [str(quiet)], NAMES, str(tmp_path))
