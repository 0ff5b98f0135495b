"""Compression and cross-band desense"""
import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError, print_figures, waves
from .bands import F1, F2
from .devices import (DRIVERS, buffer_cells, classify, command_netlist, core_of, environment,
                      includes, run_deck, spiceinit, transistors)
from .runs import bench_figures, commit
from .twotone import dbm, emf, ports
from .wrdata import read

BENCH = "compression"
SETTLE = 50e-9  # from the tones' start to the record's window, s
WINDOW = 100e-9  # one period of the 10 MHz beat of 2.44 and 5.25 GHz, s
MAX_STEP = 2e-12  # largest time step, s
DROP = 1.0  # gain fall that defines each figure, dB
REFERENCE = -40.0  # small-signal level and the probe's level, dBm
LEVELS = tuple(float(level) for level in range(-34, 1, 2))  # strong tone, dBm, at most 0
LINEAR = 0.1  # largest gain change from REFERENCE to the first level for a small-signal probe, dB
BANDS = {"low": F1, "high": F2}
VERSIONS = {"lna": "lna_core", "lna_reuse": "lna_reuse_core"}
TITLES = {"lna": "Cascode version (`lna`)", "lna_reuse": "Current-reuse version (`lna_reuse`)"}


@dataclass(frozen=True)
class Sweep:
    """A strong tone in one band, alone or beside a small-signal probe in the other."""
    figure: str
    strong: str
    probe: str | None

    @property
    def measured(self):
        return self.probe or self.strong

    def record(self, level, long=False):
        stem = f"{self.probe}_by_{self.strong}" if self.probe else self.strong
        return f"{stem}_m{abs(level):g}{'_long' if long else ''}.txt"

    def reference(self, long=False):
        """The single-tone record at REFERENCE in the measured band."""
        return single(self.measured, REFERENCE, long)


def single(band, level, long=False):
    """Name of the record of one tone in band at level."""
    return Sweep("", band, None).record(level, long)


SWEEPS = (Sweep("p1db_low", "low", None), Sweep("p1db_high", "high", None),
          Sweep("desense_by_low", "low", "high"), Sweep("desense_by_high", "high", "low"))
MODEL = {"p1db_low": "p1db_model_low_dbm", "p1db_high": "p1db_model_high_dbm",
         "desense_by_low": "desense_model_by_low_dbm",
         "desense_by_high": "desense_model_by_high_dbm"}


# Read-outs

def milliwatts(level):
    return 10 ** (level / 10)


def record_gain(cols, freq, level, window=WINDOW, what="record"):
    """Output power at freq into the 50 ohm load over the record's last window, less the
    available input power level, in dB."""
    t = cols["time"]
    peak = waves.amplitude(t, cols["v(rfout)"], freq, t[-1] - window, t[-1], what)
    if not peak > 0:
        raise MeasureError(f"{what}: no output at {freq / 1e9:g} GHz")
    return dbm(peak) - level


def one_db_point(reference, sweep, drop=DROP):
    """Available power in dBm at which the gain first lies drop dB under the reference, or None.

    reference is (power in mW, gain in dB), the power 0 for a probe with the strong tone off;
    sweep holds (level in dBm, gain in dB) in rising order. The voltage gain ratio is
    interpolated linearly in power between the two levels around the crossing, which is exact
    for a cubic nonlinearity."""
    start, gain0 = reference
    if not (math.isfinite(start) and start >= 0 and math.isfinite(gain0)):
        raise MeasureError(f"reference ({start!r} mW, {gain0!r} dB) is not a number")
    if not sweep:
        raise MeasureError("no levels in the sweep")
    points = [(start, 1.0)]
    for level, gain in sweep:
        if not (math.isfinite(level) and math.isfinite(gain)):
            raise MeasureError(f"level {level!r} dBm with gain {gain!r} dB is not a number")
        power = milliwatts(level)
        if power <= points[-1][0]:
            raise MeasureError(f"level {level:g} dBm does not rise above the one before")
        points.append((power, 10 ** ((gain - gain0) / 20)))
    target = 10 ** (-drop / 20)
    for (p_a, r_a), (p_b, r_b) in zip(points, points[1:]):
        if r_b <= target:
            power = p_b if r_b == r_a else p_a + (target - r_a) * (p_b - p_a) / (r_b - r_a)
            return 10 * math.log10(power)
    return None


