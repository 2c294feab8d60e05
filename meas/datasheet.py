"""The datasheet, doc/datasheet.md, and its curves (``make datasheet``).

    python3 -m meas.datasheet SPEC EXTRA OUT_MD PNG_DIR

SPEC is the last sign-off run's spec folder (build/signoff/logab/spec, written by
``signoff run signoff/logab.toml``): its values.csv (one line a row and corner) and
each bench's run folders, BENCH/CORNER and BENCH/CORNER_sample_N, each with the
bench's data (*.dat) and its printed figures (post.log, or command.log for a command
bench). EXTRA is the spec folder of ``signoff sim signoff/logab.toml terms mcterms
--corner tt,slow_cold,slow_hot,fast_hot --samples 0``: the per-term and mismatch-term
benches at each corner without mismatch, which the sign-off run does not hold.

The error budget of the charge imbalance (Qa - Qc)/Qc, at code 15 and at code 1, 100 us
phases, adds to first order (mcterms bench, design review R4):

    imbalance = dac_pair + pmirror_0v - fold - nmirror_0v + gout - (edge_a - edge_c)

    dac_pair      DAC_A's full-scale current over DAC_C's, less 1 (the DAC pair)
    fold          the fold's output over its input, less 1
    pmirror_0v    PMOS x10 output over 10 x its input, less 1, electrode at 0 V
    nmirror_0v    NMOS x10 output over 10 x its input, less 1, electrode at 0 V
    gout          the outputs' conductance: the op point's predicted imbalance at the
                  electrode's mid-phase voltages less that at 0 V (compliance)
    edge_a, edge_c  each path's edge charge, % of its ideal flat-top x width charge
                  (linearity bench, the code's own pulse)

At code 1 the op point is taken at code 1's own mid-phase voltages (1/15 of the swing),
so the outputs' conductance is inside its mirror terms and gout is not split out.
Each term's systematic value comes from the samples-0 runs at every corner; its random
sigma from the sign-off run's 100 mismatch samples of the mcterms bench (slow_cold,
1.35 V, 0 C). The sum is set against the measured imbalance of the same code's pulse
(linearity bench) and the random part against the pulse bench's Monte Carlo.

Every number is read; a folder, file or figure that is missing fails the run
(MeasError), it never prints as zero or a blank.
"""

from __future__ import annotations

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .bench_knee import current_at_zero, knee_figures
from .bench_linearity import code_currents, code_imbalances, edge_pct
from .errors import MeasError, finite_number
from .linearity import inl_dnl
from .report import run
from .wave import column, read_wrdata

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
CORNER_TEXT = {"tt": "tt, 1.5 V, 27 C", "slow_cold": "ss, 1.35 V, 0 C",
               "slow_hot": "ss, 1.35 V, 70 C", "fast_hot": "ff, 1.65 V, 70 C"}
MC_CORNER = "slow_cold"
CONFIG = "signoff/logab.toml"
RUN_CMD = "signoff run signoff/logab.toml"
EXTRA_CMD = ("signoff sim signoff/logab.toml terms mcterms "
             "--corner tt,slow_cold,slow_hot,fast_hot --samples 0 --out build/datasheet")

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


# ---- reading ------------------------------------------------------------------------

def read_figures(path: Path) -> dict[str, float]:
    """Every ``name = number`` line of a bench's printed output."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"datasheet: no {path}")
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        m = _FIGURE.match(line)
        if m:
            out[m.group(1)] = finite_number(m.group(2), f"{path}: {m.group(1)}")
    if not out:
        raise MeasError(f"datasheet: {path} prints no figure")
    return out


def run_folder(spec: Path, bench: str, corner: str) -> Path:
    """The bench's run folder at a corner: BENCH/CORNER, or the one folder
    BENCH/CORNER_* that is not a mismatch sample (a row's own temperature)."""
    base = Path(spec) / bench
    exact = base / corner
    if exact.is_dir():
        return exact
    found = [p for p in sorted(base.glob(f"{corner}_*"))
             if p.is_dir() and not _SAMPLE.match(p.name)] if base.is_dir() else []
    if len(found) != 1:
        raise MeasError(f"datasheet: {len(found)} run folders of {bench} at {corner} in {base}")
    return found[0]


def figures(spec: Path, bench: str, corner: str) -> dict[str, float]:
    folder = run_folder(spec, bench, corner)
    for name in ("post.log", "command.log"):
        if (folder / name).is_file():
            return read_figures(folder / name)
    raise MeasError(f"datasheet: {folder} has neither post.log nor command.log")


def samples(spec: Path, bench: str, corner: str) -> list[dict[str, float]]:
    """Each mismatch sample's figures, in sample order."""
    base = Path(spec) / bench
    found = []
    for p in base.glob(f"{corner}_sample_*") if base.is_dir() else []:
        m = _SAMPLE.match(p.name)
        if m and m.group(1) == corner:
            found.append((int(m.group(2)), p))
    if not found:
        raise MeasError(f"datasheet: no mismatch samples of {bench} at {corner} in {base}")
    return [read_figures(p / "post.log") for _, p in sorted(found)]


def sample_stats(rows: list[dict[str, float]], name: str) -> tuple[float, float, int]:
    """(mean, sigma, n) of one figure over the samples (sigma with n - 1)."""
    try:
        x = np.array([r[name] for r in rows], dtype=float)
    except KeyError:
        raise MeasError(f"datasheet: a sample does not print {name}") from None
    if x.size < 2:
        raise MeasError(f"datasheet: {x.size} samples of {name}")
    return float(np.mean(x)), float(np.std(x, ddof=1)), int(x.size)


def read_values(path: Path) -> list[dict[str, str]]:
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"datasheet: no {path} (run `{RUN_CMD}` first)")
    with path.open(newline="") as f:
        rows = list(csv.DictReader(f))
    need = {"row", "where", "value", "unit", "netlist"}
    if not rows or not need <= set(rows[0]):
        raise MeasError(f"datasheet: {path} has no rows with columns {sorted(need)}")
    return rows


def read_rows(paths: dict[str, Path]) -> dict[str, dict]:
    """Every [[spec]] row of the given TOML files, by name (limits, unit, about), each
    tagged with the label of its file under "source"."""
    out = {}
    for label, p in paths.items():
        with open(p, "rb") as f:
            for row in tomllib.load(f).get("spec", []):
                out[row["name"]] = dict(row, source=label)
    return out


