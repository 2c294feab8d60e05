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


def test_log_axis_with_limit_line(tmp_path):
    t, i = biphasic()
    v_mv = (np.cumsum(np.r_[0.0, np.diff(t) * i[1:]]) / 0.1e-6 + 1e4 * i) * 1e3
    v_mv[0] = 0.0  # an exact zero is left out, not an error
    path = plot_pulse(tmp_path / "log.png", t, v_mv, i, v_label="|v| [mV]",
                      v_log=True, v_limit=(1.0, "1 mV"))
    assert imread(path).shape[:2] == (500, 800)


def test_log_axis_refuses_all_zero(tmp_path):
    t, i = biphasic()
    with pytest.raises(MeasError, match="zero everywhere"):
        plot_pulse(tmp_path / "z.png", t, np.zeros_like(t), i, v_log=True)
