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

    Linear in L and Ln. c may also be given for each band, (c at w1, c at w2). Returns
    (L, Ln, Cn).
    """
    wn = 2 * np.pi * fn
    c1, c2 = np.broadcast_to(c, 2)
    l, ln = np.linalg.solve([[w, w / (1 - w**2 / wn**2)] for w in (w1, w2)],
                            [1 / (w1 * c1), 1 / (w2 * c2)])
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


# Kit values at typical: cap_cmim per area, rppd sheet and each end's contact (rzspec / w)
CMIM = 1.5e-3  # F/m2
RPPD_SHEET = 260.0  # ohm/sq
RPPD_END = 35e-6  # ohm m
RPPD_WIDEN = 6e-9  # m, drawn to effective width


def mim_side(c):
    """Side of a square cap_cmim of capacitance c, in m."""
    return float(np.sqrt(c / CMIM))


def mim_capacitance(side):
    return CMIM * side**2


def rppd_resistance(length, width):
    """R = Rsh l / (w + dw) + 2 Rend / w of an rppd resistor."""
    return RPPD_SHEET * length / (width + RPPD_WIDEN) + 2 * RPPD_END / width


def rppd_length(r, width):
    """Length of an rppd resistor of the given width for the resistance r."""
    return float(_physical((r - 2 * RPPD_END / width) * (width + RPPD_WIDEN) / RPPD_SHEET)[0])


def gate_capacitance(cgs, cgd, gain, wiring=0.0, cdc=np.inf):
    """Whole capacitance at the gate of a common-source stage of voltage gain A (v(drain) over
    vgs), with the wiring Cw on the far side of the DC block Cdc referred to the gate:

        Cg0 = Cgs + Cgd (1 + A)
        Cg  = Cg0 + Cw (1 + Cg0 / Cdc)
    """
    cg0 = cgs + cgd * (1 + np.asarray(gain))
    return cg0 + wiring * (1 + cg0 / cdc)


def input_resistance(gm, ls, cgs, cgd, a1, cg):
    """Real part of the current-reuse version's input, with the Miller capacitance at g1:

        Re Zin = gm Ls (Cgs + A1 Cgd) / Cg^2

    A1 is v(d1) / (v(g1) - v(src)), as the sparam bench prints it. The drain follows vgs rather
    than the gate, so the Miller current A1 Cgd vgs takes its share of the degeneration's real
    part as Cgs does. Only Cgd itself is a plain shunt. With Cgs alone in the numerator, Ls
    would come out three to four times too large.
    """
    return gm * ls * (cgs + a1 * cgd) / cg**2


def degeneration(gm, cgs, cgd, a1, cg, r=50.0):
    """Ls for Re Zin = r: Ls = r Cg^2 / (gm (Cgs + A1 Cgd))."""
    return r * cg**2 / (gm * (cgs + a1 * cgd))


def input_loop(gm, cgs, cgd, a1, cdc, wiring, fn, r=50.0):
    """Input of the current-reuse version: (Ls, Lg, Ln, Cn).

        Cg0 = Cgs + Cgd (1 + A1)
        Ct  = Cdc Cg0 / (Cdc + Cg0) + Cw
        Ls  = degeneration(..., Cg), Cg from gate_capacitance with Cw and Cdc
        (Lg, Ln, Cn) = input_notch(Ct, fn)

    Ls is not in the series loop here, so the gate coil takes the whole Lt.
    """
    cg0 = gate_capacitance(cgs, cgd, a1)
    cg = gate_capacitance(cgs, cgd, a1, wiring, cdc)
    ls = degeneration(gm, cgs, cgd, a1, cg, r)
    ct = cdc * cg0 / (cdc + cg0) + wiring
    return (ls, *input_notch(ct, fn))


def interstage_capacitance(cdb, cgd, a1, cc, cg3, wiring=0.0, cm=np.inf):
    """Capacitance of the interstage loop, from d1 through the network to m and back through Cm:

        Cd1 = Cdb + Cgd (1 + 1 / A1) + Cc Cg3 / (Cc + Cg3) + Cw
        C   = Cd1 Cm / (Cd1 + Cm)

    Cg3 is M3's gate with its own Miller term, gate_capacitance(Cgs3, Cgd3, A3). With A3 given
    for each band, C is too.
    """
    cd1 = cdb + cgd * (1 + 1 / a1) + cc * cg3 / (cc + cg3) + wiring
    return 1 / (1 / cd1 + 1 / cm)


def coil_impedance(l, w):
    """Z(w) of the lumped coil of coil(): Rs in series with L, Rp across both."""
    rs, rp = coil(l)
    return 1 / (1 / (1j * w * l + rs) + 1 / rp)


def interstage_loss(l1, lq, cq, w):
    """Parallel loss of the interstage network, L1 in series with Lq || Cq, at w:

        Z  = Z(L1) + 1 / (1 / Z(Lq) + j w Cq)
        Rp = 1 / Re(1 / Z)
    """
    z = coil_impedance(l1, w) + 1 / (1 / coil_impedance(lq, w) + 1j * w * cq)
    return float(1 / (1 / z).real)


def first_stage_gain(gm, rd, rp, ro=np.inf):
    """A1 = gm R at a band centre, R = Rd || Rp || ro."""
    return gm / (1 / rd + 1 / rp + 1 / ro)


def damping(gm, a1, rp, ro=np.inf):
    """Rd for first_stage_gain = A1: Rd = 1 / (gm / A1 - 1 / Rp - 1 / ro). Give the higher Rp of
    the two bands, where A1 is highest."""
    return float(_physical(1 / (gm / a1 - 1 / rp - 1 / ro))[0])
