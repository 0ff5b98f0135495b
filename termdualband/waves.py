"""Time-domain read-outs on ngspice's unequal time steps."""
import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError

REL = 1e-9  # slack on window edges against the printed time


def window(t, y, t0, t1, what):
    """Samples of y over [t0, t1] with both edges interpolated in."""
    slack = REL * abs(t1)
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"{what}: window {t0:g}-{t1:g} s is outside the record "
                           f"{t[0]:g}-{t[-1]:g} s")
    if not np.any((t >= t0) & (t <= t1)):
        raise MeasureError(f"{what}: no data in window {t0:g}-{t1:g} s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tw, yw


def mean(t, y, t0, t1, what):
    """Time average of y over [t0, t1] by the trapezoid rule."""
    tw, yw = window(t, y, t0, t1, what)
    return float(np.trapezoid(yw, tw) / (t1 - t0))


def resample(t, y, grid):
    """y on the given grid through a cubic spline of the samples."""
    first = max(np.searchsorted(t, grid[0]) - 3, 0)
    last = np.searchsorted(t, grid[-1]) + 3
    t, y = t[first:last], y[first:last]
    rising = np.concatenate((np.diff(t) > 0, [True]))  # a repeated time point keeps its last value
    return CubicSpline(t[rising], y[rising])(grid)


def whole_periods(freq, length, what):
    periods = freq * length
    if abs(periods - round(periods)) > 1e-6 * periods or round(periods) < 1:
        raise MeasureError(f"{what}: {length:g} s holds {periods:.4f} periods of "
                           f"{freq / 1e9:g} GHz, not a whole number")
    return round(periods)


def amplitude(t, y, freq, t0, t1, what, n=2 ** 14):
    """Peak amplitude of the component of y at freq over [t0, t1] (whole periods)."""
    whole_periods(freq, t1 - t0, what)
    window(t, y, t0, t1, what)
    grid = t0 + (t1 - t0) * np.arange(n) / n
    return float(abs(2 / n * np.sum(resample(t, y, grid) * np.exp(-2j * np.pi * freq * grid))))
