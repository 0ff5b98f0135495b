"""Behavioural model of the dual-band LNA: S-parameters, noise figure and IIP3 against frequency.

The amplifier is written as the nodal equations of its small-signal circuit, Y(w) v = i, with
every branch stamped from its own law:

  passive branch a-b      i = Y(w) (va - vb), noise current density 4 k T Re Y(w)
  coil                    Y = 1 / (Rs + j w L) + 1 / Rp          (the project's lumped coil)
  capacitor               Y = j w C
  MOS (effective d, g, s, b after any drain-source swap)
                          i_d = gm (vg - vs) + gmb (vb - vs) + gds (vd - vs)
                          Cgs, Cgd, Cgb, Cdb and Csb as branches, overlaps and junctions included
                          channel noise: a current between d and s of density Sid (the kit's
                          thermal noise at the operating point, Sid = 4 k T gamma gm)

Node 0 is AC ground: vss, vdd and every net of the core outside CORE_NETS. Port 1 (rfin) is
driven by a source of EMF Vs behind Rs = 50 ohm, written as a Norton current Vs / Rs with 1 / Rs
to ground, and port 2 (rfout) is loaded by 50 ohm. With Z = Y^-1 of the terminated circuit:

  S21 = 2 Z[out, in] / Rs        S11 = 2 Z[in, in] / Rs - 1
  S12 = 2 Z[in, out] / Rs        S22 = 2 Z[out, out] / Rs - 1
  F   = 1 + sum_k Sk |Z[out, a_k] - Z[out, b_k]|^2 / ((4 k T0 / Rs) |Z[out, in]|^2)

with the source resistor at T0 = 290 K and the load noiseless, as the noise bench measures.

IIP3 comes from the method of nonlinear currents on the same network. The drain current of M1
and of M2 is expanded about its operating point in its own gate-source and drain-source
voltages x and y:

  i = gm x + gds y + k2g x^2 + k11 x y + k2d y^2 + k3g x^3 + k21 x^2 y + k12 x y^2 + k3d y^3

The linear terms are already in Y. Two tones of EMF E each at f1 and f2 give the first-order
node voltages. The second-order terms turn them into currents at f1 + f2, f2 - f1, 2 f1 and
2 f2, which are injected between each device's drain and source and solved with Y at those
frequencies. The third-order terms, and the first- and second-order voltages mixed through the
second-order terms, then give currents at 2 f1 - f2 and 2 f2 - f1, solved the same way. With
phasors A and B at f1 and f2, x^2 holds A B at f1 + f2, A* B at f2 - f1 and A^2 / 2 at 2 f1, and
x^3 holds (3/4) A^2 B* at 2 f1 - f2. The products are exactly cubic in E, so one solution at
E = 1 V gives the intercept in closed form.

The same method gives the compression of a tone by its own level and by a tone in the other
band. With EMFs A at f1 and B at f2, the output line at f1 is

  H1 A + S A |A|^2 + C A |B|^2

where S and C come from the third-order currents at f1 itself, solved once with B = 0 (S alone)
and once with A = B = 1 V (S + C). The gain at f1 falls by 1 dB where |1 + r E^2| = 10^(-1/20),
with r = S / H1 and E = |A| for compression, or r = C / H1 and E = |B| for the desense of a weak
tone at f1. Here the second-order lines include DC, solved at DC_HZ because the coils short and
the capacitors open the network at 0 Hz.

The devices' charges (Cgs, Cgd and the junctions) are kept linear, the bulk terms beyond gmb are
not expanded, and the switches, the mirror and every passive element stay linear.
"""
from dataclasses import dataclass
from itertools import product

import numpy as np

from . import MeasureError

K = 1.380649e-23  # Boltzmann constant, J/K
T0 = 290.0  # reference temperature of the noise figure, K
RS = 50.0  # port impedance, ohm
DC_HZ = 1e3  # where the DC line of a second-order current is solved
GROUND = "0"


@dataclass
class Coil:
    """The project's lumped coil: L in series with Rs, all in parallel with Rp."""
    l: float
    rs: float
    rp: float

    def admittance(self, w):
        return 1 / (self.rs + 1j * w * self.l) + 1 / self.rp


@dataclass
class Capacitor:
    c: float

    def admittance(self, w):
        return 1j * w * self.c


@dataclass
class Resistor:
    r: float

    def admittance(self, w):
        return np.full_like(w, 1 / self.r, dtype=complex)


