"""The datasheet's curves (doc/ds_*.png), drawn from the sign-off run's bench data.

Each function takes the data already read (arrays by corner) and writes one PNG of
800 px wide at 100 dpi through the Agg canvas (no display, no pyplot state):

    plot_linearity   phase-mean current, INL and DNL against code, both polarities
    plot_imbalance   (Qa - Qc)/Qc against code at each corner
    plot_range_imbalance  the phase currents' imbalance against code, a panel a range
    plot_knees       each polarity's current against the electrode voltage
    plot_mc          histogram of the Monte Carlo imbalance with its limits
    plot_residual    |v(0.1 uF)| in the shorting window on a log axis
"""

from __future__ import annotations

from pathlib import Path
from typing import Mapping

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .errors import MeasError

DPI = 100
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "slow_hot": "tab:orange",
           "fast_hot": "tab:red"}


def _save(fig: Figure, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    FigureCanvasAgg(fig)
    fig.savefig(path, dpi=DPI)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasError(f"datasheet: {path} was not written")
    return path


def _need(data: Mapping, what: str) -> None:
    if not data:
        raise MeasError(f"datasheet: nothing to plot for {what}")


def plot_linearity(path: Path, cur: Mapping[str, Mapping[str, np.ndarray]],
                   inl: Mapping[str, Mapping[str, np.ndarray]],
                   dnl: Mapping[str, Mapping[str, np.ndarray]]) -> Path:
    """cur[corner][polarity]: |I| per code in uA; inl, dnl in LSB."""
    _need(cur, "linearity")
    fig = Figure(figsize=(8.0, 7.5))
    ax = fig.subplots(3, 1, sharex=True)
    for corner, pol in cur.items():
        c = COLOURS.get(corner, "k")
        for name, style in (("cathodic", "-o"), ("anodic", "--s")):
            k = np.arange(len(pol[name]))
            ax[0].plot(k, pol[name], style, color=c, ms=3, label=f"{corner} {name}")
            ax[1].plot(k, inl[corner][name], style, color=c, ms=3)
            ax[2].plot(k[1:], dnl[corner][name], style, color=c, ms=3)
    ax[0].set_ylabel("phase-mean |I| [uA]")
    ax[0].legend(fontsize=7, ncol=2)
    ax[1].set_ylabel("INL [LSB]")
    ax[2].set_ylabel("DNL [LSB]")
    for a, lim in ((ax[1], 0.5), (ax[2], 0.5)):
        a.axhline(lim, color="grey", lw=0.8, ls=":")
        a.axhline(-lim, color="grey", lw=0.8, ls=":")
        a.set_ylim(-0.02, 0.02)
        a.grid(True, alpha=0.3)
    ax[0].grid(True, alpha=0.3)
    ax[2].set_xlabel("code")
    ax[2].set_xticks(range(16))
    fig.suptitle("Full scale and linearity, 100 us phases (limits +/-0.5 LSB off the axis)")
    fig.tight_layout()
    return _save(fig, path)


def plot_imbalance(path: Path, imb: Mapping[str, np.ndarray]) -> Path:
    """imb[corner]: signed (Qa - Qc)/Qc in % for codes 1..15."""
    _need(imb, "imbalance")
    fig = Figure(figsize=(8.0, 4.5))
    ax = fig.subplots()
    for corner, y in imb.items():
        ax.plot(np.arange(1, len(y) + 1), y, "-o", ms=3, color=COLOURS.get(corner, "k"),
                label=corner)
    ax.axhline(0, color="grey", lw=0.8)
    ax.set_xlabel("code")
    ax.set_xticks(range(1, 16))
    ax.set_ylabel("(Qa - Qc)/Qc [%]")
    ax.set_title("Charge imbalance against code, 100 us phases (limit +/-3 %)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    return _save(fig, path)


def plot_range_imbalance(path: Path, imb: Mapping[str, Mapping[str, np.ndarray]]) -> Path:
    """imb[range][corner]: signed (|Ia| - |Ic|)/|Ic| in % for codes 1..15."""
    _need(imb, "range imbalance")
    fig = Figure(figsize=(8.0, 6.0))
    axes = fig.subplots(2, 2, sharex=True).ravel()
    if len(imb) > axes.size:
        raise MeasError(f"plot_range_imbalance: {len(imb)} ranges, at most {axes.size}")
    for ax, (name, runs) in zip(axes, imb.items()):
        _need(runs, f"range {name}")
        for corner, y in runs.items():
            ax.plot(np.arange(1, len(y) + 1), y, "-o", ms=2.5, color=COLOURS.get(corner, "k"),
                    label=corner)
        ax.axhline(0, color="grey", lw=0.8)
        ax.set_title(f"range {name}", fontsize=9)
        ax.set_xticks(range(1, 16, 2))
        ax.grid(True, alpha=0.3)
    for ax in axes[2:]:
        ax.set_xlabel("code")
    for ax in axes[::2]:
        ax.set_ylabel("(|Ia| - |Ic|)/|Ic| [%]")
    axes[0].legend(fontsize=7)
    fig.suptitle("Phase-current imbalance against code at each range, DC (limit +/-3 %)",
                 fontsize=10)
    fig.tight_layout()
    return _save(fig, path)


def plot_knees(path: Path, knees: Mapping[str, Mapping[str, np.ndarray]],
               swing: Mapping[str, Mapping[str, float]]) -> Path:
    """knees[corner]: velec, ianod, icath (A) and vrail; swing[corner]: the full-scale
    swing of each polarity (V), marked on its curve."""
    _need(knees, "knees")
    fig = Figure(figsize=(8.0, 4.8))
    ax = fig.subplots()
    for corner, d in knees.items():
        c = COLOURS.get(corner, "k")
        v = d["velec"]
        ax.plot(v, d["ianod"] * 1e6, "-", color=c, label=f"{corner} anodic")
        ax.plot(v, -d["icath"] * 1e6, "--", color=c, label=f"{corner} cathodic")
        vr = d["vrail"]
        for x, sign in ((vr - swing[corner]["anod"], 1), (-vr + swing[corner]["cath"], -1)):
            ax.axvline(x, color=c, lw=0.6, ls=":")
    ax.set_xlabel("v(elec) [V]")
    ax.set_ylabel("current into elec [uA] (cathodic negative)")
    ax.set_title("Output knees at code 15; dotted: the rail less the full-scale swing")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    return _save(fig, path)


def plot_mc(path: Path, x: np.ndarray, limit: float, stretch: float, title: str) -> Path:
    """Histogram of the Monte Carlo imbalance (%), with mean +/- 3 sigma and limits."""
    x = np.asarray(x, dtype=float)
    if x.size < 2:
        raise MeasError("datasheet: fewer than two Monte Carlo samples")
    m, s = float(np.mean(x)), float(np.std(x, ddof=1))
    fig = Figure(figsize=(8.0, 4.5))
    ax = fig.subplots()
    ax.hist(x, bins=20, color="tab:blue", alpha=0.8)
    for v, style, lab in ((m - 3 * s, "-", "mean +/- 3 sigma"), (m + 3 * s, "-", None),
                          (-stretch, ":", f"stretch +/-{stretch:g} %"), (stretch, ":", None),
                          (-limit, "--", f"limit +/-{limit:g} %"), (limit, "--", None)):
        ax.axvline(v, color="k", ls=style, lw=1, label=lab)
    ax.set_xlabel("(Qa - Qc)/Qc [%]")
    ax.set_ylabel("samples")
    ax.set_title(title)
    ax.legend(fontsize=8)
    fig.tight_layout()
    return _save(fig, path)


def plot_residual(path: Path, runs: Mapping[str, Mapping[str, np.ndarray]],
                  limit_mv: float) -> Path:
    """runs[corner]: t (s from the shorting window's start) and the three channels'
    capacitor voltages (V) under keys other than "t"."""
    _need(runs, "residual")
    fig = Figure(figsize=(8.0, 4.5))
    ax = fig.subplots()
    styles = ("-", "--", ":")
    for corner, d in runs.items():
        t = d["t"]
        for style, (name, v) in zip(styles, ((k, v) for k, v in d.items() if k != "t")):
            ax.semilogy(t * 1e3, np.maximum(np.abs(v) * 1e3, 1e-6), style,
                        color=COLOURS.get(corner, "k"), lw=1,
                        label=f"{corner} {name}" if style == "-" else None)
    ax.axhline(limit_mv, color="k", ls="--", lw=1, label=f"limit {limit_mv:g} mV at 5 ms")
    ax.axvline(5.0, color="grey", ls=":", lw=1)
    ax.set_xlim(0, 5.2)
    ax.set_ylim(1e-3, 1e3)
    ax.set_xlabel("time in the shorting window [ms]")
    ax.set_ylabel("|v(0.1 uF)| [mV]")
    ax.set_title("Residual decay at 70 C (electrode from the pulse, +3.75 mV, -3.75 mV)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    return _save(fig, path)
