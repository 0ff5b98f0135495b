"""The two bands of the amplifier, and read-outs of a curve on a frequency grid."""
import numpy as np

from . import MeasureError

F1 = 2.44e9  # centre of the lower band, Hz
F2 = 5.25e9  # centre of the upper band, Hz
BANDS = ((2.40e9, 2.48e9), (5.15e9, 5.35e9))
POINTS = {"2g40": 2.40e9, "2g44": 2.44e9, "2g48": 2.48e9,
          "5g15": 5.15e9, "5g25": 5.25e9, "5g35": 5.35e9}
MIN_POINTS = 3
REL = 1e-6  # ngspice prints 7 digits: a grid point this close to an edge lies on it


def at(f, y, f0, what):
    """y at f0, linearly interpolated on the grid f; f0 outside the grid is an error."""
    if not f[0] * (1 - REL) <= f0 <= f[-1] * (1 + REL):
        raise MeasureError(f"{what}: {f0 / 1e9:g} GHz is outside the grid "
                           f"{f[0] / 1e9:g}-{f[-1] / 1e9:g} GHz")
    return float(np.interp(f0, f, y))


def span(f, y, lo, hi, what):
    """Values of y over [lo, hi], both edges included; fewer than 3 grid points is an error."""
    inside = (f >= lo * (1 - REL)) & (f <= hi * (1 + REL))
    if inside.sum() < MIN_POINTS:
        raise MeasureError(f"{what}: {inside.sum()} frequency points in "
                           f"{lo / 1e9:g}-{hi / 1e9:g} GHz, need {MIN_POINTS}")
    return np.concatenate(([at(f, y, lo, what)], y[inside], [at(f, y, hi, what)]))


def worst(f, y, pick, what):
    """pick (np.min or np.max) of y over both bands."""
    return float(pick([pick(span(f, y, lo, hi, what)) for lo, hi in BANDS]))


def points(f, y, prefix, what):
    """y at the band edges and centres, as figures named prefix_2g40_db and so on."""
    return {f"{prefix}_{tag}_db": at(f, y, f0, what) for tag, f0 in POINTS.items()}
