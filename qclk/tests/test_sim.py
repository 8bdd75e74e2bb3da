"""ngspice file and figure tests"""

import numpy as np
import pytest

from qclk import sim

GOOD = """ 0.000000e+00  1.000000e-01  0.000000e+00  7.000000e-01
 1.000000e-12  2.000000e-01  1.000000e-12  6.500000e-01
 2.000000e-12  3.000000e-01  2.000000e-12  6.000000e-01
"""


def write(folder, text):
    path = folder / "out.txt"
    path.write_text(text)
    return path


def test_read_wrdata_parses_a_good_file(tmp_path):
    data = sim.read_wrdata(write(tmp_path, GOOD), ["v(a)", "v(b)"])
    np.testing.assert_allclose(data["time"], [0.0, 1e-12, 2e-12])
    np.testing.assert_allclose(data["v(a)"], [0.1, 0.2, 0.3])
    np.testing.assert_allclose(data["v(b)"], [0.7, 0.65, 0.6])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(sim.SimError, match="not written"):
        sim.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text", [
    "",
    GOOD.splitlines()[0] + "\n",
    GOOD + " 3.000000e-12  4.0e-01\n",
    GOOD.replace("2.000000e-01", "2.0000#0e-01"),
    GOOD.replace("6.000000e-01", "garbage"),
], ids=["empty", "one-row", "cut-short", "mangled-number", "text"])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_refuses_a_garbled_file(tmp_path, text):
    with pytest.raises((sim.SimError, ValueError)):
        sim.read_wrdata(write(tmp_path, text), ["v(a)", "v(b)"])


def test_read_wrdata_refuses_the_wrong_column_count(tmp_path):
    with pytest.raises(sim.SimError, match="columns"):
        sim.read_wrdata(write(tmp_path, GOOD), ["v(a)"])


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_read_wrdata_refuses_values_that_are_not_finite(tmp_path, value):
    with pytest.raises((sim.SimError, ValueError)):
        sim.read_wrdata(write(tmp_path, GOOD.replace("6.500000e-01", value)), ["v(a)", "v(b)"])


def test_figure_prints_name_equals_value(capsys):
    sim.figure("f_min_ghz", 3.91234567)
    assert capsys.readouterr().out == "f_min_ghz = 3.91235\n"


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf, None])
def test_figure_refuses_a_value_that_is_not_finite(capsys, value):
    with pytest.raises(sim.SimError):
        sim.figure("lock_ps", value)
    assert capsys.readouterr().out == ""


def test_read_wrdata_drops_a_repeated_time_point(tmp_path):
    text = "0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n1e-12 0.3 1e-12 0.4\n2e-12 0.5 2e-12 0.6\n"
    data = sim.read_wrdata(write(tmp_path, text), ["a", "b"])
    assert list(data["time"]) == [0, 1e-12, 2e-12]
    assert list(data["b"]) == [0.2, 0.4, 0.6]


def test_read_wrdata_refuses_time_going_backwards(tmp_path):
    text = "0 0.1 0 0.2\n2e-12 0.3 2e-12 0.4\n1e-12 0.5 1e-12 0.6\n"
    with pytest.raises(sim.SimError):
        sim.read_wrdata(write(tmp_path, text), ["a", "b"])
