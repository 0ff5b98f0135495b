import numpy as np
import pytest

from signals import CASES
from termdualband import MeasureError
from termdualband.wrdata import read

ROW = " 1.00000000e+09  9.10169838e-01 -2.85938288e-01  1.00000000e+00\n"
HEADER = " frequency       v(b)            v(b)            v(a)\n"


def test_ac_file_from_ngspice_gives_complex_vectors():
    cols = read(CASES / "ac.txt")
    assert list(cols) == ["frequency", "v(b)", "v(a)"]
    f = cols["frequency"]
    assert np.isrealobj(f) and np.allclose(f, [1e9, 1.5e9, 2e9, 2.5e9])
    expected = 1 / (1 + 2j * np.pi * f * 50 * 1e-12)  # the RC divider of make_cases.py
    assert np.allclose(cols["v(b)"], expected, rtol=1e-6)
    assert np.allclose(cols["v(a)"], 1)


def test_tran_file_from_ngspice_gives_real_vectors():
    cols = read(CASES / "tran.txt")
    t, vb, i = cols["time"], cols["v(b)"], cols["i(v1)"]
    assert np.isrealobj(vb) and np.isrealobj(i) and t.shape == vb.shape == i.shape == (101,)
    # ngspice counts the source current negative when it delivers: i = (v(b) - v(a)) / 50
    assert i[30] == pytest.approx((vb[30] - np.sin(2 * np.pi * 1e9 * t[30])) / 50, abs=2e-4)


@pytest.mark.parametrize("text, message", [
    (HEADER, "no data rows"),
    (HEADER + ROW.replace("9.10169838e-01", "9.1O169838e-01"), "9.1O169838e-01"),
    (HEADER + ROW.replace(" 1.00000000e+00\n", "\n"), "3 columns of data, 4 names"),
    (HEADER + ROW.replace("9.10169838e-01", "nan"), "v(b)"),
    (HEADER + ROW + ROW.replace("1.00000000e+09", "0.50000000e+09"), "not increasing"),
    (HEADER + ROW + ROW.replace(" 1.00000000e+00\n", "\n"), "number of columns changed"),
    ("", "no data rows"),
    (" frequency v(b) v(a) v(b)\n" + ROW, "apart"),
])
def test_garbled_file_fails(write, text, message):
    with pytest.raises(MeasureError, match=message.replace("(", r"\(").replace(")", r"\)")):
        read(write("bad.txt", text))


def test_missing_file_and_column_fail(tmp_path, write):
    with pytest.raises(MeasureError, match="cannot read"):
        read(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match=r"no column 'v\(c\)'"):
        read(write("ok.txt", HEADER + ROW))["v(c)"]
