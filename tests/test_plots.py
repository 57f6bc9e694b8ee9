"""The plots' data on files of known value; the drawing itself where matplotlib is installed."""

import importlib.util
import math
import os
import shutil

import pytest

from reports import plots

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
LIN = os.path.join(CASES, "frames", "lin.dat")
HAS_MATPLOTLIB = importlib.util.find_spec("matplotlib") is not None


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return path


# ---- where the data lie

def test_corner_picks_the_plotted_condition(tmp_path):
    for name in ("tt", "tt_vcm_1.6", "slow_vcm_1.65", "fast_temp_27", "tt_sample_3"):
        (tmp_path / "linearity" / name).mkdir(parents=True)
    linearity = plots.Source("linearity", str(tmp_path / "linearity"))
    assert linearity.corner("tt") == str(tmp_path / "linearity" / "tt")
    assert linearity.corner("slow").endswith("slow_vcm_1.65")
    with pytest.raises(plots.PlotError, match="no fast run"):
        linearity.corner("fast")


def test_trim_runs_at_27_c_from_a_full_run_or_a_sim(tmp_path):
    for name in ("tt_temp_27", "slow_temp_27.0", "slow_temp_27", "fast_temp_27_vcm_1.6"):
        (tmp_path / "trim" / name).mkdir(parents=True)
    trim = plots.Source("trim", str(tmp_path / "trim"))
    assert trim.corner("tt").endswith("tt_temp_27")
    with pytest.raises(plots.PlotError, match="2 slow runs"):
        trim.corner("slow")
    with pytest.raises(plots.PlotError, match="no fast run"):
        trim.corner("fast")
    with pytest.raises(plots.PlotError, match="no folder"):
        plots.Source("trim", str(tmp_path / "none")).corner("tt")


def test_command_names_a_full_run_or_a_sim(tmp_path):
    folder = tmp_path / "spec" / "noise"
    folder.mkdir(parents=True)
    assert plots.Source("noise", str(folder)).command == "signoff sim signoff/alcitrim.toml noise"
    (tmp_path / "report.json").write_text("{}")
    assert plots.Source("noise", str(folder)).command == "signoff run signoff/alcitrim.toml"


def test_sources_named_sim_or_run(tmp_path):
    (tmp_path / "out" / "spec" / "trim").mkdir(parents=True)
    found = plots.sources("build/signoff/alcitrim", {"trim": str(tmp_path / "out")}, False)
    assert found["trim"].folder == str(tmp_path / "out" / "spec" / "trim")
    assert found["noise"].folder == os.path.join("build/signoff/alcitrim", "spec", "noise")
    found = plots.sources("x", {}, True)
    assert found["model"].folder == os.path.join(
        "build", "signoff", "alcitrim.sim.model", "spec", "model")
    with pytest.raises(plots.PlotError, match="BENCH=FOLDER"):
        plots.named_folders(["trim"])
    with pytest.raises(plots.PlotError, match="BENCH=FOLDER"):
        plots.named_folders(["nokit=somewhere"])


def test_view_from_the_netlist(tmp_path):
    assert plots.view(os.path.join(CASES, "noise_extracted")) == "extracted core"
    assert plots.view(os.path.join(CASES, "noise_schematic")) == "schematic"
    with pytest.raises(plots.PlotError, match="no netlist"):
        plots.view(str(tmp_path))
    write(str(tmp_path / "cells.spice"), ".subckt bias VDD VSS\n.ends\n")
    with pytest.raises(plots.PlotError, match="no subcircuit diff_core"):
        plots.view(str(tmp_path))


# ---- data

def test_figures_read_and_garbled():
    found = plots.figures("frame  1: trip search\ncode = 30\nreading_0p_uv = 4.8\nrow x = y z\n")
    assert found == {"code": 30.0, "reading_0p_uv": 4.8}
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.figures("gain_mohm = 2.4x\n")
    with pytest.raises(plots.PlotError, match="printed twice"):
        plots.figures("code = 30\ncode = 31\n")
    with pytest.raises(plots.PlotError):
        plots.figures("gain_mohm = nan\n")


