import shutil
import subprocess

import numpy as np
import pytest

from termdualband import MeasureError
from termdualband.noise import K, figures, measure

F = np.linspace(1e9, 7e9, 601)  # 10 MHz steps


def test_source_alone_at_300_k_is_0_db():
    vin = np.full(F.shape, np.sqrt(4 * K * 300.0 * 50))
    got = measure(F, vin, temp_c=300.0 - 273.15)
    assert set(got) == {"nf_max_db", "nf_2g40_db", "nf_2g44_db", "nf_2g48_db",
                        "nf_5g15_db", "nf_5g25_db", "nf_5g35_db"}
    assert all(abs(v) < 0.01 for v in got.values())


def test_twice_the_source_noise_at_290_k_is_3_db():
    vin = np.full(F.shape, np.sqrt(2 * 4 * K * 290.0 * 50))
    assert measure(F, vin, temp_c=290.0 - 273.15)["nf_max_db"] == pytest.approx(3.0103, abs=1e-3)


def nf_curve(bumps):
    """vin of a noise factor 1.5 with Gaussian bumps {GHz: extra factor}, at 290 K."""
    factor = np.full(F.shape, 1.5)
    for ghz, extra in bumps.items():
        factor += extra * np.exp(-(((F - ghz * 1e9) / 20e6) ** 2))
    return np.sqrt(factor * 4 * K * 290.0 * 50)


@pytest.mark.parametrize("bumps, worst", [({2.44: 1.0, 5.25: 0.5, 3.7: 5.0}, 2.5),
                                          ({2.44: 0.5, 5.35: 1.5, 6.0: 5.0}, 3.0)])
def test_nf_max_picks_the_worse_band_either_way(bumps, worst):
    got = measure(F, nf_curve(bumps), temp_c=290.0 - 273.15)
    assert got["nf_max_db"] == pytest.approx(10 * np.log10(worst), abs=1e-6)


def test_point_figures_are_at_their_frequencies():
    got = measure(F, nf_curve({2.48: 1.0, 5.15: 2.0}), temp_c=290.0 - 273.15)
    assert got["nf_2g48_db"] == pytest.approx(10 * np.log10(2.5), abs=1e-6)
    assert got["nf_5g15_db"] == pytest.approx(10 * np.log10(3.5), abs=1e-6)
    assert got["nf_2g40_db"] == pytest.approx(10 * np.log10(1.5), abs=1e-6)


def test_noise_below_the_source_fails():
    vin = np.full(F.shape, np.sqrt(4 * K * 300.0 * 50))
    with pytest.raises(MeasureError, match="not positive"):
        measure(F, vin, temp_c=400.0)


def test_bad_files_fail(write):
    with pytest.raises(MeasureError, match="no column 'inoise_spectrum'"):
        figures(write("noise.txt", {"frequency": F, "onoise_spectrum": np.ones_like(F)}), 27.0)
    vin = nf_curve({})
    vin[300] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        figures(write("noise.txt", {"frequency": F, "inoise_spectrum": vin}), 27.0)


def test_ngspice_matched_resistive_load(tmp_path):
    # source 50 ohm into a 50 ohm load at 27 C: vin^2 = 4 k T (50 + 50),
    # F = (2 T - (T - T0)) / T0 = 2.0345 (3.085 dB)
    (tmp_path / "deck.cir").write_text("""* matched load
v1 a 0 dc 0 ac 1
rs a in 50
rl in 0 50
.control
set wr_singlescale
set wr_vecnames
noise v(in) v1 lin 601 1e9 7e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, check=True, capture_output=True)
    got = figures(tmp_path / "noise.txt", temp_c=27.0)
    t = 300.15
    assert got["nf_max_db"] == pytest.approx(10 * np.log10((2 * t - (t - 290)) / 290), abs=0.01)
