"""Plots of `make typ`: the typ bench (benches/typ.sp) at tt.

    python3 -m meas.plot_typ RUN_DIR OUT_DIR

Writes OUT_DIR/typ_pulse.png (the biphasic pulse, zoomed on the phases: the voltage of
the elec pin) and OUT_DIR/typ_shorting.png (the whole run with the 5 ms shorting
window: |voltage| on the electrode's 0.1 uF capacitor on a log axis, with the
residual row's 1 mV line), from RUN_DIR/typ.dat (one channel, electrode from 0 V).
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from .edges import high_windows
from .errors import MeasError
from .plots import plot_pulse
from .report import run
from .wave import column, read_wrdata


def main() -> None:
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m meas.plot_typ RUN_DIR OUT_DIR")
    run_dir, out = Path(sys.argv[1]), Path(sys.argv[2])
    d = read_wrdata(run_dir / "typ.dat")
    t = column(d, "time")
    logic = {name: column(d, key) for name, key in
             (("cath_en", "cath"), ("anod_en", "anod"), ("short_en", "short"))}
    (wc,) = high_windows(t, logic["cath_en"])
    (wa,) = high_windows(t, logic["anod_en"])
    out.mkdir(parents=True, exist_ok=True)
    plot_pulse(out / "typ_pulse.png", t, column(d, "velec"), column(d, "iload"),
               logic, title="LOGAB at tt: code 15, cathodic first (typ bench)",
               xlim=(wc[0] - 20e-6, wa[1] + 40e-6), v_label="v(elec) [V]")
    # the log axis from a third of the smallest |v| in the shorting window (the
    # residual at its end) to twice the pulse's largest; the start's femtovolts
    # and exact zeros would squeeze the decay into a sliver
    vcap_mv = column(d, "vcap") * 1e3
    shorting = t > wa[1] + 20e-6
    floor = np.abs(vcap_mv[shorting]).min() / 3
    if not floor > 0:
        raise MeasError("plot_typ: |v(0.1 uF)| reaches zero in the shorting window")
    ylim = (floor, 2 * np.abs(vcap_mv).max())
    plot_pulse(out / "typ_shorting.png", t, vcap_mv, column(d, "iload"),
               logic, title="LOGAB at tt: pulse and 5 ms shorting window",
               v_label="|v(0.1 uF)| [mV]", v_log=True,
               v_limit=(1.0, "1 mV: residual row"), v_ylim=ylim)
    print(f"plots: {out / 'typ_pulse.png'} {out / 'typ_shorting.png'}")


if __name__ == "__main__":
    raise SystemExit(run(main))
