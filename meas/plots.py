"""Waveform plots for reports/ (``make typ``): 800 x 500 px PNG at 100 dpi.

Three panels against a common time axis: electrode voltage, load current, and
the logic lines (each against vss, offset for legibility).  The voltage panel may
show the magnitude on a log axis with a limit line (the shorting window's
residual against its 1 mV row).  Uses the Agg canvas directly, so no display and
no pyplot state are involved.
"""

from __future__ import annotations

from pathlib import Path
from typing import Mapping

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .errors import MeasError

SIZE_IN = (8.0, 5.0)  # inches; x 100 dpi = 800 x 500 px
DPI = 100
LOGIC_PITCH = 1.5  # V between stacked logic lines (swing 1.2 V)


def _time_unit(t: np.ndarray) -> tuple[float, str]:
    """Factor and label: time in us for runs under 2 ms, in ms otherwise."""
    if t[-1] - t[0] < 2e-3:
        return 1e6, "time [us]"
    return 1e3, "time [ms]"


def plot_pulse(path: str | Path, t, v_elec, i_load,
               logic: Mapping[str, np.ndarray] | None = None,
               title: str | None = None,
               xlim: tuple[float, float] | None = None,
               v_label: str = "v(elec) [V]",
               v_log: bool = False,
               v_limit: tuple[float, str] | None = None,
               v_ylim: tuple[float, float] | None = None) -> Path:
    """Write the PNG of one bench run and return its path.

    ``t`` in s, ``v_elec`` in V, ``i_load`` in A (into the electrode),
    ``logic`` maps a line's name to its voltage against vss.  ``xlim`` (s)
    zooms the time axis.  ``v_log`` plots |v_elec| on a log axis (exact zeros
    are left out); ``v_limit`` = (value, label) draws a dashed horizontal line
    at value, in the unit of v_elec; ``v_ylim`` fixes the voltage axis.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasError("plots: t must be a 1-D array of length >= 2")
    lines = {"v_elec": v_elec, "i_load": i_load, **(logic or {})}
    for name, y in lines.items():
        if np.shape(y) != t.shape:
            raise MeasError(f"plots: {name} has {np.size(y)} points, "
                            f"t has {t.size}")
    factor, xlabel = _time_unit(t)
    ts = t * factor

    panels = 3 if logic else 2
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.subplots(panels, 1, sharex=True)
    v = np.asarray(v_elec, dtype=float)
    if v_log:
        mag = np.abs(v)
        if not (mag > 0).any():
            raise MeasError("plots: |v| is zero everywhere, no log axis")
        axes[0].semilogy(ts, np.where(mag > 0, mag, np.nan), lw=1.0)
    else:
        axes[0].plot(ts, v, lw=1.0)
    if v_limit is not None:
        axes[0].axhline(v_limit[0], color="tab:red", ls="--", lw=1.0,
                        label=v_limit[1])
        axes[0].legend(loc="upper right", fontsize="small")
    if v_ylim is not None:
        axes[0].set_ylim(*v_ylim)
    axes[0].set_ylabel(v_label)
    axes[1].plot(ts, np.asarray(i_load, dtype=float) * 1e6, lw=1.0)
    axes[1].set_ylabel("i load [uA]")
    if logic:
        for k, (name, v) in enumerate(logic.items()):
            axes[2].plot(ts, np.asarray(v, dtype=float) + k * LOGIC_PITCH,
                         lw=1.0, label=name)
        axes[2].set_yticks([k * LOGIC_PITCH for k in range(len(logic))])
        axes[2].set_yticklabels(list(logic))
        axes[2].set_ylabel("logic")
    for ax in axes:
        ax.grid(True, lw=0.3)
    axes[-1].set_xlabel(xlabel)
    if xlim is not None:
        axes[-1].set_xlim(xlim[0] * factor, xlim[1] * factor)
    if title:
        axes[0].set_title(title)
    fig.tight_layout()
    path = Path(path)
    fig.savefig(path, dpi=DPI)
    return path
