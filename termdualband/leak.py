"""Power-down leakage of the core alone, supply by supply and branch by branch."""
import numpy as np

from .waves import mean
from .wrdata import read

SOURCES = {"vdd": "i(vvdd)", "drn": "i(vdrn)", "src": "i(vsrc)",
           "gin": "i(vgin)", "pd": "i(vpd)", "fc": "i(vfc)"}
BRANCHES = {"pulldown_vb": "@n.xcore.xmnvb.nsg13_lv_nmos[ids]",
            "pulldown_g1": "@n.xcore.xmng1.nsg13_lv_nmos[ids]",
            "pulldown_vcas": "@n.xcore.xmnvc.nsg13_lv_nmos[ids]",
            "divider_top": "@n.xcore.xmpdiv.nsg13_lv_pmos[ids]",
            "reference": "@n.xcore.xmpref.nsg13_lv_pmos[ids]"}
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


def measure_branches(cols, tail=TAIL, what="branches"):
    """Drain current magnitude of each switch that R1 names, and the largest of them."""
    figures = {f"i_{key}_na": 1e9 * abs(tail_mean(cols, name, tail, what))
               for key, name in BRANCHES.items()}
    figures["i_branch_max_na"] = float(np.max(list(figures.values())))
    return figures


def figures(path, branches_path=None):
    found = measure(read(path), what=str(path))
    if branches_path is not None:
        found.update(measure_branches(read(branches_path), what=str(branches_path)))
    return found
