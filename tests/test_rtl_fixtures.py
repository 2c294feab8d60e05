"""Tests of the co-simulation top and the sequencer's fault patches (Icarus)."""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("logab_seq.sv", "logab_cfg.sv", "logab_logic.sv")]

pytestmark = pytest.mark.skipif(
    not all(shutil.which(tool) for tool in ("iverilog", "vvp", "git")),
    reason="needs Icarus Verilog and git")

# dout = {cath_en anod_en short_en busy ca[3:0] cc[3:0] armed grp2 grp3 grp4}
HARNESS = """
`timescale 1ns/1ns
module harness;
  reg clk = 1'b1, rst_n = 1'b0, start = 1'b0;
  wire [15:0] dout;
  logab_cosim_top top (.din({clk, rst_n, start}), .dout(dout));
  always #5000 clk = ~clk;

  integer tick = 0, width = 0;
  reg [3:0] code;
  reg [2:0] groups, groups_q = 3'bxxx;
  reg busy_q = 1'b0;

  initial begin
    #12000 rst_n = 1'b1;
    #30000 start = 1'b1;
    #20000 start = 1'b0;
    #4000000 $finish;
  end

  always @(negedge clk) begin
    tick++;
    groups = dout[2:0];
    if (groups !== groups_q) $display("groups %b at %0d", groups, tick);
    if (dout[12] && !busy_q) $display("start at %0d", tick);
    if (dout[15]) begin
      width++;
      code = dout[7:4];
    end else if (width > 0) begin
      $display("pulse code %0d groups %b ticks %0d", code, groups, width);
      width = 0;
    end
    groups_q = groups;
    busy_q = dout[12];
  end
endmodule
"""


def run_top(tmp_path: Path, *plusargs: str) -> str:
    harness = tmp_path / "harness.sv"
    harness.write_text(HARNESS)
    vvp = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "harness", "-o", str(vvp), str(harness),
                    str(ROOT / "benches" / "cosim" / "logab_cosim_top.sv"), *map(str, RTL)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], check=True,
                          capture_output=True, text=True, cwd=tmp_path)
    return done.stdout


def pulses(log: str) -> list[tuple[int, str, int]]:
    return [(int(c), g, int(n)) for c, g, n in
            re.findall(r"^pulse code (\d+) groups ([01]{3}) ticks (\d+)$", log, re.M)]


def group_changes(log: str) -> list[int]:
    return [int(t) for t in re.findall(r"^groups [01x]{3} at (\d+)$", log, re.M)]


def starts(log: str) -> list[int]:
    return [int(t) for t in re.findall(r"^start at (\d+)$", log, re.M)]


def test_ranges_plan_runs_every_pulse_in_order(tmp_path):
    log = run_top(tmp_path, "+ranges", "+t_gap=2", "+t_short=5")
    assert pulses(log) == [
        (15, "111", 10), (1, "111", 10), (15, "110", 10), (1, "110", 10),
        (15, "100", 10), (1, "100", 10), (15, "000", 10), (1, "000", 10),
        (1, "000", 1)]
    assert len(re.findall(r"^logab_cosim_top: [\d.]+ us: word \d of 9 written", log, re.M)) == 9
    assert "refused" not in log
    # the first entry is the reset state, then changes only where a pulse starts
    assert set(group_changes(log)[1:]) <= set(starts(log))


def test_range_plusarg_reaches_the_lines_at_start(tmp_path):
    log = run_top(tmp_path, "+range=2", "+t_short=5")
    assert pulses(log) == [(15, "100", 10)]
    first, second = group_changes(log)
    assert re.search(rf"^groups 111 at {first}$", log, re.M)
    assert second == starts(log)[0]


def test_default_word_is_full_scale(tmp_path):
    log = run_top(tmp_path, "+t_short=5")
    assert pulses(log) == [(15, "111", 10)]
    assert len(group_changes(log)) == 1


@pytest.mark.parametrize("patch, broken", [
    (None, False),
    ("seq_cc_no_reset.patch", True),
    ("seq_count_wraps.patch", True),
])
def test_sequencer_fault_patches_fail_the_bench(tmp_path, patch, broken):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if patch:
        subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)],
                       cwd=tmp_path, check=True, capture_output=True, text=True)
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "logab_seq_tb", "-P", "logab_seq_tb.RANDOM_TICKS=2000",
                    "-o", str(vvp), "tb/logab_seq_tb.sv", "rtl/logab_seq.sv", "rtl/logab_cfg.sv",
                    "rtl/logab_logic.sv"], cwd=tmp_path, check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True)
    assert re.search(r"^failures = \d+$", done.stdout, re.M)
    # a short random part leaves the bench's coverage counts unmet: only other reports count
    found = [what for what in re.findall(r"^FAIL t=\d+ us: (.*)$", done.stdout, re.M)
             if not what.startswith(("few ", "zero or largest"))]
    assert bool(found) == broken, found[:3]