@dataclass
class Mos:
    """Small-signal MOS in its effective orientation (drain the terminal that sinks ids)."""
    name: str
    d: str
    g: str
    s: str
    b: str
    gm: float
    gmb: float
    gds: float
    cgs: float  # intrinsic plus overlap
    cgd: float  # intrinsic plus overlap
    cgb: float
    cdb: float  # intrinsic plus drain junction
    csb: float  # intrinsic plus source junction
    sid: float  # drain thermal noise current density, A^2/Hz


class Network:
    """Branches of a small-signal circuit on named nodes, 0 being AC ground."""

    def __init__(self, temp_k):
        self.temp_k = temp_k
        self.nodes = []
        self.branches = []  # (a, b, element, noisy)
        self.sources = []  # voltage-controlled currents (out+, out-, ctrl+, ctrl-, g)
        self.noise = []  # extra noise currents (a, b, density)

    def node(self, name):
        if name != GROUND and name not in self.nodes:
            self.nodes.append(name)

    def branch(self, a, b, element, noisy=True):
        self.node(a)
        self.node(b)
        self.branches.append((a, b, element, noisy))

    def vccs(self, p, n, cp, cn, g):
        """Current g (v_cp - v_cn) flowing from p through the source to n."""
        for name in (p, n, cp, cn):
            self.node(name)
        self.sources.append((p, n, cp, cn, g))

    def mos(self, m):
        self.vccs(m.d, m.s, m.g, m.s, m.gm)
        self.vccs(m.d, m.s, m.b, m.s, m.gmb)
        # the channel's noise is sid, so its output conductance is stamped noiseless
        self.branch(m.d, m.s, Resistor(1 / m.gds), noisy=False)
        for a, b, c in ((m.g, m.s, m.cgs), (m.g, m.d, m.cgd), (m.g, m.b, m.cgb),
                        (m.d, m.b, m.cdb), (m.s, m.b, m.csb)):
            self.branch(a, b, Capacitor(c))
        self.noise.append((m.d, m.s, m.sid))

    def matrix(self, w, ports=()):
        """Y(w) as an array (frequency, node, node), with 1 / Rs added at each port node."""
        index = {name: k for k, name in enumerate(self.nodes)}
        y = np.zeros((len(w), len(self.nodes), len(self.nodes)), complex)

        def add(row, col, value):
            if row != GROUND and col != GROUND:
                y[:, index[row], index[col]] += value

        for a, b, element, _ in self.branches:
            value = element.admittance(w)
            add(a, a, value)
            add(b, b, value)
            add(a, b, -value)
            add(b, a, -value)
        for p, n, cp, cn, g in self.sources:
            add(p, cp, g)
            add(p, cn, -g)
            add(n, cp, -g)
            add(n, cn, g)
        for port in ports:
            add(port, port, 1 / RS)
        return y, index

    def noise_sources(self, w):
        """(a, b, density) of every noise current: passive branches at 4 k T Re Y, then the rest."""
        found = []
        for a, b, element, noisy in self.branches:
            if not noisy:
                continue
            density = 4 * K * self.temp_k * np.real(element.admittance(w))
            if np.any(density > 0):
                found.append((a, b, density))
        return found + [(a, b, np.full_like(w, s, dtype=float)) for a, b, s in self.noise]


@dataclass
class Response:
    f: np.ndarray
    s: np.ndarray  # (frequency, 2, 2)
    nf_db: np.ndarray


def solve(net, f, port_in, port_out):
    """S-parameters and noise figure at frequencies f."""
    f = np.asarray(f, float)
    w = 2 * np.pi * f
    y, index = net.matrix(w, (port_in, port_out))
    z = np.linalg.inv(y)
    i, o = index[port_in], index[port_out]
    s = np.empty((len(f), 2, 2), complex)
    s[:, 0, 0] = 2 * z[:, i, i] / RS - 1
    s[:, 0, 1] = 2 * z[:, i, o] / RS
    s[:, 1, 0] = 2 * z[:, o, i] / RS
    s[:, 1, 1] = 2 * z[:, o, o] / RS - 1

    def transfer(a):
        return np.zeros(len(f), complex) if a == GROUND else z[:, o, index[a]]

    # output noise power of each source, against that of the source resistor at T0
    wanted = 4 * K * T0 / RS * np.abs(z[:, o, i]) ** 2
    added = sum(density * np.abs(transfer(a) - transfer(b)) ** 2
                for a, b, density in net.noise_sources(w))
    with np.errstate(divide="ignore"):  # no path from port 1 to port 2 gives F = inf
        nf_db = 10 * np.log10(1 + added / wanted)
    return Response(f, s, nf_db)