def sweep_figures(gains, sweep, top=LEVELS[-1]):
    """{figure_dbm} or {figure_above_dbm: top} of one sweep, from {record name: gain in dB}."""
    reference = gains[sweep.reference()]
    start = milliwatts(REFERENCE) if sweep.probe is None else 0.0
    levels = [(level, gains[sweep.record(level)]) for level in LEVELS
              if sweep.record(level) in gains]
    found = one_db_point((start, reference), levels)
    if found is None:
        if not levels or levels[-1][0] != top:
            raise MeasureError(f"{sweep.figure} stops at {levels[-1][0] if levels else None} "
                               f"dBm without a 1 dB fall and short of {top:g} dBm")
        return {f"{sweep.figure}_above_dbm": top}
    return {f"{sweep.figure}_dbm": found}


def probe_linearity(gains):
    """Gain change of each band's single tone from REFERENCE to the first level."""
    return {f"probe_linearity_{band}_db":
            abs(gains[single(band, LEVELS[0])] - gains[single(band, REFERENCE)])
            for band in BANDS}


def used_records(gains, sweep):
    """Records that set a sweep's figure: the reference and the levels around the crossing,
    or the top level where the gain never fell."""
    names = [sweep.reference()]
    levels = [level for level in LEVELS if sweep.record(level) in gains]
    figures = sweep_figures(gains, sweep)
    if f"{sweep.figure}_dbm" not in figures:
        return list(dict.fromkeys([*names, sweep.record(levels[-1])]))
    crossing = figures[f"{sweep.figure}_dbm"]
    above = next(level for level in levels if level >= crossing - 1e-9)
    below = [level for level in levels if level < above]
    names += [sweep.record(level) for level in [*below[-1:], above]]
    return list(dict.fromkeys(names))


def settle_check(gains, long_gains):
    """Figures again with the long records in place of the short, and the largest changes."""
    merged = dict(gains)
    for name, gain in long_gains.items():
        merged[name.replace("_long.txt", ".txt")] = gain
    result, shifts = {}, []
    for sweep in SWEEPS:
        short, long = sweep_figures(gains, sweep), sweep_figures(merged, sweep)
        if short.keys() != long.keys():
            raise MeasureError(f"{sweep.figure} is reached with one settling time only")
        name = f"{sweep.figure}_dbm"
        if name in long:
            result[f"{sweep.figure}_long_dbm"] = long[name]
            shifts.append(abs(long[name] - short[name]))
    gain_shifts = [abs(gain - gains[name.replace("_long.txt", ".txt")])
                   for name, gain in long_gains.items()]
    if not gain_shifts:
        raise MeasureError("no record was run again with the long settling time")
    result["settle_shift_db"] = max(shifts, default=0.0)
    result["settle_gain_shift_db"] = max(gain_shifts)
    return result


# Simulation

def deck(run, top, tones, settle, name):
    """One record: each (band, level) of tones from 50 ohm into rfin, rfout into 50 ohm."""
    # the record starts a little early, because ngspice's first kept point falls after tstart
    stop, start = settle + WINDOW, settle - 1e-9
    sources = []
    for count, (band, level) in enumerate(tones, 1):
        high = "sig" if count == 1 else f"tone{count - 1}"
        low = f"tone{count}" if count < len(tones) else "0"
        sources.append(f"vt{count} {high} {low} 0 sin(0 {emf(level):.6g} {BANDS[band]:g})")
    levels = " and ".join(f"{level:g} dBm at {BANDS[band] / 1e9:g} GHz" for band, level in tones)
    return f"""* Compression of the LNA, {levels}
{includes(run, top)}
{DRIVERS}
* tones from 50 ohm
{chr(10).join(sources)}
{ports(top)}
* trapezoidal rule at a 2 ps step, as in the two-tone bench
.options method=trap reltol=1e-5

.save v(rfout)
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:g} {start:g} {MAX_STEP:g}
wrdata {name} v(rfout)
.endc
.end
"""


