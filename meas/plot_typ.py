"""Plots of `make typ`: the residual bench at tt.

    python3 -m meas.plot_typ RUN_DIR OUT_DIR

Writes OUT_DIR/typ_pulse.png (the biphasic pulse, zoomed on the phases: the voltage of
the elec pin) and OUT_DIR/typ_shorting.png (the whole run with the 5 ms shorting
window: the voltage on the electrode's 0.1 uF capacitor), from RUN_DIR/residual.dat,
for the channel whose electrode starts at 0 V.
"""

from __future__ import annotations

import sys
from pathlib import Path

from .edges import high_windows
from .plots import plot_pulse
from .report import run
from .wave import column, read_wrdata


def main() -> None:
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m meas.plot_typ RUN_DIR OUT_DIR")
    run_dir, out = Path(sys.argv[1]), Path(sys.argv[2])
    d = read_wrdata(run_dir / "residual.dat")
    t = column(d, "time")
    logic = {name: column(d, key) for name, key in
             (("cath_en", "cath"), ("anod_en", "anod"), ("short_en", "short"))}
    (wc,) = high_windows(t, logic["cath_en"])
    (wa,) = high_windows(t, logic["anod_en"])
    out.mkdir(parents=True, exist_ok=True)
    plot_pulse(out / "typ_pulse.png", t, column(d, "velec"), column(d, "iload"),
               logic, title="LOGAB at tt: code 15, cathodic first (residual bench)",
               xlim=(wc[0] - 20e-6, wa[1] + 40e-6), v_label="v(elec) [V]")
    plot_pulse(out / "typ_shorting.png", t, column(d, "vcap") * 1e3, column(d, "iload"),
               logic, title="LOGAB at tt: pulse and 5 ms shorting window",
               v_label="v(0.1 uF) [mV]")
    print(f"plots: {out / 'typ_pulse.png'} {out / 'typ_shorting.png'}")


if __name__ == "__main__":
    raise SystemExit(run(main))