# Drain-current expansion of a device

TERMS = {"gm": (1, 0), "gds": (0, 1), "k2g": (2, 0), "k11": (1, 1), "k2d": (0, 2),
         "k3g": (3, 0), "k21": (2, 1), "k12": (1, 2), "k3d": (0, 3)}  # powers of x and y


@dataclass
class Expansion:
    """Drain current of a device about its operating point (the current from d to s):

      i = gm x + gds y + k2g x^2 + k11 x y + k2d y^2 + k3g x^3 + k21 x^2 y + k12 x y^2 + k3d y^3

    with x = v_g - v_s and y = v_d - v_s, on the model's nodes."""
    name: str
    d: str
    g: str
    s: str
    gm: float
    gds: float
    k2g: float = 0.0
    k11: float = 0.0
    k2d: float = 0.0
    k3g: float = 0.0
    k21: float = 0.0
    k12: float = 0.0
    k3d: float = 0.0


SWEEP_FIT = 1e-4  # largest rms residual of a fit against the current's spread in the window


def taylor(x, y, i, x0, y0, window=(0.06, 0.1), degree=5):
    """The nine coefficients of Expansion (by name) at (x0, y0): a least-squares polynomial in
    x - x0 and y - y0 of total degree `degree`, fitted to every sweep point with
    |x - x0| <= window[0] and |y - y0| <= window[1]. A coefficient is the Taylor one, so k3g is
    a sixth of d3i/dx3 and k21 a half of d3i/dx2dy."""
    x, y, i = (np.asarray(a, float) for a in (x, y, i))
    if not (x.shape == y.shape == i.shape) or x.ndim != 1 or x.size == 0:
        raise MeasureError(f"sweep: {x.shape} and {y.shape} voltages against {i.shape} currents")
    if not all(np.all(np.isfinite(a)) for a in (x, y, i)):
        raise MeasureError("sweep: values that are not finite")
    (hx, hy), slack = window, 1 + 1e-9
    for name, v, v0, h in (("gate-source", x, x0, hx), ("drain-source", y, y0, hy)):
        if v.min() > v0 - h * (1 - 1e-6) or v.max() < v0 + h * (1 - 1e-6):
            raise MeasureError(f"sweep: the {name} voltage runs {v.min():.4g} to {v.max():.4g} V, "
                               f"which does not span {v0:.4g} +- {h:g} V")
    near = (np.abs(x - x0) <= hx * slack) & (np.abs(y - y0) <= hy * slack)
    powers = [(p, q) for p in range(degree + 1) for q in range(degree + 1 - p)]
    if near.sum() < 3 * len(powers):
        raise MeasureError(f"sweep: {near.sum()} points within the window, too few for a fit "
                           f"of degree {degree}")
    u, w = (x[near] - x0) / hx, (y[near] - y0) / hy
    basis = np.column_stack([u**p * w**q for p, q in powers])
    coef, _, rank, _ = np.linalg.lstsq(basis, i[near], rcond=None)
    if rank < len(powers):
        raise MeasureError(f"sweep: the points within the window fix only {rank} of "
                           f"{len(powers)} terms")

    # a fit that leaves a residual is no Taylor series of a smooth current
    spread = np.ptp(i[near])
    residual = np.sqrt(np.mean((basis @ coef - i[near]) ** 2))
    if not spread > 0 or residual > SWEEP_FIT * spread:
        raise MeasureError(f"sweep: the fit leaves {residual:.3g} A rms against a spread of "
                           f"{spread:.3g} A")
    found = dict(zip(powers, coef))
    return {name: found[p, q] / (hx**p * hy**q) for name, (p, q) in TERMS.items()}


# Two-tone products by nonlinear currents

# A signal is held as its two-sided spectrum: lines keyed by (m, n) at m f1 + n f2, with the
# line at -(m, n) the conjugate, so a real phasor P at a positive frequency is the line P / 2.
# The lines of a product are the convolution of its factors' lines, which gives every factor
# of two and of three by itself.
FIRST = ((1, 0), (0, 1))
SECOND = ((2, 0), (1, 1), (0, 2), (-1, 1))  # 2 f1, f1 + f2, 2 f2, f2 - f1; DC reaches no IM3
THIRD = ((2, -1), (-1, 2))  # 2 f1 - f2, 2 f2 - f1


