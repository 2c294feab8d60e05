import numpy as np
import pytest
from matplotlib.image import imread

from meas import MeasError
from meas.plots import plot_pulse

from conftest import ANOD, CATH, biphasic, logic_line


def test_plot_size(tmp_path):
    t, i = biphasic()
    v_elec = np.cumsum(np.r_[0.0, np.diff(t) * i[1:]]) / 0.1e-6 + 1e4 * i
    _, cath = logic_line([CATH])
    tl, anod = logic_line([ANOD])
    logic = {"cath_en": np.interp(t, tl, cath), "anod_en": np.interp(t, tl, anod)}
    path = plot_pulse(tmp_path / "pulse.png", t, v_elec, i, logic,
                      title="synthetic", xlim=(0.0, 250e-6))
    assert imread(path).shape[:2] == (500, 800)
    path = plot_pulse(tmp_path / "bare.png", t * 20, v_elec, i)
    assert imread(path).shape[:2] == (500, 800)


def test_plot_refuses_mismatched_lengths(tmp_path):
    t, i = biphasic()
    with pytest.raises(MeasError, match="cath_en"):
        plot_pulse(tmp_path / "p.png", t, i, i, {"cath_en": i[:-1]})
