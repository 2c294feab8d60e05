"""Terminal voltage stress of every kit MOS over a transient (review R1).

For each kit MOS (``meas.netlist.Mos``) the three terminal voltages

    vgs = v(g) - v(s),   vds = v(d) - v(s),   vgd = v(g) - v(d)

are formed from the saved node voltages, and their magnitudes are reduced to
two maxima over the whole transient:

* **raw**: the largest |v| at any time point written;
* **settled**: the largest level that |v| holds for at least ``hold_s``
  (default 20 ns) without a break, that is

      settled = max over t0 of ( min of |v(t)| for t0 <= t <= t0 + hold_s ),

  with |v| taken at the written points and interpolated linearly between
  them (t0 runs over the whole run, so the window never leaves it).  An
  excursion above that level shorter than ``hold_s`` (the coupling spikes at
  switching edges) does not count; a plateau of ``hold_s`` or longer does.
  settled <= raw always, and for a piecewise-constant |v| with steps longer
  than ``hold_s`` the two are equal.  The value is exact for the
  piecewise-linear |v|, not sampled on a grid.

A device's figure is the largest of its three magnitudes; a class's (``lv``
for ``sg13_lv_*``, limit 1.32 V; ``hv`` for ``sg13_hv_*``, limit 3.3 V) is
the largest over its devices, with the device and quantity that set it.
The bulk is not judged here.  The gate figure (``{lv,hv}_vgs_max_v``) is the
largest raw |Vgs| or |Vgd| of the class: a MOS is symmetric, so whichever of drain
and source sits farther from the gate is the one the oxide rating applies to.

Node voltages are looked up in the waveform dict as ``name`` or ``v(name)``
(ngspice's flattened names, lower case, e.g. ``v(x1.xcore.xp.n1)``); node
``0`` is 0 V.  A missing node is an error that names every missing node;
nothing is skipped.

Command line (a run folder as the sign-off harness lays it: ``run.sp`` with
its includes inlined, ``cells.spice`` with the cells' subcircuits)::

    python3 -m meas.stress RUN_DIR DATFILE [--hold-ns 20] [--leaf CELL]...
    python3 -m meas.stress --nodes RUN_DIR [--vectors] [--leaf CELL]...

The first prints ``lv_vmax_v``, ``lv_vmax_settled_v``, ``hv_vmax_v`` and
``hv_vmax_settled_v`` (``name = value`` on stdout), the worst devices and
any device over its class's limit on stderr.  DATFILE is an ngspice
``wrdata`` file (``set wr_singlescale``, ``set wr_vecnames``) of a transient
holding every node that ``--nodes`` lists; a relative DATFILE not found from
the current folder is looked for in RUN_DIR.  ``--nodes`` prints the nodes
a deck must save, one a line (``--vectors``: as ``v(node)``).  Any error
exits with status 1.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping, Sequence

import numpy as np

from .errors import MeasError
from .netlist import GROUND, Mos, read_mos
from .report import emit, run
from .wave import read_wrdata

LIMITS = {"lv": 1.32, "hv": 3.3}   # V, largest |Vgs|, |Vds|, |Vgd| per class
HOLD_S = 20e-9                     # s, default hold time of the settled maximum
QUANTITIES = ("vgs", "vds", "vgd")
CLASSES = ("lv", "hv")


# ---------------------------------------------------------------- waveforms

def node_voltage(waves: Mapping[str, np.ndarray], node: str,
                 n: int | None = None) -> np.ndarray | None:
    """The voltage of ``node`` (key ``node`` or ``v(node)``, any case);
    zeros for ground; None if absent."""
    if node == GROUND:
        if n is None:
            raise MeasError("ground needs the number of points")
        return np.zeros(n)
    for key in (node, f"v({node})"):
        if key in waves:
            return np.asarray(waves[key], dtype=float)
    lower = {k.lower(): k for k in waves}
    for key in (node.lower(), f"v({node.lower()})"):
        if key in lower:
            return np.asarray(waves[lower[key]], dtype=float)
    return None


def nodes_to_save(records: Iterable[Mos]) -> list[str]:
    """Every node a deck must save for ``records`` (sorted, ground left out)."""
    return sorted({n for m in records for n in m.nets if n != GROUND})


def _time(waves: Mapping[str, np.ndarray]) -> np.ndarray:
    t = waves.get("time")
    if t is None:
        raise MeasError("no 'time' vector: the stress needs a transient")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasError("the time vector needs at least two points")
    if np.any(np.diff(t) <= 0.0):
        raise MeasError("time is not strictly increasing")
    return t


# ---------------------------------------------------------------- settled max

class SettleWindow:
    """The window geometry of ``settled_max`` for one time grid, shared by
    every waveform on that grid (only the values differ).

    Window starts t0 where the window's start or end meets a written point
    cut the run into pieces; within a piece both ends move along one line
    segment each and the points strictly inside the window stay the same, so
    min(start value, end value, inside minimum) is the lower envelope of two
    lines and a constant, and its maximum over the piece lies at a piece end
    or where two of the three meet.
    """

    def __init__(self, t: Sequence[float], hold_s: float = HOLD_S):
        t = np.asarray(t, dtype=float)
        if t.ndim != 1 or t.size < 2:
            raise MeasError("settled_max: the time grid needs at least two "
                            "points")
        if np.any(np.diff(t) <= 0.0):
            raise MeasError("settled_max: time is not strictly increasing")
        if not hold_s > 0.0:
            raise MeasError(f"settled_max: hold time {hold_s!r} must be "
                            f"positive")
        if t[-1] - t[0] < hold_s:
            raise MeasError(f"settled_max: the run ({t[-1] - t[0]:.3g} s) is "
                            f"shorter than the hold time ({hold_s:.3g} s)")
        self.n = t.size
        last = t[-1] - hold_s
        c = np.concatenate((t, t - hold_s, [t[0], last]))
        c = np.unique(c[(c >= t[0]) & (c <= last)])
        if c.size == 1:
            c = np.array([c[0], c[0]])
        a, b = c[:-1], c[1:]
        eps = max(1e-9 * hold_s, 8.0 * np.spacing(abs(t[-1])))
        lo = np.searchsorted(t, b - eps, side="left")
        hi = np.searchsorted(t, a + hold_s + eps, side="right")
        self.ok = hi > lo
        self.lo = lo[self.ok]
        length = hi[self.ok] - self.lo
        self.k = (np.floor(np.log2(length)).astype(int) if length.size
                  else np.zeros(0, dtype=int))
        self.lo2 = hi[self.ok] - (1 << self.k)
        self.levels = int(self.k.max()) + 1 if self.k.size else 0
        # piece ends: values at c (window start) and c + hold_s (its end)
        self.at = [self._weights(t, c), self._weights(t, c + hold_s)]

    @staticmethod
    def _weights(t: np.ndarray, q: np.ndarray):
        i = np.clip(np.searchsorted(t, q, side="right") - 1, 0, t.size - 2)
        w = np.clip((q - t[i]) / (t[i + 1] - t[i]), 0.0, 1.0)
        return i, w

    def _inner_min(self, x: np.ndarray) -> np.ndarray:
        """min of x over the points inside each piece's window (inf: none)."""
        out = np.full(self.ok.shape, np.inf)
        if not self.levels:
            return out
        rows = [x]
        span = 1
        for _ in range(1, self.levels):   # row j: min(x[i:i + 2**j])
            prev = rows[-1]
            nxt = np.full(x.size, np.inf)
            nxt[:x.size - span] = np.minimum(prev[:-span], prev[span:])
            rows.append(nxt)
            span *= 2
        table = np.vstack(rows)
        out[self.ok] = np.minimum(table[self.k, self.lo],
                                  table[self.k, self.lo2])
        return out

    def max(self, x: Sequence[float]) -> float:
        """The settled maximum of x on this grid."""
        x = np.asarray(x, dtype=float)
        if x.shape != (self.n,):
            raise MeasError(f"settled_max: {x.size} values on a grid of "
                            f"{self.n} points")
        inner = self._inner_min(x)
        vs, ve = (x[i] + w * (x[i + 1] - x[i]) for i, w in self.at)
        xa, xb, ya, yb = vs[:-1], vs[1:], ve[:-1], ve[1:]
        # at the piece ends
        best = float(max(np.minimum(np.minimum(xa, ya), inner).max(),
                         np.minimum(np.minimum(xb, yb), inner).max()))
        # inside a piece the value is at most this bound: look only where
        # it could beat the ends
        bound = np.minimum(np.minimum(np.maximum(xa, xb), np.maximum(ya, yb)),
                           inner)
        sel = np.flatnonzero(bound > best)
        if sel.size == 0:
            return best
        xa, ya, inner = xa[sel], ya[sel], inner[sel]
        dx, dy = xb[sel] - xa, yb[sel] - ya

        def f(s: np.ndarray) -> np.ndarray:
            s = np.clip(np.nan_to_num(s, nan=0.0, posinf=0.0, neginf=0.0),
                        0.0, 1.0)
            return np.minimum(np.minimum(xa + dx * s, ya + dy * s), inner)

        with np.errstate(divide="ignore", invalid="ignore"):
            kinks = ((ya - xa) / (dx - dy),    # start and end lines cross
                     (inner - xa) / dx,        # start line meets the inside
                     (inner - ya) / dy)        # end line meets the inside
        for s in kinks:
            best = max(best, float(f(s).max()))
        return best