def both_signs(lines):
    return {**lines, **{(-m, -n): np.conj(v) for (m, n), v in lines.items()}}


def convolve(key, *factors):
    """Line at key of the product of signals, each given as {(m, n): line}."""
    total = 0
    for keys in product(*(list(f) for f in factors)):
        if tuple(map(sum, zip(*keys))) == key:
            term = 1
            for f, k in zip(factors, keys):
                term = term * f[k]
            total = total + term
    return total


def lines_of(net, expansions, tones, port_in, port_out, second, third):
    """Output lines for tones [(f, EMF)], keyed by tuples of each tone's multiple.

    second and third name the lines to solve; a key of zeros is DC and is solved at DC_HZ.
    Returns ({key: output phasor} of the first- and second-order lines, {key: output phasor} of
    the third-order lines), apart because a third-order line may fall on a tone."""
    freqs = [np.asarray(f, float) for f, _ in tones]
    size, count = len(net.nodes), len(freqs[0])
    index = {name: k for k, name in enumerate(net.nodes)}
    ports = (port_in, port_out)

    def solve_at(key, currents):
        w = 2 * np.pi * sum(m * f for m, f in zip(key, freqs))
        if not any(key):
            w = np.full(count, 2 * np.pi * DC_HZ)
        y, _ = net.matrix(w, ports)
        found = np.linalg.solve(y, currents[..., None])[..., 0]
        # a real signal's DC line is real; the part that 1 kHz adds is dropped
        return found.real.astype(complex) if not any(key) else found

    def inject(device_currents):
        found = {}
        for key, currents in device_currents.items():
            j = np.zeros((count, size), complex)
            for e, current in zip(expansions, currents):
                if e.d != GROUND:
                    j[:, index[e.d]] -= current
                if e.s != GROUND:
                    j[:, index[e.s]] += current
            found[key] = solve_at(key, j)
        return found

    def controls(lines, e):
        def node(v, name):
            return 0 if name == GROUND else v[:, index[name]]
        x = {k: node(v, e.g) - node(v, e.s) for k, v in lines.items()}
        y = {k: node(v, e.d) - node(v, e.s) for k, v in lines.items()}
        return x, y

    # first order: each tone's EMF as a Norton current into the input port
    first_keys = [tuple(int(i == k) for i in range(len(tones))) for k in range(len(tones))]
    v1 = {}
    for key, (_, emf) in zip(first_keys, tones):
        source = np.zeros((count, size), complex)
        source[:, index[port_in]] = emf / RS
        v1[key] = solve_at(key, source) / 2
    v1 = both_signs(v1)

    # second order
    first = [controls(v1, e) for e in expansions]
    currents = {key: [e.k2g * convolve(key, x, x) + e.k11 * convolve(key, x, y)
                      + e.k2d * convolve(key, y, y) for e, (x, y) in zip(expansions, first)]
                for key in second}
    v2 = both_signs(inject(currents))

    # third order
    lines2 = [controls(v2, e) for e in expansions]
    currents = {}
    for key in third:
        currents[key] = []
        for e, (x1, y1), (x2, y2) in zip(expansions, first, lines2):
            currents[key].append(
                e.k3g * convolve(key, x1, x1, x1) + e.k21 * convolve(key, x1, x1, y1)
                + e.k12 * convolve(key, x1, y1, y1) + e.k3d * convolve(key, y1, y1, y1)
                + 2 * e.k2g * convolve(key, x1, x2) + 2 * e.k2d * convolve(key, y1, y2)
                + e.k11 * (convolve(key, x1, y2) + convolve(key, x2, y1)))
    v3 = inject(currents)

    # phasors at the output: twice the positive-frequency line, the DC line once
    o = index[port_out]
    out = {key: (1 if not any(key) else 2) * v[:, o] for key, v in {**v1, **v2}.items()
           if key in (*first_keys, *second)}
    return out, {key: 2 * v[:, o] for key, v in v3.items()}


@dataclass
class Products:
    """Output phasors at rfout for two tones of 1 V EMF each, by (m, n) as in FIRST, SECOND and
    THIRD. The fundamentals are linear in the EMF E, the second-order lines go as E^2 and the
    third-order ones as E^3."""
    f1: np.ndarray
    f2: np.ndarray
    out: dict


