"""Power-down leakage of the core alone, supply by supply."""
from .waves import mean
from .wrdata import read

# ammeter of each port of the core
CASCODE = {"vdd": "i(vvdd)", "drn": "i(vdrn)", "src": "i(vsrc)",
           "gin": "i(vgin)", "pd": "i(vpd)", "fc": "i(vfc)"}
REUSE = {"vdd": "i(vvdd)", "d1": "i(vd1)", "m": "i(vm)", "y": "i(vy)", "src": "i(vsrc)",
         "gin": "i(vgin)", "pd": "i(vpd)", "fc": "i(vfc)"}
SUPPLY_SIDE = ("vdd", "drn", "d1", "m", "y")  # fed from vdd in the amplifier
TAIL = 0.2  # averaged: this last fraction of the record


def tail_mean(cols, name, tail, what):
    t = cols["time"]
    return mean(t, cols[name], t[-1] - tail * (t[-1] - t[0]), t[-1], f"{what} {name}")


def measure(cols, sources=CASCODE, tail=TAIL, what="leak"):
    """Currents delivered by each source (ngspice counts a delivered current negative), and
    their sum over the supply-side ports."""
    delivered = {key: -tail_mean(cols, name, tail, what) for key, name in sources.items()}
    figures = {"ipd_ua": 1e6 * sum(value for key, value in delivered.items()
                                   if key in SUPPLY_SIDE)}
    figures.update({f"i_{key}_na": 1e9 * value for key, value in delivered.items()})
    return figures


def figures(path, sources=CASCODE):
    return measure(read(path), sources, what=str(path))
