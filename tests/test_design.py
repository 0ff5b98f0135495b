import numpy as np
import pytest

from termdualband.design import W1, W2, coil, coil_impedance, damping, degeneration, \
    drain_branch, dual_resonance, first_stage_gain, gate_capacitance, input_loop, input_notch, \
    input_resistance, interstage_capacitance, interstage_loss, mim_side, notch_reactance, \
    output_notch, rppd_length, rppd_resistance


def test_input_notch_known_answer():
    lt, ln, cn = input_notch(0.4e-12, 3.6e9)
    assert lt == pytest.approx(5.0e-9, rel=0.01)
    assert ln == pytest.approx(3.05e-9, rel=0.01)
    assert cn == pytest.approx(0.64e-12, rel=0.01)


@pytest.mark.parametrize("c, fn", [(0.4e-12, 3.6e9), (0.25e-12, 3.4e9), (0.6e-12, 3.9e9)])
def test_loop_resonates_in_both_bands(c, fn):
    l, ln, cn = drain_branch(c, fn)
    for w in (W1, W2):
        x = w * l + w * ln / (1 - w**2 * ln * cn) - 1 / (w * c)
        assert abs(x) < 1e-6 / (w * c)
    assert 1 / (2 * np.pi * np.sqrt(ln * cn)) == pytest.approx(fn)


def test_output_notch_is_plus_then_minus_x0():
    lx, cx = output_notch(80.0)
    assert notch_reactance(W1, lx, cx) == pytest.approx(80.0, rel=1e-3)
    assert notch_reactance(W2, lx, cx) == pytest.approx(-80.0, rel=1e-3)
    fr = 1 / (2 * np.pi * np.sqrt(lx * cx))
    assert fr == pytest.approx(np.sqrt(2.44e9 * 5.25e9), rel=1e-9)  # 3.579 GHz, between the bands
    assert output_notch(160.0)[0] == pytest.approx(2 * lx)


@pytest.mark.parametrize("l", [0.5e-9, 2e-9, 8e-9])
def test_coil_q_is_10_in_both_bands(l):
    rs, rp = coil(l)
    for w in (W1, W2):
        z = 1 / (1 / (1j * w * l + rs) + 1 / rp)
        assert z.imag / z.real == pytest.approx(10.0, rel=0.01)


def test_unphysical_solution_fails():
    with pytest.raises(ValueError, match="no physical"):
        input_notch(0.4e-12, 2.0e9)


def test_loop_takes_a_capacitance_for_each_band():
    c1, c2 = 0.33e-12, 0.38e-12
    l, ln, cn = dual_resonance((c1, c2), 3.3e9)
    for w, c in ((W1, c1), (W2, c2)):
        assert w * l + notch_reactance(w, ln, cn) == pytest.approx(1 / (w * c), rel=1e-9)
    assert dual_resonance((c1, c1), 3.3e9) == pytest.approx(dual_resonance(c1, 3.3e9))


def test_gate_capacitance_known_answer():
    assert gate_capacitance(100e-15, 50e-15, 4.0) == pytest.approx(350e-15)
    # 50 fF at gin behind a 2 pF block: 50 (1 + 350 / 2000)
    assert gate_capacitance(100e-15, 50e-15, 4.0, 50e-15, 2e-12) == pytest.approx(408.75e-15)


def test_degeneration_known_answer():
    # 50 (350 fF)^2 / (40 mS (100 fF + 4 x 50 fF)); Cgs alone would give three times more
    ls = degeneration(40e-3, 100e-15, 50e-15, 4.0, 350e-15)
    assert ls == pytest.approx(0.5104e-9, rel=1e-3)
    assert input_resistance(40e-3, ls, 100e-15, 50e-15, 4.0, 350e-15) == pytest.approx(50.0)


