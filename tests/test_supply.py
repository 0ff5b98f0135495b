import numpy as np
import pytest

from signals import unequal_steps
from termdualband import MeasureError
from termdualband.supply import figures, measure


def record(stop=3.2e-6, sign=-1.0):
    """i(vdd): 20 mA at start-up, then 4 to 6 mA rising linearly across 0.8-1.0 us (mean 5 mA),
    then 1 to 3 uA across 2.8-3.0 us (mean 2 uA); negative when delivered."""
    t = unequal_steps(stop, 7e-9)
    i = np.where(t < 0.5e-6, 20e-3, 4e-3 + 2e-3 * (t - 0.8e-6) / 0.2e-6)
    i = np.where(t > 2.5e-6, 1e-6 + 2e-6 * (t - 2.8e-6) / 0.2e-6, i)
    return t, sign * i


def test_window_averages():
    got = measure(*record())
    assert got["idd_ma"] == pytest.approx(5.0, rel=1e-9)
    assert got["ipd_ua"] == pytest.approx(2.0, rel=1e-9)


def test_windows_are_arguments():
    got = measure(*record(), idd_window=(0.6e-6, 0.8e-6), ipd_window=(2.9e-6, 3.0e-6))
    assert got["idd_ma"] == pytest.approx(3.0, rel=1e-9)
    assert got["ipd_ua"] == pytest.approx(2.5, rel=1e-9)


def test_absorbed_current_is_negative():
    assert measure(*record(sign=1.0))["idd_ma"] == pytest.approx(-5.0, rel=1e-9)


def test_record_ending_early_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        measure(*record(stop=2.9e-6))


def test_window_without_samples_fails():
    t = np.array([0.0, 0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6])
    with pytest.raises(MeasureError, match="no data"):
        measure(t, -np.ones_like(t))


def test_file(write):
    t, i = record()
    assert figures(write("supply.txt", {"time": t, "i(vdd)": i}))["idd_ma"] == pytest.approx(5.0)
    with pytest.raises(MeasureError, match=r"no column 'i\(vdd\)'"):
        figures(write("supply.txt", {"time": t, "i(vvdd)": i}))
