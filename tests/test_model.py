import math

import numpy as np
import pytest

from signals import CASES
from termdualband import MeasureError, model
from termdualband.devices import Device
from termdualband.modelbench import (OPVARS, REUSE, compare, core_elements, finger_line,
                                     mos_probe, select, M1, M2, small_signal, terminals,
                                     voltage_probe)

EXTRACTED = (CASES / "core_extracted.spice").read_text()
SCHEMATIC = (CASES / "core_schematic.spice").read_text()


# Equations against circuits with a known answer

def single_pole(gm=0.1, f_pole=1e9):
    """A transconductor from port 1 into port 2's 50 ohm load with a shunt C, no coils:
    S21 = -2 gm (50 ohm) / (1 + j f / f_pole)."""
    net = model.Network(model.T0)
    net.vccs("out", model.GROUND, "in", model.GROUND, gm)
    net.branch("out", model.GROUND, model.Capacitor(1 / (2 * math.pi * f_pole * model.RS)))
    return net


def test_single_pole_gain_corner_and_sign():
    f = np.array([1e6, 1e9, 10e9])
    s = model.solve(single_pole(), f, "in", "out").s
    assert abs(s[0, 1, 0]) == pytest.approx(10.0, rel=1e-5)  # 2 x 0.1 S x 50 ohm
    assert 20 * np.log10(abs(s[1, 1, 0]) / 10) == pytest.approx(-3.0103, abs=1e-3)
    assert abs(s[2, 1, 0]) == pytest.approx(10 / math.sqrt(101), rel=1e-5)
    assert s[0, 1, 0].real < 0  # an inverting stage
    assert np.angle(s[1, 1, 0], deg=True) == pytest.approx(135.0, abs=0.01)  # 180 - 45
    assert abs(s[0, 0, 1]) < 1e-12  # unilateral
    assert s[0, 0, 0] == pytest.approx(1.0)  # port 1 sees an open


def test_matched_and_shorted_ports():
    net = model.Network(model.T0)
    net.branch("in", model.GROUND, model.Resistor(50.0))
    net.branch("out", model.GROUND, model.Resistor(1e-6))
    s = model.solve(net, [1e9], "in", "out").s
    assert abs(s[0, 0, 0]) < 1e-12
    assert s[0, 1, 1] == pytest.approx(-1.0, abs=1e-6)


def test_series_resistor_noise_figure():
    """A series R between 50 ohm ports, noiseless load: F = 1 + R T / (Rs T0)."""
    for temp, expect in ((model.T0, 10 * math.log10(2)), (2 * model.T0, 10 * math.log10(3))):
        net = model.Network(temp)
        net.branch("in", "out", model.Resistor(50.0))
        nf = model.solve(net, [1e9, 5e9], "in", "out").nf_db
        assert nf == pytest.approx([expect, expect], abs=1e-9)


def test_coil_loss_and_resonance():
    coil = model.Coil(l=1e-9, rs=2.0, rp=1e4)
    w = np.array([0.0 + 1e-3, 2 * math.pi * 1e9])
    y = coil.admittance(w)
    assert 1 / y[0].real == pytest.approx(2.0 * 1e4 / (2.0 + 1e4), rel=1e-6)
    assert (1 / (y[1] - 1 / 1e4)).imag == pytest.approx(2 * math.pi, rel=1e-9)  # j w L, 6.28 ohm


def mos(name="m", d="out", g="in", s=model.GROUND, gm=0.1, sid=None, **caps):
    sid = 4 * model.K * model.T0 * gm if sid is None else sid
    values = dict(cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0)
    values.update(caps)
    return model.Mos(name, d, g, s, model.GROUND, gm=gm, gmb=0.0, gds=1e-9, sid=sid, **values)


def test_channel_noise_figure():
    """Common source between 50 ohm ports, gamma = 1: F = 1 + gamma / (gm Rs) = 1.2."""
    net = model.Network(model.T0)
    net.mos(mos())
    response = model.solve(net, [1e9], "in", "out")
    assert response.nf_db[0] == pytest.approx(10 * math.log10(1.2), abs=1e-6)
    assert abs(response.s[0, 1, 0]) == pytest.approx(10.0, rel=1e-6)


