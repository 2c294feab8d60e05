import math

import numpy as np
import pytest

from meas import MeasError
from meas.report import emit, format_figure, run


def test_emit_six_significant_digits(capsys):
    emit({"imbalance_pct": 0.123456789, "qc_nc": np.float64(7.4625),
          "ifs_cathodic_ua": 75, "residual_mv": -1.234567e-5})
    assert capsys.readouterr().out.splitlines() == [
        "imbalance_pct = 0.123457", "qc_nc = 7.4625",
        "ifs_cathodic_ua = 75", "residual_mv = -1.23457e-05"]


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None,
                                 np.float64("nan"), "1.0", True])
def test_emit_refuses_and_prints_nothing(capsys, bad):
    with pytest.raises(MeasError):
        emit({"qc_nc": 7.46, "imbalance_pct": bad})
    assert capsys.readouterr().out == ""


def test_bad_name():
    with pytest.raises(MeasError, match="name"):
        format_figure("imbalance pct", 1.0)


def test_run_exit_status(capsys):
    def ok():
        emit({"x": 1.0})

    def fails():
        raise MeasError("edges: line never reaches 0.6 V")

    assert run(ok) == 0
    assert run(fails) == 1
    captured = capsys.readouterr()
    assert captured.out == "x = 1\n"
    assert "line never reaches" in captured.err
