import numpy as np
import pytest

from signals import tones_record
from termdualband import MeasureError
from termdualband.tones import figures, measure

SWING = 0.4 - 0.2 / np.pi  # largest |v(xdut.drn) - mean| of the record


def db(x):
    return 20 * np.log10(x)


@pytest.mark.parametrize("a1, a2", [(0.05, 0.02), (0.02, 0.05)])
def test_gains_of_unequal_tones_either_way(a1, a2):
    got = measure(tones_record(a1, a2), tones_record(0.0, 0.025, seed=3))
    assert got["gain_2g44_db"] == pytest.approx(db(a1 / 0.01), abs=0.005)
    assert got["gain_5g25_db"] == pytest.approx(db(a2 / 0.01), abs=0.005)
    assert got["gain_min_db"] == pytest.approx(db(min(a1, a2) / 0.01), abs=0.005)
    assert got["gain_5g25_alone_db"] == pytest.approx(db(2.5), abs=0.005)
    assert got["desense_db"] == pytest.approx(db(0.025 / a2), abs=0.005)


def test_sign_of_the_tone_does_not_matter():
    got = measure(tones_record(-0.05, -0.02), tones_record(0.0, 0.02))
    assert got["gain_2g44_db"] == pytest.approx(db(5.0), abs=0.005)
    assert got["desense_db"] == pytest.approx(0.0, abs=0.005)


def test_source_amplitude_scales_the_gain():
    got = measure(tones_record(0.05, 0.02), tones_record(0.0, 0.02), source_pk=0.040)
    assert got["gain_2g44_db"] == pytest.approx(db(2.5), abs=0.005)


def test_drain_swing_and_m2_vds():
    both = tones_record(0.05, 0.02)
    got = measure(both, tones_record(0.0, 0.02))
    assert got["drain_swing_pk_v"] == pytest.approx(SWING, abs=1e-3)
    assert got["m2_vds_pk_v"] == pytest.approx(0.8, abs=1e-3)
    swapped = dict(both, **{"v(xdut.drn)": both["v(xdut.xcore.mid)"], "v(xdut.xcore.mid)": both["v(xdut.drn)"]})
    assert measure(swapped, tones_record(0.0, 0.02))["m2_vds_pk_v"] == pytest.approx(-0.4, abs=1e-3)


def test_window_of_partial_periods_fails():
    with pytest.raises(MeasureError, match="not a whole number"):
        measure(tones_record(0.05, 0.02), tones_record(0.0, 0.02), window=99.9e-9)


def test_record_shorter_than_the_window_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        measure(tones_record(0.05, 0.02, stop=80e-9), tones_record(0.0, 0.02))


def test_files(write):
    both = tones_record(0.05, 0.02, stop=110e-9)
    alone = tones_record(0.0, 0.025, stop=110e-9, seed=3)
    got = figures(write("tones.txt", both), write("tone_alone.txt", alone))
    assert got["gain_min_db"] == pytest.approx(db(2.0), abs=0.005)
    del both["v(xdut.xcore.mid)"]
    with pytest.raises(MeasureError, match=r"no column 'v\(xdut\.xcore\.mid\)'"):
        figures(write("tones.txt", both), write("tone_alone.txt", alone))