def test_mos_stamp_follows_the_source_and_the_gate_capacitance():
    """Source degeneration R: gain gm R_L / (1 + gm R), and Cgs loads port 1 as
    j w Cgs / (1 + gm R), because the source follows the gate."""
    net = model.Network(model.T0)
    net.mos(mos(s="src", cgs=1e-12))
    net.branch("src", model.GROUND, model.Resistor(10.0))
    response = model.solve(net, [1e6], "in", "out")
    assert abs(response.s[0, 1, 0]) == pytest.approx(2 * 0.1 * 50 / (1 + 0.1 * 10), rel=1e-4)
    y_in = 2j * math.pi * 1e6 * 1e-12 / (1 + 0.1 * 10)
    assert response.s[0, 0, 0] == pytest.approx((1 - 50 * y_in) / (1 + 50 * y_in), abs=1e-8)


# Expansion from a two-dimensional sweep

TRUE = dict(gm=0.05, gds=0.004, k2g=0.2, k11=0.03, k2d=-0.004, k3g=-0.3, k21=0.08, k12=-0.05,
            k3d=0.01)


def surface_sweep(coef=TRUE, x0=0.68, y0=0.4, half=(0.08, 0.15), step=(0.005, 0.01)):
    """Drain current over a grid as ngspice's nested dc sweep lists it (gate inner), with
    fourth- and fifth-order terms that the fit must keep apart from the cubic ones."""
    xs = x0 + np.arange(-half[0], half[0] + step[0] / 2, step[0])
    ys = y0 + np.arange(-half[1], half[1] + step[1] / 2, step[1])
    x, y = (a.ravel() for a in np.meshgrid(xs, ys))
    u, w = x - x0, y - y0
    i = 8e-3 + sum(coef[name] * u**p * w**q for name, (p, q) in model.TERMS.items())
    return x, y, i + 0.5 * u**4 - 0.2 * u**2 * w**2 + 0.9 * u**5


def test_taylor_recovers_every_coefficient():
    found = model.taylor(*surface_sweep(), 0.68, 0.4)
    for name, value in TRUE.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_taylor_keeps_signs():
    flipped = {**TRUE, "k2g": -0.2, "k21": -0.08, "k12": 0.05}
    found = model.taylor(*surface_sweep(flipped), 0.68, 0.4)
    assert found["k2g"] == pytest.approx(-0.2, rel=1e-6)
    assert found["k21"] == pytest.approx(-0.08, rel=1e-6)
    assert found["k12"] == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "gate_short", "drain_short", "sparse", "shape",
                                    "shuffled", "empty"])
def test_a_missing_or_garbled_sweep_fails(change):
    x, y, i = surface_sweep()
    if change == "nan":
        i[40] = np.nan
    elif change == "gate_short":
        keep = x < 0.68 + 0.03  # stops 30 mV over the bias
        x, y, i = x[keep], y[keep], i[keep]
    elif change == "drain_short":
        keep = y > 0.4 - 0.05
        x, y, i = x[keep], y[keep], i[keep]
    elif change == "sparse":
        x, y, i = x[::25], y[::25], i[::25]
    elif change == "shape":
        i = i[:-1]
    elif change == "shuffled":
        i = np.random.default_rng(3).permutation(i)
    elif change == "empty":
        x, y, i = x[:0], y[:0], i[:0]
    with pytest.raises(MeasureError):
        model.taylor(x, y, i, 0.68, 0.4)


# Two-tone products against circuits with a closed form

F1, F2 = 2.44e9, 2.48e9


def products(net, expansions, f1=F1, f2=F2):
    result = model.intermodulation(net, expansions, np.array([f1]), np.array([f2]), "in", "out")
    return {key: value[0] for key, value in result.out.items()}


def fed_node(net, stiff=1e6):
    """Port 1 open but for the device's gate, and port 2 across a near-short, so the device's
    current reaches the output as stiff times smaller a voltage."""
    net.branch("in", model.GROUND, model.Resistor(1e12))
    net.branch("out", model.GROUND, model.Resistor(1 / stiff))