def intermodulation(net, expansions, f1, f2, port_in, port_out):
    """Products at the output for tones at f1 and f2 (arrays of the same shape).

      first order    Y(w) V1 = J,  J = E / Rs at the input port
      second order   i2 = k2g (x x) + k11 (x y) + k2d (y y), over the first-order lines
      third order    i3 = k3g (x x x) + k21 (x x y) + k12 (x y y) + k3d (y y y)
                          + 2 k2g (x1 x2) + k11 (x1 y2 + x2 y1) + 2 k2d (y1 y2)

    where (x y) is the convolution of two spectra, and x1, x2 (y1, y2) are the first- and
    second-order parts of x (y). Each current flows from the device's drain to its source, so
    it leaves d and enters s, and Y(w_k) V_k = J_k is solved at every line."""
    f1, f2 = np.asarray(f1, float), np.asarray(f2, float)
    out, third = lines_of(net, expansions, [(f1, 1.0), (f2, 1.0)], port_in, port_out, SECOND,
                          THIRD)
    return Products(f1, f2, {**out, **third})


def iip3_dbm(products):
    """IIP3 as the available power of each tone from Rs, from the geometric mean of the two
    fundamentals and the larger of the two third-order products, as a two-tone test reads them:

      E_IIP3^2 = sqrt(|H(f1)| |H(f2)|) / max(|H3(2 f1 - f2)|, |H3(2 f2 - f1)|)
      P_IIP3 = E_IIP3^2 / (8 Rs)

    with H the output phasor per volt of EMF and H3 the product per cubic volt."""
    out = products.out
    h1 = np.sqrt(np.abs(out[FIRST[0]]) * np.abs(out[FIRST[1]]))
    h3 = np.maximum(np.abs(out[THIRD[0]]), np.abs(out[THIRD[1]]))
    if np.any(h3 == 0) or not np.all(np.isfinite(h3)):
        raise MeasureError("no third-order product, so no intercept")
    return 10 * np.log10(h1 / h3 / (8 * RS) / 1e-3)


# Compression by one tone's own level and by another tone's

DB1 = 10 ** (-1 / 20)  # gain ratio of a 1 dB fall
COMPRESSION_SECOND = ((2, 0), (1, 1), (0, 2), (-1, 1), (0, 0))


def gain_terms(net, expansions, f, f_other, port_in, port_out):
    """(H1, S, C) of the line at f: the fundamental per volt of EMF, the self term per cubic volt
    of the tone at f, and the cross term per volt at f and squared volt at f_other."""
    f = np.atleast_1d(np.asarray(f, float))
    f_other = np.broadcast_to(np.asarray(f_other, float), f.shape)
    found = {}
    for emf in (0.0, 1.0):
        out, third = lines_of(net, expansions, [(f, 1.0), (f_other, emf)], port_in, port_out,
                              COMPRESSION_SECOND, ((1, 0),))
        found[emf] = out[1, 0], third[1, 0]
    (h1, self_term), (_, both) = found[0.0], found[1.0]
    return h1, self_term, both - self_term


def one_db_point(h1, h3):
    """Available power in dBm of the EMF E at which |1 + (h3 / h1) E^2| = 10^(-1/20), the
    smallest such E; NaN where the cubic term never lowers the gain by 1 dB."""
    r = np.asarray(h3, complex) / np.asarray(h1, complex)
    a, b, c = np.abs(r) ** 2, 2 * r.real, 1 - DB1**2
    root = b**2 - 4 * a * c
    with np.errstate(invalid="ignore", divide="ignore"):
        u = np.where((b < 0) & (root >= 0) & (a > 0), (-b - np.sqrt(np.maximum(root, 0))) / (2 * a),
                     np.nan)
        return 10 * np.log10(u / (8 * RS) / 1e-3)


# The amplifier in its bench

PAD = 100e-15  # pad and ESD capacitance at rfin and rfout, F
CORE_NETS = ("gin", "g1", "src", "mid", "drn", "vb", "vcas")  # nets that carry signal, and the decoupled bias nodes
REUSE_NETS = ("gin", "g1", "src", "d1", "g3", "m", "y", "mda", "mdb", "vb")