def test_run_figures_needs_a_log(tmp_path):
    with pytest.raises(plots.PlotError, match="no log"):
        plots.run_figures(str(tmp_path))
    write(str(tmp_path / "run.log"), "in_vcm10_pa = 3.6\n")
    write(str(tmp_path / "post.log"), "in_rms_pa = 8.58\n")
    found, read = plots.run_figures(str(tmp_path))
    assert found == {"in_vcm10_pa": 3.6, "in_rms_pa": 8.58} and len(read) == 2


def test_linearity_readings_and_residuals():
    # the case: 2.4 MOhm x I + 0.1 mV, with -0.1, +0.2, -0.1 mV at 50, 100, 150 nA
    currents, readings = plots.linearity_readings(LIN)
    assert currents[0] == pytest.approx(0.1e-9) and currents[-1] == pytest.approx(200e-9)
    assert readings[-1] == pytest.approx(0.4801, abs=1e-9)
    assert readings[4] == pytest.approx(0.2403, abs=1e-9)
    residual = plots.residuals_pct_fs(currents, readings)
    expected_v = [0, 0, 0, -1e-4, 2e-4, -1e-4, 0]
    for found, volts in zip(residual, expected_v):
        assert found == pytest.approx(100 * volts / 0.4801, abs=1e-6)
    # the worst is the nonlinearity row's figure
    from alcitrim import readout
    assert max(map(abs, residual)) == pytest.approx(readout.inl_pct_fs(currents, readings))
    # both orders of the points give the same residuals
    back = plots.residuals_pct_fs(currents[::-1], readings[::-1])
    assert back[::-1] == pytest.approx(residual)


def test_linearity_wrong_frame_count_fails():
    with pytest.raises(plots.PlotError, match="1 frames"):
        plots.linearity_readings(os.path.join(CASES, "frames", "off.dat"))
    with pytest.raises(OSError):
        plots.linearity_readings(os.path.join(CASES, "frames", "none.dat"))


def test_trim_errors_known_answers():
    # offset 1 pA (2.4 uV); 10 pA reads 2 pA high; 100 nA 1 % high on its gain, plus offset
    found = {"reading_0p_uv": 2.4, "reading_10p_uv": 2.4 + 28.8, "code": 30,
             "reading_100000p_uv": 2.4 + 0.2424e6, "gain_100000p_mohm": 2.424}
    readings = plots.trim_readings(found)
    assert list(readings) == pytest.approx([0.0, 10e-12, 100e-9])
    result = plots.trim_errors(readings)
    assert result.offset_pa == pytest.approx(1.0)
    assert [e for _, e in result.error_pa] == pytest.approx([1.0 + 2.0, 1.0 + 1000.0])
    assert [g for _, g in result.gain_pct] == pytest.approx([20.0, 1.0])
    # a reading under the line is a negative error
    low = plots.trim_errors({0.0: 0.0, 10e-12: 12e-6, 1e-9: 2.376e-3})
    assert [g for _, g in low.gain_pct] == pytest.approx([-50.0, -1.0])
    assert [e for _, e in low.error_pa] == pytest.approx([-5.0, -10.0])


def test_trim_readings_need_zero_input_and_two_currents():
    with pytest.raises(plots.PlotError, match="reading_0p_uv"):
        plots.trim_readings({"reading_10p_uv": 24.0, "reading_100000p_uv": 0.24e6})
    with pytest.raises(plots.PlotError, match="2 readings"):
        plots.trim_readings({"reading_0p_uv": 1.0, "reading_100000p_uv": 0.24e6})


def spectrum(tmp_path, rows, header="frequency inoise_spectrum"):
    text = header + "\n" + "\n".join(f"{f:.6e} {d:.6e}" for f, d in rows) + "\n"
    return write(str(tmp_path / "noise_spectrum.dat"), text)


