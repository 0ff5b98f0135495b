import math

import numpy as np
import pytest

from signals import CASES
from termdualband import MeasureError, model
from termdualband.devices import Device
from termdualband.modelbench import (OPVARS, compare, core_elements, finger_line, mos_probe,
                                     select, M1, M2, small_signal)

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
    """Source degeneration R: gain gm R_L / (1 + gm R), and Cgs loads port 1."""
    net = model.Network(model.T0)
    net.mos(mos(s="src", cgs=1e-12))
    net.branch("src", model.GROUND, model.Resistor(10.0))
    response = model.solve(net, [1e6], "in", "out", gate="in", source="src")
    assert abs(response.s[0, 1, 0]) == pytest.approx(2 * 0.1 * 50 / (1 + 0.1 * 10), rel=1e-4)
    assert abs(response.h_gate[0]) == pytest.approx(1 / (1 + 0.1 * 10), rel=1e-4)


# IIP3 from the sweep

def cubic_sweep(gm=0.05, gm2=0.2, gm3=-0.3, v0=0.7, half=0.15, step=1e-3):
    v = v0 + np.arange(-half, half + step / 2, step)
    x = v - v0
    return v, 1e-3 + gm * x + gm2 * x**2 + gm3 * x**3


def test_taylor_coefficients_of_a_known_cubic():
    v, i = cubic_sweep()
    gm, gm2, gm3 = model.taylor(v, i, 0.7)
    assert gm == pytest.approx(0.05, rel=1e-9)
    assert gm2 == pytest.approx(0.2, rel=1e-9)
    assert gm3 == pytest.approx(-0.3, rel=1e-9)  # the coefficient, not six times it


def test_taylor_keeps_signs():
    v, i = cubic_sweep(gm2=-0.2, gm3=0.3)
    _, gm2, gm3 = model.taylor(v, i, 0.7)
    assert gm2 == pytest.approx(-0.2, rel=1e-9) and gm3 == pytest.approx(0.3, rel=1e-9)


def test_gate_intercept_against_a_two_tone_spectrum():
    """Two small tones through i = gm v + gm3 v^3: the product at 2 f1 - f2 extrapolates to
    the fundamental at A = sqrt(4 gm / (3 |gm3|))."""
    gm, gm3, a = 0.05, -0.3, 1e-3
    n = 1024
    t = np.arange(n) / n
    v = a * (np.cos(2 * np.pi * 40 * t) + np.cos(2 * np.pi * 44 * t))
    spectrum = np.abs(np.fft.rfft(gm * v + gm3 * v**3)) * 2 / n
    ratio = spectrum[36] / spectrum[40]
    assert model.gate_intercept(gm, gm3) == pytest.approx(a / math.sqrt(ratio), rel=1e-4)
    assert model.gate_intercept(gm, gm3) == pytest.approx(math.sqrt(4 * 0.05 / 0.9), rel=1e-12)


def test_iip3_refers_the_gate_to_the_available_power():
    # 1 V at the gate through H = 0.5 needs 2 V of EMF: 4 / (8 x 50) W = 10 dBm
    assert model.iip3_dbm(1.0, np.array([0.5]))[0] == pytest.approx(10.0, abs=1e-9)
    assert model.iip3_dbm(1.0, np.array([1.0]))[0] == pytest.approx(10 * math.log10(2.5),
                                                                    abs=1e-9)


@pytest.mark.parametrize("change", ["nan", "reversed", "short", "sparse", "shape"])
def test_a_missing_or_garbled_sweep_fails(change):
    v, i = cubic_sweep()
    if change == "nan":
        i[40] = np.nan
    elif change == "reversed":
        v, i = v[::-1], i[::-1]
    elif change == "short":
        v, i = v[:120], i[:120]  # stops 30 mV under the bias
    elif change == "sparse":
        v, i = v[::40], i[::40]
    elif change == "shape":
        i = i[:-1]
    with pytest.raises(MeasureError):
        model.taylor(v, i, 0.7)


def test_no_intercept_without_third_order():
    with pytest.raises(MeasureError):
        model.gate_intercept(0.05, 0.0)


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
    device = Device("x0", "sg13_lv_nmos", "src", "g1", "mid", "vss", 4e-6, 1, 1)
    line = "x0 src g1 mid vss sg13_lv_nmos w=4u l=0.13u pre_layout=0"
    assert finger_line(line, device) == "x0 s g d b sg13_lv_nmos w=4u l=0.13u pre_layout=0"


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