def tones_of(name):
    """(band, level) of each tone of a record, the measured tone last."""
    stem = name.removesuffix(".txt").removesuffix("_long")
    head, _, level = stem.rpartition("_m")
    level = -float(level)
    if "_by_" in head:
        probe, _, strong = head.partition("_by_")
        return [(strong, level), (probe, REFERENCE)]
    return [(head, level)]


class Runner:
    """Runs records one at a time in the run folder and keeps each gain."""

    def __init__(self, run, top):
        self.run, self.top = run, top
        self.gains = {}

    def gain(self, name):
        if name not in self.gains:
            settle = 2 * SETTLE if name.endswith("_long.txt") else SETTLE
            tones = tones_of(name)
            (self.run / name).unlink(missing_ok=True)
            run_deck(self.run, name.removesuffix(".txt"),
                     deck(self.run, self.top, tones, settle, name), BENCH)
            band, level = tones[-1]
            self.gains[name] = record_gain(read(self.run / name), BANDS[band], level,
                                           what=name)
            print(f"{BENCH}: {name}: gain {self.gains[name]:.3f} dB at "
                  f"{BANDS[band] / 1e9:g} GHz", file=sys.stderr)
        return self.gains[name]

    def sweep(self, sweep):
        """Levels in rising order until the gain has fallen DROP dB."""
        reference = self.gain(sweep.reference())
        for level in LEVELS:
            if self.gain(sweep.record(level)) <= reference - DROP:
                break