def settled_max(t: Sequence[float], x: Sequence[float],
                hold_s: float = HOLD_S) -> float:
    """The largest level that x (linear between points) holds for hold_s:
    ``max over t0 of min(x(t), t0 <= t <= t0 + hold_s)``, exact for the
    piecewise-linear x.  The run must last at least ``hold_s``."""
    t = np.asarray(t, dtype=float)
    if np.shape(x) != t.shape:
        raise MeasError("settled_max: t and x differ in length")
    return SettleWindow(t, hold_s).max(x)


# ---------------------------------------------------------------- devices

@dataclass(frozen=True)
class DeviceStress:
    """Maxima of |vgs|, |vds|, |vgd| of one device (V), and when (s)."""

    name: str
    model: str
    kind: str
    raw: dict = field(hash=False)       # quantity -> V
    t_raw: dict = field(hash=False)     # quantity -> s of the raw maximum
    settled: dict = field(hash=False)   # quantity -> V

    def worst(self, settled: bool = False) -> tuple[str, float]:
        """(quantity, value) of the largest of the three."""
        table = self.settled if settled else self.raw
        q = max(QUANTITIES, key=lambda k: table[k])
        return q, table[q]


@dataclass(frozen=True)
class Violation:
    name: str
    kind: str
    quantity: str
    value: float
    limit: float