def test_products_of_fixed_control_voltages():
    """x = E (two tones at the gate), y = -k E held by a stiff copy at the drain: the current
    at f1 + f2 is (k2g - k k11 + k^2 k2d) A B, at 2 f1 (...) A^2 / 2, and at 2 f1 - f2
    (3/4) (k3g - k k21 + k^2 k12 - k^3 k3d) A^2 B*, read as a voltage across the sense
    resistor at the source."""
    k, sense = 2.0, 1e-3
    net = model.Network(model.T0)
    net.branch("in", model.GROUND, model.Resistor(1e12))
    net.vccs("d", model.GROUND, "in", model.GROUND, k * 1e6)  # v_d = -k v_in
    net.branch("d", model.GROUND, model.Resistor(1e-6))
    net.branch("out", model.GROUND, model.Resistor(sense))
    device = model.Expansion("m", "d", "in", "out", gm=0.0, gds=0.0,
                             **{name: TRUE[name] for name in TRUE if name not in ("gm", "gds")})
    out = products(net, [device])
    second = TRUE["k2g"] - k * TRUE["k11"] + k**2 * TRUE["k2d"]
    third = TRUE["k3g"] - k * TRUE["k21"] + k**2 * TRUE["k12"] - k**3 * TRUE["k3d"]
    parallel = 1 / (1 / sense + 1 / model.RS)
    assert out[1, 1] == pytest.approx(second * parallel, rel=1e-4)  # current into the source
    assert out[-1, 1] == pytest.approx(second * parallel, rel=1e-4)
    assert out[2, 0] == pytest.approx(second * parallel / 2, rel=1e-4)
    assert out[2, -1] == pytest.approx(0.75 * third * parallel, rel=1e-4)
    assert out[-1, 2] == pytest.approx(0.75 * third * parallel, rel=1e-4)


def degenerated(g1=0.05, g2=0.2, g3=-0.3, z=None):
    """A transconductor of i = g1 v + g2 v^2 + g3 v^3 with v = vin - Z i, vin the tones' EMF,
    driving a near-short at port 2."""
    net = model.Network(model.T0)
    fed_node(net)
    net.vccs("out", "s", "in", "s", g1)
    net.branch("s", model.GROUND, z or model.Resistor(20.0))
    return net, [model.Expansion("m", "out", "in", "s", gm=g1, gds=0.0, k2g=g2, k3g=g3)]


def test_degenerated_transconductor_against_its_closed_form():
    """With D = 1 + g1 R: a1 = g1 / D, a2 = g2 / D^3 and a3 = (g3 D - 2 g2^2 R) / D^5, so the
    current at 2 f1 - f2 is (3/4) a3 E^3, and the drain's second-order current flows back
    through R."""
    g1, g2, g3, r = 0.05, 0.2, -0.3, 20.0
    d = 1 + g1 * r
    a1, a2, a3 = g1 / d, g2 / d**3, (g3 * d - 2 * g2**2 * r) / d**5
    out = products(*degenerated(g1, g2, g3))
    load = -1 / (1e6 + 1 / model.RS)  # the drain current leaves port 2
    assert out[1, 0] == pytest.approx(a1 * load, rel=1e-6)
    assert out[1, 1] == pytest.approx(a2 * load, rel=1e-6)
    assert out[2, 0] == pytest.approx(a2 * load / 2, rel=1e-6)
    assert out[2, -1] == pytest.approx(0.75 * a3 * load, rel=1e-6)
    # with the feedback term halved or of the other sign, the answer moves by far more
    assert abs(0.75 * (g3 * d - g2**2 * r) / d**5 * load / out[2, -1] - 1) > 0.3
    assert abs(0.75 * (g3 * d + 2 * g2**2 * r) / d**5 * load / out[2, -1] - 1) > 0.3


def test_sign_of_gm2_shows_in_the_second_order_products():
    plus = products(*degenerated(g2=0.2))
    minus = products(*degenerated(g2=-0.2))
    assert minus[1, 1] == pytest.approx(-plus[1, 1], rel=1e-9)
    assert minus[2, -1] == pytest.approx(plus[2, -1], rel=1e-9)  # IM3 takes g2 squared


def test_degeneration_by_a_coil_weighs_the_difference_and_the_harmonic():
    """Z(w) = R + j w L: the IM3 current is
      (3/4) E^3 V(w1)^2 V(w2)* [g3 - (2/3) g2^2 (2 Z(w1 - w2) / D(w1 - w2)
                                                + Z(2 w1) / D(2 w1))] / D(2 w1 - w2)
    with D = 1 + g1 Z and V = 1 / D, so the difference frequency counts twice the harmonic."""
    g1, g2, g3, r, inductance = 0.05, 0.2, -0.3, 5.0, 2e-9
    coil = model.Coil(l=inductance, rs=r, rp=1e15)

    def z(f):
        return r + 2j * math.pi * f * inductance

    def dd(f):
        return 1 + g1 * z(f)

    bracket = g3 - 2 / 3 * g2**2 * (2 * z(F1 - F2) / dd(F1 - F2) + z(2 * F1) / dd(2 * F1))
    h3 = np.conj(1 / dd(F2)) / dd(F1) ** 2 * bracket / dd(2 * F1 - F2)
    out = products(*degenerated(g1, g2, g3, coil))
    load = -1 / (1e6 + 1 / model.RS)
    assert out[2, -1] == pytest.approx(0.75 * h3 * load, rel=1e-6)
    assert out[1, 0] == pytest.approx(g1 / dd(F1) * load, rel=1e-6)