def write_table(path, gains):
    lines = ["record gain_db"] + [f"{name.removesuffix('.txt')} {gain:.4f}"
                                   for name, gain in gains.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def outputs():
    """Every file that the bench may write in its run folder."""
    names = {"compression.txt", ".spiceinit", "buffers.spice"}
    for sweep in SWEEPS:
        for level in (REFERENCE, *LEVELS):
            for long in (False, True):
                for record in (sweep.record(level, long), sweep.reference(long)):
                    stem = record.removesuffix(".txt")
                    names |= {record, f"{stem}.sp", f"{stem}.log"}
    return tuple(sorted(names))


def measure(argv=()):
    core = core_of(list(argv))
    run, text = command_netlist(outputs())
    m1 = classify(transistors(text, core.name), core)["m1"]
    print(f"{BENCH}: M1 of {core.name} in {len(m1)} device(s); settling {SETTLE * 1e9:g} ns, "
          f"records of {WINDOW * 1e9:g} ns", file=sys.stderr)
    (run / ".spiceinit").write_text(spiceinit())
    (run / "buffers.spice").write_text(buffer_cells(environment("PDK_ROOT")))
    runner = Runner(run, core.top)

    # sweep each strong tone up to its 1 dB point
    for sweep in SWEEPS:
        runner.sweep(sweep)
    gains = dict(runner.gains)
    result = {f"gain_{band}_db": gains[single(band, REFERENCE)] for band in BANDS}
    for sweep in SWEEPS:
        result.update(sweep_figures(gains, sweep))

    # check that the probe is small-signal
    linearity = probe_linearity(gains)
    result.update(linearity)
    for name, value in linearity.items():
        if value > LINEAR:
            raise MeasureError(f"{name} is {value:.3f} dB, so a {REFERENCE:g} dBm probe is not "
                               f"small-signal")

    # run the records that set each figure again with twice the settling time
    names = dict.fromkeys(name for sweep in SWEEPS for name in used_records(gains, sweep))
    long_gains = {}
    for name in names:
        long_name = name.replace(".txt", "_long.txt")
        long_gains[long_name] = runner.gain(long_name)
    result.update(settle_check(gains, long_gains))
    result["settle_ns"] = SETTLE * 1e9
    result["settle_long_ns"] = 2 * SETTLE * 1e9
    write_table(run / "compression.txt", runner.gains)
    return result


# Document

def figure_of(figures, stem, what):
    """(value, None) when the figure is reached, (None, top) when it lies above the sweep."""
    value, above = figures.get(f"{stem}_dbm"), figures.get(f"{stem}_above_dbm")
    if (value is None) == (above is None):
        raise MeasureError(f"{what}: {'both' if value is not None else 'neither'} of "
                           f"{stem}_dbm and {stem}_above_dbm")
    return value, above


def model_figures(figures, what):
    missing = [name for name in MODEL.values() if name not in figures]
    if missing:
        raise MeasureError(f"{what}: the model bench printed no {', '.join(missing)}")
    return {stem: figures[name] for stem, name in MODEL.items()}


CHECKS = ("gain_low_db", "gain_high_db", "probe_linearity_low_db", "probe_linearity_high_db",
          "settle_shift_db", "settle_gain_shift_db", "settle_ns", "settle_long_ns")


def version_entry(figures, model, what):
    """The JSON entry of one version, from the compression bench's and the model bench's
    printed figures."""
    missing = [name for name in CHECKS if name not in figures]
    if missing:
        raise MeasureError(f"{what}: the compression bench printed no {', '.join(missing)}")
    entry = {"run": "make compression", "view": "joined extraction", "corner": "tt"}
    for sweep in SWEEPS:
        value, above = figure_of(figures, sweep.figure, what)
        entry[f"{sweep.figure}_dbm"] = value
        if above is not None:
            entry[f"{sweep.figure}_above_dbm"] = above
    entry["model"] = {f"{stem}_dbm": value
                      for stem, value in model_figures(model, what).items()}
    return entry


def collect(runs):
    """{version: entry} from the run folders runs/VERSION and runs/VERSION_model."""
    runs = Path(runs)
    data, checks = {}, {}
    for version in VERSIONS:
        # a number such as 1.2.3 passes the figure pattern of runs.printed and then float()
        try:
            figures = bench_figures(runs / version, BENCH, "tt")
            model = bench_figures(runs / f"{version}_model", "model", "tt")
        except ValueError as err:
            raise MeasureError(f"{runs}, {version}: a figure is garbled ({err})") from None
        data[version] = version_entry(figures, model, version)
        checks[version] = {name: figures[name] for name in CHECKS}
    return data, checks


NAMES = {"p1db_low": "Input 1 dB compression, one tone at 2.44 GHz",
         "p1db_high": "Input 1 dB compression, one tone at 5.25 GHz",
         "desense_by_low": "2.44 GHz tone that takes 1 dB off the 5.25 GHz gain",
         "desense_by_high": "5.25 GHz tone that takes 1 dB off the 2.44 GHz gain"}


def cell(value, above):
    return f"{value:.2f} dBm" if value is not None else f"not reached up to {above:g} dBm"


def version_table(entry):
    lines = ["| Figure | Transistors, joined extraction (`make compression`) "
             "| Model (`model` bench) | Distance |", "|---|---|---|---|"]
    for sweep in SWEEPS:
        value = entry[f"{sweep.figure}_dbm"]
        above = entry.get(f"{sweep.figure}_above_dbm")
        model = entry["model"][f"{sweep.figure}_dbm"]
        distance = f"{abs(model - value):.2f} dB" if value is not None else ""
        lines.append(f"| {NAMES[sweep.figure]} | {cell(value, above)} | {model:.2f} dBm "
                     f"| {distance} |")
    return "\n".join(lines)


def unreached(data):
    if all(entry[f"{sweep.figure}_dbm"] is not None for entry in data.values()
           for sweep in SWEEPS):
        return ""
    return (f" Where a figure reads not reached, the gain had not fallen 1 dB at "
            f"{LEVELS[-1]:g} dBm, the top of the sweep.")


def document(data, checks, source):
    shift = max(check["settle_shift_db"] for check in checks.values())
    gain_shift = max(check["settle_gain_shift_db"] for check in checks.values())
    linearity = max(max(check["probe_linearity_low_db"], check["probe_linearity_high_db"])
                    for check in checks.values())
    sections = []
    for version, entry in data.items():
        check = checks[version]
        sections.append(f"""## {TITLES[version]}

{version_table(entry)}

The small-signal gain at {REFERENCE:g} dBm is {check['gain_low_db']:.2f} dB at 2.44 GHz and {check['gain_high_db']:.2f} dB at 5.25 GHz. The transistor figures come from `signoff sim compression/{version}_compression.toml {BENCH} --corner tt` on the joined extraction of `{VERSIONS[version]}`, and the model's from `signoff sim signoff/{version}.toml model --corner tt`, whose model takes its elements from the operating point of the same extraction.
""")
    return f"""# Compression and cross-band desense

Both bands reach the amplifier at once, so a strong signal in one band can compress the other. This page gives, for each version at tt, the input 1 dB compression point in each band and the power of a tone in one band that takes 1 dB off the small-signal gain in the other. Every power is the available power from 50 ohm at rfin, and every gain is the power of the fundamental into the 50 ohm load at rfout over that available power.

{chr(10).join(sections)}
## Method

Each figure comes from transients on the transistors with the amplifier's networks as their schematic. One record is one strong-tone level, from {LEVELS[0]:g} to {LEVELS[-1]:g} dBm in {LEVELS[1] - LEVELS[0]:g} dB steps, and a sweep stops at the first level whose gain has fallen 1 dB. The small-signal gain of a band comes from its single tone at {REFERENCE:g} dBm. For the desense the {REFERENCE:g} dBm probe stays in the other band while the strong tone rises, and the probe's gain is compared with the probe alone. Between two levels the 1 dB point is interpolated on the voltage gain ratio, linearly in power, which is exact for a cubic nonlinearity.{unreached(data)}

Each record settles for {checks['lna']['settle_ns']:g} ns and then takes a window of {WINDOW * 1e9:g} ns, which holds whole periods of 2.44 and 5.25 GHz (their beat is 10 MHz), and the gain is read by a DFT over that window. Strong tones move the bias through the coupling capacitors, the 10 kohm gate feeds and, in the current-reuse version, node m. To check the settling, the records that set each figure were run again with {checks['lna']['settle_long_ns']:g} ns of settling. That moves the figures by at most {shift:.3f} dB and the gain of any of those records by at most {gain_shift:.3f} dB. Between {REFERENCE:g} and {LEVELS[0]:g} dBm the single-tone gain moves by at most {linearity:.3f} dB, so the probe is small-signal.

`make compression` writes this page and `doc/compression.json` from its runs in `build/compression`, at {source}.
"""


def write_documents(runs, out):
    data, checks = collect(runs)
    out = Path(out)
    (out / "compression.json").write_text(json.dumps(data, indent=2) + "\n")
    (out / "compression.md").write_text(document(data, checks, commit()))
    for version, entry in data.items():
        print(f"{BENCH}: {version}: " + ", ".join(
            f"{sweep.figure} {cell(entry[f'{sweep.figure}_dbm'], entry.get(f'{sweep.figure}_above_dbm'))}"
            for sweep in SWEEPS), file=sys.stderr)
    print(f"{BENCH}: wrote {out / 'compression.md'} and {out / 'compression.json'}",
          file=sys.stderr)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["document"]:
        parser = argparse.ArgumentParser(prog="termdualband.compression document")
        parser.add_argument("runs")
        parser.add_argument("out")
        args = parser.parse_args(argv[1:])
        try:
            write_documents(args.runs, args.out)
        except MeasureError as err:
            print(f"{BENCH}: error: {err}", file=sys.stderr)
            return 1
        return 0
    return print_figures(BENCH, lambda: measure(argv))


if __name__ == "__main__":
    sys.exit(main())
