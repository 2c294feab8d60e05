import numpy as np
import pytest

from meas import MeasError
from meas.wave import column, read_wrdata, scale

NAMES = ["time", "v(elec)", "i(vload)", "v(xchan.xcore.n1)"]


def write(path, names, rows):
    """Write a file the way ngspice wrdata does with wr_vecnames."""
    lines = []
    if names:
        lines.append(" " + "".join(f"{n:<18s}" for n in names))
    for row in rows:
        lines.append(" " + "".join(f"{x:.10e}  " for x in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def sample():
    t = np.array([0.0, 1e-9, 2.5e-9, 1e-6, 1.7e-5])
    return np.column_stack([t, -0.8 * t / t[-1], -75e-6 * np.ones_like(t),
                            np.linspace(-1.5, 0.3, t.size)])


def test_round_trip(tmp_path):
    rows = sample()
    data = read_wrdata(write(tmp_path / "w.txt", NAMES, rows))
    assert list(data) == NAMES
    for k, name in enumerate(NAMES):
        np.testing.assert_allclose(data[name], rows[:, k], rtol=1e-10)
    np.testing.assert_array_equal(scale(data), data["time"])


def test_headerless_with_names(tmp_path):
    rows = sample()
    data = read_wrdata(write(tmp_path / "w.txt", None, rows), names=NAMES)
    np.testing.assert_allclose(data["i(vload)"], rows[:, 2])


def test_headerless_without_names(tmp_path):
    with pytest.raises(MeasError, match="no header"):
        read_wrdata(write(tmp_path / "w.txt", None, sample()))


def test_header_differs_from_names(tmp_path):
    path = write(tmp_path / "w.txt", NAMES, sample())
    with pytest.raises(MeasError, match="differs"):
        read_wrdata(path, names=["time", "v(a)", "v(b)", "v(c)"])


def test_missing_and_empty(tmp_path):
    with pytest.raises(MeasError, match="not found"):
        read_wrdata(tmp_path / "none.txt")
    (tmp_path / "e.txt").write_text("\n  \n")
    with pytest.raises(MeasError, match="empty"):
        read_wrdata(tmp_path / "e.txt")
    write(tmp_path / "h.txt", NAMES, [])
    with pytest.raises(MeasError, match="no data rows"):
        read_wrdata(tmp_path / "h.txt")


def test_ragged(tmp_path):
    path = write(tmp_path / "w.txt", NAMES, sample())
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match=r"w.txt:4: ragged"):
        read_wrdata(path)


@pytest.mark.parametrize("bad, match", [("nan", "non-finite"),
                                        ("inf", "non-finite"),
                                        ("-Inf", "non-finite"),
                                        ("1.0e-3x", "non-numeric")])
def test_bad_values(tmp_path, bad, match):
    path = write(tmp_path / "w.txt", NAMES, sample())
    lines = path.read_text().splitlines()
    tokens = lines[2].split()
    tokens[1] = bad
    lines[2] = " ".join(tokens)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match=match):
        read_wrdata(path)


@pytest.mark.parametrize("k", [2, 3])
def test_non_monotonic_scale(tmp_path, k):
    rows = sample()
    rows[k, 0] = rows[k - 1, 0] if k == 2 else rows[k - 2, 0] / 2
    with pytest.raises(MeasError, match="not strictly increasing"):
        read_wrdata(write(tmp_path / "w.txt", NAMES, rows))


def test_descending_sweep_allowed_when_asked(tmp_path):
    rows = sample()[::-1]
    path = write(tmp_path / "w.txt", ["v-sweep", "v(elec)", "i(vload)", "v(n)"],
                 rows)
    with pytest.raises(MeasError):
        read_wrdata(path)
    assert read_wrdata(path, check_scale=False)["v-sweep"][0] == rows[0, 0]


def test_duplicate_names(tmp_path):
    path = write(tmp_path / "w.txt", ["time", "v(a)", "v(a)", "v(b)"], sample())
    with pytest.raises(MeasError, match="duplicate"):
        read_wrdata(path)


def test_missing_column_lists_names(tmp_path):
    data = read_wrdata(write(tmp_path / "w.txt", NAMES, sample()))
    assert column(data, "v(elec)") is data["v(elec)"]
    with pytest.raises(MeasError, match=r"V\(ELEC\).*available: time, v\(elec\)"):
        column(data, "V(ELEC)")
