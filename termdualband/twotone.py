"""IIP3 of the transistors from two equal tones, the check of the model's IIP3.

Each record holds the output with two tones f1 < f2 of available power Pin each. With P1 the
mean output power of the two fundamentals and P3 the larger of the products at 2 f1 - f2 and
2 f2 - f1, the third-order intercept referred to the input is

    IIP3 = Pin + (P1 - P3) / 2

which holds while the products grow three times as fast as the tones; the slope between two
input levels, (P3(b) - P3(a)) / (Pin(b) - Pin(a)), shows whether they do.
"""
import math
from pathlib import Path

from . import MeasureError, waves
from .wrdata import read

WINDOW = 25e-9  # end of each record, one whole period of every tone and product, s
RECORDS = {  # file: (f1, f2, available power of each tone, dBm)
    "low_m35.txt": (2.44e9, 2.48e9, -35.0),
    "low_m25.txt": (2.44e9, 2.48e9, -25.0),
    "high_m35.txt": (5.24e9, 5.28e9, -35.0),
    "high_m25.txt": (5.24e9, 5.28e9, -25.0),
}


def dbm(peak, load=50.0):
    return 10 * math.log10(peak**2 / (2 * load) / 1e-3)


def intercept(t, v, f1, f2, p_in, window=WINDOW, what="two tones"):
    """(IIP3 in dBm, P1 and P3 in dBm) of one record."""
    if not f1 < f2:
        raise MeasureError(f"{what}: tones {f1:g} and {f2:g} Hz are not in rising order")
    t0, t1 = t[-1] - window, t[-1]
    amp = {f: waves.amplitude(t, v, f, t0, t1, what) for f in (f1, f2, 2 * f1 - f2,
                                                                  2 * f2 - f1)}
    p1 = (dbm(amp[f1]) + dbm(amp[f2])) / 2
    p3 = max(dbm(amp[2 * f1 - f2]), dbm(amp[2 * f2 - f1]))
    return p_in + (p1 - p3) / 2, p1, p3


def figures(run):
    run = Path(run)
    found = {}
    for name, (f1, f2, p_in) in RECORDS.items():
        cols = read(run / name)
        found[name] = intercept(cols["time"], cols["v(rfout)"], f1, f2, p_in, what=name)
    result = {}
    for band in ("low", "high"):
        (iip3_a, p1_a, p3_a), (iip3_b, p1_b, p3_b) = (found[f"{band}_m35.txt"],
                                                       found[f"{band}_m25.txt"])
        result[f"iip3_{band}_m35_dbm"] = iip3_a
        result[f"iip3_{band}_m25_dbm"] = iip3_b
        result[f"im3_slope_{band}"] = (p3_b - p3_a) / 10.0
        result[f"gain_{band}_m35_db"] = p1_a + 35.0
        result[f"gain_{band}_m25_db"] = p1_b + 25.0
    return result
