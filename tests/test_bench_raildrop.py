"""The rail-drop bench: its mirror copies against ip/, and meas.bench_raildrop on
files with known answers."""

import re
import subprocess
import sys

import pytest

from meas import MeasError
from meas.bench_raildrop import PLOTS, figures, read_raildrop

from conftest import ROOT

DECK = ROOT / "benches" / "raildrop.sp"
RAILS = ROOT / "benches" / "common" / "core_rails.inc"
# bench copy, ip/ original, supply node, renamed source nodes' prefix, rail parameter prefix
COPIES = [("rd_pmirror", "logab_pmirror", "vdd", "sp", "rs_p", 11),
          ("rd_fold", "logab_fold", "vdd", "sf", "rs_f", 2),
          ("rd_nmirror", "logab_nmirror", "vss", "sn", "rs_n", 11)]


def _subckt(path, name):
    """The element lines of one subcircuit, comments and continuations folded."""
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(words)
    raise AssertionError(f"{name} not found in {path}")


@pytest.mark.parametrize("copy, orig, supply, prefix, param, units", COPIES)
def test_copy_keeps_the_device_lines_of_ip(copy, orig, supply, prefix, param, units):
    ours = _subckt(DECK, copy)
    theirs = _subckt(ROOT / "ip" / f"{orig}.sp", orig)
    resistors = {w[0]: w for w in ours if w[0].upper().startswith("R")}
    devices = [w for w in ours if not w[0].upper().startswith("R")]
    # every device line equal to ip/, only the bottom units' source node renamed
    renamed = []
    for w in devices:
        if w[0].upper().startswith("X") and w[3].startswith(prefix):
            renamed.append(w[0])
            w = w[:3] + [supply] + w[4:]
        assert w in theirs, f"{copy}: {' '.join(w)} is not a line of ip/{orig}.sp"
    assert len(devices) == len(theirs)
    assert sorted(renamed) == sorted(f"XMB{k}" for k in range(units))
    # one resistor a bottom unit, from the supply to that unit's source, its rail's value
    assert len(resistors) == units
    for k in range(units):
        r = resistors[f"R{k}"]
        assert r[1:3] == [supply, f"{prefix}{k}"]
        assert "".join(r[3:]) == f"{{k*{param}{k}+rz}}"
        (mb,) = [w for w in devices if w[0] == f"XMB{k}"]
        assert mb[3] == f"{prefix}{k}"


def test_rails_file_gives_every_unit():
    text = RAILS.read_text()
    names = dict(re.findall(r"(rs_[pnf]\d+)=([0-9.eE+-]+)", text))
    want = [f"rs_p{k}" for k in range(11)] + [f"rs_n{k}" for k in range(11)] + \
           ["rs_f0", "rs_f1"]
    assert sorted(names) == sorted(want)
    assert all(float(v) >= 0 for v in names.values())


# ---- meas.bench_raildrop -------------------------------------------------------------

I = 75e-6


