"""Figures of the pulse and residual benches (benches/pulse.sp, benches/residual.sp).

Reads, from the run folder ($SIGNOFF_DIR or the first argument):
  pulse.dat   load current, return current, supply currents and voltages, the
              electrode capacitor's voltage and every logic line against vss;
  stress.dat  every saved vector (ngspice ``wrdata all``), for device voltages;
              a mismatch sample ($SIGNOFF_SEED set) writes none and has no
              stress figures, every other run must have it;
  run.sp, cells.spice  the netlist of the run, for the device list.

Figures:
  qc_nc, qa_nc, imbalance_pct, imbalance_signed_pct   phase charges, edges included
                        (each enable window widened by GUARD; meas.charge)
  edge_cath_pct, edge_anod_pct   ideal rectangular charge less delivered, % of ideal
  edge_diff_pct          edge_anod_pct - edge_cath_pct
  vcap_end_mv            electrode capacitor voltage just before short_en rises
  cv_diff_pc, cv_diff_pct   C x (its change from t = 0) less the windowed Qa - Qc:
                         the charge that the phase windows miss, in pC and % of Qc
  overhead_uw            supplies less |vss| x load current, middle half of the
                         cathodic phase (the 5 uA reference included)
  short_i_cath_na, short_i_anod_na   |return current| through the short switch,
                         mean over the middle half of each phase
  logic_low_max_v, logic_high_min_v, logic_high_max_v   levels of the logic
                         lines against vss (0 and vlogic expected)
  lv_vmax_v, hv_vmax_v (+ _settled_v)   largest |Vgs|, |Vds|, |Vgd| per class
  lv_vgs_max_v, hv_vgs_max_v   largest raw |Vgs| or |Vgd| per class (gate oxide)
  line_overshoot_mv      largest excursion of any core switch line past its rails
                         (PMOS x10 lines ret..vdd, NMOS x10 lines vss..ret,
                         shortg vss..vdd)
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .allwaves import read_all
from .charge import (edge_charge, imbalance_pct, imbalance_signed_pct,
                     phase_charges, window_mean)
from .edges import high_windows, phase_windows
from .errors import MeasError
from .power import overhead_power_uw
from .report import emit, run
from .netlist import KIT_PASSIVES
from .stress import rail_excursion, run_records, stress_figures
from .wave import column, read_wrdata

GUARD = 8e-6      # s each side of an enable window: the tails belong to their phase
C_DL = 0.1e-6     # F, the electrode's double layer in every bench
LOGIC = ("cath", "anod", "short", "lca3", "lca2", "lca1", "lca0",
         "lcc3", "lcc2", "lcc1", "lcc0")


SWITCH_LINES = {**{f"pout_b{k}": "p" for k in range(1, 5)},
                **{f"pdump_b{k}": "p" for k in range(1, 5)},
                **{f"nout{k}": "n" for k in range(1, 5)},
                **{f"ndump{k}": "n" for k in range(1, 5)},
                "shortg": "s"}


def middle_half(w: tuple[float, float]) -> tuple[float, float]:
    q = (w[1] - w[0]) / 4
    return w[0] + q, w[1] - q


def pulse_figures(d: dict, prefix: str = "") -> dict:
    t = column(d, "time")
    i = column(d, f"{prefix}iload")
    wc, wa = phase_windows(t, d, "pulse")
    qc, qa = phase_charges(t, i, wc, wa, GUARD)
    ec = edge_charge(t, -i, wc, guard=GUARD) * 100
    ea = edge_charge(t, i, wa, guard=GUARD) * 100
    short = column(d, "short")
    rises = [r for r, _ in high_windows(t, short, allow_high_at_start=True,
                                        allow_high_at_end=True) if r > wa[1]]
    if not rises:
        raise MeasError("pulse: short_en never rises after the anodic phase")
    vcap = column(d, f"{prefix}vcap")
    v_short = float(np.interp(rises[0], t, vcap)) - float(vcap[0])
    cv_diff = C_DL * v_short - (qa - qc)
    return {
        "qc_nc": qc * 1e9, "qa_nc": qa * 1e9,
        "imbalance_pct": imbalance_pct(qc, qa),
        "imbalance_signed_pct": imbalance_signed_pct(qc, qa),
        "edge_cath_pct": ec, "edge_anod_pct": ea, "edge_diff_pct": ea - ec,
        "vcap_end_mv": float(np.interp(rises[0], t, vcap)) * 1e3,
        "cv_diff_pc": cv_diff * 1e12,
        "cv_diff_pct": cv_diff / qc * 100,
    }


def supply_figures(d: dict) -> dict:
    t = column(d, "time")
    wc, wa = phase_windows(t, d, "pulse")
    vdd = column(d, "vvdd")
    supplies = [(vdd, column(d, "ivdd")), (-vdd, column(d, "ivss")),
                (column(d, "vvl"), column(d, "ivl"))]
    over = overhead_power_uw(t, supplies, column(d, "iload"), float(vdd[0]),
                             middle_half(wc))
    iret = np.abs(column(d, "iret"))
    out = {"overhead_uw": over,
           "short_i_cath_na": window_mean(t, iret, *middle_half(wc)) * 1e9,
           "short_i_anod_na": window_mean(t, iret, *middle_half(wa)) * 1e9}
    lows, highs = [], []
    for name in LOGIC:
        v = column(d, name)
        lows.append(v.min())
        highs.append(v.max())
    out["logic_low_max_v"] = float(np.max(np.abs(lows)))
    out["logic_high_min_v"] = float(np.min(highs))
    out["logic_high_max_v"] = float(np.max(highs))
    return out


def line_figures(d: dict) -> dict:
    """Largest excursion of a switch line past its rails, in mV (ret is 0 V)."""
    vdd, vss = column(d, "vvdd"), column(d, "vvss")
    zero = np.zeros_like(vdd)
    rails = {"p": (zero, vdd), "n": (vss, zero), "s": (vss, vdd)}
    lines = {name: (column(d, name), *rails[kind])
             for name, kind in SWITCH_LINES.items()}
    name, x = rail_excursion(lines)
    print(f"pulse: largest switch-line excursion on {name}", file=sys.stderr)
    return {"line_overshoot_mv": x * 1e3}


def stress(folder: Path) -> dict:
    """Device voltages of the channel X1; the bench's own fixtures (the logic's
    buffers) are not judged."""
    records = [m for m in run_records(folder, KIT_PASSIVES) if m.name.startswith("x1.")]
    if not records:
        raise MeasError("stress: no device of the channel X1 in the run's netlist")
    figs = stress_figures(records, read_all(folder / "stress.dat"))
    return {k: v for k, v in figs.items()
            if k in ("lv_vmax_v", "lv_vmax_settled_v", "hv_vmax_v", "hv_vmax_settled_v",
                     "lv_vgs_max_v", "hv_vgs_max_v")}


def mismatch_sample() -> bool:
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    d = read_wrdata(folder / "pulse.dat")
    figs = pulse_figures(d)
    figs.update(supply_figures(d))
    if not mismatch_sample():
        figs.update(line_figures(d))
        figs.update(stress(folder))
    emit(figs)


if __name__ == "__main__":
    raise SystemExit(run(main))
