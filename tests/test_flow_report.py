"""Tests of meas.flow_report on small reports written here (no flow run)."""

from __future__ import annotations

from pathlib import Path

import pytest

from meas import MeasError
from meas.flow_report import (check_pins, count_drc, figures, main,
                              parse_gate_log, parse_sta)
from meas.report import run

BANNER = """OpenROAD 26Q2
Features included (+) or not (-): +GPU +GUI +Python
"""

STA_SLOW = BANNER + """#### corner
corner slow
liberty sg13g2_stdcell_slow_1p08V_125C.lib
#### derate
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
#### checks
#### setup
worst slack max 7994.5850
#### hold
worst slack min 0.3779
#### drv
#### area
cell_area_um2 19619.107
cells 1586
die_um 235.385 235.385
#### end
"""

STA_FAST = STA_SLOW.replace("corner slow", "corner fast") \
    .replace("7994.5850", "7997.4440").replace("0.3779", "0.0975")

POWER = """#### power
Annotated 4883 pin activities.
vcd          4883
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.454629e-07 5.357805e-10 4.874886e-08 5.947475e-07  48.9%
Combinational        1.472160e-09 1.469985e-09 1.938863e-07 1.968284e-07  16.2%
Clock                2.716772e-07 1.276349e-07 2.588163e-08 4.251937e-07  34.9%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                8.186117e-07 1.296406e-07 2.685168e-07 1.216769e-06 100.0%
                            67.3%        10.7%        22.1%
"""

STA_TYP = STA_SLOW.replace("corner slow", "corner typ").replace("#### end", POWER + "#### end")

DRV = """#### drv
max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
clkbuf_0_clk/X                            8     16     -8 (VIOLATED)

"""

LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <description>Main DRC Run Report</description>
 <top-cell>logab_logic</top-cell>
 <categories>
  <category><name>M1.a</name><description>Min. Metal1 width</description><categories/></category>
  <category><name>M1.b</name><description>Min. Metal1 space</description><categories/></category>
 </categories>
 <cells><cell><name>logab_logic</name></cell></cells>
 <items>
{items} </items>
</report-database>
"""

ITEM = """  <item>
   <category>'M1.b'</category>
   <cell>logab_logic</cell>
   <multiplicity>{m}</multiplicity>
   <values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values>
  </item>