def device_stress(records: Sequence[Mos], waves: Mapping[str, np.ndarray],
                  hold_s: float = HOLD_S) -> list[DeviceStress]:
    """Raw and settled maxima of every device in ``records``."""
    records = list(records)
    if not records:
        raise MeasError("stress: no MOS devices given")
    t = _time(waves)
    volts: dict[str, np.ndarray] = {}
    missing = []
    for node in nodes_to_save(records) + [GROUND]:
        v = node_voltage(waves, node, t.size)
        if v is None:
            missing.append(node)
        elif v.shape != t.shape:
            raise MeasError(f"stress: node {node} has {v.size} points, time "
                            f"has {t.size}")
        elif not np.all(np.isfinite(v)):
            raise MeasError(f"stress: node {node} has non-finite values")
        else:
            volts[node] = v
    if missing:
        shown = ", ".join(missing[:20])
        more = f" and {len(missing) - 20} more" if len(missing) > 20 else ""
        raise MeasError(f"stress: {len(missing)} node(s) not in the waveforms: "
                        f"{shown}{more}")
    window = SettleWindow(t, hold_s)
    pairs: dict[tuple[str, str], tuple[float, float, float]] = {}

    def between(a: str, b: str) -> tuple[float, float, float]:
        """(raw max, its time, settled max) of |v(a) - v(b)|, once a pair
        (parallel devices share their nets)."""
        key = (a, b) if a <= b else (b, a)
        if key not in pairs:
            mag = np.abs(volts[a] - volts[b])
            k = int(np.argmax(mag))
            pairs[key] = (float(mag[k]), float(t[k]), window.max(mag))
        return pairs[key]

    out = []
    for m in records:
        if m.kind not in CLASSES:
            raise MeasError(f"stress: {m.name}: model {m.model} has no class")
        raw, t_raw, settled = {}, {}, {}
        for q, a, b in (("vgs", m.g, m.s), ("vds", m.d, m.s), ("vgd", m.g, m.d)):
            raw[q], t_raw[q], settled[q] = between(a, b)
        out.append(DeviceStress(m.name, m.model, m.kind, raw, t_raw, settled))
    return out