@dataclass
class Core:
    """lna_core as found in its netlist: devices and passive branches on its signal nets, with
    every other net of the core (vss, vdd, vb, vcas, pd, fc and the rest) at AC ground."""
    devices: list  # Mos
    branches: list  # (a, b, element)


def amplifier(temp_k, coils, caps, rsh, core):
    """Nodal model of the macro between 50 ohm ports with the bench's pads.

    coils: lg, ln (match_in), ls (degeneration), ld, lo, lx (match_out), each a Coil
    caps: cn (match_in), co, cx, cblk (match_out), cex (gin to src), and the wire estimates
          w_in1 (match_in's inner node), w_out1, w_out2 (match_out's), w_gin, w_src, w_drn
          (from the core's ports to the coils), each a Capacitor
    rsh: match_out's shunt resistor, ohm
    """
    net = Network(temp_k)
    net.branch("rfin", GROUND, Capacitor(PAD))
    net.branch("rfout", GROUND, Capacitor(PAD))

    match_in(net, coils, caps)

    # degeneration, gate-source trim and the wires from the core's ports to the coils
    net.branch("src", GROUND, coils["ls"])
    net.branch("gin", "src", caps["cex"])
    for port in ("gin", "src", "drn"):
        net.branch(port, GROUND, caps[f"w_{port}"])

    # match_out with its supply port at vdd, an AC ground
    match_out(net, GROUND, "drn", coils, caps, rsh)

    # the core: cascode, bias feed, DC block, switches and extracted wiring
    core_into(net, core)
    return net


def match_in(net, coils, caps):
    """match_in: gate coil from rfin to in1, notch Ln || Cn from in1 to gin."""
    net.branch("rfin", "in1", coils["lg"])
    net.branch("in1", "gin", coils["ln"])
    net.branch("in1", "gin", caps["cn"])
    net.branch("in1", GROUND, caps["w_in1"])


def match_out(net, supply, drain, coils, caps, rsh):
    """match_out: Ld from the supply port in series with Lo || Co to the drain; notch Lx || Cx
    to out2; DC block to rfout and the shunt resistor rsh there."""
    net.branch(supply, "out1", coils["ld"])
    net.branch("out1", drain, coils["lo"])
    net.branch("out1", drain, caps["co"])
    net.branch(drain, "out2", coils["lx"])
    net.branch(drain, "out2", caps["cx"])
    net.branch("out2", "rfout", caps["cblk"])
    net.branch("rfout", GROUND, Resistor(rsh))
    net.branch("out1", GROUND, caps["w_out1"])
    net.branch("out2", GROUND, caps["w_out2"])


def core_into(net, core):
    """The core's passive branches and devices."""
    for a, b, element in core.branches:
        net.branch(a, b, element)
    for device in core.devices:
        net.mos(device)


def amplifier_reuse(temp_k, coils, caps, resistors, core):
    """Nodal model of the current-reuse macro between 50 ohm ports with the bench's pads.

    coils: lg, ln (match_in), ls, l1, lq (match_mid), ld, lo, lx (match_out)
    caps: cn, cq, co, cx, cblk, and the wire estimates w_in1, w_n1, w_out1, w_out2, w_gin, w_src,
          w_y, w_d1, w_m
    resistors: rin (input damping), rq and rd (match_mid), rsh (match_out's shunt), ohm
    """
    net = Network(temp_k)
    net.branch("rfin", GROUND, Capacitor(PAD))
    net.branch("rfout", GROUND, Capacitor(PAD))
    net.branch("rfin", GROUND, Resistor(resistors["rin"]))

    match_in(net, coils, caps)

    # degeneration and the wires from the core's ports to the coils
    net.branch("src", GROUND, coils["ls"])
    for port in ("gin", "src", "y", "d1", "m"):
        net.branch(port, GROUND, caps[f"w_{port}"])

    # match_mid: L1 from m in series with Lq || Cq || Rq to d1, Rd across the whole
    net.branch("m", "n1", coils["l1"])
    net.branch("n1", "d1", coils["lq"])
    net.branch("n1", "d1", caps["cq"])
    net.branch("n1", "d1", Resistor(resistors["rq"]))
    net.branch("d1", "m", Resistor(resistors["rd"]))
    net.branch("n1", GROUND, caps["w_n1"])

    # match_out with its supply port at m
    match_out(net, "m", "y", coils, caps, resistors["rsh"])

    # the core: both stages, Cm and its damper, Cc and RG3, bias feed and extracted wiring
    core_into(net, core)
    return net