def gate_impedance(w, gm, cgs, cgd, a1, ls, cdc, wiring):
    """Nodal solution of the first stage's input at gin: the drain at -A1 vgs."""
    vgs = 1 / (1 + (1j * w * cgs + gm) * 1j * w * ls)
    z = 1 / (1j * w * (cgd * (1 + a1 * vgs) + cgs * vgs)) + 1 / (1j * w * cdc)
    return 1 / (1 / z + 1j * w * wiring)


@pytest.mark.parametrize("gm, a1", [(41.5e-3, 4.4), (30e-3, 3.0)])
def test_input_loop_matches_the_nodal_solution(gm, a1):
    cgs, cgd, cdc, wiring = 103e-15, 55e-15, 2.4e-12, 50e-15
    ls, lg, ln, cn = input_loop(gm, cgs, cgd, a1, cdc, wiring, 3.3e9)
    for w in (W1, W2):
        z = gate_impedance(w, gm, cgs, cgd, a1, ls, cdc, wiring)
        assert z.real == pytest.approx(50.0, rel=0.03)
        assert abs(z.imag + w * lg + notch_reactance(w, ln, cn)) < 10.0


def test_interstage_capacitance_known_answer():
    # 36 fF + 55 fF (1 + 1 / 5.5) + 1.2 pF in series with 0.3 pF + 50 fF
    c = interstage_capacitance(36e-15, 55e-15, 5.5, 1.2e-12, 0.3e-12, 50e-15)
    assert c == pytest.approx(391e-15)
    assert interstage_capacitance(36e-15, 55e-15, 5.5, 1.2e-12, 0.3e-12, 50e-15, cm=3.91e-12) \
        == pytest.approx(355.45e-15, rel=1e-4)


def test_interstage_loss_of_two_coils_in_series():
    # coils in series add like one coil of 3 nH, Q near 10: Rp = 10.1 w1 L = 464 ohm
    rp = interstage_loss(2e-9, 1e-9, 0.0, W1)
    assert rp == pytest.approx(464.0, rel=0.02)
    assert rp == pytest.approx(1 / (1 / coil_impedance(3e-9, W1)).real)


def test_damping_known_answer():
    assert damping(40e-3, 4.0, 400.0) == pytest.approx(133.33, rel=1e-4)
    assert damping(40e-3, 4.0, 400.0, ro=800.0) == pytest.approx(160.0)
    assert first_stage_gain(40e-3, 160.0, 400.0, 800.0) == pytest.approx(4.0)
    with pytest.raises(ValueError, match="no physical"):
        damping(40e-3, 4.0, 90.0)


def test_damped_interstage_gives_the_gain_in_the_higher_band():
    gm, a1, ro = 41.5e-3, 4.4, 450.0
    c = interstage_capacitance(36e-15, 55e-15, a1, 1.35e-12, 0.25e-12, 50e-15)
    l1, lq, cq = dual_resonance(c, 3.3e9)
    rp = [interstage_loss(l1, lq, cq, w) for w in (W1, W2)]
    rd = damping(gm, a1, max(rp), ro)
    gains = []
    for w in (W1, W2):
        z = coil_impedance(l1, w) + 1 / (1 / coil_impedance(lq, w) + 1j * w * cq)
        gains.append(gm / abs(1j * w * c + 1 / z + 1 / rd + 1 / ro))
    assert max(gains) == pytest.approx(a1, rel=0.03)
    assert gains[int(np.argmax(rp))] == max(gains)


def test_kit_conversions():
    assert mim_side(1.35e-12) == pytest.approx(30e-6)
    # rppd 4 um by 2 um: 260 x 2 / 4.006 + 2 x 8.75 ohm
    assert rppd_resistance(2e-6, 4e-6) == pytest.approx(147.3, rel=1e-3)
    assert rppd_length(147.3, 4e-6) == pytest.approx(2e-6, rel=1e-3)
    with pytest.raises(ValueError, match="no physical"):
        rppd_length(10.0, 4e-6)