def wave(folder: Path, name: str) -> dict:
    return read_wrdata(Path(folder) / name)


# ---- the error budget ---------------------------------------------------------------

TERMS15 = (  # name, figure in mcterms, sign in the sum, what it is
    ("DAC pair (I_DACA / I_DACC - 1)", "dac_pair_pct", +1),
    ("fold ratio (1:1 PMOS)", "fold_err_pct", -1),
    ("PMOS x10 ratio, electrode at 0 V", "pmirror_err_0v_pct", +1),
    ("NMOS x10 ratio, electrode at 0 V", "nmirror_err_0v_pct", -1),
    ("output conductance at compliance (mid-phase swing)", "gout_pct", +1),
)
TERMS1 = (
    ("DAC pair (I_DACA / I_DACC - 1)", "dac_pair_code1_pct", +1),
    ("fold ratio (1:1 PMOS)", "fold_err_code1_pct", -1),
    ("PMOS x10 ratio, code 1's mid-phase voltage (conductance included)",
     "pmirror_err_code1_pct", +1),
    ("NMOS x10 ratio, code 1's mid-phase voltage (conductance included)",
     "nmirror_err_code1_pct", -1),
)


def code_edges(lin_dat: dict, code: int) -> dict[str, float]:
    """Each path's edge charge (% of ideal) and the measured signed imbalance (%)
    of the linearity bench's pulse at ``code``."""
    c = code_currents(lin_dat)
    t, i, w = c["t"], c["i"], c["windows"]
    imb, _ = code_imbalances(t, i, w["cathodic"], w["anodic"])
    return {"edge_c": edge_pct(t, i, w["cathodic"][code], -1.0),
            "edge_a": edge_pct(t, i, w["anodic"][code], +1.0),
            "measured": imb[code - 1]}


def budget(code: int, terms: dict[str, dict], edges: dict[str, dict],
           mc_terms: list[dict] | None) -> list[tuple]:
    """Rows (label, {corner: value}, sigma or None) of the budget at code 1 or 15,
    with the sum, the measured pulse and what the sum leaves."""
    table = TERMS15 if code == 15 else TERMS1
    rows = []
    total = {k: 0.0 for k in terms}
    for label, name, sign in table:
        vals = {k: sign * terms[k][name] for k in terms}
        sig = None
        if mc_terms is not None:
            sig = sample_stats(mc_terms, name)[1]
        rows.append((f"{'+' if sign > 0 else '-'} {label}", vals, sig))
        for k in terms:
            total[k] += vals[k]
    for label, key, sign in (("- edge charge, anodic path (PMOS x10 switch)", "edge_a", -1),
                             ("+ edge charge, cathodic path (NMOS x10 switch)", "edge_c", +1)):
        vals = {k: sign * edges[k][key] for k in terms}
        rows.append((label, vals, None))
        for k in terms:
            total[k] += vals[k]
    rows.append(("= sum of the terms", total, None))
    rows.append(("measured, the code's pulse (linearity bench)",
                 {k: edges[k]["measured"] for k in terms}, None))
    rows.append(("measured less the sum (second-order terms)",
                 {k: edges[k]["measured"] - total[k] for k in terms}, None))
    return rows


# ---- formatting ---------------------------------------------------------------------

def fmt(x: float, digits: int = 4) -> str:
    """A figure to ``digits`` significant digits; thousands with separators."""
    if x is None or not math.isfinite(x):
        raise MeasError(f"datasheet: no value to print ({x!r})")
    if abs(x) >= 1000:
        return f"{x:,.0f}"
    return f"{x:.{digits}g}"


def pct(x: float) -> str:
    """A share of the imbalance in %, signed, to 0.0001 %."""
    if x is None or not math.isfinite(x):
        raise MeasError(f"datasheet: no value to print ({x!r})")
    return f"{x:+.4f}"


def cell(text: str) -> str:
    """Text for a Markdown table cell (its pipes escaped)."""
    return str(text).replace("|", "\\|")


