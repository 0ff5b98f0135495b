"""Power-down leakage of the core alone, supply by supply."""
from .waves import mean
from .wrdata import read

SOURCES = {"vdd": "i(vvdd)", "drn": "i(vdrn)", "src": "i(vsrc)",
           "gin": "i(vgin)", "pd": "i(vpd)", "fc": "i(vfc)"}
TAIL = 0.2  # averaged: this last fraction of the record


def tail_mean(cols, name, tail, what):
    t = cols["time"]
    return mean(t, cols[name], t[-1] - tail * (t[-1] - t[0]), t[-1], f"{what} {name}")


def measure(cols, tail=TAIL, what="leak"):
    """Currents delivered by each source (ngspice counts a delivered current negative)."""
    delivered = {key: -tail_mean(cols, name, tail, what) for key, name in SOURCES.items()}
    figures = {"ipd_ua": 1e6 * (delivered["vdd"] + delivered["drn"])}
    figures.update({f"i_{key}_na": 1e9 * value for key, value in delivered.items()})
    return figures


def figures(path):
    return measure(read(path), what=str(path))
