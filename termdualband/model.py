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

Node 0 is AC ground: vss, vdd and the decoupled bias nodes vb and vcas. Port 1 (rfin) is driven
by a source of EMF Vs behind Rs = 50 ohm, written as a Norton current Vs / Rs with 1 / Rs to
ground, and port 2 (rfout) is loaded by 50 ohm. With Z = Y^-1 of the terminated circuit:

  S21 = 2 Z[out, in] / Rs        S11 = 2 Z[in, in] / Rs - 1
  S12 = 2 Z[in, out] / Rs        S22 = 2 Z[out, out] / Rs - 1
  F   = 1 + sum_k Sk |Z[out, a_k] - Z[out, b_k]|^2 / ((4 k T0 / Rs) |Z[out, in]|^2)

with the source resistor at T0 = 290 K and the load noiseless, as the noise bench measures.

IIP3 comes from M1's drain current against its gate-source voltage at the bias point,
Id = I0 + gm v + gm2 v^2 + gm3 v^3 + ..., with gm, gm2 and gm3 the Taylor coefficients of a
polynomial fit (gm3 is a sixth of the third derivative). Two equal tones of amplitude A at the
gate give a third-order product (3/4) gm3 A^3 equal to the fundamental gm A when

  A_IIP3 = sqrt(4 gm / (3 |gm3|))

and the source's available power that puts A_IIP3 across M1's gate and source is

  P_IIP3 = A_IIP3^2 / (8 Rs |H(w)|^2),     H(w) = (v_g1 - v_src) / Vs

the voltage gain of the input network, matched or not, at that frequency.
"""
from dataclasses import dataclass

import numpy as np

from . import MeasureError

K = 1.380649e-23  # Boltzmann constant, J/K
T0 = 290.0  # reference temperature of the noise figure, K
RS = 50.0  # port impedance, ohm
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
    h_gate: np.ndarray  # (v_gate - v_source of the input device) / Vs


def solve(net, f, port_in, port_out, gate=None, source=None):
    """S-parameters, noise figure and the input device's gate-source gain at frequencies f."""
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

    h = None
    if gate is not None:
        h = (z[:, index[gate], i] - (z[:, index[source], i] if source != GROUND else 0)) / RS
    return Response(f, s, nf_db, h)


def taylor(v, i, v0, window=0.06, degree=5):
    """gm, gm2 and gm3: Taylor coefficients at v0 of a polynomial fitted to i(v) within
    v0 +- window. gm3 is the cubic coefficient, a sixth of the third derivative."""
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    if v.shape != i.shape or v.ndim != 1:
        raise MeasureError(f"sweep: {v.shape} voltages against {i.shape} currents")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("sweep: values that are not finite")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("sweep: the voltage does not rise monotonically")
    near = np.abs(v - v0) <= window * (1 + 1e-9)
    if v[0] > v0 - window * (1 - 1e-6) or v[-1] < v0 + window * (1 - 1e-6):
        raise MeasureError(f"sweep: {v[0]:.4g} to {v[-1]:.4g} V does not span {v0:.4g} "
                           f"+- {window:g} V")
    if near.sum() < 3 * (degree + 1):
        raise MeasureError(f"sweep: {near.sum()} points within the window, too few for a fit "
                           f"of degree {degree}")
    x = v[near] - v0
    scale = window
    coef = np.polynomial.polynomial.polyfit(x / scale, i[near], degree)
    return coef[1] / scale, coef[2] / scale**2, coef[3] / scale**3


def gate_intercept(gm, gm3):
    """Amplitude of each of two tones at the gate at which the third-order product would equal
    the fundamental: A = sqrt(4 gm / (3 |gm3|))."""
    if gm <= 0 or gm3 == 0 or not np.isfinite(gm3):
        raise MeasureError(f"no third-order intercept from gm={gm:g}, gm3={gm3:g}")
    return np.sqrt(4 * gm / (3 * abs(gm3)))


def iip3_dbm(a_gate, h_gate):
    """Available source power (dBm) that puts a_gate across the input device, through H."""
    return 10 * np.log10(a_gate**2 / (8 * RS * np.abs(h_gate) ** 2) / 1e-3)


# The amplifier in its bench

PAD = 100e-15  # pad and ESD capacitance at rfin and rfout, F
CORE_NETS = ("gin", "g1", "src", "mid", "drn", "vb", "vcas")  # nets that carry signal, and the decoupled bias nodes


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

    # match_in: gate coil to in1, notch Ln || Cn from in1 to gin
    net.branch("rfin", "in1", coils["lg"])
    net.branch("in1", "gin", coils["ln"])
    net.branch("in1", "gin", caps["cn"])
    net.branch("in1", GROUND, caps["w_in1"])

    # degeneration, gate-source trim and the wires from the core's ports to the coils
    net.branch("src", GROUND, coils["ls"])
    net.branch("gin", "src", caps["cex"])
    for port in ("gin", "src", "drn"):
        net.branch(port, GROUND, caps[f"w_{port}"])

    # match_out: Ld from vdd in series with Lo || Co to drn; notch Lx || Cx to out2; DC block
    net.branch(GROUND, "out1", coils["ld"])
    net.branch("out1", "drn", coils["lo"])
    net.branch("out1", "drn", caps["co"])
    net.branch("drn", "out2", coils["lx"])
    net.branch("drn", "out2", caps["cx"])
    net.branch("out2", "rfout", caps["cblk"])
    net.branch("rfout", GROUND, Resistor(rsh))
    net.branch("out1", GROUND, caps["w_out1"])
    net.branch("out2", GROUND, caps["w_out2"])

    # the core: cascode, bias feed, DC block, switches and extracted wiring
    for a, b, element in core.branches:
        net.branch(a, b, element)
    for device in core.devices:
        net.mos(device)
    return net