def table(head: list[str], rows: list[list[str]]) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(cell(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def limit_text(row: dict) -> str:
    unit = row.get("unit", "")
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        if lo == -hi:
            return f"+/-{fmt(hi, 4)} {unit}".strip()
        return f"{fmt(lo, 4)} .. {fmt(hi, 4)} {unit}".strip()
    if hi is not None:
        return f"<= {fmt(hi, 4)} {unit}".strip()
    if lo is not None:
        return f">= {fmt(lo, 4)} {unit}".strip()
    raise MeasError(f"datasheet: row {row.get('name')} has no limit")


def margin(row: dict, worst: float) -> float:
    """Room left to the nearer limit by the worst value (positive = inside)."""
    lo, hi = row.get("min"), row.get("max")
    m = []
    if hi is not None:
        m.append(hi - worst)
    if lo is not None:
        m.append(worst - lo)
    return min(m)


NETLIST = {  # values.csv's netlist label, by row prefix where it depends on the row
    "schematic:comp": "block schematic (ip/logab_comp.sp)",
    "schematic": "every leaf extracted (C), the kit's line buffers schematic",
    "configured:seq": "RTL (Icarus)",
    "configured:flow": "routed netlist, extracted parasitics (OpenROAD)",
    "configured:short": "block schematic (ip/logab_short.sp)",
    "configured": "every leaf extracted (C)",
}
ABOUT = {  # rows whose [[spec]] has no about: the same words as their sibling's
    "imbalance_mismatch_stretch": "(Qa-Qc)/Qc under mismatch: |mean| + 3 sigma",
    "inl_anodic": "end-point INL, anodic, codes 0..15",
    "dnl_cathodic": "DNL, cathodic, codes 0..15",
    "dnl_anodic": "DNL, anodic, codes 0..15",
    "inl_cathodic_stretch": "end-point INL, cathodic",
    "inl_anodic_stretch": "end-point INL, anodic",
    "ifs_anodic": "phase-mean anodic current at code 15",
    "seq_failures": "sequencer and configuration register RTL bench, failed checks",
    "flow_setup_slack": "the logic after routing, worse of the slow and fast corners, 100 kHz",
    "flow_hold_slack": "the logic after routing, worse of the slow and fast corners",
    "flow_drc": "the kit's KLayout DRC on the routed logic",
}


def netlist_text(row: str, label: str) -> str:
    for key, text in NETLIST.items():
        if key.startswith(label + ":") and row.startswith(key.split(":")[1]):
            return text
    if label in NETLIST:
        return NETLIST[label]
    raise MeasError(f"datasheet: row {row} ran on an unknown netlist {label!r}")


def electrical(values: list[dict], rows: dict[str, dict]) -> list[list[str]]:
    """One line a row of values.csv: min, typ (tt) and max over its corners, the
    limit, the margin of the worst corner and the netlist it ran on."""
    by_row: dict[str, list[dict]] = {}
    for v in values:
        by_row.setdefault(v["row"], []).append(v)
    out = []
    for name, vs in by_row.items():
        if name not in rows:
            raise MeasError(f"datasheet: values.csv row {name} is in no [[spec]]")
        row = rows[name]
        x = {v["where"]: finite_number(v["value"], f"values.csv {name} {v['where']}")
             for v in vs}
        vals = list(x.values())
        lo, hi = min(vals), max(vals)
        typ = x.get("tt")
        worst_margin = min(margin(row, lo), margin(row, hi))
        nets = sorted({netlist_text(name, v["netlist"]) for v in vs})
        wheres = ", ".join(sorted(x))
        out.append([name + (" (stretch)" if row.get("stretch") else ""),
                    ABOUT.get(name, row.get("about", "")),
                    fmt(lo, 4), "" if typ is None else fmt(typ, 4), fmt(hi, 4),
                    vs[0]["unit"], limit_text(row), fmt(worst_margin, 4),
                    "met" if worst_margin >= 0 else "unmet", wheres, "; ".join(nets),
                    row["source"]])
    return out


# ---- the document -------------------------------------------------------------------

DESCRIPTION = """\
LOGAB is one channel of a biphasic current stimulator for an epiretinal implant, on
IHP SG13G2 (`ihp-sg13g2`). It drives charge-balanced cathodic and anodic current pulses
of up to 75 uA (4-bit code, 5 uA a step, in four full-scale ranges of 75, 37.5, 15 and
7.5 uA) into a 10 kOhm + 0.1 uF electrode from rails of
+/-1.35..1.65 V around the return, and shorts the electrode to the return after each
pulse. Two 4-bit NMOS current DACs (sg13_lv, 0..7.5 uA) work from a 1.2 V logic rail
that floats on vss; sg13_hv wide-swing cascode mirrors scale them x10 into the
push-pull output, the cathodic path through a 1:1 PMOS fold. Each mirror's ten output
units form range groups of 1, 1, 3 and 5 units, and a range enables the first groups,
so every selected unit runs at the full-range current density. The gate lines stay at
their operating point and each phase is switched at the mirror's output, between every
group's bottom units and their cascodes. Each switch is driven between its own rail and
the return, so no sg13_hv gate sees more than about one rail. A SystemVerilog sequencer times the phases in 10 us ticks of a 100 kHz clock.
There is no trim: every figure is untrimmed."""

BLOCK_DIAGRAM = """\
   vdd --+--------------------------------+------------------------------+
         | PMOS x10 (hv, wide-swing)      | fold 1:1 (hv)                | short switch (hv PMOS)
         |  input pin <-- DAC_A <- ca     |  fin <-- DAC_C <- cc         |  shortg <- stacked driver
         |  groups 1,1,3,5 <- pout_bk     |  fout --> NMOS x10 (hv)      |
         |        |                       |   groups 1,1,3,5 <- noutk    |
         |        v                       |            |                 |
         |      elec <--------------------+------------+                 |
         |        |                                                      |
         |     10 kOhm -- 0.1 uF -- ret (return) <-----------------------+
   vss --+-- vddl = vss + 1.2 V: DACs, switch-drive inputs, sequencer
   iref 5 uA --> bias --> DAC and core cascode bias lines, vpb
   switch drive: pout_bk, pdump_bk on ret..vdd; noutk, ndumpk on vss..ret; grp2..grp4 select the range"""

PINS = [
    ("vdd", "supply", "vdd", "positive rail, +1.35..+1.65 V against ret"),
    ("vss", "supply", "vss", "negative rail, -1.35..-1.65 V against ret"),
    ("ret", "supply", "ret", "the return electrode, the channel's ground"),
    ("retd", "supply", "ret", "return of the switch drive and bias, joined to ret at the pad"),
    ("vddl", "supply", "logic", "logic rail, vss + 1.2 V (DACs, switch-drive inputs, sequencer)"),
    ("iref", "analog in", "vdd", "5 uA reference current, sunk from vdd into the pin"),
    ("elec", "analog out", "vss..vdd", "the stimulating electrode (10 kOhm + 0.1 uF to ret)"),
    ("cath_en", "logic in", "logic", "cathodic phase enable, high = on (sequencer)"),
    ("anod_en", "logic in", "logic", "anodic phase enable, high = on (sequencer)"),
    ("short_en", "logic in", "logic", "electrode short to ret, high = shorted (sequencer)"),
    ("ca3..ca0", "logic in", "logic", "anodic DAC code; DAC_A runs while any bit is set"),
    ("cc3..cc0", "logic in", "logic", "cathodic DAC code; DAC_C runs while any bit is set"),
    ("grp2..grp4", "logic in", "logic", "range groups 2..4 enabled (x10: all high, x5: grp2 and grp3, x2: grp2, x1: none)"),
]
LOGIC_PINS = [
    ("clk", "in", "100 kHz tick clock (10 us ticks)"),
    ("rst_n", "in", "asynchronous reset, active low"),
    ("wr_en, wr_word[79:0]", "in", "writes the configuration word on a clock"),
    ("start", "in", "a rising edge in idle starts one pulse (ignored until armed)"),
    ("cath_en, anod_en, short_en, ca[3:0], cc[3:0], grp2..grp4", "out", "to the channel, every one a flop"),
    ("busy", "out", "high from start to the end of the shorting window"),
    ("cmp_hi, cmp_lo", "in", "the window comparator's decisions (electrode above +Vth, below -Vth), taken at the end of a quiet tick"),
    ("cmp_en", "out", "powers the comparator from the second phase's last tick to the end of the balancing window (modes 1 and 2)"),
    ("cmp_strobe", "out", "high through each quiet tick of the window; falls at the edge that takes the decision"),
    ("bal_err", "out", "sticky: the window saw both flags at once, or K corrections did not reach it; cleared by reset"),
    ("armed", "out", "a good word has been written since reset"),
    ("refused, err[6:0]", "out", "the last write was refused, and why"),
]
CONFIG_WORD = [
    ("[7:0]", "code_c", "DAC code", "0..15", "cathodic amplitude (5 uA a step)"),
    ("[15:8]", "code_a", "DAC code", "0..15", "anodic amplitude"),
    ("[23:16]", "t_c", "ticks (10 us)", "1..255", "cathodic phase width"),
    ("[31:24]", "t_a", "ticks", "1..255", "anodic phase width"),
    ("[39:32]", "t_gap", "ticks", "1..255", "interphase gap"),
    ("[55:40]", "t_short", "ticks", "1..1023", "shorting window"),
    ("[56]", "cath_first", "-", "0/1", "1: cathodic phase first"),
    ("[58:57]", "range", "-", "0..3", "full scale: 0 = x10 (75 uA, reset), 1 = x5 (37.5 uA), 2 = x2 (15 uA), 3 = x1 (7.5 uA)"),
    ("[63:59]", "reserved", "-", "0", ""),
    ("[65:64]", "mode", "-", "0..2", "0: shorting only (reset), 1: balancing window then shorting, 2: balancing window, no shorting"),
    ("[71:66]", "reserved", "-", "0", ""),
    ("[79:72]", "max_corrections", "corrections", "1..255", "K, the most corrections in one window (reset 32; modes 1 and 2)"),
]
REFUSALS = [
    ("err[0]", "code_c or code_a above 15"),
    ("err[1]", "a zero t_c, t_a, t_gap or t_short, or t_short above 1023"),
    ("err[2]", "code_c x t_c differs from code_a x t_a (the charges differ)"),
    ("err[3]", "code_c != code_a or t_c != t_a (the sequencer runs one code and width)"),
    ("err[4]", "reserved bits [63:59] or [71:66] not zero"),
    ("err[5]", "code x g x (100 + ticks) above 19800 for either phase (g = 10, 5, 2, 1 at x10, x5, x2, x1): the phase would take the 10 kOhm + 0.1 uF electrode past 0.99 V, 50 mV inside the NMOS x10 knee at slow_hot and 1.35 V"),
    ("err[6]", "mode 3, or K = 0 in mode 1 or 2"),
]
ELECTRODE_LIMIT = 19800
RANGE_GAIN = {"x10": 10, "x5": 5, "x2": 2, "x1": 1}


def longest_phase(code: int, gain: int) -> int:
    """The longest phase in ticks that the register accepts at a code and range."""
    if code == 0:
        return 255
    return max(0, min(255, ELECTRODE_LIMIT // (code * gain) - 100))
INTEGRATION = """\
- **vss (design review R11).** The DAC units set the balance through their vss, and the
  NMOS x10 returns 82.5 uA more into vss in the cathodic phase than in the anodic one, so
  every ohm that it shares with the path from the bias replica (XRU/XRC in
  `ip/logab_bias.sp`) to DAC_C's units moves the imbalance by {vss_sens} % per ohm
  (raildrop bench, tt), always with the same sign. Place the replica beside the DAC
  units in one array; interleave DAC_A and DAC_C units (A B A B ..., the replica in the
  middle); put both DACs and the replica on a local vss bus of wide metal joined to the
  channel's vss at one point away from the NMOS x10 source rail, and keep that shared
  resistance under 1 ohm.
- **Logic rail.** vddl is 1.2 V above vss and moves with it; the sequencer and the
  DACs' code lines live in that domain. The switch drive inside the channel takes
  cath_en, anod_en, short_en and grp2..grp4 to the rails; no other crossing is needed.
- **Returns.** Join retd to ret at the pad. The switch drive's edge currents and the
  bias's 0.25 uA then stay out of the electrode's return.
- **Reference.** iref is 5 uA sunk from vdd; the full scale follows it one to one
  (no trim).
- **Electrode at power-up.** Hold short_en high from reset (the sequencer does): a
  capacitor left at +0.5 V is drained to {powerup} mV after 8 ms of shorting
  (powerup bench, slow_cold).
- **Hard macro of the logic.** `make seq` runs the logic (configuration register and
  sequencer) through the OpenROAD flow on the kit's standard cells; its area and
  power are in section 9."""


def _corner_row(label: str, vals: dict[str, float], extra: list[str], form=fmt) -> list[str]:
    return [label] + [form(vals[k]) if k in vals else "" for k in CORNERS] + extra


def _rss(values) -> float:
    return float(math.sqrt(sum(v * v for v in values)))


def budget_section(spec: Path, extra: Path) -> tuple[str, dict]:
    """The error budget at code 15 and code 1, and the data the curves reuse."""
    terms = {k: figures(extra, "mcterms", k) for k in CORNERS}
    per_term = {k: figures(extra, "terms", k) for k in CORNERS}
    lin = {k: read_wrdata(run_folder(spec, "linearity", k) / "linearity.dat")
           for k in CORNERS}
    mc_terms = samples(spec, "mcterms", MC_CORNER)
    mc_pulse = samples(spec, "pulse", MC_CORNER)
    pulse = {k: figures(spec, "pulse", k) for k in CORNERS}
    text = []
    head = ["term, signed share of (Qa - Qc)/Qc [%]"] + list(CORNERS) + \
        [f"random sigma, {MC_CORNER}, {len(mc_terms)} samples [%]"]
    sums = {}
    for code in (15, 1):
        edges = {k: code_edges(lin[k], code) for k in CORNERS}
        rows = budget(code, terms, edges, mc_terms)
        body = [_corner_row(label, vals, [f"{sig:.3f}" if sig is not None else ""], pct)
                for label, vals, sig in rows]
        term_names = [n for _, n, _ in (TERMS15 if code == 15 else TERMS1)]
        sig_terms = [sample_stats(mc_terms, n)[1] for n in term_names]
        pred = "imbalance_pred_pct" if code == 15 else "imbalance_pred_code1_pct"
        m_pred, s_pred, n_pred = sample_stats(mc_terms, pred)
        sums[code] = (rows, _rss(sig_terms), s_pred, m_pred)
        text.append(f"#### Code {code}, 100 us phases, cathodic first\n")
        text.append(table(head, body))
        text.append("")
        text.append(
            f"Random part at code {code} ({MC_CORNER}): root-sum-square of the terms' "
            f"sigmas {_rss(sig_terms):.3f} %; the operating point's own predicted "
            f"imbalance over the same {n_pred} samples has sigma {s_pred:.3f} % "
            f"(mean {m_pred:+.3f} %), the difference being the terms' correlation.")
        text.append("")
    m, s, n = sample_stats(mc_pulse, "imbalance_signed_pct")
    _, s1_terms, s1, m1 = sums[1]
    text.append(
        f"Against the transistor pulse under mismatch (pulse bench, code 15, {MC_CORNER}, "
        f"{n} samples): mean {m:+.3f} %, sigma {s:.3f} %, |mean| + 3 sigma "
        f"{abs(m) + 3 * s:.2f} % (limit 5 %, stretch 1 %). The budget's random part at "
        f"code 15 predicts sigma {sums[15][1]:.3f} % (terms) and {sums[15][2]:.3f} % "
        "(operating point); the systematic sum at slow_cold is "
        f"{sums[15][0][-3][1][MC_CORNER]:+.4f} % against the pulse bench's "
        f"{pulse[MC_CORNER]['imbalance_signed_pct']:+.4f} % without mismatch.")
    text.append("")
    text.append(
        f"**Code 1 under mismatch.** No Monte Carlo pulse is run at code 1; the terms "
        f"predict sigma {s1:.2f} % (mean {m1:+.3f} %), so |mean| + 3 sigma about "
        f"{abs(m1) + 3 * s1:.1f} %, three times code 15's: at code 1 each DAC is its one "
        "LSB unit, and the mirrors run at a fifteenth of their current, nearer weak "
        "inversion, where a threshold mismatch weighs more. The specification's mismatch "
        "row (5 %) binds code 15; a system that stimulates at the lowest codes and needs "
        "a tighter balance there should short the electrode after each pulse, as the "
        "sequencer does, and may take this figure as the code-1 spread of the net charge "
        f"per pulse ({abs(m1) + 3 * s1:.1f} % of 0.5 nC at 100 us).")
    text.append("")
    text.append("The per-term bench (`terms`) makes one block at a time ideal in the "
                "transient pulse at code 15 and reads what the imbalance loses; its "
                "shares cross-check the operating-point terms above:")
    text.append("")
    ph = ["share of (Qa - Qc)/Qc [%], code 15"] + list(CORNERS)
    pb = [_corner_row("imbalance, every block real",
                      {k: per_term[k]["imbalance_signed_pct_all"] for k in CORNERS}, [], pct)]
    for label, key in (("fold", "term_fold_pct"), ("PMOS x10", "term_pmirror_pct"),
                       ("NMOS x10", "term_nmirror_pct"),
                       ("rest (DACs, edges, bias)", "term_rest_pct")):
        pb.append(_corner_row(label, {k: per_term[k][key] for k in CORNERS}, [], pct))
    text.append(table(ph, pb))
    return "\n".join(text), {"lin": lin, "mc_pulse": mc_pulse, "pulse": pulse}


def write_datasheet(spec: Path, extra: Path, out_md: Path, png_dir: Path) -> None:
    from . import datasheet_plots as dp

    spec, extra, out_md, png_dir = Path(spec), Path(extra), Path(out_md), Path(png_dir)
    root = Path(__file__).resolve().parent.parent
    rows = read_rows({"specification": root / "signoff/logab.limits.toml",
                      "project": root / CONFIG})
    values = read_values(spec / "values.csv")
    budget_text, data = budget_section(spec, extra)
    lin, mc_pulse, pulse = data["lin"], data["mc_pulse"], data["pulse"]

    # curves
    rel = lambda p: Path(p).relative_to(out_md.parent) if Path(p).is_relative_to(out_md.parent) else Path(p)
    cur, inl, dnl, imb = {}, {}, {}, {}
    for k in CORNERS:
        c = code_currents(lin[k])
        cur[k], inl[k], dnl[k] = {}, {}, {}
        for pol in ("cathodic", "anodic"):
            i = np.abs(np.array(c["current"][pol]))
            cur[k][pol] = i * 1e6
            inl[k][pol], dnl[k][pol] = inl_dnl(i)
        imb[k] = np.array(code_imbalances(c["t"], c["i"], c["windows"]["cathodic"],
                                          c["windows"]["anodic"])[0])
    knees, swings, knee_figs = {}, {}, {}
    for k in CORNERS:
        d = read_wrdata(run_folder(spec, "knee", k) / "knee.dat")
        f = knee_figures(d)
        knee_figs[k] = f
        knees[k] = {"velec": column(d, "velec"), "ianod": column(d, "ianod"),
                    "icath": column(d, "icath"), "vrail": float(column(d, "vrail")[0])}
        swings[k] = {"anod": f["swing_anod_v"], "cath": f["swing_cath_v"]}
    resid = {}
    for k in CORNERS:
        folder = run_folder(spec, "residual", k)
        d = read_wrdata(folder / "residual.dat")
        t = column(d, "time")
        t0 = _short_start(d)
        sel = t >= t0
        resid[k] = {"t": t[sel] - t0, "0 V": column(d, "vcap")[sel],
                    "+3.75 mV": column(d, "vcap2")[sel], "-3.75 mV": column(d, "vcap3")[sel]}
    mcx = np.array([r["imbalance_signed_pct"] for r in mc_pulse])
    pngs = {
        "linearity": dp.plot_linearity(png_dir / "ds_linearity.png", cur, inl, dnl),
        "imbalance": dp.plot_imbalance(png_dir / "ds_imbalance.png", imb),
        "knees": dp.plot_knees(png_dir / "ds_knees.png", knees, swings),
        "mc": dp.plot_mc(png_dir / "ds_mc.png", mcx, 5.0, 1.0,
                         f"Monte Carlo, code 15, {MC_CORNER} (ss, 1.35 V, 0 C), "
                         f"{mcx.size} samples"),
        "residual": dp.plot_residual(png_dir / "ds_residual.png", resid, 1.0),
        "ranges": dp.plot_range_imbalance(png_dir / "ds_ranges.png", range_imbalance(spec)),
    }

    out = []
    verdict = _verdict(spec.parent)
    out.append("# LOGAB datasheet: one biphasic current stimulator channel, IHP SG13G2\n")
    out.append(
        "<!-- generated by `make datasheet` (python3 -m meas.datasheet); do not edit -->\n"
        f"Generated by `make datasheet` (`meas/datasheet.py`) from the sign-off run "
        f"`{RUN_CMD}` ({spec}: values.csv and each bench's run folders; its verdict: "
        f"{verdict}) and from `{EXTRA_CMD}` (the per-term and mismatch-term benches "
        "without mismatch at every corner). Corners: " +
        "; ".join(f"{k} ({CORNER_TEXT[k]})" for k in CORNERS) +
        ". The three drawn leaves (the output core, the bias with the DAC pair and the "
        "switch drive) run as their extracted netlists (capacitance only) in every run; "
        "the short switch's and the window comparator's own benches run their schematics.\n")
    out.append("## 1. Error budget of the charge imbalance\n")
    out.append(
        "(Qa - Qc)/Qc = dac_pair + pmirror_0v - fold - nmirror_0v + gout - (edge_a - "
        "edge_c), to first order; each term in % of its ideal value (definitions in "
        "`meas/datasheet.py` and `meas/bench_mcterms.py`). Systematic values: the "
        "mcterms bench's operating points (samples 0) and the linearity bench's pulse of "
        "that code for the edges and the measured imbalance; random sigma: the sign-off "
        f"run's mcterms bench, {MC_CORNER}, under mismatch.\n")
    out.append(budget_text + "\n")
    out.append("## 2. Description\n")
    out.append(DESCRIPTION + "\n")
    out.append("```\n" + BLOCK_DIAGRAM + "\n```\n")
    out.append("## 3. Pins\n")
    out.append("Channel (`ip/logab_channel.sp`); logic levels are vss (low) and vddl "
               "(high).\n")
    out.append(table(["pin", "kind", "domain", "function"], [list(p) for p in PINS]) + "\n")
    out.append("Logic (`rtl/logab_logic.sv`, vss..vddl):\n")
    out.append(table(["pin", "dir", "function"], [list(p) for p in LOGIC_PINS]) + "\n")
    out.append("## 4. Operating conditions\n")
    out.append(table(["quantity", "min", "typ", "max", "unit"], [
        ["rails vdd, -vss against ret", "1.35", "1.5", "1.65", "V"],
        ["logic rail vddl - vss", "", "1.2", "", "V"],
        ["reference current iref", "", "5", "", "uA"],
        ["temperature", "0", "27", "70", "C"],
        ["electrode", "", "10 kOhm + 0.1 uF in series", "", ""],
        ["clock (tick)", "", "100 (10)", "", "kHz (us)"],
    ]) + "\n")
    out.append("## 5. Electrical characteristics\n")
    out.append(
        f"Every row of the sign-off run (`{RUN_CMD}`, values.csv): the smallest, the "
        "tt and the largest value over the corners it runs at (a Monte Carlo row gives "
        "its statistic), its limit, the margin of the worse end (positive = inside), "
        "and the netlist (`schematic` as signoff names it: the core in it is extracted, "
        "the other blocks are schematics). Rows of the specification are locked; "
        "project rows carry its limits to cases it does not name.\n")
    out.append(table(["row", "what", "min", "tt", "max", "unit", "limit", "margin",
                      "status", "where", "netlist", "from"],
                     electrical(values, rows)) + "\n")
    out.append(_sag_section(spec))
    out.append(_knee_section(knee_figs))
    out.append(_sequencer_section())
    out.append(_power_area_section(spec, pulse))
    out.append(_model_section(spec))
    out.append("## 11. Curves\n")
    for key, caption in (("linearity", "Full scale, INL and DNL against code, both "
                          "polarities, every corner (linearity bench)."),
                         ("imbalance", "Imbalance against code and corner (linearity "
                          "bench, each code's own pulse)."),
                         ("knees", "Output knees at code 15 (knee bench)."),
                         ("mc", "Monte Carlo imbalance (pulse bench under mismatch)."),
                         ("residual", "Residual decay in the shorting window (residual "
                          "bench, 70 C).")):
        out.append(f"{caption} Run: `{RUN_CMD}`.\n")
        out.append(f"![{key}]({rel(pngs[key])})\n")
    out.append("The drift run and the model against transistors: section 10.\n")
    vss = figures(spec, "raildrop", "tt").get("vss_sens_shared_pct_per_ohm")
    pwr = figures(spec, "powerup", "slow_cold").get("vcap_first_phase_mv")
    if vss is None or pwr is None:
        raise MeasError("datasheet: raildrop or powerup figures are missing")
    out.append("## 12. Integration notes\n")
    out.append(INTEGRATION.format(vss_sens=fmt(vss), powerup=fmt(pwr)) + "\n")
    out.append(_ranges_section(spec, rel(pngs["ranges"])))
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text("\n".join(out))


def _short_start(d: dict) -> float:
    from .edges import high_windows
    t = column(d, "time")
    anod = high_windows(t, column(d, "anod"))
    rises = [r for r, _ in high_windows(t, column(d, "short"), allow_high_at_start=True,
                                        allow_high_at_end=True) if anod and r > anod[0][1]]
    if not rises:
        raise MeasError("datasheet: residual run has no shorting window after the pulse")
    return rises[0]


def _verdict(run_dir: Path) -> str:
    import json
    p = Path(run_dir) / "report.json"
    if not p.is_file():
        raise MeasError(f"datasheet: no {p}")
    rep = json.loads(p.read_text())
    v = rep.get("verdict")
    if not v:
        raise MeasError(f"datasheet: {p} has no verdict")
    return f"SIGNOFF {v}" if not str(v).startswith("SIGNOFF") else str(v)


def _sag_section(spec: Path) -> str:
    head = ["figure [%]"] + list(CORNERS)
    f = {k: figures(spec, "sag", k) for k in CORNERS}
    body = []
    for label, key in (("rails step 1.65 -> 1.35 V in the gap", "net_down_pct"),
                       ("rails step 1.35 -> 1.65 V in the gap", "net_up_pct"),
                       ("rails droop 1.65 -> 1.35 V across the pulse", "net_droop_pct"),
                       ("rails recover 1.35 -> 1.65 V across the pulse", "net_recover_pct"),
                       ("worst magnitude (row sag_imbalance, limit 3 %)", "imbalance_pct")):
        body.append(_corner_row(label, {k: f[k][key] for k in CORNERS}, [], pct))
    return ("## 6. The link sagging\n\n"
            "The sag bench runs the pulse bench's sequence at code 15 with the rails (and "
            "vddl with vss) moving between +/-1.65 and +/-1.35 V: stepping in the "
            "interphase gap both ways, and drooping or recovering linearly across the "
            "whole pulse. Each figure is the signed (Qa - Qc)/Qc of that case, the gap "
            f"charge included. Run: `{RUN_CMD}` (sag bench). Beside it, the mismatch "
            "figures are in section 1 and the Monte Carlo curve in section 11.\n\n"
            + table(head, body) + "\n")


def _longest_phase_table() -> str:
    head = ["code"] + list(RANGE_GAIN)
    body = [[str(code)] + [str(longest_phase(code, g)) for g in RANGE_GAIN.values()]
            for code in range(1, 16)]
    return table(head, body)


def _sequencer_section() -> str:
    return ("## 8. Configuration word and timing\n\n"
            "One 80-bit word, written whole on a clock with wr_en high "
            "(`rtl/logab_cfg.sv`). A 64-bit word of the earlier register, zero-extended, "
            "keeps its meaning:\n\n"
            + table(["bits", "field", "unit", "legal", "meaning"],
                    [list(r) for r in CONFIG_WORD]) +
            "\n\nA word is refused, and the last good word kept, when:\n\n"
            + table(["bit", "condition"], [list(r) for r in REFUSALS]) +
            "\n\nThe longest accepted phase in ticks (err[5]) at each code and range, for "
            "the specification's electrode. A heavier electrode (more resistance or less "
            "capacitance) reaches the knee sooner, so its longest balanced phase is "
            "shorter than the table's:\n\n" + _longest_phase_table() +
            "\n\nReset holds a legal word (code 0, range x10, 10/2/500 ticks, cathodic first) but "
            "not armed; start is ignored until a good word has been written. A pulse "
            "(cathodic first): the cathodic DAC gets its code one tick before the "
            "cathodic phase (the break tick), cath_en is high for t_c ticks, then the "
            "gap of t_gap ticks, during which the anodic DAC gets its code, anod_en high "
            "for t_a ticks, then short_en high for t_short ticks; busy covers the whole "
            "and short_en stays high in idle. The range is latched with the code at start and "
            "reaches grp2..grp4 there, so a range written while busy waits for the next "
            "pulse. Every output is a flop on the 100 kHz "
            "clock.\n\n"
            "In modes 1 and 2 the break tick after the second phase opens the balancing "
            "window, and both DACs hold code 1 of the range through it. Each correction is "
            "one tick at code 1, cathodic when cmp_hi was set and anodic when cmp_lo was "
            "set, followed by one quiet tick; the decisions are taken only at the edge that "
            "ends a quiet tick, when no current flows in the electrode's resistance. The "
            "window ends when neither flag is set. It ends with bal_err when both are set "
            "at once or when K corrections have not reached the window. Mode 1 then "
            "shorts for t_short ticks; mode 2 goes idle with short_en low. A part at the "
            "5 % mismatch limit needs about 0.05 x code x ticks corrections a pulse, so "
            "K = 32 covers code 15 at x10 up to the longest accepted phase (32 ticks) and "
            "K = 255 covers every accepted word. A mode or K written while busy waits for "
            "the next pulse, and reset always shorts. The comparator's decision must be "
            "steady 2 us before the edge that takes it.\n")


def _power_area_section(spec: Path, pulse: dict) -> str:
    flow = figures(spec, "flow", "tt") if (Path(spec) / "flow").is_dir() else None
    if flow is None:
        raise MeasError("datasheet: the sign-off run has no flow bench")
    core_area = None
    import json
    rep = json.loads((Path(spec).parent / "report.json").read_text())
    for k, v in (rep.get("figures") or {}).items():
        if k.endswith("logab_core.area_um2"):
            core_area = float(v)
    body = [_corner_row("overhead power, full-scale cathodic phase [uW] (limit 180 at tt)",
                        {k: pulse[k]["overhead_uw"] for k in CORNERS}, [])]
    txt = ("## 9. Power and area\n\n"
           "Overhead power is what the rails and the logic rail draw beyond the load "
           "current in the full-scale cathodic phase (pulse bench; the sequencer runs "
           f"in d_cosim and draws nothing there). Run: `{RUN_CMD}`.\n\n"
           + table(["figure"] + list(CORNERS), body) + "\n\n"
           f"The logic (`logab_logic`: configuration register and sequencer) through the "
           f"OpenROAD flow on the kit's standard cells (flow bench, `{RUN_CMD}`; "
           "`make seq`): "
           f"{fmt(flow['logic_cells'], 0)} cells, {fmt(flow['logic_area_um2'], 0)} um2 of "
           f"cells in a {fmt(flow['block_area_um2'], 0)} um2 block; "
           f"{fmt(flow['logic_power_uw'])} uW at 100 kHz over one 60 Hz frame at the "
           f"typical corner (of which leakage {fmt(flow['logic_leakage_uw'])} uW), "
           f"setup slack {fmt(flow['setup_slack_ns'], 1)} ns and hold slack "
           f"{fmt(flow['hold_slack_ns'])} ns (worse of the slow and fast corners), "
           f"{fmt(flow['drc_violations'], 0)} DRC violations (the kit's KLayout deck). "
           "With it, the channel's overhead at tt is "
           f"{fmt(pulse['tt']['overhead_uw'] + flow['logic_power_uw'], 1)} uW.\n\n")
    if core_area is not None:
        txt += f"The drawn output core: {fmt(core_area, 0)} um2.\n\n"
    txt += "![core layout](layout_core.png)\n"
    return txt


def _model_section(spec: Path) -> str:
    rows = []
    for k in CORNERS:
        f = figures(spec, "model", k)
        rows.append([k, f"{f['charge_error_pct']:.4f}", pct(f["imbalance_tr_signed_pct"]),
                     pct(f["imbalance_model_signed_pct"]), f"{f['drift_mv']:.2e}",
                     f"{f['drift_growth_mv']:.2e}"])
    return ("## 10. The Verilog-A model\n\n"
            "`model/logab_channel.va` (OpenVAF). The model bench fits it at its own corner "
            "from DC sweeps of the core and the DAC pair and one short channel pulse "
            "(`make model` writes the same fit into the committed "
            "`model/logab_channel_params.inc` and names its source in the header; refit "
            "it after any change to a block, since this run fits its own), then "
            "holds it against the transistor channel (one pulse at code 15) "
            "and runs 600 frames at 60 Hz of the model alone, fitted and with its anodic "
            f"gain at the 5 % mismatch limit. Run: `{RUN_CMD}` (model bench). The drift "
            "is nanovolts: each frame's 16 ms of shorting (the 5 ms window, then idle "
            "with short_en high) against the electrode's 1.03..1.09 ms drain time "
            "constant leaves each frame where the one before ended.\n\n"
            + table(["corner", "charge error [%] (limit 2)", "imbalance, transistors [%]",
                     "imbalance, model [%]", "drift [mV] (limit 1)",
                     "growth, last 100 frames [mV]"], rows) +
            "\n\n![model against transistors](model_pulse.png)\n\n"
            "![drift over 600 frames](model_drift.png)\n")


RANGES = (("x10", 75.0), ("x5", 37.5), ("x2", 15.0), ("x1", 7.5))


def range_imbalance(spec: Path) -> dict[str, dict[str, np.ndarray]]:
    """The rangedc bench's phase-current imbalance at codes 1..15, [range][corner]."""
    from .bench_rangedc import read_range, static_imbalance_pct
    return {name: {k: static_imbalance_pct(*read_range(run_folder(spec, "rangedc", k), name))
                   for k in CORNERS} for name, _ in RANGES}


def _ranges_section(spec: Path, curve: Path | None = None) -> str:
    """A table a range: imbalance at codes 1 and 15 and the cathodic full scale (ranges
    bench), INL, DNL and full-scale error (rangedc bench) at every corner, the
    mismatch terms' prediction at code 15, and the curve of the phase currents'
    imbalance against code (rangedc bench) when its PNG is given."""
    ranges = {k: figures(spec, "ranges", k) for k in CORNERS}
    dc = {k: figures(spec, "rangedc", k) for k in CORNERS}
    mc = samples(spec, "mcterms", MC_CORNER)

    def need(key: str, scale: float = 1.0, runs: dict | None = None) -> dict[str, float]:
        runs = ranges if runs is None else runs
        missing = [k for k in CORNERS if key not in runs[k]]
        if missing:
            raise MeasError(f"datasheet: {key} is missing at {', '.join(missing)}")
        return {k: runs[k][key] * scale for k in CORNERS}

    txt = ("## 13. Full-scale ranges\n\n"
           "Range bits [58:57] of the word enable the first range groups of both x10 "
           "mirrors together; the DACs and the mirrors' input units are untouched, so the "
           "LSB at the electrode is the full scale over 15. Imbalance and full scale: the "
           "ranges bench, one transient a corner with the sequencer stepping through the "
           "ranges (100 us phases, cathodic first); the full scale is the cathodic "
           "phase's charge at code 15 over 100 us. Mismatch: the mismatch-terms bench's "
           f"operating points at code 15 of the range, {len(mc)} samples at {MC_CORNER}, "
           "an operating-point figure and not a pulse. INL, DNL and the full-scale error "
           "against the range's nominal: the rangedc bench, operating points at every code "
           "of both polarities with the electrode at the code's mid-phase voltage and the "
           "switch lines at their rails, the larger or farther polarity. "
           f"Run: `{RUN_CMD}`.\n\n")
    for name, fs in RANGES:
        mean, sigma, _ = sample_stats(mc, "imbalance_pred_pct" if name == "x10"
                                      else f"imbalance_pred_{name}_pct")
        body = [
            _corner_row("imbalance, code 15 [%]", need(f"imbalance_{name}_code15_pct"), [], pct),
            _corner_row("imbalance, code 1 [%]", need(f"imbalance_{name}_code1_pct"), [], pct),
            # nC over 100 us in uA
            _corner_row("full scale, cathodic [uA]", need(f"qc_{name}_code15_nc", 10.0), [], fmt),
            _corner_row("INL, DC [LSB] (limit 0.5)", need(f"inl_{name}_lsb", runs=dc), [], fmt),
            _corner_row("DNL, DC [LSB] (limit 0.5)", need(f"dnl_{name}_lsb", runs=dc), [], fmt),
            _corner_row("full-scale error, DC [%] (limit 10)", need(f"fs_{name}_err_pct", runs=dc),
                        [], pct),
        ]
        if name == "x1":
            body.append(_corner_row("imbalance, code 1, one-tick phases [%]",
                                    need("imbalance_x1_tick_code1_pct"), [], pct))
        txt += (f"Range {name}: full scale {fs:g} uA, LSB {fs / 15:.3g} uA. Mismatch at "
                f"code 15: mean {pct(mean)} %, sigma {pct(sigma)} %, |mean| + 3 sigma "
                f"{pct(abs(mean) + 3 * sigma)} % (limit 5 %).\n\n"
                + table(["figure"] + list(CORNERS), body) + "\n\n")
    if curve is not None:
        txt += ("Imbalance against code at every range and corner, from the rangedc "
                "bench's operating points: the anodic phase current over the cathodic, "
                "each with the electrode at its code's mid-phase voltage. It is the "
                "phase currents' part of the imbalance; the edge charge, which a pulse "
                "adds, is in the ranges bench's codes 1 and 15 above and, at x10, in the "
                f"linearity bench's curve of section 11. Run: `{RUN_CMD}`.\n\n"
                f"![ranges]({curve})\n")
    return txt


def _knee_section(kf: dict) -> str:
    head = ["figure"] + list(CORNERS)
    body = []
    for label, key, form in (("NMOS knee above vss, 1 % [V]", "knee_nmos_v", "{:.3f}"),
                             ("PMOS knee below vdd, 1 % [V]", "knee_pmos_v", "{:.3f}"),
                             ("full-scale swing, cathodic [V]", "swing_cath_v", "{:.3f}"),
                             ("full-scale swing, anodic [V]", "swing_anod_v", "{:.3f}"),
                             ("knee margin, worse polarity [mV] (limit 50)",
                              "knee_margin_min_mv", "{:.0f}")):
        body.append(_corner_row(label, {k: kf[k][key] for k in CORNERS}, [], form.format))
    return ("## 7. Compliance\n\nThe knee bench sweeps the electrode across the rails "
            "at code 15; the knee is where a polarity's current has fallen 1 % below its "
            "value at 0 V, and the margin is the room between the knee and the swing of a "
            "full-scale 100 us phase from 0 V. Run: `" + RUN_CMD + "` (knee bench).\n\n"
            + table(head, body) + "\n")


def main() -> None:
    if len(sys.argv) != 5:
        raise MeasError("usage: python3 -m meas.datasheet SPEC EXTRA OUT_MD PNG_DIR")
    write_datasheet(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]),
                    Path(sys.argv[4]))


if __name__ == "__main__":
    raise SystemExit(run(main))
