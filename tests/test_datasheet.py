"""The datasheet generator on a synthetic sign-off run with known figures."""

import json
import os

import klayout.db as db
import pytest

from reports import datasheet

NOMINAL = {
    "trim": {"gain_mohm": (2.3917, 2.4003, 2.3941), "code": (30, 19, 44)},
    "trim_onchip": {"gain_mohm": (2.3917,), "code": (30,)},
    "model": {"mc_gain_dev_pct": (1.1, 1.3, 1.2), "drift_pct": (0.5, 0.6, 0.7),
              "gain_err_pct": (0.05, 0.1, 0.2)},
    "linearity": {"inl_pct_fs": (0.0043, 0.0029, 0.0116)},
    "noise": {"in_rms_pa": (8.58, 8.19, 9.28), "reading_pa": (500, 390, 650),
              "in_vcm10_pa": (3.6, 3.5, 3.7)},
    "loop": {"pm_int_deg": (92.1, 92.4, 91.5), "pm_diff_deg": (74.1, 75.5, 72.4)},
    "startup": {"t_start_us": (7.4, 8.0, 6.9)},
    "idd": {"idd_ua": (121.0,)},
    "switchover": {"idd_gear_ua": (150.0,)},
    "psrr": {"psr_1k_pa_per_mv": (0.6, 0.5, 0.7), "psr_10k_pa_per_mv": (6, 5, 7),
             "psr_100k_pa_per_mv": (60, 50, 70)},
    "overrange": {"reading_300n_mv": (500, 490, 510), "reading_1u_mv": (5, 4, 6),
                  "in_exc_1u_mv": (300, 290, 310), "next_err_pct": (0, 0, 0)},
    "comparator": {"t_decide_ns": (4.9, 9.3, 5.0)},
    "ladder": {"r_min_mohm": (0.9, 0.99, 0.81), "r_max_mohm": (1.5, 1.65, 1.35)},
    "flow": {"route_violations": (0,), "setup_slack_slow_ns": (38.8,),
             "hold_slack_slow_ns": (0.48,), "setup_slack_fast_ns": (39.4,),
             "hold_slack_fast_ns": (0.2,)},
}
SAMPLED = {"offset": {"offset_pa": [-1.0, 1.0], "vin_os_uv": [-500.0, 500.0]},
           "comparator": {"trip_vcm_mv": [-3.4, 4.3]}}


def write(folder, bench, run, figures):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True, exist_ok=True)
    (path / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "alcitrim"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text("| Row |\n")
    for bench, figures in NOMINAL.items():
        for k, corner in enumerate(("tt", "slow", "fast")):
            values = {name: v[k] for name, v in figures.items() if len(v) > k}
            if values:
                run_name = f"{corner}_temp_27" if bench == "trim" else corner
                write(folder, bench, run_name, values)
    for bench, figures in SAMPLED.items():
        for corner in ("tt", "slow", "fast"):
            for n, _ in enumerate(next(iter(figures.values()))):
                write(folder, bench, f"{corner}_sample_{n + 1}",
                      {name: v[n] for name, v in figures.items()})
    # the linearity bench's VCM rows, each at its own corner; the gears' leakage at fast
    write(folder, "linearity", "fast_vcm_1.6", {"inl_pct_fs": 0.0197})
    write(folder, "linearity", "slow_vcm_1.7", {"inl_pct_fs": 0.004})
    write(folder, "gears", "fast", {"leak_s_pa": 0.116})
    core = tmp_path / "diff_core"
    core.mkdir()
    (core / "report.json").write_text(json.dumps({"figures": {"diff_core.area_um2": 51059.2}}))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("diff_core")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 244.9, 208.5))
    layout.write(str(core / "diff_core.gds"))
    return folder, core


def test_datasheet_gives_known_figures(run, tmp_path):
    folder, core = run
    out = tmp_path / "datasheet.md"
    assert datasheet.main([str(folder), str(core), str(out), str(core / "diff_core.gds")]) == 0
    text = out.read_text()
    # gain error of the three corners: -0.346, +0.0125 and -0.246 %
    assert "| Gain error after trim | against 2.4 MOhm | -0.346 | -0.346 | 0.0125 | % |" in text
    # V(IN) - VCM samples of -500 and +500 uV: mean 0, 3 sigma 2121 uV, over 1 GOhm 2.12 pA
    assert "| 1 GOhm | 2.12 pA |" in text
    assert "244.9 x 208.5 um (51,059 um^2)" in text
    # the VCM runs' worst, apart from the three corners' nonlinearity
    assert "| Nonlinearity at VCM 1.60 and 1.70 V | fast_vcm_1.6, slow_vcm_1.7 |  |  | 0.0197 |" \
        in text
    # offsets of -1 and +1 pA at each corner: mean 0, 3 sigma 4.24 pA
    assert "| Zero-input offset, untrimmed, 3 sigma | about each corner's mean (the offset row) " \
        "| 4.24 | 4.24 | 4.24 | pA |" in text
    assert "| Supply current, VDD + VDDL, RANGE > 0 | mean over a frame in gear 1, 300 nA |  | 150 |" \
        in text
    assert "{" not in text


def test_missing_figure_fails(run, tmp_path):
    folder, core = run
    os.remove(folder / "spec" / "psrr" / "slow" / "command.log")
    assert datasheet.main([str(folder), str(core), str(tmp_path / "d.md"),
                           str(core / "diff_core.gds")]) == 1
    assert not (tmp_path / "d.md").exists()


def test_run_without_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run the sign-off"):
        datasheet.Run(str(tmp_path))