def test_noise_density_in_pa_and_integrated(tmp_path):
    # 1 V of ISET is 1 nA: 1 mV/rtHz is 1 pA/rtHz; flat 1 pA/rtHz over 1..10001 Hz is 100 pA
    path = spectrum(tmp_path, [(1.0, 1e-3), (5001.0, 1e-3), (10001.0, 1e-3)])
    frequency, density = plots.noise_density(path)
    assert frequency == [1.0, 5001.0, 10001.0] and density == pytest.approx([1.0] * 3)
    assert plots.integrated_pa(frequency, density) == pytest.approx(100.0)
    # a density falling as 1/sqrt(f) integrates to sqrt(ln(f2/f1)) on a fine grid
    grid = [10 ** (k / 200) for k in range(801)]
    assert plots.integrated_pa(grid, [1 / math.sqrt(f) for f in grid]) == pytest.approx(
        math.sqrt(math.log(1e4)), rel=1e-4)


def test_noise_density_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="at or below zero"):
        plots.noise_density(spectrum(tmp_path, [(1.0, 1e-3), (10.0, -1e-3)]))
    with pytest.raises(plots.readout.ReadoutError):
        plots.noise_density(spectrum(tmp_path, [(1.0, 1e-3), (2.0, 1e-3)], "time v(out)"))
    with pytest.raises(plots.readout.ReadoutError, match="no column"):
        plots.noise_density(spectrum(tmp_path, [(1.0, 1e-3), (2.0, 1e-3)],
                                     "frequency onoise_spectrum"))
    write(str(tmp_path / "cut.dat"), "frequency inoise_spectrum\n1.0 1e-3\n2.0\n")
    with pytest.raises(plots.readout.ReadoutError, match="cut or garbled"):
        plots.noise_density(str(tmp_path / "cut.dat"))


def test_read_gains(tmp_path):
    path = write(str(tmp_path / "mc_gains.txt"), "2.3981\n2.4012\n\n2.4105\n")
    assert plots.read_gains(path) == [2.3981, 2.4012, 2.4105]
    with pytest.raises(plots.PlotError, match="no gain in MOhm"):
        plots.read_gains(write(str(tmp_path / "ohm.txt"), "2398100\n2401200\n"))
    with pytest.raises(plots.PlotError, match="not a gain"):
        plots.read_gains(write(str(tmp_path / "text.txt"), "2.39\ncode 30\n"))
    with pytest.raises(plots.PlotError, match="1 gains"):
        plots.read_gains(write(str(tmp_path / "one.txt"), "2.39\n"))
    with pytest.raises(OSError):
        plots.read_gains(str(tmp_path / "missing.txt"))


def test_bin_edges():
    edges = plots.bin_edges([2.0, 2.5, 3.0], 4)
    assert edges == pytest.approx([2.0, 2.25, 2.5, 2.75, 3.0])
    same = plots.bin_edges([2.4, 2.4], 2)
    assert same == pytest.approx([2.4 - 1.2e-4, 2.4, 2.4 + 1.2e-4])


def test_symlog_axis_holds_every_error():
    # 200 nA at -600 pA and offsets of a few pA: the band, and a third of a decade beyond
    assert plots.symlog_span([-600.0, 3.0], 20.0) == pytest.approx((-1320.0, 24.0))
    assert plots.symlog_span([3.0, 600.0], 20.0) == pytest.approx((-24.0, 1320.0))
    assert plots.symlog_span([1.0, -2.0], 20.0) == pytest.approx((-24.0, 24.0))
    assert plots.symlog_ticks(-1320.0, 24.0, 20.0) == [-1000.0, -100.0, -20.0, 0.0, 20.0]


def test_span_holds_every_value():
    assert plots.span([-1.0, 3.0], 0.1) == pytest.approx((-1.4, 3.4))
    assert plots.span([2.0, 2.0], 0.1, 1.0) == pytest.approx((1.9, 2.1))


# ---- drawing (matplotlib)