def test_cross_terms_of_a_diode_connected_device():
    """Gate on drain, so x = y: any split of each order among its terms gives the same."""
    def circuit(**coef):
        net = model.Network(model.T0)
        net.branch("in", model.GROUND, model.Resistor(1 / 0.05))
        net.vccs("out", model.GROUND, "in", model.GROUND, 1.0)
        net.branch("out", model.GROUND, model.Resistor(1e-3))
        return products(net, [model.Expansion("m", "in", "in", model.GROUND, **coef)])

    whole = circuit(gm=0.05, gds=0.0, k2g=0.2, k3g=-0.3)
    split = circuit(gm=0.03, gds=0.02, k2g=0.1, k11=0.06, k2d=0.04, k3g=-0.03, k21=-0.12,
                    k12=-0.09, k3d=-0.06)
    for key in ((1, 0), (1, 1), (2, 0), (-1, 1), (2, -1), (-1, 2)):
        assert split[key] == pytest.approx(whole[key], rel=1e-9)
    assert abs(whole[2, -1]) > 0


def test_iip3_matches_a_two_tone_reading_of_the_same_cubic():
    """A memoryless cubic at the open input, read by the transistor bench's own intercept."""
    from termdualband.twotone import intercept
    k1, k3 = 0.05, -0.3
    net = model.Network(model.T0)
    fed_node(net)
    net.vccs("out", model.GROUND, "in", model.GROUND, k1)
    iip3 = model.iip3_dbm(model.intermodulation(
        net, [model.Expansion("m", "out", "in", model.GROUND, gm=k1, gds=0.0, k3g=k3)],
        np.array([F1]), np.array([F2]), "in", "out"))[0]

    # the same cubic sampled in time at -40 dBm a tone: E at the open port
    t = np.arange(0, 30e-9 + 0.5e-12, 1e-12)
    e = math.sqrt(8 * model.RS * 1e-7)
    v = e * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t))
    measured, _, _ = intercept(t, k1 * v + k3 * v**3, F1, F2, -40.0)
    assert iip3 == pytest.approx(10 * math.log10(4 * k1 / (3 * abs(k3)) / (8 * model.RS) / 1e-3),
                                 abs=1e-6)
    assert measured == pytest.approx(iip3, abs=0.01)


def test_no_intercept_without_third_order():
    net = model.Network(model.T0)
    fed_node(net)
    net.vccs("out", model.GROUND, "in", model.GROUND, 0.05)
    flat = model.intermodulation(net, [model.Expansion("m", "out", "in", model.GROUND,
                                                       gm=0.05, gds=0.0)],
                                 np.array([F1]), np.array([F2]), "in", "out")
    with pytest.raises(MeasureError):
        model.iip3_dbm(flat)


# Compression and desense against circuits with a closed form

def test_self_and_cross_terms_of_a_degenerated_cubic():
    """Memoryless, so the line at f1 is a1 A + (3/4) a3 A |A|^2 + (3/2) a3 A |B|^2 with a1 and a3
    as above; the DC and 2 f lines of the second-order current take part in a3."""
    g1, g2, g3, r = 0.05, 0.2, -0.3, 20.0
    d = 1 + g1 * r
    a1, a3 = g1 / d, (g3 * d - 2 * g2**2 * r) / d**5
    net, devices = degenerated(g1, g2, g3)
    h1, self_term, cross = model.gain_terms(net, devices, F1, F2, "in", "out")
    assert self_term[0] / h1[0] == pytest.approx(0.75 * a3 / a1, rel=1e-6)
    assert cross[0] / h1[0] == pytest.approx(1.5 * a3 / a1, rel=1e-6)


