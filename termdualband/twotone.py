"""The two-tone bench: IIP3 of the transistors in each band against the model's.

Each record holds the output with two tones f1 < f2 of available power Pin each. With P1 the
mean output power of the two fundamentals and P3 the larger of the products at 2 f1 - f2 and
2 f2 - f1, the third-order intercept referred to the input is

    IIP3 = Pin + (P1 - P3) / 2

which holds while the products grow three times as fast as the tones; the slope between two
input levels, (P3(b) - P3(a)) / (Pin(b) - Pin(a)), shows whether they do.

At one corner the bench runs the four records on the transistors through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, builds the model of termdualband.model from the operating point and the
sweeps of the nonlinear devices at the same corner (M1 and M2 of lna_core, M1 and M3 of
lna_reuse_core, the command's argument), and prints the transistors' IIP3 at -35 dBm, the
model's for the same tone pairs and their distance in each band.

The tones are 40 MHz apart, and each record's window is one period of the beat. `--spacing HZ`
on the command line, or $SIGNOFF_SPACING from `signoff sim ... --at spacing=HZ`, sets another
spacing for the records and the model alike, with a window of one period of the new beat
(250 ns at 4 MHz), which must hold a whole number of periods of every tone and product.
"""
import argparse
import math
import os
import sys
from pathlib import Path

from . import MeasureError, modelbench, print_figures, waves
from .devices import DRIVERS, command_netlist, core_of, environment, includes, run_deck
from .wrdata import read

BENCH = "two_tone"
RS = 50.0  # source resistance, ohm
SETTLE = 20e-9  # from the tones' start to the record's window, s
MAX_STEP = 2e-12  # largest time step, s
LEVELS = (-35.0, -25.0)  # available power of each tone, dBm


def records(spacing=modelbench.SPACING):
    """file: (f1, f2, available power of each tone) of each record, at the model's lower tones."""
    return {f"{band}_m{-p_in:g}.txt": (f1, f1 + spacing, p_in)
            for band, f1 in modelbench.PAIRS.items() for p_in in LEVELS}


def window(spacing=modelbench.SPACING):
    """End of each record: one period of the beat, checked to hold whole periods of every tone
    and product."""
    if not 0 < spacing <= 1e9:
        raise MeasureError(f"tone spacing {spacing:g} Hz is outside 0 to 1 GHz")
    length = 1 / spacing
    for name, (f1, f2, _) in records(spacing).items():
        for freq in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
            waves.whole_periods(freq, length, f"{name} at {spacing / 1e6:g} MHz spacing")
    return length


RECORDS = records()
WINDOW = window()  # 25 ns
OUTPUTS = (*RECORDS, "two_tone.sp", "two_tone.log", *modelbench.OUTPUTS)


def dbm(peak, load=RS):
    return 10 * math.log10(peak**2 / (2 * load) / 1e-3)


def emf(p_dbm, rs=RS):
    """Peak open-circuit voltage of a source of available power p_dbm behind rs."""
    return math.sqrt(8 * rs * 10 ** (p_dbm / 10) * 1e-3)


def intercept(t, v, f1, f2, p_in, window=WINDOW, what="two tones"):
    """(IIP3 in dBm, P1 and P3 in dBm) of one record."""
    if not f1 < f2:
        raise MeasureError(f"{what}: tones {f1:g} and {f2:g} Hz are not in rising order")
    t0, t1 = t[-1] - window, t[-1]
    amp = {f: waves.amplitude(t, v, f, t0, t1, what) for f in (f1, f2, 2 * f1 - f2,
                                                                  2 * f2 - f1)}
    p1 = (dbm(amp[f1]) + dbm(amp[f2])) / 2
    p3 = max(dbm(amp[2 * f1 - f2]), dbm(amp[2 * f2 - f1]))
    return p_in + (p1 - p3) / 2, p1, p3


def figures(run, spacing=modelbench.SPACING):
    """IIP3 at both levels, the IM3 slope and the gain in each band, from the records in run."""
    run = Path(run)
    found = {}
    length = window(spacing)
    for name, (f1, f2, p_in) in records(spacing).items():
        cols = read(run / name)
        found[name] = intercept(cols["time"], cols["v(rfout)"], f1, f2, p_in, length, what=name)
    result = {}
    low, high = LEVELS
    for band in modelbench.PAIRS:
        (iip3_a, p1_a, p3_a), (iip3_b, p1_b, p3_b) = (found[f"{band}_m{-low:g}.txt"],
                                                       found[f"{band}_m{-high:g}.txt"])
        result[f"iip3_{band}_dbm"] = iip3_a
        result[f"iip3_{band}_m{-high:g}_dbm"] = iip3_b
        result[f"im3_slope_{band}"] = (p3_b - p3_a) / (high - low)
        result[f"gain_{band}_m{-low:g}_db"] = p1_a - low
        result[f"gain_{band}_m{-high:g}_db"] = p1_b - high
    return result


