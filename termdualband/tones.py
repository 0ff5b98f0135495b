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


def gains(both, alone, window, source_pk, what):
    figures = {"gain_2g44_db": tone_gain(both, F1, window, source_pk, what[0]),
               "gain_5g25_db": tone_gain(both, F2, window, source_pk, what[0])}
    figures["gain_min_db"] = min(figures["gain_2g44_db"], figures["gain_5g25_db"])
    figures["gain_5g25_alone_db"] = tone_gain(alone, F2, window, source_pk, what[1])
    figures["desense_db"] = figures["gain_5g25_alone_db"] - figures["gain_5g25_db"]
    return figures


def swing_pk(cols, name, window, what):
    """Largest distance of a node from its mean over the window at the end of the record."""
    t = cols["time"]
    tw, v = waves.window(t, cols[name], t[-1] - window, t[-1], what)
    return float(np.max(np.abs(v - np.trapezoid(v, tw) / window)))


def measure(both, alone, window=WINDOW, source_pk=SOURCE_PK, what=("tones", "tone_alone")):
    """Cascode version: the gains, the drain's swing and M2's largest drain-source voltage."""
    figures = gains(both, alone, window, source_pk, what)
    figures["drain_swing_pk_v"] = swing_pk(both, "v(xdut.drn)", window, what[0])
    t = both["time"]
    t0, t1 = t[-1] - window, t[-1]
    _, drn = waves.window(t, both["v(xdut.drn)"], t0, t1, what[0])
    _, mid = waves.window(t, both["v(xdut.xcore.mid)"], t0, t1, what[0])
    figures["m2_vds_pk_v"] = float(np.max(drn - mid))
    return figures


def measure_reuse(both, alone, window=WINDOW, source_pk=SOURCE_PK, what=("tones", "tone_alone")):
    """Current-reuse version: the gains and the swing at M3's drain y."""
    figures = gains(both, alone, window, source_pk, what)
    figures["y_swing_pk_v"] = swing_pk(both, "v(xdut.y)", window, what[0])
    return figures


def figures(both_path, alone_path, reuse=False, **options):
    pick = measure_reuse if reuse else measure
    return pick(read(both_path), read(alone_path), what=(str(both_path), str(alone_path)),
                **options)
