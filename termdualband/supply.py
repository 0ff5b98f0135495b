"""Supply current of the whole amplifier, enabled and then powered down."""
from .waves import mean
from .wrdata import read

IDD_WINDOW = (0.8e-6, 1.0e-6)  # enabled, s
IPD_WINDOW = (2.8e-6, 3.0e-6)  # powered down, s


def measure(t, i_vdd, idd_window=IDD_WINDOW, ipd_window=IPD_WINDOW, what="supply"):
    """Currents delivered by the supply (ngspice counts them negative)."""
    return {"idd_ma": -1e3 * mean(t, i_vdd, *idd_window, what + " idd"),
            "ipd_ua": -1e6 * mean(t, i_vdd, *ipd_window, what + " ipd")}


def figures(path, **windows):
    cols = read(path)
    return measure(cols["time"], cols["i(vdd)"], what=str(path), **windows)