def test_compression_of_a_coil_degenerated_cubic_weighs_dc_and_the_harmonic():
    """Z(w) = R + j w L: the self term is
      (3/4) V(w)^2 V(w)* [g3 - (2/3) g2^2 (2 Z(0) / D(0) + Z(2 w) / D(2 w))] / D(w)
    per cubic volt, so DC, where the coil is a short, counts twice the harmonic."""
    g1, g2, g3, r, inductance = 0.05, 0.2, -0.3, 5.0, 2e-9
    coil = model.Coil(l=inductance, rs=r, rp=1e15)

    def z(f):
        return r + 2j * math.pi * f * inductance

    def dd(f):
        return 1 + g1 * z(f)

    net, devices = degenerated(g1, g2, g3, coil)
    h1, self_term, _ = model.gain_terms(net, devices, F1, F2, "in", "out")
    load = -1 / (1e6 + 1 / model.RS)
    dc = model.DC_HZ
    bracket = g3 - 2 / 3 * g2**2 * (2 * z(dc) / dd(dc) + z(2 * F1) / dd(2 * F1))
    expected = 0.75 * abs(1 / dd(F1)) ** 2 / dd(F1) * bracket / dd(F1) * load
    assert self_term[0] == pytest.approx(expected, rel=1e-4)
    assert h1[0] == pytest.approx(g1 / dd(F1) * load, rel=1e-6)


@pytest.mark.parametrize("k3, finite", [(-0.3, True), (0.3, False)])
def test_one_db_point_of_a_cubic(k3, finite):
    """i = k1 v + k3 v^3: the gain falls 1 dB at E^2 = (1 - 10^(-1/20)) / ((3/4) |k3| / k1),
    and a tone in the other band does it at half that power; a growing cubic gives none."""
    k1 = 0.05
    net = model.Network(model.T0)
    fed_node(net)
    net.vccs("out", model.GROUND, "in", model.GROUND, k1)
    devices = [model.Expansion("m", "out", "in", model.GROUND, gm=k1, gds=0.0, k3g=k3)]
    h1, self_term, cross = model.gain_terms(net, devices, F1, F2, "in", "out")
    p1db, desense = model.one_db_point(h1, self_term)[0], model.one_db_point(h1, cross)[0]
    if not finite:
        assert math.isnan(p1db) and math.isnan(desense)
        return
    e2 = (1 - 10 ** (-1 / 20)) / (0.75 * abs(k3) / k1)
    assert p1db == pytest.approx(10 * math.log10(e2 / (8 * model.RS) / 1e-3), abs=1e-6)
    assert desense == pytest.approx(p1db - 10 * math.log10(2), abs=1e-6)


# The bench's reading of the core

def test_core_elements_of_the_extracted_core():
    devices, passives = core_elements(EXTRACTED)
    m1 = select(devices, M1)
    assert sum(d.fingers for d in m1) == 48
    assert sum(d.fingers for d in select(devices, M2)) == 48
    kinds = {(kind, a, b) for kind, _, a, b, _ in passives}
    assert ("cap_cmim", "gin", "g1") in kinds
    assert ("rhigh", "vb", "g1") in kinds
    assert ("c", "g1", "src") in kinds
    caps = [value for kind, _, a, b, value in passives if kind == "c" and {a, b} == {"g1", "src"}]
    assert caps == [pytest.approx(6.41e-15)]


def test_core_elements_of_the_schematic():
    devices, passives = core_elements(SCHEMATIC)
    assert [d.name for d in select(devices, M1)] == ["xm1"]
    assert any(kind == "cap_cmim" and {a, b} == {"gin", "g1"} for kind, _, a, b, _ in passives)


def test_core_elements_of_the_current_reuse_core():
    devices, passives = core_elements((CASES / "reuse_core_schematic.spice").read_text(), REUSE)
    assert [d.name for d in select(devices, REUSE.nonlinear["m1"])] == ["xm1"]
    assert [d.name for d in select(devices, REUSE.nonlinear["m3"])] == ["xm3"]
    kinds = {(kind, a, b) for kind, _, a, b, _ in passives}
    assert {("cap_cmim", "d1", "g3"), ("rhigh", "m", "g3"), ("rppd", "ref", "vb"),
            ("cap_cmim", "m", "vss")} <= kinds
    with pytest.raises(MeasureError, match="no M3"):
        core_elements((CASES / "reuse_core_schematic.spice").read_text()
                      .replace("xm3 y g3 vdd vdd", "xm3 y g1 vdd vdd"), REUSE)


def test_an_element_without_a_law_fails():
    text = EXTRACTED.replace("X143 GIN G1 cap_cmim", "X143 GIN G1 cap_rfcmim")
    with pytest.raises(MeasureError, match="no law"):
        core_elements(text)
    text = EXTRACTED.replace("C0 G1 SRC 6.41f", "L0 G1 SRC 1n")
    with pytest.raises(MeasureError, match="no law"):
        core_elements(text)


