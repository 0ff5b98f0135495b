import numpy as np
import pytest

from signals import unequal_steps, wakeup_record
from termdualband import MeasureError
from termdualband.wakeup import BLOCK_PERIODS, figures, measure

EDGE = 190e-9
BLOCK_NS = BLOCK_PERIODS / 2.44  # 1.64 ns
# 0.05 V (1 - exp(-x / 100 ns)) enters 1 dB below its final value at x = -100 ns ln(1 - 10^(-1/20))
SETTLE_NS = -100 * np.log(1 - 10 ** (-1 / 20))  # 221.9 ns


def exponential(t):
    return np.where(t > EDGE, 0.05 * (1 - np.exp(-(t - EDGE) / 100e-9)), 0.0)


def run(envelope, **options):
    rec = wakeup_record(envelope, t_edge=EDGE, **options)
    return measure(rec["time"], rec["v(rfout)"], rec["v(pdcore)"], vdd=1.2)


def test_exponential_envelope_settles_at_its_known_time():
    got = run(exponential)
    assert got["edge_ns"] == pytest.approx(190.0, abs=0.01)
    assert got["settled_gain_db"] == pytest.approx(20 * np.log10(5), abs=0.01)
    assert abs(got["settle_ns"] - SETTLE_NS) < BLOCK_NS


def test_late_overshoot_counts_until_it_ends():
    # settled early, then 3 dB high from 600 to 650 ns after the edge
    def envelope(t):
        bump = (t > EDGE + 600e-9) & (t < EDGE + 650e-9)
        return np.where(t > EDGE, np.where(bump, 0.0706, 0.05), 0.0)
    assert abs(run(envelope)["settle_ns"] - 650.0) < BLOCK_NS


def test_immediate_envelope_settles_within_a_block():
    assert run(lambda t: np.where(t > EDGE, 0.05, 0.0))["settle_ns"] <= BLOCK_NS


def test_tone_30_db_low_has_not_woken(capsys):
    # 30 dB below a gain of 20 dB (0.1 V): 3.16 mV
    got = run(lambda t: exponential(t) / 0.05 * 0.1 * 10 ** (-30 / 20))
    assert got["settled_gain_db"] == pytest.approx(-10.0, abs=0.02)
    assert got["settle_ns"] == pytest.approx(2100.0, abs=1e-6)
    assert "not woken" in capsys.readouterr().err


def test_feedthrough_without_fc_release_has_not_woken(capsys):
    got = run(lambda t: np.full_like(t, 0.01))  # gain 0 dB, flat from the start
    assert got["settled_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert got["settle_ns"] == pytest.approx(2100.0, abs=1e-6)
    assert "not woken" in capsys.readouterr().err


def test_pd_that_never_falls_fails():
    rec = wakeup_record(exponential, t_edge=EDGE)
    for pd in (np.full_like(rec["time"], 1.2), np.zeros_like(rec["time"])):
        with pytest.raises(MeasureError, match="never falls"):
            measure(rec["time"], rec["v(rfout)"], pd, vdd=1.2)


def test_edge_follows_vdd():
    rec = wakeup_record(exponential, t_edge=EDGE, vdd=1.2)
    # at vdd = 2.0 V the threshold of 1.0 V is crossed 10 ns * (1.0 - 0.6) / 1.2 earlier
    got = measure(rec["time"], rec["v(rfout)"], rec["v(pdcore)"], vdd=2.0)
    assert got["edge_ns"] == pytest.approx(190.0 - 10 * 0.4 / 1.2, abs=0.01)


def test_record_short_of_2_us_after_the_edge_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        run(exponential, after=1.9e-6)


def test_files(write):
    t = unequal_steps(1e-6, 10e-12)
    with pytest.raises(MeasureError, match=r"no column 'v\(pdcore\)'"):
        figures(write("wakeup.txt", {"time": t, "v(rfout)": np.zeros_like(t)}), vdd=1.2)
    rec = wakeup_record(exponential, t_edge=EDGE, step=25e-12)
    got = figures(write("wakeup.txt", rec), vdd=1.2)
    assert abs(got["settle_ns"] - SETTLE_NS) < BLOCK_NS
