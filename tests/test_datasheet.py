"""The datasheet generator's reading, budget and formatting (meas/datasheet.py) and
its curves (meas/datasheet_plots.py), on small made-up run folders."""

from pathlib import Path

import numpy as np
import pytest

from meas import datasheet as ds
from meas import datasheet_plots as dp
from meas.errors import MeasError


def _folder(tmp_path: Path, bench: str, name: str, text: str, log="post.log") -> Path:
    p = tmp_path / bench / name
    p.mkdir(parents=True)
    (p / log).write_text(text)
    return p


def test_read_figures_keeps_name_number_lines_only(tmp_path):
    _folder(tmp_path, "pulse", "tt", "ngspice noise\nimbalance_pct = 0.03\n a = -1e-3 \n")
    assert ds.figures(tmp_path, "pulse", "tt") == {"imbalance_pct": 0.03, "a": -1e-3}


def test_read_figures_fails_on_bad_number_and_on_empty(tmp_path):
    _folder(tmp_path, "pulse", "tt", "imbalance_pct = nan\n")
    with pytest.raises(MeasError):
        ds.figures(tmp_path, "pulse", "tt")
    _folder(tmp_path, "knee", "tt", "no figures here\n")
    with pytest.raises(MeasError):
        ds.figures(tmp_path, "knee", "tt")


def test_command_bench_log_is_read(tmp_path):
    _folder(tmp_path, "flow", "tt", "run_flow.sh: 1/5\nsetup_slack_ns = 7994.6\n",
            log="command.log")
    assert ds.figures(tmp_path, "flow", "tt")["setup_slack_ns"] == 7994.6


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasError):
        ds.figures(tmp_path, "pulse", "tt")


def test_run_folder_takes_the_rows_own_temperature_but_not_a_sample(tmp_path):
    _folder(tmp_path, "residual", "tt_temp70", "residual_mv = 0.03\n")
    _folder(tmp_path, "residual", "tt_sample_1", "residual_mv = 0.04\n")
    assert ds.run_folder(tmp_path, "residual", "tt").name == "tt_temp70"
    _folder(tmp_path, "residual", "tt_temp0", "residual_mv = 0.03\n")
    with pytest.raises(MeasError):
        ds.run_folder(tmp_path, "residual", "tt")


def test_samples_in_order_and_their_statistics(tmp_path):
    for n, x in ((2, 3.0), (10, 5.0), (1, 1.0)):
        _folder(tmp_path, "pulse", f"slow_cold_sample_{n}", f"imbalance_signed_pct = {x}\n")
    rows = ds.samples(tmp_path, "pulse", "slow_cold")
    assert [r["imbalance_signed_pct"] for r in rows] == [1.0, 3.0, 5.0]
    m, s, n = ds.sample_stats(rows, "imbalance_signed_pct")
    assert (m, s, n) == (3.0, 2.0, 3)
    with pytest.raises(MeasError):
        ds.sample_stats(rows, "other_pct")
    with pytest.raises(MeasError):
        ds.samples(tmp_path, "pulse", "tt")


def test_budget_sums_terms_with_their_signs():
    t = {"dac_pair_pct": 0.1, "fold_err_pct": 0.02, "pmirror_err_0v_pct": 0.03,
         "nmirror_err_0v_pct": -0.05, "gout_pct": 0.01}
    edges = {"edge_a": 0.004, "edge_c": -0.02, "measured": 0.2}
    rows = ds.budget(15, {"tt": t}, {"tt": edges}, None)
    total = dict((label, v["tt"]) for label, v, _ in rows)
    want = 0.1 - 0.02 + 0.03 + 0.05 + 0.01 - 0.004 - 0.02
    assert total["= sum of the terms"] == pytest.approx(want)
    assert total["measured less the sum (second-order terms)"] == pytest.approx(0.2 - want)
    assert all(sig is None for _, _, sig in rows)


def test_budget_code1_has_no_split_conductance_and_takes_sigmas():
    t = {"dac_pair_code1_pct": 0.3, "fold_err_code1_pct": 0.0,
         "pmirror_err_code1_pct": 0.0, "nmirror_err_code1_pct": 0.1}
    mc = [dict(t, dac_pair_code1_pct=x) for x in (0.1, 0.3, 0.5)]
    rows = ds.budget(1, {"tt": t}, {"tt": {"edge_a": 0, "edge_c": 0, "measured": 0.2}}, mc)
    labels = [label for label, _, _ in rows]
    assert not any("conductance at compliance" in s for s in labels)
    assert rows[0][2] == pytest.approx(0.2)
    assert rows[-3][1]["tt"] == pytest.approx(0.2)