"""

GATE_OK = "VCD info: dumpfile logab_frame.vcd opened for output.\nframe_ticks = 1667\ngate_failures = 0\n"
LAYERS = "8/0 25418\n8/2 18035\n8/25 17886\n10/2 49\n30/2 38\n"


def lyrdb(path: Path, *multiplicities: int) -> Path:
    path.write_text(LYRDB.format(items="".join(ITEM.format(m=m) for m in multiplicities)))
    return path


def rundir(tmp_path: Path, drc_items=(), rc=0) -> Path:
    (tmp_path / "sta_slow.log").write_text(STA_SLOW)
    (tmp_path / "sta_fast.log").write_text(STA_FAST)
    (tmp_path / "sta_typ.log").write_text(STA_TYP)
    (tmp_path / "gate.log").write_text(GATE_OK)
    (tmp_path / "gds_layers.txt").write_text(LAYERS)
    (tmp_path / "drc").mkdir()
    lyrdb(tmp_path / "drc" / "6_final_logab_logic_full.lyrdb", *drc_items)
    (tmp_path / "drc.rc").write_text(f"{rc}\n")
    return tmp_path


# ---------------------------------------------------------------- STA reports

def test_sta_figures():
    out = parse_sta(STA_SLOW, "slow")
    assert out["setup_ns"] == pytest.approx(7994.585)
    assert out["hold_ns"] == pytest.approx(0.3779)
    assert out["drv"] == 0
    assert out["cell_area_um2"] == pytest.approx(19619.107)
    assert out["cells"] == 1586
    assert out["die_w_um"] * out["die_h_um"] == pytest.approx(235.385 ** 2)


def test_sta_power():
    out = parse_sta(STA_TYP, "typ", power=True)
    assert out["total_w"] == pytest.approx(1.216769e-06)
    assert out["leakage_w"] == pytest.approx(2.685168e-07)


@pytest.mark.parametrize("section", ["corner", "derate", "checks", "setup", "hold", "drv", "area", "end"])
def test_sta_missing_section(section):
    lines = STA_SLOW.splitlines()
    start = lines.index(f"#### {section}")
    stop = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("#### ")),
                len(lines))
    text = "\n".join(lines[:start] + lines[stop:])
    with pytest.raises(MeasError, match=f"section '{section}' is missing"):
        parse_sta(text, "slow")


def test_sta_missing_power_section():
    with pytest.raises(MeasError, match="section 'power' is missing"):
        parse_sta(STA_SLOW, "slow", power=True)


@pytest.mark.parametrize("section, line", [
    ("setup", "[WARNING STA-1551] some warning"),
    ("hold", "worst slack max 1.0"),
    ("area", "utilization 54 %"),
    ("drv", "max slew is fine today"),
    ("corner", "something else"),
    ("derate", "set_timing_derate -early -clock 0.9"),
    ("derate", "set_timing_derate 0.9"),
])
def test_sta_unparsed_line(section, line):
    text = STA_SLOW.replace(f"#### {section}\n", f"#### {section}\n{line}\n")
    with pytest.raises(MeasError, match="unparsed line"):
        parse_sta(text, "slow")


def test_sta_unparsed_line_in_power():
    text = STA_TYP.replace("unannotated     0\n", "unannotated     0\nsomething new\n")
    with pytest.raises(MeasError, match="unparsed line in power"):
        parse_sta(text, "typ", power=True)


def test_sta_unparsed_line_after_end():
    with pytest.raises(MeasError, match="after the end"):
        parse_sta(STA_SLOW + "late text\n", "slow")


PER_KIND = """#### derate
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -net_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -late 1.0500
"""


def _derate(lines):
    start = STA_SLOW.index("#### derate")
    stop = STA_SLOW.index("#### checks")
    return STA_SLOW[:start] + lines + STA_SLOW[stop:]


def test_sta_derate_per_kind():
    assert parse_sta(_derate(PER_KIND), "slow")["hold_ns"] == pytest.approx(0.3779)


@pytest.mark.parametrize("drop", [1, 2, 3, 4])
def test_sta_derate_one_kind_missing(drop):
    lines = PER_KIND.splitlines(keepends=True)
    with pytest.raises(MeasError, match="no (early|late) derate"):
        parse_sta(_derate("".join(lines[:drop] + lines[drop + 1:])), "slow")


@pytest.mark.parametrize("old, new", [
    ("-early 0.9500", "-early 0.9600"),
    ("-late 1.0500", "-late 1.0400"),
    ("-early 0.9500", "-early 1.0500"),
    ("-late 1.0500", "-late 0.9500"),
])
def test_sta_derate_short(old, new):
    with pytest.raises(MeasError, match="short of"):
        parse_sta(STA_SLOW.replace(old, new), "slow")


def test_sta_derate_short_on_nets_only():
    text = _derate(PER_KIND.replace("-net_delay -late 1.0500", "-net_delay -late 1.0"))
    with pytest.raises(MeasError, match="late derate on net_delay"):
        parse_sta(text, "slow")


def test_sta_no_path_timed():
    text = STA_SLOW.replace("worst slack max 7994.5850", "worst slack max INF")
    with pytest.raises(MeasError, match="not finite|no path"):
        parse_sta(text, "slow")


def test_sta_two_slack_lines():
    text = STA_SLOW.replace("worst slack min 0.3779", "worst slack min 0.3779\nworst slack min 0.1")
    with pytest.raises(MeasError, match="2 worst-slack lines"):
        parse_sta(text, "slow")


def test_sta_check_setup_finding():
    text = STA_SLOW.replace("#### checks\n", "#### checks\nWarning: There are 3 unconstrained endpoints.\n")
    with pytest.raises(MeasError, match="check_setup"):
        parse_sta(text, "slow")


def test_sta_load_error():
    text = STA_SLOW.replace(BANNER, BANNER + "[ERROR ORD-0001] cannot read 6_final.spef\n")
    with pytest.raises(MeasError, match="ERROR"):
        parse_sta(text, "slow")


def test_sta_repeated_section():
    with pytest.raises(MeasError, match="repeated"):
        parse_sta(STA_SLOW.replace("#### hold", "#### setup"), "slow")


def test_sta_drv_violations_counted():
    out = parse_sta(STA_SLOW.replace("#### drv\n", DRV), "slow")
    assert out["drv"] == 1


def test_power_without_frame_activity():
    text = STA_TYP.replace("unannotated     0", "unannotated     12")
    with pytest.raises(MeasError, match="activity not from the frame"):
        parse_sta(text, "typ", power=True)
    text = STA_TYP.replace("Annotated 4883 pin activities.\n", "")
    with pytest.raises(MeasError, match="'annotated' is missing"):
        parse_sta(text, "typ", power=True)


def test_power_total_row_missing():
    text = "\n".join(l for l in STA_TYP.splitlines() if not l.startswith("Total"))
    with pytest.raises(MeasError, match="'total_w' is missing"):
        parse_sta(text, "typ", power=True)


# ---------------------------------------------------------------- DRC report

def test_drc_clean(tmp_path):
    assert count_drc(lyrdb(tmp_path / "r.lyrdb"), 0) == (0, 2)


def test_drc_counts_multiplicity(tmp_path):
    assert count_drc(lyrdb(tmp_path / "r.lyrdb", 1, 3), 1) == (4, 2)


def test_drc_report_missing(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        count_drc(tmp_path / "none.lyrdb", 0)


def test_drc_report_unreadable(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text("<report-database><categories>")
    with pytest.raises(MeasError, match="unreadable"):
        count_drc(path, 0)


def test_drc_report_not_a_database(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text("<html><body/></html>")
    with pytest.raises(MeasError, match="report-database"):
        count_drc(path, 0)


def test_drc_report_without_rules_or_items(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text("<report-database><categories/><items/></report-database>")
    with pytest.raises(MeasError, match="no rule ran"):
        count_drc(path, 0)
    path.write_text("<report-database><categories><category><name>M1.a</name>"
                    "</category></categories></report-database>")
    with pytest.raises(MeasError, match="no <categories> or <items>"):
        count_drc(path, 0)


@pytest.mark.parametrize("items, status", [((), 1), ((1,), 0), ((), 2), ((1,), 139)])
def test_drc_status_at_odds(tmp_path, items, status):
    with pytest.raises(MeasError, match="run_drc.py exited"):
        count_drc(lyrdb(tmp_path / "r.lyrdb", *items), status)


# ---------------------------------------------------------------- gate log, pins

def test_gate_log():
    assert parse_gate_log(GATE_OK) == 0
    assert parse_gate_log("FAIL: cath_en high 9 ticks, not 10\ngate_failures = 1\n") == 1
    with pytest.raises(MeasError, match="did not finish"):
        parse_gate_log("VCD info: dumpfile logab_frame.vcd opened for output.\n")


def test_pins():
    assert check_pins(LAYERS) == 18035 + 49 + 38
    with pytest.raises(MeasError, match="16"):
        check_pins(LAYERS + "10/16 49\n")
    with pytest.raises(MeasError, match="no pin shapes"):
        check_pins("8/0 25418\n")
    with pytest.raises(MeasError, match="unparsed"):
        check_pins("Metal2 pins: 49\n")


# ---------------------------------------------------------------- the run folder

def test_figures(tmp_path):
    out = figures(rundir(tmp_path))
    assert out["setup_slack_ns"] == pytest.approx(7994.585)   # slow is worse
    assert out["hold_slack_ns"] == pytest.approx(0.0975)      # fast is worse
    assert out["drc_violations"] == 0
    assert out["logic_power_uw"] == pytest.approx(1.216769)
    assert out["block_area_um2"] == pytest.approx(235.385 ** 2)


def test_figures_take_the_worse_corner_either_way(tmp_path):
    folder = rundir(tmp_path)
    slow = STA_SLOW.replace("7994.5850", "7997.9000").replace("0.3779", "0.0512")
    fast = STA_FAST.replace("7997.4440", "7993.1000").replace("0.0975", "0.2100")
    (folder / "sta_slow.log").write_text(slow)
    (folder / "sta_fast.log").write_text(fast)
    out = figures(folder)
    assert out["setup_slack_ns"] == pytest.approx(7993.1)     # fast is worse
    assert out["hold_slack_ns"] == pytest.approx(0.0512)      # slow is worse


def test_figures_with_violations(tmp_path):
    assert figures(rundir(tmp_path, drc_items=(2,), rc=1))["drc_violations"] == 2


@pytest.mark.parametrize("name", ["sta_slow.log", "sta_fast.log", "sta_typ.log", "gate.log",
                                  "drc.rc", "gds_layers.txt"])
def test_missing_file_fails_and_prints_nothing(tmp_path, capsys, name):
    (rundir(tmp_path) / name).unlink()
    assert run(main, ["flow_report", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


def test_missing_drc_report_fails_and_prints_nothing(tmp_path, capsys):
    for report in (rundir(tmp_path) / "drc").glob("*.lyrdb"):
        report.unlink()
    assert run(main, ["flow_report", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "DRC reports" in captured.err


def test_failed_gate_bench_fails(tmp_path, capsys):
    (rundir(tmp_path) / "gate.log").write_text("gate_failures = 2\n")
    assert run(main, ["flow_report", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_figures(tmp_path, capsys):
    assert run(main, ["flow_report", str(rundir(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 7994.58" in lines or "setup_slack_ns = 7994.59" in lines
    assert "hold_slack_ns = 0.0975" in lines
    assert "drc_violations = 0" in lines
