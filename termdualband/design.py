"""Design equations of the dual-band networks, at the band centres w1 and w2."""
import numpy as np

from .bands import F1, F2

W1 = 2 * np.pi * F1
W2 = 2 * np.pi * F2


def _physical(*values):
    if not all(v > 0 for v in values):
        raise ValueError(f"no physical solution: {values}")
    return values


def dual_resonance(c, fn, w1=W1, w2=W2):
    """Coil L and notch Ln || Cn (resonant at fn) in series with c, the loop reactance zero
    in both bands:

        w L + w Ln / (1 - w^2 / wn^2) = 1 / (w c)    at w = w1 and w = w2
        Cn = 1 / (wn^2 Ln)

    Linear in L and Ln. Returns (L, Ln, Cn).
    """
    wn = 2 * np.pi * fn
    l, ln = np.linalg.solve([[w, w / (1 - w**2 / wn**2)] for w in (w1, w2)],
                            [1 / (w * c) for w in (w1, w2)])
    return _physical(l, ln, 1 / (wn**2 * ln))


def input_notch(ct, fn):
    """Gate loop: (Lt, Ln, Cn) with Lt = Lg + Ls, against the series capacitance Ct."""
    return dual_resonance(ct, fn)


def drain_branch(cd, fo):
    """Drain: (Ld, Lo, Co), the coil Ld and the notch Lo || Co against the drain capacitance Cd."""
    return dual_resonance(cd, fo)


def notch_reactance(w, lx, cx):
    """X(w) = w Lx / (1 - w^2 Lx Cx) of Lx || Cx."""
    return w * lx / (1 - w**2 * lx * cx)


def output_notch(x0, w1=W1, w2=W2):
    """Series notch Lx || Cx with X(w1) = +x0 and X(w2) = -x0. With b = Lx Cx:

        w1 Lx + x0 w1^2 b =  x0
        w2 Lx - x0 w2^2 b = -x0

    Linear in Lx and b; its resonance 1 / sqrt(b) is sqrt(w1 w2). Returns (Lx, Cx).
    """
    lx, b = np.linalg.solve([[w1, x0 * w1**2], [w2, -x0 * w2**2]], [x0, -x0])
    return _physical(lx, b / lx)


def coil(l, w1=W1, w2=W2):
    """(Rs, Rp) of a coil L: series and parallel losses for a Q near 10 in both bands."""
    return 0.1 * l * w1 * w2 / (w1 + w2), 10 * l * (w1 + w2)
