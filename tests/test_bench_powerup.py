"""meas.bench_powerup refuses a run whose electrode did not start where the deck set it."""

import numpy as np
import pytest

from meas import MeasError
from meas.bench_powerup import figures

from test_bench_scripts import biphasic_columns


def test_start_kept():
    d = biphasic_columns()
    d["vcap"] = 0.5 * np.exp(-d["time"] / 2e-6)
    assert figures(d)["vcap_t0_mv"] == pytest.approx(500.0)


def test_lost_ic_fails():
    # a failed operating point dropped the .ic: the capacitor starts near 0 V, and its
    # voltage at the first phase would pass the drain row for the wrong reason
    d = biphasic_columns()
    d["vcap"] = 5e-3 * np.exp(-d["time"] / 2e-6)
    with pytest.raises(MeasError, match="starts at 5 mV"):
        figures(d)
