"""Figures of the linearity bench (benches/linearity.sp).

Reads linearity.dat from the run folder ($SIGNOFF_DIR, or the folder given as the
first argument): the load current, the two enable lines against vss and the
cathodic code the sequencer drives, over 16 pulses. The k-th pulse must run code k
(checked at the middle of each cathodic window). For each code the phase-mean
current is the mean over the enable window less its first 5 us
(meas.linearity.phase_mean_current, mode "settle").

Prints inl/dnl_{cathodic,anodic}_lsb and ifs_{cathodic,anodic}_ua, and from the
same pulses (design review R10, R13):
  imbalance_code_max_pct  largest |(Qa - Qc)/Qc| over codes 1..15, each phase
                          integrated over its enable window widened by the pulse
                          bench's guard (meas.bench_pulse.GUARD), edges included
  imbalance_code_max_at   the code where it is largest
  imbalance_code1_pct, imbalance_code15_pct   signed, at code 1 and code 15
  dq_code_max_pc          largest |Qa - Qc| over codes 1..15, in pC
  edge_{cathodic,anodic}_code{1,15}_pc   edge charge of each path at code 1 and 15:
                          flat-top current x enable width less the charge delivered
                          (meas.charge.edge_charge), in pC; positive = the edges lose
  i0_cathodic_na, i0_anodic_na   phase-mean current at code 0 (magnitude)
  i0_max_lsb              the larger of the two, in LSB of its polarity
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .bench_pulse import GUARD
from .charge import edge_charge, flat_top, phase_charges
from .edges import high_windows
from .errors import MeasError
from .linearity import linearity, phase_mean_current
from .report import emit, run
from .wave import column, read_wrdata

CODES = 16


def code_currents(data: dict) -> dict:
    """The 16 pulses code by code: t, i, each polarity's enable windows and its
    phase-mean current (A, magnitude sign kept), after checking each pulse's code."""
    t = column(data, "time")
    i = column(data, "iload")
    code = column(data, "code")
    for k, w in enumerate(high_windows(t, column(data, "cath"))):
        got = float(np.interp((w[0] + w[1]) / 2, t, code))
        if abs(got - k) > 0.01:
            raise MeasError(f"linearity: pulse {k} ran code {got:g}")
    out = {"t": t, "i": i, "windows": {}, "current": {}}
    for name, line in (("cathodic", "cath"), ("anodic", "anod")):
        wins = high_windows(t, column(data, line))
        if len(wins) != CODES:
            raise MeasError(f"linearity: {len(wins)} {name} windows, expected {CODES}")
        out["windows"][name] = wins
        out["current"][name] = [phase_mean_current(t, i, w) for w in wins]
    return out


def edge_pct(t, i, window, sign: float) -> float:
    """One phase's edge charge in % of its ideal (flat-top x enable width) charge."""
    return edge_charge(t, sign * i, window, guard=GUARD) * 100.0


def figures(data: dict) -> dict:
    c = code_currents(data)
    t, i, wins = c["t"], c["i"], c["windows"]
    out = {}
    i0_lsb = []
    for name in ("cathodic", "anodic"):
        cur = c["current"][name]
        inl, dnl, ifs = linearity(cur)
        out[f"inl_{name}_lsb"] = inl
        out[f"dnl_{name}_lsb"] = dnl
        out[f"ifs_{name}_ua"] = ifs
        out[f"i0_{name}_na"] = abs(cur[0]) * 1e9
        i0_lsb.append(abs(cur[0]) / abs((cur[-1] - cur[0]) / (CODES - 1)))
    out["i0_max_lsb"] = max(i0_lsb)
    out.update(code_balance(t, i, wins["cathodic"], wins["anodic"]))
    for name, sign in (("cathodic", -1.0), ("anodic", 1.0)):
        for k in (1, 15):
            w = wins[name][k]
            q_ideal = sign * flat_top(t, i, w) * (w[1] - w[0])
            out[f"edge_{name}_code{k}_pc"] = edge_pct(t, i, w, sign) / 100.0 * q_ideal * 1e12
    return out


def code_imbalances(t, i, cath_wins, anod_wins) -> tuple[list, list]:
    """(Qa - Qc)/Qc in % and Qa - Qc in pC of each code's own pulse, codes 1..15."""
    imb, dq = [], []
    for wc, wa in zip(cath_wins[1:], anod_wins[1:]):
        if not wc[1] < wa[0]:
            raise MeasError("linearity: a pulse is not cathodic first")
        qc, qa = phase_charges(t, i, wc, wa, GUARD)
        imb.append((qa - qc) / qc * 100.0)
        dq.append((qa - qc) * 1e12)
    return imb, dq


def code_balance(t, i, cath_wins, anod_wins) -> dict:
    """Charge balance of each code's own pulse, codes 1..15 (code 0 has no charge)."""
    imb, dq = code_imbalances(t, i, cath_wins, anod_wins)
    k = int(np.argmax(np.abs(imb)))
    return {"imbalance_code_max_pct": abs(imb[k]), "imbalance_code_max_at": k + 1,
            "imbalance_code1_pct": imb[0], "imbalance_code15_pct": imb[-1],
            "dq_code_max_pc": float(np.max(np.abs(dq)))}


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(read_wrdata(folder / "linearity.dat")))


if __name__ == "__main__":
    raise SystemExit(run(main))