def distances(transistors, model):
    """|model - transistors| of the IIP3 in each band; a band missing on either side fails."""
    result = {}
    for band in modelbench.PAIRS:
        names = (f"iip3_{band}_dbm", f"iip3_model_{band}_dbm")
        if names[0] not in transistors or names[1] not in model:
            raise MeasureError(f"no {band}-band IIP3 of the transistors or of the model")
        result[f"iip3_model_error_{band}_db"] = abs(model[names[1]] - transistors[names[0]])
    return result


def ports(top):
    """Source and load of 50 ohm with the bench's pads, and the amplifier between them; the
    tones drive node sig."""
    return f"""rsrc sig rfin 50
rload rfout 0 50
cpadi rfin 0 100f
cpado rfout 0 100f

xdut rfin rfout pd fc vdd 0 {top}
"""


def deck(run, top="lna", spacing=modelbench.SPACING):
    # the record starts a little early, because ngspice's first kept point falls after tstart
    stop, start = SETTLE + window(spacing), SETTLE - 1e-9
    runs = []
    for name, (f1, f2, p_in) in records(spacing).items():
        amplitude = emf(p_in)
        runs.append(f"alter vt1 sin = [ 0 {amplitude:.6g} {f1:g} ]\n"
                    f"alter vt2 sin = [ 0 {amplitude:.6g} {f2:g} ]\n"
                    f"tran 1p {stop:g} {start:g} {MAX_STEP:g}\n"
                    f"wrdata {name} v(rfout)")
    body = "\n".join(runs)
    return f"""* Two-tone intermodulation of the LNA in each band, -35 and -25 dBm a tone
{includes(run, top)}
{DRIVERS}
* two tones from 50 ohm, set by each run below
vt1 sig tone 0 sin(0 0 1g)
vt2 tone 0 0 sin(0 0 1g)
{ports(top)}
* trapezoidal rule, because Gear's damping at this step reads the high band's IIP3 0.4 dB high
.options method=trap reltol=1e-5

.save v(rfout)
.control
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def spacing_of(text):
    """Tone spacing in Hz from the command line or the environment."""
    try:
        spacing = float(text)
    except ValueError:
        raise MeasureError(f"tone spacing {text!r} is not a number") from None
    window(spacing)
    return spacing


def arguments(argv):
    """(core names, tone spacing) from the command's arguments and $SIGNOFF_SPACING."""
    parser = argparse.ArgumentParser(prog="termdualband.twotone", exit_on_error=False)
    parser.add_argument("core", nargs="*")
    parser.add_argument("--spacing")
    try:
        args, extra = parser.parse_known_args(argv)
    except argparse.ArgumentError as err:
        raise MeasureError(str(err)) from None
    if extra:
        raise MeasureError(f"unknown arguments {' '.join(extra)}")
    text = args.spacing or os.environ.get("SIGNOFF_SPACING")
    return args.core, (spacing_of(text) if text else modelbench.SPACING)


def measure(argv=()):
    names, spacing = arguments(list(argv))
    core = core_of(names)
    version = modelbench.VERSIONS[core.name]
    run, text = command_netlist(OUTPUTS)
    temp_k = float(environment("SIGNOFF_TEMP")) + 273.15

    # transistors
    devices, passives = modelbench.prepare(run, text, BENCH, version)
    print(f"{BENCH}: tones {spacing / 1e6:g} MHz apart, records of {window(spacing) * 1e9:g} ns",
          file=sys.stderr)
    for name in records(spacing):
        (run / name).unlink(missing_ok=True)
    run_deck(run, "two_tone", deck(run, core.top, spacing), BENCH)
    result = figures(run, spacing)

    # the model at the same corner and spacing
    cols = modelbench.operating_point(run, devices, passives, BENCH, False, version)
    network, model_core, _ = modelbench.build(cols, devices, passives, temp_k, version)
    found, _ = modelbench.expansions(run, text, cols, devices, model_core.devices, BENCH, version)
    model = {f"iip3_model_{band}_dbm": float(modelbench.iip3_curve(network, found, f1,
                                                                    spacing)[0])
             for band, f1 in modelbench.PAIRS.items()}
    return {**result, **model, **distances(result, model), "spacing_mhz": spacing / 1e6}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return print_figures(BENCH, lambda: measure(argv))


if __name__ == "__main__":
    sys.exit(main())
