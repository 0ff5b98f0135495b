"""Wake-up time and the cascode gate at the release of the fast charge"""
import sys

import numpy as np

from . import MeasureError, waves
from .bands import F1
from .wrdata import read

SOURCE_PK = 0.020  # open-circuit amplitude of the tone from 50 ohm, V
BLOCK_PERIODS = 4  # envelope block: whole periods, so that the slow bias transient cancels
BLOCK_SAMPLES = 64  # uniform samples in a block
MEAN_SPAN = (1.5e-6, 2.0e-6)  # after the edge: where the settled amplitude is taken, s
BAND_DB = 1.0  # settled: within this of the settled amplitude
WOKEN_DB = 10.0  # a settled gain below this is an amplifier that has not woken

# The window before the release ends where fc falls through 90% of vdd, and the window after it
# starts 2 ns after fc falls through 10%, so that the charge injected as the gates open is in it.
RELEASE_HIGH = 0.9
RELEASE_LOW = 0.1
AFTER_DELAY = 2e-9
HOLD_PERIODS = 4  # whole periods of the tone in the windows at the release
FINAL_SPAN = (1.9e-6, 2.0e-6)  # after the edge: where the final vcas is taken, 244 periods
PERIOD_SAMPLES = 32  # uniform samples in a period of the tone


def crossings(t, v, level, rising):
    """Interpolated times where v crosses level in the given direction."""
    if rising:
        found = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        found = np.flatnonzero((v[:-1] >= level) & (v[1:] < level))
    return t[found] + (t[found + 1] - t[found]) * (level - v[found]) / (v[found + 1] - v[found])


def edge(t, pd, vdd, what="wakeup"):
    """Time where pd first falls through vdd / 2, interpolated."""
    half = vdd / 2
    falls = crossings(t, pd, half, rising=False)
    if falls.size == 0:
        raise MeasureError(f"{what}: v(pdcore) never falls through {half:g} V")
    return float(falls[0])


def envelope(t, v, start, stop, freq=F1, what="wakeup"):
    """Amplitude of v at freq by quadrature demodulation over blocks of whole periods from
    start up to stop: (block end times, amplitudes)."""
    block = BLOCK_PERIODS / freq
    n = int(np.floor((stop - start) / block + 1e-6))
    waves.window(t, v, start, start + n * block, what)
    grid = start + block * np.arange(n * BLOCK_SAMPLES) / BLOCK_SAMPLES
    mixed = waves.resample(t, v, grid) * np.exp(-2j * np.pi * freq * grid)
    amplitude = 2 / BLOCK_SAMPLES * np.abs(mixed.reshape(n, BLOCK_SAMPLES).sum(axis=1))
    return start + block * np.arange(1, n + 1), amplitude


def measure(t, v, pd, vdd, source_pk=SOURCE_PK, what="wakeup"):
    t_edge = edge(t, pd, vdd, what)
    ends, env = envelope(t, v, t_edge, t_edge + MEAN_SPAN[1], what=what)
    after = ends - t_edge
    block = BLOCK_PERIODS / F1
    late = (after - block >= MEAN_SPAN[0] - 1e-3 * block) & (after <= MEAN_SPAN[1] + 1e-3 * block)
    settled_pk = env[late].mean()
    gain = float(20 * np.log10(settled_pk / (source_pk / 2)))
    with np.errstate(divide="ignore"):
        outside = np.abs(20 * np.log10(env / settled_pk)) > BAND_DB
    settle = after[outside][-1] if outside.any() else 0.0
    if gain < WOKEN_DB:
        settle = t[-1] - t_edge
        print(f"{what}: not woken, settled gain {gain:.2f} dB is below {WOKEN_DB:g} dB; "
              f"settle_ns is the whole record after the edge", file=sys.stderr)
    return {"settle_ns": float(settle * 1e9), "settled_gain_db": gain, "edge_ns": t_edge * 1e9}


def tone_mean(t, v, start, stop, what, freq=F1):
    """Mean of v over [start, stop], which must hold whole periods of the tone, from uniform
    samples at the middle of equal steps, so that the tone and its harmonics cancel and a slope
    does not bias it."""
    periods = waves.whole_periods(freq, stop - start, what)
    waves.window(t, v, start, stop, what)
    n = periods * PERIOD_SAMPLES
    grid = start + (stop - start) * (np.arange(n) + 0.5) / n
    return float(waves.resample(t, v, grid).mean())


def fall(t, v, level, name, start, stop, what, last=False):
    """First (or last) fall of v through level between start and stop."""
    found = crossings(t, v, level, rising=False)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise MeasureError(f"{what}: {name} never falls through {level:.4g} V "
                           f"between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return float(found[-1] if last else found[0])


def release(t, fc, pd, vdd, pulse_optional=False, what="wakeup"):
    """Where the fast charge ends: the last fall through RELEASE_HIGH of vdd before fc's fall
    through vdd / 2, the first fall through RELEASE_LOW after it, and the width of fc at vdd / 2.
    Without an fc pulse the enable edge on pd is the release, with a width of 0, where
    pulse_optional allows it."""
    half = vdd / 2
    rises = crossings(t, fc, half, rising=True)
    if rises.size == 0:
        if not pulse_optional:
            raise MeasureError(f"{what}: v(fc) never rises through {half:g} V")
        signal, name, start, middle = pd, "v(pdcore)", t[0], edge(t, pd, vdd, what)
    else:
        signal, name, start = fc, "v(fc)", float(rises[0])
        middle = fall(t, fc, half, name, start, t[-1], what)
    high = fall(t, signal, RELEASE_HIGH * vdd, name, start, middle, what, last=True)
    low = fall(t, signal, RELEASE_LOW * vdd, name, middle, t[-1], what)
    width = middle - start if rises.size else 0.0
    return high, low, width


def cascode_step(t, vcas, fc, pd, vdd, pulse_optional=False, what="wakeup"):
    """vcas averaged over whole periods of the tone just before the release and just after it,
    each less vcas averaged over FINAL_SPAN after the enable edge, in mV. The step is the
    larger distance."""
    t_edge = edge(t, pd, vdd, what)
    high, low, width = release(t, fc, pd, vdd, pulse_optional, what)
    hold = HOLD_PERIODS / F1
    final = tone_mean(t, vcas, t_edge + FINAL_SPAN[0], t_edge + FINAL_SPAN[1], what)
    before = tone_mean(t, vcas, high - hold, high, what) - final
    after = tone_mean(t, vcas, low + AFTER_DELAY, low + AFTER_DELAY + hold, what) - final
    return {"fc_width_ns": width * 1e9, "vcas_before_mv": before * 1e3,
            "vcas_after_mv": after * 1e3, "vcas_step_mv": max(abs(before), abs(after)) * 1e3}


def figures(path, vdd, pulse_optional=False, cascode=True):
    """The wake-up, the width of the fc pulse and, for the cascode version, its cascode gate at
    the release. The current-reuse version has no vcas."""
    cols = read(path)
    t, what = cols["time"], str(path)
    found = measure(t, cols["v(rfout)"], cols["v(pdcore)"], vdd, what=what)
    if cascode:
        found.update(cascode_step(t, cols["v(xdut.xcore.vcas)"], cols["v(fc)"],
                                  cols["v(pdcore)"], vdd, pulse_optional, what))
    else:
        width = release(t, cols["v(fc)"], cols["v(pdcore)"], vdd, pulse_optional, what)[2]
        found["fc_width_ns"] = width * 1e9
    return found