def test_a_garbled_capacitor_fails():
    with pytest.raises(MeasureError):
        core_elements(EXTRACTED.replace("C0 G1 SRC 6.41f", "C0 G1 SRC six"))


def test_a_core_without_m2_fails():
    with pytest.raises(MeasureError):
        core_elements(SCHEMATIC.replace("vcas mid", "vb mid"))


def test_finger_line_renames_the_nets():
    line = "X0 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0"
    names = {"mid": "d", "g1": "g", "src": "s", "vss": "b"}
    assert finger_line(line, names) == "x0 s g d b sg13_lv_nmos w=4u l=0.13u pre_layout=0"
    with pytest.raises(MeasureError):
        finger_line(line.replace("VSS", "VDD"), names)


@pytest.mark.parametrize("order", [1, -1])
def test_terminals_take_the_higher_net_as_drain(order):
    fingers = [Device("x0", "sg13_lv_nmos", "src", "g1", "mid", "vss", 4e-6, 1, 1),
               Device("x1", "sg13_lv_nmos", "mid", "g1", "src", "vss", 4e-6, 1, 1)][::order]
    cols = {voltage_probe("mid"): np.array([0.4]), voltage_probe("src"): np.array([0.02]),
            voltage_probe("g1"): np.array([0.7])}
    names, bias = terminals(fingers, cols)
    assert names == {"mid": "d", "g1": "g", "src": "s", "vss": "b"}
    assert bias == {"d": 0.4, "g": 0.7, "s": 0.02, "b": 0.0}
    cols[voltage_probe("src")] = np.array([0.5])
    assert terminals(fingers, cols)[0]["src"] == "d"


@pytest.mark.parametrize("order", [1, -1])
def test_terminals_take_the_lower_net_as_a_pmos_drain(order):
    fingers = [Device("x0", "sg13_lv_pmos", "vdd", "g3", "y", "vdd", 4e-6, 1, 1),
               Device("x1", "sg13_lv_pmos", "y", "g3", "vdd", "vdd", 4e-6, 1, 1)][::order]
    cols = {voltage_probe("y", REUSE): np.array([0.55]), "v(vdd)": np.array([1.2]),
            voltage_probe("g3", REUSE): np.array([0.54])}
    names, bias = terminals(fingers, cols, REUSE)
    assert names == {"y": "d", "g3": "g", "vdd": "s"}
    assert bias == {"d": 0.55, "g": 0.54, "s": 1.2, "b": 1.2}
    with pytest.raises(MeasureError, match="bulk at vdd"):
        terminals([Device("x0", "sg13_lv_pmos", "vdd", "g3", "y", "vss", 4e-6, 1, 1)], cols,
                  REUSE)


def test_terminals_of_fingers_on_other_nets_fail():
    fingers = [Device("x0", "sg13_lv_nmos", "src", "g1", "mid", "vss", 4e-6, 1, 1),
               Device("x1", "sg13_lv_nmos", "drn", "g1", "mid", "vss", 4e-6, 1, 1)]
    with pytest.raises(MeasureError):
        terminals(fingers, {})


def test_small_signal_swaps_drain_and_source_by_sdint():
    device = Device("x0", "sg13_lv_nmos", "src", "g1", "mid", "vss", 4e-6, 1, 1)
    values = {name: 1e-15 for name in OPVARS}
    values.update(gm=1e-3, gds=1e-4, sid=1e-23, sdint=-1.0, cgd=2e-15, cgdol=3e-15)
    cols = {mos_probe(device, name): np.array([value]) for name, value in values.items()}
    m = small_signal(cols, device)
    assert (m.d, m.s) == ("mid", "src")
    assert m.cgd == pytest.approx(5e-15)
    cols[mos_probe(device, "sdint")] = np.array([1.0])
    assert (small_signal(cols, device).d, small_signal(cols, device).s) == ("src", "mid")
    cols[mos_probe(device, "sdint")] = np.array([0.5])
    with pytest.raises(MeasureError):
        small_signal(cols, device)


def test_compare_picks_the_larger_error_in_either_order():
    a = np.array([10.0, 2.0])
    b = np.array([10.0 * 10**(0.3 / 20), 2.0 * 10**(-0.8 / 20)])
    assert compare(a, b) == pytest.approx(0.8, abs=1e-9)
    assert compare(a[::-1], b[::-1]) == pytest.approx(0.8, abs=1e-9)
    with pytest.raises(MeasureError):
        compare(a, b[:1])