def test_limits_margins_and_format():
    assert ds.limit_text({"max": 3, "unit": "%"}) == "<= 3 %"
    assert ds.limit_text({"min": -5, "max": 5, "unit": "%"}) == "+/-5 %"
    assert ds.limit_text({"min": 50, "unit": "mV"}) == ">= 50 mV"
    assert ds.margin({"max": 3}, 0.5) == 2.5
    assert ds.margin({"min": -1, "max": 1}, -1.5) == -0.5
    assert ds.margin({"min": -1, "max": 1}, 1.5) == -0.5
    assert ds.margin({"min": -1, "max": 1}, 0.25) == 0.75
    assert ds.fmt(0.0277927) == "0.02779"
    assert ds.pct(0.000546) == "+0.0005"
    assert ds.fmt(20796) == "20,796"
    assert ds.fmt(3.5e-12) == "3.5e-12"
    with pytest.raises(MeasError):
        ds.fmt(float("nan"))
    with pytest.raises(MeasError):
        ds.limit_text({"unit": "%"})


def test_electrical_rows_min_typ_max_and_unknown_row():
    rows = {"imbalance": {"name": "imbalance", "max": 3, "unit": "%", "about": "|Qa-Qc|/Qc",
                          "source": "specification"}}
    values = [{"row": "imbalance", "where": k, "value": v, "unit": "%", "netlist": "schematic"}
              for k, v in (("tt", "0.03"), ("fast_hot", "0.06"), ("slow_cold", "0.001"))]
    (line,) = ds.electrical(values, rows)
    assert line[2:6] == ["0.001", "0.03", "0.06", "%"]
    assert line[7] == "2.94" and line[8] == "met"
    assert line[10].startswith("every leaf extracted")
    assert "|" in line[1]
    with pytest.raises(MeasError):
        ds.electrical([dict(values[0], row="other")], rows)


def test_electrical_margin_of_the_worst_corner_for_a_lower_limit():
    rows = {"knee_margin": {"name": "knee_margin", "min": 50, "unit": "mV",
                            "about": "knee", "source": "project"}}
    values = [{"row": "knee_margin", "where": k, "value": v, "unit": "mV",
               "netlist": "schematic"}
              for k, v in (("tt", "392"), ("fast_hot", "526"), ("slow_hot", "217"))]
    (line,) = ds.electrical(values, rows)
    assert line[7] == "167" and line[8] == "met"


