import numpy as np
import pytest

from termdualband.design import W1, W2, coil, drain_branch, input_notch, notch_reactance, \
    output_notch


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
