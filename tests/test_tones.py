import numpy as np
import pytest

from signals import tones_record
from termdualband import MeasureError
from termdualband.tones import figures, measure, measure_reuse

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


# Current-reuse version: the swing at M3's drain y

def with_y(record, up, down, stop=150e-9):
    """record with v(xdut.y) swinging +up / -down around 0.6 V at 2.44 GHz over the last
    100 ns, twice that before."""
    t = record["time"]
    late = np.where(t >= stop - 100e-9, 1.0, 2.0)
    s = np.sin(2 * np.pi * 2.44e9 * t)
    return dict(record, **{"v(xdut.y)": 0.6 + late * np.where(s > 0, up, down) * s})


@pytest.mark.parametrize("up, down", [(0.25, 0.1), (0.1, 0.25)])
def test_y_swing_about_its_mean_either_way(up, down):
    got = measure_reuse(with_y(tones_record(0.05, 0.02), up, down), tones_record(0.0, 0.02))
    assert got["y_swing_pk_v"] == pytest.approx(0.25 - 0.15 / np.pi, abs=1e-3)


def test_reuse_gains_are_the_cascode_ones():
    both, alone = with_y(tones_record(0.05, 0.02), 0.2, 0.2), tones_record(0.0, 0.025, seed=3)
    cascode, reuse = measure(both, alone), measure_reuse(both, alone)
    assert list(reuse) == ["gain_2g44_db", "gain_5g25_db", "gain_min_db", "gain_5g25_alone_db",
                           "desense_db", "y_swing_pk_v"]
    for name in ("gain_2g44_db", "gain_5g25_db", "gain_min_db", "desense_db"):
        assert reuse[name] == cascode[name], name
    assert reuse["desense_db"] == pytest.approx(db(0.025 / 0.02), abs=0.005)


def test_each_version_needs_its_own_nets(write):
    both = tones_record(0.05, 0.02, stop=110e-9)
    alone = tones_record(0.0, 0.025, stop=110e-9, seed=3)
    reuse = with_y({k: v for k, v in both.items() if k.startswith(("time", "v(rfout"))},
                   0.2, 0.2, stop=110e-9)
    got = figures(write("tones.txt", reuse), write("tone_alone.txt", alone), reuse=True)
    assert got["y_swing_pk_v"] == pytest.approx(0.2, abs=1e-3)
    with pytest.raises(MeasureError, match=r"no column 'v\(xdut\.drn\)'"):
        figures(write("tones.txt", reuse), write("tone_alone.txt", alone))
    with pytest.raises(MeasureError, match=r"no column 'v\(xdut\.y\)'"):
        figures(write("tones.txt", both), write("tone_alone.txt", alone), reuse=True)
