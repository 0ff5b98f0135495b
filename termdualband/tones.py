"""Gain, desensitisation and voltage swings with both tones applied at once."""
import numpy as np

from . import waves
from .bands import F1, F2
from .wrdata import read

SOURCE_PK = 0.020  # open-circuit amplitude of each tone from 50 ohm, V (-30 dBm available)
WINDOW = 100e-9  # end of the record, whole periods of both tones, s


def gain_db(out_pk, source_pk=SOURCE_PK):
    """Output amplitude over the voltage a matched load would get (half the open circuit)."""
    return float(20 * np.log10(out_pk / (source_pk / 2)))


def tone_gain(cols, freq, window, source_pk, what):
    t = cols["time"]
    pk = waves.amplitude(t, cols["v(rfout)"], freq, t[-1] - window, t[-1], what)
    return gain_db(pk, source_pk)


def measure(both, alone, window=WINDOW, source_pk=SOURCE_PK, what=("tones", "tone_alone")):
    figures = {"gain_2g44_db": tone_gain(both, F1, window, source_pk, what[0]),
               "gain_5g25_db": tone_gain(both, F2, window, source_pk, what[0])}
    figures["gain_min_db"] = min(figures["gain_2g44_db"], figures["gain_5g25_db"])
    figures["gain_5g25_alone_db"] = tone_gain(alone, F2, window, source_pk, what[1])
    figures["desense_db"] = figures["gain_5g25_alone_db"] - figures["gain_5g25_db"]

    t = both["time"]
    t0, t1 = t[-1] - window, t[-1]
    tw, drn = waves.window(t, both["v(xdut.drn)"], t0, t1, what[0])
    _, mid = waves.window(t, both["v(xdut.xcore.mid)"], t0, t1, what[0])
    figures["drain_swing_pk_v"] = float(np.max(np.abs(drn - np.trapezoid(drn, tw) / window)))
    figures["m2_vds_pk_v"] = float(np.max(drn - mid))
    return figures


def figures(both_path, alone_path, **options):
    return measure(read(both_path), read(alone_path), what=(str(both_path), str(alone_path)),
                   **options)
