import numpy as np
import pytest

from signals import unequal_steps
from termdualband import MeasureError
from termdualband.leak import REUSE, figures, measure

# mean of each source's current over the last 20 % of the record, ngspice's sign (A)
MEANS = {"i(vvdd)": -120e-9, "i(vdrn)": -30e-9, "i(vsrc)": 40e-9,
         "i(vgin)": -2e-9, "i(vpd)": 5e-9, "i(vfc)": -0.5e-9}


def record(start=0.0, stop=1e-6):
    """Each current is 1 mA until 70 % of the record, then ramps across the last 20 % by
    +-10 % around its mean."""
    t = unequal_steps(stop, (stop - start) / 500, start=start)
    x = (t - start) / (stop - start)
    cols = {"time": t}
    for name, mean in MEANS.items():
        cols[name] = np.where(x < 0.7, 1e-3, mean * (1 + 0.2 * (x - 0.9) / 0.2))
    return cols


@pytest.mark.parametrize("start", [0.0, 0.5e-6])
def test_tail_averages_with_delivered_sign(start):
    got = measure(record(start, start + 1e-6))
    assert got["ipd_ua"] == pytest.approx(0.150, rel=1e-9)
    want = {"i_vdd_na": 120, "i_drn_na": 30, "i_src_na": -40, "i_gin_na": 2, "i_pd_na": -5,
            "i_fc_na": 0.5}
    assert got.keys() == {"ipd_ua", *want}
    for name, value in want.items():
        assert got[name] == pytest.approx(value, rel=1e-9), name


def test_missing_column_fails(write):
    cols = record()
    assert figures(write("leak.txt", cols))["i_gin_na"] == pytest.approx(2.0, rel=1e-6)
    del cols["i(vfc)"]
    with pytest.raises(MeasureError, match=r"no column 'i\(vfc\)'"):
        figures(write("leak.txt", cols))


# Current-reuse version: the stack's nodes d1, m and y on their own sources
REUSE_MEANS = {"i(vvdd)": -70e-9, "i(vd1)": -8e-9, "i(vm)": -0.5e-9, "i(vy)": -300e-9,
               "i(vsrc)": 8e-9, "i(vgin)": 0.0, "i(vpd)": 0.1e-9, "i(vfc)": -0.03e-9}


def reuse_record(stop=1e-6):
    t = unequal_steps(stop, stop / 500)
    x = t / stop
    cols = {"time": t}
    for name, mean in REUSE_MEANS.items():
        cols[name] = np.where(x < 0.7, 1e-3, mean * (1 + 0.2 * (x - 0.9) / 0.2))
    return cols


def test_reuse_sums_every_supply_side_port(write):
    got = figures(write("leak.txt", reuse_record()), REUSE)
    assert got["ipd_ua"] == pytest.approx(0.3785, rel=1e-6)
    assert list(got) == ["ipd_ua", "i_vdd_na", "i_d1_na", "i_m_na", "i_y_na", "i_src_na",
                         "i_gin_na", "i_pd_na", "i_fc_na"]
    assert got["i_y_na"] == pytest.approx(300, rel=1e-6)
    assert got["i_src_na"] == pytest.approx(-8, rel=1e-6)


def test_each_version_needs_its_own_sources(write):
    with pytest.raises(MeasureError, match=r"no column 'i\(vdrn\)'"):
        figures(write("leak.txt", reuse_record()))
    cols = reuse_record()
    del cols["i(vm)"]
    with pytest.raises(MeasureError, match=r"no column 'i\(vm\)'"):
        figures(write("leak.txt", cols), REUSE)