def _file(path, mirrors=(0.05, -0.02, 0.08), sens=None, imb0=0.01, plots=None,
          extra=(), drawn=None, imb0_drawn=-0.004):
    """raildrop.dat with the mirrors' changes (%) and each lead's slope (%/Ohm)."""
    sens = sens or {"s": 0.13, "b": 0.001, "a": -0.012, "c": 0.012, "n": 0.0}
    drawn = drawn or {"d": 0.0002, "j": -0.003}
    plots = plots or [f"op{k + 1}" for k in range(len(PLOTS))]
    lines = []
    pl = dict(zip(PLOTS, plots))
    lines.append(f"plot_0_0 {pl['plot_0_0']}")
    for key, ch in zip(("ip", "if", "in"), mirrors):
        none = 7.5e-6 * (10 if key != "if" else 1)
        lines += [f"{key}_rail = {none * (1 + ch / 100):.12e}",
                  f"{key}_none = {none:.12e}"]
    cath = I
    lines += [f"seg_0_0_cath = {cath:.12e}",
              f"seg_0_0_anod = {cath * (1 + imb0 / 100):.12e}",
              f"seg_w_0_cath = {cath:.12e}",
              f"seg_w_0_anod = {cath * (1 + imb0_drawn / 100):.12e}"]
    for base, slopes in ((imb0, sens), (imb0_drawn, drawn)):
        for seg, slope in slopes.items():
            for ohm in (1, 2):
                lines.append(f"plot_{seg}_{ohm} {pl[f'plot_{seg}_{ohm}']}")
                imb = base + slope * ohm
                lines += [f"seg_{seg}_{ohm}_cath = {cath:.12e}",
                          f"seg_{seg}_{ohm}_anod = {cath * (1 + imb / 100):.12e}"]
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures_known_answers(tmp_path):
    figs = figures(_file(tmp_path / "raildrop.dat"))
    assert figs["raildrop_pmirror_pct"] == pytest.approx(0.05, abs=1e-9)
    assert figs["raildrop_fold_pct"] == pytest.approx(-0.02, abs=1e-9)
    assert figs["raildrop_nmirror_pct"] == pytest.approx(0.08, abs=1e-9)
    assert figs["raildrop_max_pct"] == pytest.approx(0.08, abs=1e-9)
    assert figs["raildrop_imbalance_pct"] == pytest.approx(
        (1.0005 / (0.9998 * 1.0008) - 1) * 100, abs=1e-9)
    assert figs["imbalance_dc_pct"] == pytest.approx(0.01, abs=1e-9)
    assert figs["vss_sens_shared_pct_per_ohm"] == pytest.approx(0.13, abs=1e-9)
    assert figs["vss_sens_pct_per_ohm"] == pytest.approx(0.13, abs=1e-9)
    assert figs["vss_sens_daca_pct_per_ohm"] == pytest.approx(-0.012, abs=1e-9)
    assert figs["vss_sens_core_pct_per_ohm"] == pytest.approx(0.0, abs=1e-9)
    assert figs["imbalance_dc_drawn_pct"] == pytest.approx(-0.004, abs=1e-9)
    assert figs["vss_sens_drawn_lead_pct_per_ohm"] == pytest.approx(0.0002, abs=1e-9)
    assert figs["vss_sens_drawn_shared_pct_per_ohm"] == pytest.approx(-0.003, abs=1e-9)


def test_max_takes_the_magnitude(tmp_path):
    figs = figures(_file(tmp_path / "raildrop.dat", mirrors=(0.01, -0.3, 0.02)))
    assert figs["raildrop_max_pct"] == pytest.approx(0.3, abs=1e-9)


def test_a_failed_op_is_refused(tmp_path):
    plots = [f"op{k + 1}" for k in range(len(PLOTS))]
    plots[5] = plots[4]  # the sixth op made no plot: its currents are the fifth's
    with pytest.raises(MeasError, match="operating point failed"):
        figures(_file(tmp_path / "raildrop.dat", plots=plots))


def test_missing_op_is_refused(tmp_path):
    path = _file(tmp_path / "raildrop.dat")
    text = "\n".join(l for l in path.read_text().splitlines()
                     if not l.startswith("plot_n_2"))
    path.write_text(text + "\n")
    with pytest.raises(MeasError, match="plot_n_2"):
        figures(path)


def test_unparsed_line_is_refused(tmp_path):
    path = _file(tmp_path / "raildrop.dat", extra=["Error: no such vector"])
    with pytest.raises(MeasError, match="not understood"):
        read_raildrop(path)


def test_zero_current_is_refused(tmp_path):
    path = _file(tmp_path / "raildrop.dat")
    path.write_text(path.read_text().replace("in_none = 7.5", "in_none = 0.0*7.5"))
    with pytest.raises(MeasError):
        figures(path)


def _script(folder):
    return subprocess.run([sys.executable, "-m", "meas.bench_raildrop", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    _file(tmp_path / "raildrop.dat")
    res = _script(tmp_path)
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert {"raildrop_pmirror_pct", "raildrop_fold_pct", "raildrop_nmirror_pct",
            "raildrop_max_pct", "vss_sens_pct_per_ohm"} <= set(figs)


def test_script_prints_nothing_on_failure(tmp_path):
    plots = ["op1"] * len(PLOTS)
    _file(tmp_path / "raildrop.dat", plots=plots)
    res = _script(tmp_path)
    assert res.returncode == 1
    assert res.stdout == ""


def test_script_fails_without_the_file(tmp_path):
    res = _script(tmp_path)
    assert res.returncode == 1
    assert "not found" in res.stderr