def synthetic_run(root, model=True):
    """A full run's folder with every bench the plots read, at tt, slow and fast."""
    spec = os.path.join(root, "spec")
    netlist = os.path.join(CASES, "noise_extracted", "cells.spice")
    write(os.path.join(root, "report.json"), "{}")
    for k, corner in enumerate(plots.CORNERS):
        lin = os.path.join(spec, "linearity", corner)
        os.makedirs(lin)
        shutil.copy(LIN, lin)
        shutil.copy(netlist, lin)
        trim = os.path.join(spec, "trim", f"{corner}_temp_27")
        write(os.path.join(trim, "command.log"),
              f"code = {30 + k}\nreading_0p_uv = {2.4 + k}\nreading_10p_uv = {26.0 + k}\n"
              f"reading_1000p_uv = {2402.0 + k}\nreading_100000p_uv = 239990.0\n"
              "reading_200000p_uv = 479900.0\n")
        shutil.copy(netlist, trim)
        noise = os.path.join(spec, "noise", corner)
        rows = [(10 ** (e / 4), 1e-3 * (1 + k / 10)) for e in range(17)]
        spectrum_text = "frequency inoise_spectrum\n" + "".join(
            f"{f:.8e} {d:.8e}\n" for f, d in rows)
        write(os.path.join(noise, "noise_spectrum.dat"), spectrum_text)
        rms = plots.integrated_pa([f for f, _ in rows], [d * 1e3 for _, d in rows])
        write(os.path.join(noise, "post.log"), f"in_rms_pa = {rms:.6f}\n")
        shutil.copy(netlist, noise)
        os.makedirs(os.path.join(spec, "model", corner))
        if model:
            write(os.path.join(spec, "model", corner, "mc_gains.txt"),
                  "".join(f"{2.39 + 0.001 * ((7 * i) % 17)}\n" for i in range(40)))


needs_matplotlib = pytest.mark.skipif(not HAS_MATPLOTLIB, reason="matplotlib is not installed")


def description(png):
    from PIL import Image
    with Image.open(png) as image:
        return image.info.get("Description", "")


@needs_matplotlib
def test_every_plot_from_a_synthetic_run(tmp_path):
    run, out = str(tmp_path / "run"), str(tmp_path / "out")
    synthetic_run(run)
    os.makedirs(out)
    assert plots.main([run, "--out", out]) == 0
    for name in plots.PLOTS:
        png = os.path.join(out, f"{name}.png")
        assert 5e3 < os.path.getsize(png) < 100e3
        text = description(png)
        assert "signoff run signoff/alcitrim.toml" in text
        assert ("real-number model" if name == "model_histogram" else "extracted core") in text


@needs_matplotlib
def test_missing_gains_fail_loudly_and_the_others_draw(tmp_path, capsys):
    run, out = str(tmp_path / "run"), str(tmp_path / "out")
    synthetic_run(run, model=False)
    os.makedirs(out)
    assert plots.main([run, "--out", out, "--only", "model_histogram,noise_spectrum"]) == 1
    assert "model_histogram: FAILED" in capsys.readouterr().err
    assert not os.path.exists(os.path.join(out, "noise_spectrum.png"))
    assert plots.main([run, "--out", out, "--keep-going",
                       "--only", "model_histogram,noise_spectrum"]) == 1
    assert "mc_gains.txt" in capsys.readouterr().err
    assert os.path.exists(os.path.join(out, "noise_spectrum.png"))
    assert not os.path.exists(os.path.join(out, "model_histogram.png"))


@needs_matplotlib
def test_spectrum_that_does_not_integrate_to_the_figure_fails(tmp_path, capsys):
    run, out = str(tmp_path / "run"), str(tmp_path / "out")
    synthetic_run(run)
    os.makedirs(out)
    write(os.path.join(run, "spec", "noise", "slow", "post.log"), "in_rms_pa = 1.0\n")
    assert plots.main([run, "--out", out, "--only", "noise_spectrum"]) == 1
    assert "integrates to" in capsys.readouterr().err
