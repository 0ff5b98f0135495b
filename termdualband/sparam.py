"""Two-port figures from the Touchstone file that ngspice's wrs2p writes."""
from pathlib import Path

import numpy as np

from . import MeasureError
from .bands import F1, F2, REL, at, points, worst

MU_SPAN = (0.1e9, 12e9)  # also the span of the input's real part, Hz
Z0 = 50.0  # reference impedance of the ports, ohm
REJECT_AT = 3.7e9


def read(path):
    """Frequencies (Hz) and S-parameters (n, 2, 2) of a 2-port Touchstone file on Z0."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    import skrf  # only this bench needs it

    try:
        net = skrf.Network(str(path))
    except Exception as err:  # skrf raises whatever its parser meets
        raise MeasureError(f"{path}: not a readable Touchstone file ({err})") from None
    if net.s.shape[1:] != (2, 2) or len(net.f) < 2:
        raise MeasureError(f"{path}: not a 2-port sweep (shape {net.s.shape})")
    if not np.all(np.isfinite(net.s)):
        raise MeasureError(f"{path}: S-parameters hold NaN or infinite values")
    if not np.allclose(net.z0, Z0):
        raise MeasureError(f"{path}: reference impedance {net.z0[0, 0].real:g} ohm, not {Z0:g} ohm")
    return net.f, net.s


def db(x):
    """dB of |x|; zero gives -inf, which the post step refuses as a figure."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


def mu(s):
    """Edwards-Sinsky stability factor mu, seen from port 1."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    return (1 - abs(s11)**2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))


def input_resistance(s11, z0=Z0):
    """Real part of the input impedance that S11 gives on the reference z0."""
    return np.real(z0 * (1 + s11) / (1 - s11))


def measure(f, s, what="S-parameters"):
    s11, s21, s12, s22 = db(s[:, 0, 0]), db(s[:, 1, 0]), db(s[:, 0, 1]), db(s[:, 1, 1])
    lo, hi = MU_SPAN
    if not (f[0] <= lo * (1 + REL) and f[-1] >= hi * (1 - REL)):
        raise MeasureError(f"{what}: sweep {f[0] / 1e9:g}-{f[-1] / 1e9:g} GHz does not cover "
                           f"{lo / 1e9:g}-{hi / 1e9:g} GHz")
    inside = (f >= lo * (1 - REL)) & (f <= hi * (1 + REL))
    m = mu(s[inside])
    worst_at = np.argmin(m)
    rezin = input_resistance(s[inside, 0, 0])
    lowest_at = np.argmin(rezin)
    figures = {
        "s21_min_db": worst(f, s21, np.min, what + " S21"),
        "s11_max_db": worst(f, s11, np.max, what + " S11"),
        "mu_min": float(m[worst_at]),
        "mu_min_ghz": float(f[inside][worst_at] / 1e9),
        "rejection_3g7_db": at(f, s21, F1, what) - at(f, s21, REJECT_AT, what),
    }
    figures.update(points(f, s21, "s21", what + " S21"))
    for name, curve in (("s11", s11), ("s22", s22), ("s12", s12)):
        for tag, f0 in (("2g44", F1), ("5g25", F2)):
            figures[f"{name}_{tag}_db"] = at(f, curve, f0, f"{what} {name.upper()}")
    figures["rezin_min_ohm"] = float(rezin[lowest_at])
    figures["rezin_min_ghz"] = float(f[inside][lowest_at] / 1e9)
    return figures


def figures(path):
    return measure(*read(path), what=str(path))
