"""Plots of `make model`, from one run folder of the model bench (meas/bench_model.py).

    python3 -m model.plots RUN_DIR OUT_DIR

Writes OUT_DIR/model_pulse.png (the load current of the transistor channel and of the
model on the same sequencer lines: the whole pulse, and each path's turn-on and
turn-off zoomed to 1 us) from RUN_DIR/compare.dat, and OUT_DIR/model_drift.png (the
600 frames at 60 Hz: |V(0.1 uF)| after each pulse, after 5 ms of shorting and at each
frame's end, for the fitted model and the part with its anodic gain 5 % high, with the
1 mV row; and the last frame's decay) from RUN_DIR/drift_frames.dat and
drift_lastframe.dat. 800 x 500 px PNGs (Agg canvas, no display).
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from meas.bench_pulse import GUARD
from meas.charge import phase_charges
from meas.edges import high_windows
from meas.errors import MeasError
from meas.report import run
from meas.wave import column, read_wrdata

SIZE_IN = (8.0, 5.0)
DPI = 100
ZOOM = (-0.05e-6, 0.45e-6)   # s around each enable edge


def _save(fig: Figure, path: Path) -> Path:
    FigureCanvasAgg(fig)
    fig.savefig(path, dpi=DPI)
    return path


def plot_pulse(path: Path, d: dict, corner: str) -> Path:
    t = column(d, "time")
    itr, imod = column(d, "itr"), column(d, "imod")
    (wc,) = high_windows(t, column(d, "cath"))
    (wa,) = high_windows(t, column(d, "anod"))
    qc_t, qa_t = phase_charges(t, itr, wc, wa, GUARD)
    qc_m, qa_m = phase_charges(t, imod, wc, wa, GUARD)
    fig = Figure(figsize=SIZE_IN)
    grid = fig.add_gridspec(2, 4, height_ratios=(1.3, 1.0), hspace=0.45, wspace=0.45)
    top = fig.add_subplot(grid[0, :])
    top.plot(t * 1e6, itr * 1e6, color="tab:blue", lw=1.6, label="transistors (core extracted)")
    top.plot(t * 1e6, imod * 1e6, color="tab:orange", lw=1.0, ls="--", label="Verilog-A model")
    top.set_xlim((wc[0] - 15e-6) * 1e6, (wa[1] + 15e-6) * 1e6)
    top.set_xlabel("time [us]")
    top.set_ylabel("i(elec) [uA]")
    top.grid(alpha=0.3)
    top.legend(loc="lower right", fontsize=8)
    top.set_title(f"LOGAB model against transistors at {corner}: code 15, cathodic first; "
                  f"Qc {qc_t * 1e9:.4f} / {qc_m * 1e9:.4f} nC, "
                  f"Qa {qa_t * 1e9:.4f} / {qa_m * 1e9:.4f} nC", fontsize=9)
    for k, (edge, name) in enumerate(((wc[0], "cathodic on"), (wc[1], "cathodic off"),
                                      (wa[0], "anodic on"), (wa[1], "anodic off"))):
        ax = fig.add_subplot(grid[1, k])
        m = (t >= edge + ZOOM[0]) & (t <= edge + ZOOM[1])
        ax.plot((t[m] - edge) * 1e9, itr[m] * 1e6, color="tab:blue", lw=1.4)
        ax.plot((t[m] - edge) * 1e9, imod[m] * 1e6, color="tab:orange", lw=1.0, ls="--")
        ax.set_title(name, fontsize=8)
        ax.set_xlabel("ns from enable", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        if k == 0:
            ax.set_ylabel("uA", fontsize=8)
    return _save(fig, path)


def _read_table(path: Path, names: tuple[str, ...]) -> dict:
    if not path.is_file():
        raise MeasError(f"{path}: not found")
    with path.open() as fh:
        header = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if tuple(header) != names or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: columns {header}, expected {list(names)}")
    return {n: data[:, k] for k, n in enumerate(names)}


FRAMES_COLS = ("frame", "vpulse_fit_mv", "v5ms_fit_mv", "vend_fit_mv",
               "vpulse_gain5_mv", "v5ms_gain5_mv", "vend_gain5_mv")
LAST_COLS = ("t_s", "vcap_fit_mv", "vcap_gain5_mv")


def plot_drift(path: Path, frames: dict, last: dict, corner: str) -> Path:
    fig = Figure(figsize=SIZE_IN)
    left, right = fig.subplots(1, 2, gridspec_kw={"width_ratios": (1.4, 1.0), "wspace": 0.3})
    k = frames["frame"]
    styles = (("pulse", "after the pulse", "-"), ("5ms", "after 5 ms of shorting", "--"),
              ("end", "at the frame's end", ":"))
    for tag, label, color in (("gain5", "anodic gain +5 %", "tab:red"), ("fit", "fitted", "tab:blue")):
        for key, what, ls in styles:
            col = {"pulse": "vpulse", "5ms": "v5ms", "end": "vend"}[key] + f"_{tag}_mv"
            y = np.abs(frames[col])
            y = np.where(y > 0, y, np.nan)
            left.semilogy(k, y, color=color, ls=ls, lw=1.2, label=f"{label}, {what}")
    left.axhline(1.0, color="k", lw=0.8, ls="-.", label="row model_drift: 1 mV at frame ends")
    left.set_xlabel("frame (60 Hz)")
    left.set_ylabel("|V(0.1 uF)| [mV]")
    left.set_xlim(0, k[-1])
    left.grid(alpha=0.3, which="both")
    left.legend(fontsize=6, loc="center right")
    left.set_title(f"600 frames, model at {corner}", fontsize=9)
    t = last["t_s"] * 1e3
    for col, label, color in (("vcap_gain5_mv", "anodic gain +5 %", "tab:red"),
                              ("vcap_fit_mv", "fitted", "tab:blue")):
        y = np.abs(last[col])
        y = np.where(y > 0, y, np.nan)
        right.semilogy(t, y, color=color, lw=1.2, label=label)
    right.axvline(0.24 + 5.0, color="k", lw=0.8, ls="--", label="5 ms of shorting")
    right.set_xlabel("time in frame 600 [ms]")
    right.set_ylabel("|V(0.1 uF)| [mV]")
    right.grid(alpha=0.3, which="both")
    right.legend(fontsize=7)
    right.set_title("the last frame", fontsize=9)
    return _save(fig, path)


def main() -> None:
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m model.plots RUN_DIR OUT_DIR")
    run_dir, out = Path(sys.argv[1]), Path(sys.argv[2])
    corner = run_dir.name
    out.mkdir(parents=True, exist_ok=True)
    plot_pulse(out / "model_pulse.png", read_wrdata(run_dir / "compare.dat"), corner)
    plot_drift(out / "model_drift.png", _read_table(run_dir / "drift_frames.dat", FRAMES_COLS),
               _read_table(run_dir / "drift_lastframe.dat", LAST_COLS), corner)
    print(f"wrote {out / 'model_pulse.png'} {out / 'model_drift.png'}")


if __name__ == "__main__":
    raise SystemExit(run(main))