def worst(devices: Sequence[DeviceStress], kind: str,
          settled: bool = False) -> tuple[DeviceStress, str, float] | None:
    """(device, quantity, value) of the largest stress of the class, or None
    when the class has no device.  Ties go to the first in netlist order."""
    best = None
    for dev in devices:
        if dev.kind != kind:
            continue
        q, v = dev.worst(settled)
        if best is None or v > best[2]:
            best = (dev, q, v)
    return best


def gate_worst(devices: Sequence[DeviceStress],
               kind: str) -> tuple[DeviceStress, str, float] | None:
    """(device, quantity, value) of the largest raw |Vgs| or |Vgd| of the
    class, or None when the class has no device."""
    best = None
    for dev in devices:
        if dev.kind != kind:
            continue
        for q in ("vgs", "vgd"):
            if best is None or dev.raw[q] > best[2]:
                best = (dev, q, dev.raw[q])
    return best


def figures(devices: Sequence[DeviceStress]) -> dict:
    """``{lv,hv}_vmax_v``, ``{lv,hv}_vmax_settled_v``, ``{lv,hv}_vgs_max_v``
    and, for the report, ``*_device``, ``*_quantity`` (and ``*_t_s`` of the
    raw maxima) of the device that sets each.  A class with no device has no
    keys."""
    out: dict = {}
    for kind in CLASSES:
        g = gate_worst(devices, kind)
        if g is not None:
            dev, q, v = g
            out[f"{kind}_vgs_max_v"] = v
            out[f"{kind}_vgs_max_device"] = dev.name
            out[f"{kind}_vgs_max_quantity"] = q
            out[f"{kind}_vgs_max_t_s"] = dev.t_raw[q]
        for settled, tag in ((False, "vmax"), (True, "vmax_settled")):
            w = worst(devices, kind, settled)
            if w is None:
                continue
            dev, q, v = w
            out[f"{kind}_{tag}_v"] = v
            out[f"{kind}_{tag}_device"] = dev.name
            out[f"{kind}_{tag}_quantity"] = q
            if not settled:
                out[f"{kind}_{tag}_t_s"] = dev.t_raw[q]
    return out


def stress_figures(records: Sequence[Mos], waves: Mapping[str, np.ndarray],
                   hold_s: float = HOLD_S) -> dict:
    """``figures(device_stress(records, waves, hold_s))``."""
    return figures(device_stress(records, waves, hold_s))


def check(devices: Sequence[DeviceStress], limits: Mapping[str, float] = LIMITS,
          settled: bool = False) -> list[Violation]:
    """Every (device, quantity) above its class's limit, worst first.

    ``settled`` judges the settled maxima instead of the raw ones."""
    out = []
    for dev in devices:
        if dev.kind not in limits:
            raise MeasError(f"check: no limit for class {dev.kind}")
        table = dev.settled if settled else dev.raw
        for q in QUANTITIES:
            if table[q] > limits[dev.kind]:
                out.append(Violation(dev.name, dev.kind, q, table[q],
                                     limits[dev.kind]))
    out.sort(key=lambda v: v.value - v.limit, reverse=True)
    return out


# ---------------------------------------------------------------- switch lines

def rail_excursion(lines: Mapping[str, tuple[np.ndarray, np.ndarray, np.ndarray]]
                   ) -> tuple[str, float]:
    """(line, V) of the largest excursion of any line past its rails: for
    each line (v, low rail, high rail), all sampled alike, the largest of
    v - high and low - v over the run; negative when every line stays inside
    its rails."""
    if not lines:
        raise MeasError("rail_excursion: no lines given")
    best = None
    for name, (v, lo, hi) in lines.items():
        v, lo, hi = (np.asarray(x, dtype=float) for x in (v, lo, hi))
        if not (v.shape == lo.shape == hi.shape) or v.size == 0:
            raise MeasError(f"rail_excursion: {name}: line and rails differ "
                            f"in length")
        if not np.all(np.isfinite(v)):
            raise MeasError(f"rail_excursion: {name}: non-finite values")
        x = float(np.max(np.maximum(v - hi, lo - v)))
        if best is None or x > best[1]:
            best = (name, x)
    return best


