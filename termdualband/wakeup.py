"""Wake-up: time from the enable edge until the 2.44 GHz gain has settled."""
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


def edge(t, pd, vdd, what="wakeup"):
    """Time where pd first falls through vdd / 2, interpolated."""
    half = vdd / 2
    falls = np.flatnonzero((pd[:-1] >= half) & (pd[1:] < half))
    if falls.size == 0:
        raise MeasureError(f"{what}: v(pdcore) never falls through {half:g} V")
    i = falls[0]
    return float(t[i] + (t[i + 1] - t[i]) * (pd[i] - half) / (pd[i] - pd[i + 1]))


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


def figures(path, vdd):
    cols = read(path)
    return measure(cols["time"], cols["v(rfout)"], cols["v(pdcore)"], vdd, what=str(path))
