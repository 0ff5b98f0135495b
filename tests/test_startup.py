import numpy as np
import pytest

from signals import unequal_steps
from termdualband import MeasureError
from termdualband.startup import figures, measure

STACK = 4e-3  # final stack current, A
REFERENCE = 0.09e-3  # the mirror's reference, in the supply's current only, A


def record(stack, ramp=1e-6, stop=5e-6, vdd=1.2):
    """startup.txt: v(vdd) ramps from 0 over ramp, i_stack is stack(t), and the supply delivers
    i_stack and the reference (ngspice's sign). The ramp's end is a time point, as ngspice's
    breakpoint makes it."""
    t = np.union1d(unequal_steps(stop, 5e-9), [ramp])
    current = stack(t)
    return {"time": t, "v(vdd)": vdd * np.clip(t / ramp, 0, 1), "i_stack": current,
            "i(vdd)": -(current + REFERENCE)}


def exponential(start, tau):
    return lambda t: np.where(t > start, STACK * (1 - np.exp(-(t - start) / tau)), 0.0)


def step(at, before, after):
    return lambda t: np.where(t < at, before, after)


def run(rec, vdd=1.2):
    return measure(rec["time"], rec["i_stack"], rec["v(vdd)"], rec["i(vdd)"], vdd)


@pytest.mark.parametrize("tau", [200e-9, 150e-9])
def test_exponential_of_known_time_constant(tau):
    got = run(record(exponential(1e-6, tau)))
    assert got["startup_error_pct"] == pytest.approx(100 * np.exp(-1e-6 / tau), rel=1e-3)
    assert got["stack_ma"] == pytest.approx(4.0, rel=1e-6)
    assert got["supply_ma"] == pytest.approx(4.09, rel=1e-6)


def test_check_follows_the_end_of_the_ramp():
    got = run(record(exponential(0.5e-6, 200e-9), ramp=0.5e-6, stop=4.5e-6))
    assert got["startup_error_pct"] == pytest.approx(100 * np.exp(-5), rel=1e-3)


@pytest.mark.parametrize("before, after, error", [(4e-3, 5e-3, 20.0), (5e-3, 4e-3, 25.0)])
def test_step_after_the_check_either_way(before, after, error):
    got = run(record(step(2.5e-6, before, after)))
    assert got["startup_error_pct"] == pytest.approx(error, rel=1e-9)
    assert got["stack_at_check_ma"] == pytest.approx(before * 1e3, rel=1e-9)


def test_step_before_the_check_has_settled():
    got = run(record(step(1.5e-6, 0.0, STACK)))
    assert got["startup_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("stack", [lambda t: STACK * (1 + 0.01 * t / 1e-6),
                                   exponential(1e-6, 2e-6),
                                   lambda t: STACK * (1 + 0.01 * np.sin(2 * np.pi * 3e6 * t))])
def test_current_that_never_settles_fails(stack):
    with pytest.raises(MeasureError, match="has not settled"):
        run(record(stack))


def test_stack_that_never_starts_fails():
    with pytest.raises(MeasureError, match="has not started"):
        run(record(lambda t: np.full_like(t, 1e-9)))


def test_supply_without_a_ramp_fails():
    rec = record(exponential(1e-6, 200e-9))
    rec["v(vdd)"] = np.full_like(rec["time"], 1.2)
    with pytest.raises(MeasureError, match=r"v\(vdd\) never rises"):
        run(rec)
    with pytest.raises(MeasureError, match=r"v\(vdd\) never rises"):
        run(record(exponential(1e-6, 200e-9)), vdd=1.32)


def test_record_short_of_the_final_window_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        run(record(exponential(1e-6, 200e-9), stop=4.9e-6))


def test_file(write):
    rec = record(exponential(1e-6, 200e-9))
    got = figures(write("startup.txt", rec), vdd=1.2)
    assert got["startup_error_pct"] == pytest.approx(100 * np.exp(-5), rel=1e-3)
    del rec["i_stack"]
    with pytest.raises(MeasureError, match="no column 'i_stack'"):
        figures(write("startup.txt", rec), vdd=1.2)
