"""Stack current of the current-reuse version after a supply ramp."""
import numpy as np

from . import MeasureError, waves
from .wakeup import crossings
from .wrdata import read

RAMP_TOP = 1 - 1e-6  # the ramp ends where v(vdd) first reaches this share of vdd
CHECK_DELAY = 1e-6  # after the ramp's end: where the distance is taken, s

# The final value is the mean over 3 to 4 us after the ramp's end. The bias's slowest nodes
# (g1 through RG, g3 through RG3) settle in tens of ns, so a current still moving there by
# more than SETTLED has found no final value, and the measure fails instead of judging it.
FINAL_SPAN = (3e-6, 4e-6)
SETTLED = 1e-3  # largest distance from the final value within FINAL_SPAN, relative
MIN_STACK = 0.5e-3  # a stack carrying less has not started, A


def ramp_end(t, v_vdd, vdd, what):
    level = RAMP_TOP * vdd
    rises = crossings(t, v_vdd, level, rising=True)
    if rises.size == 0:
        raise MeasureError(f"{what}: v(vdd) never rises through {level:.6g} V")
    return float(rises[0])


def measure(t, stack, v_vdd, i_vdd, vdd, what="startup"):
    """Distance of the stack current 1 us after the ramp from its final value, in percent."""
    end = ramp_end(t, v_vdd, vdd, what)
    first, last = end + FINAL_SPAN[0], end + FINAL_SPAN[1]
    final = waves.mean(t, stack, first, last, what + " i_stack")
    if final < MIN_STACK:
        raise MeasureError(f"{what}: stack current {final * 1e3:.4g} mA over "
                           f"{first * 1e6:g}-{last * 1e6:g} us, the stack has not started")
    _, late = waves.window(t, stack, first, last, what + " i_stack")
    spread = float(np.max(np.abs(late - final)) / final)
    if spread > SETTLED:
        raise MeasureError(f"{what}: stack current moves {100 * spread:.3g}% from its mean over "
                           f"{first * 1e6:g}-{last * 1e6:g} us, it has not settled")
    check = end + CHECK_DELAY
    waves.window(t, stack, end, check, what + " i_stack")
    at_check = float(np.interp(check, t, stack))
    return {"startup_error_pct": 100 * abs(at_check - final) / final,
            "stack_ma": final * 1e3, "stack_at_check_ma": at_check * 1e3,
            "supply_ma": -1e3 * waves.mean(t, i_vdd, first, last, what + " i(vdd)")}


def figures(path, vdd):
    cols = read(path)
    return measure(cols["time"], cols["i_stack"], cols["v(vdd)"], cols["i(vdd)"], vdd,
                   what=str(path))