def test_read_values_needs_its_columns(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value\nimbalance,tt,0.03\n")
    with pytest.raises(MeasError):
        ds.read_values(p)
    with pytest.raises(MeasError):
        ds.read_values(tmp_path / "none.csv")


def test_plots_write_pngs(tmp_path):
    k = np.arange(16)
    cur = {"tt": {"cathodic": 5.0 * k, "anodic": 5.0 * k}}
    zero = {"tt": {"cathodic": np.zeros(16), "anodic": np.zeros(16)}}
    dz = {"tt": {"cathodic": np.zeros(15), "anodic": np.zeros(15)}}
    assert dp.plot_linearity(tmp_path / "a.png", cur, zero, dz).stat().st_size > 0
    assert dp.plot_imbalance(tmp_path / "b.png", {"tt": np.zeros(15)}).is_file()
    v = np.linspace(-1.5, 1.5, 31)
    knees = {"tt": {"velec": v, "ianod": np.full(31, 75e-6), "icath": np.full(31, -75e-6),
                    "vrail": 1.5}}
    assert dp.plot_knees(tmp_path / "c.png", knees, {"tt": {"anod": 0.8, "cath": 0.8}}).is_file()
    assert dp.plot_mc(tmp_path / "d.png", np.random.default_rng(1).normal(0, 0.5, 100),
                      5.0, 1.0, "mc").is_file()
    t = np.linspace(0, 5.5e-3, 100)
    runs = {"tt": {"t": t, "a": 1e-3 * np.exp(-t / 1e-3)}}
    assert dp.plot_residual(tmp_path / "e.png", runs, 1.0).is_file()
    with pytest.raises(MeasError):
        dp.plot_mc(tmp_path / "f.png", np.array([1.0]), 5, 1, "one")
    with pytest.raises(MeasError):
        dp.plot_imbalance(tmp_path / "g.png", {})


def _ranges_run(tmp_path, drop=None, drop_dc=None):
    for k in ds.CORNERS:
        r = ""
        for name, fs in ds.RANGES:
            r += f"imbalance_{name}_code15_pct = 0.05\nimbalance_{name}_code1_pct = -0.2\n"
            if name != drop:
                r += f"qc_{name}_code15_nc = {fs / 10}\n"
        r += "imbalance_x1_tick_code1_pct = 0.4\n"
        _folder(tmp_path, "ranges", k, r)
        _folder(tmp_path, "rangedc", k, "".join(
            f"inl_{name}_lsb = 0.0123\ndnl_{name}_lsb = 0.0045\nfs_{name}_err_pct = -1.5\n"
            for name, _ in ds.RANGES if name != drop_dc))
    for n, x in ((1, 1.0), (2, 3.0), (3, 5.0)):
        text = f"imbalance_pred_pct = {x}\n" + "".join(
            f"imbalance_pred_{name}_pct = {2 * x}\n" for name, _ in ds.RANGES[1:])
        _folder(tmp_path, "mcterms", f"slow_cold_sample_{n}", text)


def test_ranges_section_has_a_table_a_range_with_its_mismatch(tmp_path):
    _ranges_run(tmp_path)
    txt = ds._ranges_section(tmp_path)
    for name, fs in ds.RANGES:
        assert f"Range {name}: full scale {fs:g} uA" in txt
    # x10: mean 3, sigma 2 -> 9; the smaller ranges: mean 6, sigma 4 -> 18
    assert "|mean| + 3 sigma +9.0000 %" in txt
    assert txt.count("|mean| + 3 sigma +18.0000 %") == 3
    assert txt.count("one-tick phases [%]") == 1
    assert "-0.2000" in txt
    # 7.5 nC over 100 us is 75 uA, 0.75 nC is 7.5 uA
    assert "| full scale, cathodic [uA] | 75 |" in txt
    assert "| full scale, cathodic [uA] | 7.5 |" in txt
    assert txt.count("| INL, DC [LSB] (limit 0.5) | 0.0123 |") == 4
    assert txt.count("| DNL, DC [LSB] (limit 0.5) | 0.0045 |") == 4
    assert txt.count("| full-scale error, DC [%] (limit 10) | -1.5000 |") == 4


def test_ranges_section_fails_on_a_missing_figure(tmp_path):
    _ranges_run(tmp_path, drop="x2")
    with pytest.raises(MeasError, match="qc_x2_code15_nc"):
        ds._ranges_section(tmp_path)


def test_ranges_section_fails_on_a_missing_dc_figure(tmp_path):
    _ranges_run(tmp_path, drop_dc="x5")
    with pytest.raises(MeasError, match="inl_x5_lsb"):
        ds._ranges_section(tmp_path)


def _rangedc_data(tmp_path, gain_a=1.01):
    codes = np.arange(16)
    for k in ds.CORNERS:
        p = tmp_path / "rangedc" / k
        p.mkdir(parents=True, exist_ok=True)
        for name, fs in ds.RANGES:
            i = codes * fs / 15 * 1e-6
            rows = "\n".join(f" {c:.8e} {a:.10e} {-b:.10e}"
                             for c, a, b in zip(codes, i * gain_a, i))
            (p / f"rangedc_{name}.dat").write_text(f" code ianod icath\n{rows}\n")


def test_range_imbalance_reads_every_range_and_corner(tmp_path):
    _rangedc_data(tmp_path)
    imb = ds.range_imbalance(tmp_path)
    assert list(imb) == [name for name, _ in ds.RANGES]
    for runs in imb.values():
        assert list(runs) == list(ds.CORNERS)
        for y in runs.values():
            assert y.size == 15 and np.allclose(y, 1.0)
    assert dp.plot_range_imbalance(tmp_path / "r.png", imb).stat().st_size > 0
    with pytest.raises(MeasError):
        dp.plot_range_imbalance(tmp_path / "s.png", {})


def test_range_imbalance_fails_on_a_missing_range(tmp_path):
    _rangedc_data(tmp_path)
    (tmp_path / "rangedc" / "slow_hot" / "rangedc_x2.dat").unlink()
    with pytest.raises(MeasError):
        ds.range_imbalance(tmp_path)


def test_ranges_section_places_its_curve(tmp_path):
    _ranges_run(tmp_path)
    txt = ds._ranges_section(tmp_path, Path("ds_ranges.png"))
    assert txt.rstrip().endswith("![ranges](ds_ranges.png)")
    assert "edge charge" in txt
    assert "![ranges]" not in ds._ranges_section(tmp_path)