# ---------------------------------------------------------------- command line

def run_records(run_dir: str | Path, leaves: Iterable[str] = ()) -> list[Mos]:
    """The MOS of a run folder: ``run.sp`` (title first) and ``cells.spice``."""
    run_dir = Path(run_dir)
    return read_mos([run_dir / "run.sp", run_dir / "cells.spice"], leaves)


def _report(devices: Sequence[DeviceStress], figs: dict, hold_s: float,
            stream) -> None:
    for kind in CLASSES:
        if f"{kind}_vmax_v" not in figs:
            print(f"stress: no {kind} device", file=stream)
            continue
        raw = (figs[f"{kind}_vmax_device"], figs[f"{kind}_vmax_quantity"],
               figs[f"{kind}_vmax_v"], figs[f"{kind}_vmax_t_s"])
        held = (figs[f"{kind}_vmax_settled_device"],
                figs[f"{kind}_vmax_settled_quantity"],
                figs[f"{kind}_vmax_settled_v"])
        print(f"stress: {kind} worst raw     {raw[0]} |{raw[1]}| = "
              f"{raw[2]:.4f} V at t = {raw[3]:.6g} s", file=stream)
        print(f"stress: {kind} worst settled {held[0]} |{held[1]}| = "
              f"{held[2]:.4f} V (held {hold_s * 1e9:g} ns)", file=stream)
        print(f"stress: {kind} worst gate    {figs[f'{kind}_vgs_max_device']} "
              f"|{figs[f'{kind}_vgs_max_quantity']}| = "
              f"{figs[f'{kind}_vgs_max_v']:.4f} V at t = "
              f"{figs[f'{kind}_vgs_max_t_s']:.6g} s", file=stream)
    for settled, tag in ((False, "raw"), (True, "settled")):
        bad = check(devices, LIMITS, settled)
        for v in bad[:10]:
            print(f"stress: over the {v.kind} limit ({tag}): {v.name} "
                  f"|{v.quantity}| = {v.value:.4f} V > {v.limit} V", file=stream)
        if len(bad) > 10:
            print(f"stress: ... {len(bad) - 10} more over the limit ({tag})",
                  file=stream)


class _Parser(argparse.ArgumentParser):
    """Usage errors are MeasError, so that they exit 1 like any other."""

    def error(self, message: str):
        raise MeasError(f"{self.prog}: {message}")


def main(argv: Sequence[str] | None = None) -> None:
    ap = _Parser(prog="python3 -m meas.stress",
                                 description="MOS terminal voltage stress")
    ap.add_argument("--nodes", action="store_true",
                    help="print the nodes a deck must save, one a line")
    ap.add_argument("--vectors", action="store_true",
                    help="with --nodes: print them as v(node)")
    ap.add_argument("--hold-ns", type=float, default=HOLD_S * 1e9,
                    help="hold time of the settled maximum, ns (default 20)")
    ap.add_argument("--leaf", action="append", default=[],
                    help="a cell without MOS to skip (repeatable)")
    ap.add_argument("run_dir")
    ap.add_argument("datfile", nargs="?")
    args = ap.parse_args(argv)

    records = run_records(args.run_dir, args.leaf)
    if args.nodes:
        if args.datfile is not None:
            raise MeasError("--nodes takes the run folder only")
        for node in nodes_to_save(records):
            print(f"v({node})" if args.vectors else node)
        return
    if args.datfile is None:
        raise MeasError("give RUN_DIR and DATFILE (or --nodes RUN_DIR)")
    dat = Path(args.datfile)
    if not dat.is_file() and not dat.is_absolute() \
            and (Path(args.run_dir) / dat).is_file():
        dat = Path(args.run_dir) / dat
    hold_s = args.hold_ns * 1e-9
    devices = device_stress(records, read_wrdata(dat), hold_s)
    figs = figures(devices)
    emit({k: v for k, v in figs.items()
          if k.endswith("_v") and k.split("_")[0] in CLASSES})
    _report(devices, figs, hold_s, sys.stderr)


if __name__ == "__main__":
    raise SystemExit(run(main))
