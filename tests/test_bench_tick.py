"""meas.bench_tick on synthetic waveforms: three cathodic-first one-tick pulses at
codes 15, 0 and 1, with a known extra anodic charge."""

import numpy as np
import pytest

from meas import MeasError
from meas.bench_tick import figures

from test_bench_scripts import EDGE, ramp_line

PER = 200e-6
CODES = (15, 0, 1)


def sweep(extra_q=0.0, codes=CODES):
    wc = [(k * PER + 52e-6, k * PER + 62e-6) for k in range(3)]
    wa = [(k * PER + 82e-6, k * PER + 92e-6) for k in range(3)]
    bp_t, bp_i = [0.0], [0.0]
    for c, a, code in zip(wc, wa, codes):
        amp = 5e-6 * code
        blip = extra_q / 1e-6
        bp_t += [c[0], c[0] + EDGE, c[1], c[1] + EDGE]
        bp_i += [0.0, -amp, -amp, 0.0]
        bp_t += [a[0], a[0] + EDGE, a[0] + 1e-6, a[0] + 1e-6 + EDGE, a[1], a[1] + EDGE]
        bp_i += [0.0, amp + blip, amp + blip, amp, amp, 0.0]
    bp_t.append(3 * PER)
    bp_i.append(0.0)
    t = np.unique(np.concatenate([np.linspace(0, 3 * PER, 30001), bp_t]))
    code = np.select([t < PER, t < 2 * PER], [codes[0], codes[1]], codes[2]).astype(float)
    return {"time": t, "iload": np.interp(t, bp_t, bp_i), "cath": ramp_line(t, wc),
            "anod": ramp_line(t, wa), "code": code}


def test_tick_known_charges():
    f = figures(sweep(extra_q=1e-12))
    # code 15: 750 pC a phase, 1 pC more anodic; code 1: 50 pC, 1 pC more
    assert f["qc_nc"] == pytest.approx(0.75, rel=1e-3)
    assert f["imbalance_signed_pct"] == pytest.approx(1 / 750 * 100, rel=1e-2)
    assert f["imbalance_pct"] == pytest.approx(1 / 750 * 100, rel=1e-2)
    assert f["imbalance_code1_pct"] == pytest.approx(2.0, rel=1e-2)
    assert f["imbalance_code1_abs_pct"] == pytest.approx(2.0, rel=1e-2)
    assert f["phase_us"] == pytest.approx(10.0, abs=1e-3)


def test_tick_wrong_code_order_fails():
    with pytest.raises(MeasError):
        figures(sweep(codes=(15, 1, 0)))
