import re

import numpy as np
import pytest

from signals import W1, unequal_steps, wakeup_record
from termdualband import MeasureError
from termdualband.wakeup import BLOCK_PERIODS, cascode_step, figures, measure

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
    assert got["fc_width_ns"] == pytest.approx(62.5, abs=1e-3)


# Cascode gate at the release of the fast charge

HOLD = 4 / 2.44e9  # the windows at the release, whole periods of the tone
WIDTH = 62.5e-9  # fc pulse from the edge, two sequencer cycles
FALL = EDGE + WIDTH  # fc falls through vdd / 2 over 200 ps, so 90% and 10% lie 80 ps either side
FINAL, TAU = 0.95, 12e-9  # settled exponential from the edge
BUMP, BUMP_TAU = 0.015, 40e-9  # charge injected as fc falls, decaying through RC
TONE = 0.005  # 2.44 GHz tone on vcas from the edge


def injected_cascode(t):
    fc_low = np.clip(0.5 + (t - FALL) / 200e-12, 0, 1)
    charge = FINAL * (1 - np.exp(-(t - EDGE) / TAU))
    bump = BUMP * fc_low * np.exp(-np.maximum(t - FALL, 0) / BUMP_TAU)
    tone = TONE * np.sin(W1 * t + 1.1)
    return np.where(t > EDGE, charge + bump + tone, 0.0)


def exponential_mean(amplitude, tau, start, stop):
    """Mean of amplitude exp(-x / tau) over x from start to stop."""
    return amplitude * tau / (stop - start) * (np.exp(-start / tau) - np.exp(-stop / tau))


def test_cascode_windows_average_out_the_tone():
    rec = wakeup_record(exponential, t_edge=EDGE, fc_width=WIDTH, vcas=injected_cascode)
    got = cascode_step(rec["time"], rec["v(xdut.xcore.vcas)"], rec["v(fc)"], rec["v(pdcore)"],
                       vdd=1.2)
    high, low = FALL - 80e-12, FALL + 80e-12
    before = -exponential_mean(FINAL, TAU, high - HOLD - EDGE, high - EDGE)
    start = low + 2e-9
    after = -exponential_mean(FINAL, TAU, start - EDGE, start + HOLD - EDGE) \
        + exponential_mean(BUMP, BUMP_TAU, start - FALL, start + HOLD - FALL)
    print(f"expected {before * 1e3:.4f} mV before and {after * 1e3:.4f} mV after the release")
    assert before * 1e3 == pytest.approx(-5.61, abs=0.01)
    assert after * 1e3 == pytest.approx(9.87, abs=0.01)
    assert got["vcas_before_mv"] == pytest.approx(before * 1e3, abs=0.02)
    assert got["vcas_after_mv"] == pytest.approx(after * 1e3, abs=0.02)
    assert got["vcas_step_mv"] == pytest.approx(after * 1e3, abs=0.02)
    assert got["fc_width_ns"] == pytest.approx(62.5, abs=1e-3)


def test_cascode_step_is_the_larger_distance():
    # no injection: the residue of the charge is larger before the release than after it
    def vcas(t):
        return np.where(t > EDGE, FINAL * (1 - np.exp(-(t - EDGE) / TAU)), 0.0)
    rec = wakeup_record(exponential, t_edge=EDGE, fc_width=WIDTH, vcas=vcas)
    got = cascode_step(rec["time"], rec["v(xdut.xcore.vcas)"], rec["v(fc)"], rec["v(pdcore)"],
                       vdd=1.2)
    assert got["vcas_before_mv"] < got["vcas_after_mv"] < 0
    assert got["vcas_step_mv"] == pytest.approx(-got["vcas_before_mv"])


def test_fc_that_never_falls_fails(write):
    rec = wakeup_record(exponential, t_edge=EDGE, fc_width=5e-6, step=25e-12)
    with pytest.raises(MeasureError, match=r"v\(fc\) never falls through 0.6 V"):
        figures(write("wakeup.txt", rec), vdd=1.2)


def test_bench_without_fc_pulse_fails(write):
    rec = wakeup_record(exponential, t_edge=EDGE, fc_width=0, step=25e-12)
    with pytest.raises(MeasureError, match=r"v\(fc\) never rises"):
        figures(write("wakeup.txt", rec), vdd=1.2)


def test_fc_short_of_90_percent_fails():
    rec = wakeup_record(exponential, t_edge=EDGE, vdd=1.2)
    with pytest.raises(MeasureError, match=r"v\(fc\) never falls through 1.08 V"):
        cascode_step(rec["time"], rec["v(xdut.xcore.vcas)"], 0.85 * rec["v(fc)"],
                     rec["v(pdcore)"], vdd=1.2)


@pytest.mark.parametrize("column", ["v(xdut.xcore.vcas)", "v(fc)"])
def test_missing_cascode_column_fails(write, column):
    rec = wakeup_record(exponential, t_edge=EDGE, step=25e-12)
    del rec[column]
    with pytest.raises(MeasureError, match=rf"no column '{re.escape(column)}'"):
        figures(write("wakeup.txt", rec), vdd=1.2)


def test_garbled_cascode_column_fails(write):
    path = write("wakeup.txt", wakeup_record(exponential, t_edge=EDGE, step=25e-12))
    lines = path.read_text().splitlines()
    cells = lines[4000].split()
    cells[3] = "0.9x1"
    lines[4000] = " ".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="wakeup.txt"):
        figures(path, vdd=1.2)


# Current-reuse version: no cascode gate

def reuse_record(**options):
    rec = wakeup_record(exponential, t_edge=EDGE, step=25e-12, **options)
    del rec["v(xdut.xcore.vcas)"]
    return rec


def test_reuse_gets_the_wakeup_and_the_pulse_width(write):
    got = figures(write("wakeup.txt", reuse_record()), vdd=1.2, cascode=False)
    assert list(got) == ["settle_ns", "settled_gain_db", "edge_ns", "fc_width_ns"]
    assert abs(got["settle_ns"] - SETTLE_NS) < BLOCK_NS
    assert got["fc_width_ns"] == pytest.approx(62.5, abs=1e-3)


def test_cascode_post_on_a_reuse_record_fails(write):
    with pytest.raises(MeasureError, match=r"no column 'v\(xdut\.xcore\.vcas\)'"):
        figures(write("wakeup.txt", reuse_record()), vdd=1.2)


def test_reuse_without_fc_pulse_fails_unless_optional(write):
    path = write("wakeup.txt", reuse_record(fc_width=0))
    with pytest.raises(MeasureError, match=r"v\(fc\) never rises"):
        figures(path, vdd=1.2, cascode=False)
    got = figures(path, vdd=1.2, pulse_optional=True, cascode=False)
    assert got["fc_width_ns"] == 0.0
    assert abs(got["settle_ns"] - SETTLE_NS) < BLOCK_NS
