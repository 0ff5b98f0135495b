"""Matching search over the corners"""
import argparse
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import MeasureError, design, noise, sparam

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "tune"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORNER_TEMPS = {"tt": 27, "ss_cold": -20, "ss_hot": 85, "ff_cold": -20, "ff_hot": 85,
                "ss_hot_bcs": 85, "ff_hot_low": 85, "ss_cold_high": -20, "ff_cold_wcs": -20}

# Crossings at 1.08 V, 85 C and bcs passives, where the low MIMs and the low current meet
CROSSINGS = ("ss_hot_bcs", "ff_hot_low")

# ngspice runs at once
CORES = 3

# Values searched: name, file, the line that holds it (an instance, or a .subckt whose defaults
# hold the values) or a tuple of lines that share it, its parameters there, kind (coil in nH, MIM
# side or rppd length in um), lower and upper bound
Value = namedtuple("Value", "name file line keys kind lower upper")


def lines_of(value):
    return value.line if isinstance(value.line, tuple) else (value.line,)


def match_values(input_file, input_line, output_file, output_line):
    """The values of match_in and match_out, read from the parameters on the given lines."""
    return (
        Value("lg", input_file, input_line, ("lg",), "coil", 1.0, 6.0),
        Value("ln", input_file, input_line, ("lnotch",), "coil", 1.0, 6.0),
        Value("cn", input_file, input_line, ("cnotch",), "mim", 8.0, 60.0),
        Value("ld", output_file, output_line, ("ld",), "coil", 1.0, 6.0),
        Value("lo", output_file, output_line, ("lo",), "coil", 1.0, 6.0),
        Value("co", output_file, output_line, ("co",), "mim", 8.0, 60.0),
        Value("lx", output_file, output_line, ("lx",), "coil", 1.0, 6.0),
        Value("cx", output_file, output_line, ("cx",), "mim", 8.0, 60.0),
    )


VALUES = (
    *match_values("match_in.spice", ".subckt match_in", "match_out.spice", ".subckt match_out"),
    Value("ls", "lna.spice", "xls", ("l",), "coil", 0.02, 0.4),
    Value("cex", "lna.spice", "xcex", ("w", "l"), "mim", 1.5, 20.0),
)
UNITS = {"coil": "n", "mim": "u", "length": "u"}
DECIMALS = {"coil": 3, "mim": 2, "length": 2}

# Objective targets at the worst corner, held with room for the extracted core
S11_TARGET_DB = -11.4
WIRES_S11_TARGET_DB = -8.6
CROSSING_S11_TARGET_DB = -8.6
NF_TARGET_DB = 3.40
MU_TARGET = 1.1
PENALTY = 5.0

CONFIG = """kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "matching search, S-parameters and noise only"
{corners}
[[cell]]
name = "{cell}"
schematic = "{schematic}"
{layout}
[[bench]]
name = "sparam"
deck = "{folder}/{benches}/sparam.sp"
post = ".venv/bin/python -m termdualband.post sparam"

[[bench]]
name = "noise"
deck = "{folder}/{benches}/noise.sp"
post = ".venv/bin/python -m termdualband.post noise"

[[bench]]
name = "sparam_wires"
deck = "{folder}/{benches}/sparam_wires.sp"
post = ".venv/bin/python -m termdualband.post sparam"
"""

# Each version's core, decks, corners, the names of its worker folders and configurations, and
# its crossings configuration with the crossings that the search adds
Version = namedtuple("Version", "name values cell benches limits folder stem crossings_config "
                     "crossings")
CASCODE = Version("cascode", VALUES, "lna_core", "benches", "lna.limits.toml", "w", "tune",
                  "lna_crossings.toml", CROSSINGS)


def pattern(line, key, kind):
    """Regex of the parameter key on the line that begins with line, ahead of any comment."""
    return re.compile(rf"^({re.escape(line)}\s[^\n;]*?\s{key}=)([0-9.]+){UNITS[kind]}(?=[\s;]|$)",
                      re.M)


def read_value(circuits, value):
    text = (circuits / value.file).read_text()
    numbers = []
    for line in lines_of(value):
        for key in value.keys:
            found = pattern(line, key, value.kind).findall(text)
            if len(found) != 1:
                raise MeasureError(f"{value.file}: {len(found)} values of {key} on {line} "
                                   f"({value.name})")
            numbers.append(float(found[0][1]))
    if len(set(numbers)) != 1:
        raise MeasureError(f"{value.file}: {' '.join(lines_of(value))} hold {numbers}, not one "
                           f"value ({value.name})")
    return numbers[0]


def read_values(circuits=ROOT / "circuits", values=VALUES):
    """Start point: the values now in circuits/."""
    return np.array([read_value(circuits, value) for value in values])


def shown(number, value):
    return f"{number:.{DECIMALS[value.kind]}f}{UNITS[value.kind]}"


def write_values(numbers, circuits, values=VALUES):
    """Type the values into the copies of the circuits in the worker's folder."""
    if len(numbers) != len(values):
        raise MeasureError(f"{len(numbers)} numbers for {len(values)} values")
    for number, value in zip(numbers, values):
        path = circuits / value.file
        text = path.read_text()
        for line in lines_of(value):
            for key in value.keys:
                text, count = pattern(line, key, value.kind).subn(
                    lambda found: found.group(1) + shown(number, value), text)
                if count != 1:
                    raise MeasureError(f"{value.file}: {count} values of {key} on {line} "
                                       f"({value.name})")
        path.write_text(text)


def corner_blocks(limits, names=CORNERS):
    """The [[corner]] tables of the given names, typed into the search's own configuration."""
    text = limits.read_text()
    blocks = re.findall(r"^\[\[corner\]\]\n(?:[a-z]+ = .*\n)+", text, re.M)
    blocks = [block for block in blocks
              if re.search(r'^name = "(\w+)"', block, re.M).group(1) in names]
    if len(blocks) != len(names):
        raise MeasureError(f"{limits}: {len(blocks)} corners, expected {len(names)}")
    return "\n" + "\n".join(blocks)


def prepare(worker, layout="", crossings=False, extracted="", version=CASCODE):
    """A worker's own folder with copies of the circuits and benches and its configuration."""
    folder = FOLDER / f"{version.folder}{worker}"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT / "circuits", folder / "circuits")
    shutil.copytree(ROOT / "benches", folder / "benches")
    config = folder / f"{version.stem}{worker}.toml"
    corners = corner_blocks(ROOT / "signoff" / version.limits)
    if crossings:
        corners += corner_blocks(ROOT / "crossings" / version.crossings_config, version.crossings)
    config.write_text(CONFIG.format(
        corners=corners,
        cell=version.cell,
        schematic=f"circuits/{version.cell}.spice",
        layout=(f'layout = "{layout}"\n' if layout else "")
        + (f'extracted = "{extracted}"\n' if extracted else ""),
        folder=folder.relative_to(ROOT),
        benches=version.benches))
    return folder, config


def simulate(config, bench, cores=CORES):
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--samples", "0",
                             "-j", str(cores)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"signoff sim {bench} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def printed(log, name):
    """A figure that a deck printed as "name = value", exactly once, from its run.log."""
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    found = re.findall(rf"^{name} = (\S+)\s*$", log.read_text(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} lines of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: {name} = {found[0]!r} is not a number") from None


def corner_figures(config, corners=CORNERS, cores=CORES, version=CASCODE):
    """S21, S11, mu, noise figure and S11 with doubled route wires at every corner, from the
    files the benches wrote; the current-reuse version adds A1 and the supply current."""
    for bench in ("sparam", "noise", "sparam_wires"):
        simulate(config, bench, cores)
    runs = ROOT / "build" / "signoff"
    figures = {}
    for corner in corners:
        sparam_run = runs / f"{config.stem}.sim.sparam" / "spec" / "sparam" / corner
        noise_txt = runs / f"{config.stem}.sim.noise" / "spec" / "noise" / corner / "noise.txt"
        wires = runs / f"{config.stem}.sim.sparam_wires" / "spec" / "sparam_wires" / corner / "lna.s2p"
        two_port = sparam.figures(sparam_run / "lna.s2p")
        figures[corner] = {"s21": two_port["s21_min_db"], "s11": two_port["s11_max_db"],
                           "mu": two_port["mu_min"], "s11w": sparam.figures(wires)["s11_max_db"],
                           "nf": noise.figures(noise_txt, CORNER_TEMPS[corner])["nf_max_db"]}
        if version is REUSE:
            for figure, name in REUSE_PRINTED.items():
                figures[corner][figure] = printed(sparam_run / "run.log", name)
    return figures


def objective(figures, s11_target=S11_TARGET_DB, nf_target=NF_TARGET_DB,
              wires_target=WIRES_S11_TARGET_DB):
    """Lowest S21 over both bands and corners, less penalties for S11 (also with doubled route
    wires), NF and mu past their targets at the worst corner (minimised). The crossings hold S11
    to their own target and leave the doubled wires to the five corners."""
    corners = {name: f for name, f in figures.items() if name not in CROSSINGS}
    crossings = [f for name, f in figures.items() if name in CROSSINGS]
    s21 = min(f["s21"] for f in figures.values())
    s11 = max(f["s11"] for f in corners.values())
    s11_wires = max(f["s11w"] for f in corners.values())
    nf = max(f["nf"] for f in figures.values())
    mu = min(f["mu"] for f in figures.values())
    s11_crossing = max((f["s11"] for f in crossings), default=CROSSING_S11_TARGET_DB)
    return (-s21 + PENALTY * max(0.0, s11 - s11_target) + PENALTY * max(0.0, nf - nf_target)
            + PENALTY * max(0.0, s11_wires - wires_target)
            + PENALTY * max(0.0, s11_crossing - CROSSING_S11_TARGET_DB)
            + 10 * PENALTY * max(0.0, MU_TARGET - mu))


# Floors of the noise-first search: gain and crossing gain held with room, noise minimised
S21_FLOOR_DB = 12.3
CROSSING_S21_FLOOR_DB = 11.0


def noise_objective(figures):
    """Highest noise figure over the corners and crossings (minimised), with the gain, the
    match and mu held by the same penalties as objective()."""
    corners = {name: f for name, f in figures.items() if name not in CROSSINGS}
    crossings = [f for name, f in figures.items() if name in CROSSINGS]
    s21 = min(f["s21"] for f in corners.values())
    s21_crossing = min((f["s21"] for f in crossings), default=CROSSING_S21_FLOOR_DB)
    s11 = max(f["s11"] for f in corners.values())
    s11_wires = max(f["s11w"] for f in corners.values())
    s11_crossing = max((f["s11"] for f in crossings), default=CROSSING_S11_TARGET_DB)
    nf = max(f["nf"] for f in figures.values())
    mu = min(f["mu"] for f in figures.values())
    return (nf + PENALTY * max(0.0, S21_FLOOR_DB - s21)
            + PENALTY * max(0.0, CROSSING_S21_FLOOR_DB - s21_crossing)
            + PENALTY * max(0.0, s11 - S11_TARGET_DB)
            + PENALTY * max(0.0, s11_wires - WIRES_S11_TARGET_DB)
            + PENALTY * max(0.0, s11_crossing - CROSSING_S11_TARGET_DB)
            + 10 * PENALTY * max(0.0, MU_TARGET - mu))


# Current-reuse version: match_in and match_out take their values on the top level's xin and
# xout lines, the interstage and Ls on instance lines. Rd is an rppd length at a fixed width.
# m's damping is searched as the side of Cm's and Cmd's plates, each value shared by the two
# plates of its pair and capped at the 75 um of MIM.g, and as the width of the two rppd of Rmd
# at their 0.5 um length, the kit's shortest.
REUSE_VALUES = (
    *match_values("lna_reuse.spice", "xin", "lna_reuse.spice", "xout"),
    Value("l1", "match_mid.spice", "xl1", ("l",), "coil", 1.0, 8.0),
    Value("lq", "match_mid.spice", "xlq", ("l",), "coil", 1.0, 6.0),
    Value("cq", "match_mid.spice", "xcq", ("w", "l"), "mim", 8.0, 60.0),
    Value("rd", "match_mid.spice", "xrd", ("l",), "length", 0.5, 8.0),
    Value("rq", "match_mid.spice", "xrq", ("l",), "length", 0.5, 20.0),
    Value("ls", "lna_reuse.spice", "xls", ("l",), "coil", 0.2, 3.0),
    Value("cm", "lna_reuse_core.spice", ("xcma", "xcmb"), ("w", "l"), "mim", 30.0, 75.0),
    Value("cmd", "lna_reuse_core.spice", ("xcmda", "xcmdb"), ("w", "l"), "mim", 30.0, 75.0),
    Value("rmd", "lna_reuse_core.spice", ("xrmda", "xrmdb"), ("w",), "length", 2.0, 20.0),
)

# All four crossings of the version's crossings configuration
REUSE_CROSSINGS = ("ss_cold_high", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs")
REUSE = Version("reuse", REUSE_VALUES, "lna_reuse_core", "benches/reuse", "lna_reuse.limits.toml",
                "reuse", "tune_reuse", "lna_reuse_crossings.toml", REUSE_CROSSINGS)

# Figures that the current-reuse sparam deck prints as "name = value", by their name in the search
REUSE_PRINTED = {"a1": "a1_max", "idd": "idd_op_ma", "y": "y_swing_est_v", "vds": "m1_vds_v",
                 "g3lo": "g3_2g44_mv", "g3hi": "g3_5g25_mv"}

# Targets of the current-reuse search at the worst corner, from the version's budget table
REUSE_S11_TARGET_DB = -9.0
REUSE_NF_TARGET_DB = 4.5
A1_MAX = 6.0
IDD_MAX_MA = 4.5
# Peak swing at y estimated from the small-signal gains, where M3 still holds the 5.25 GHz
# tone's gain within 0.5 dB with the 2.44 GHz tone on (design notes). It stands in for the
# desense, whose transient is too long for every evaluation.
Y_SWING_MAX_V = 0.25
# Drive on M3's gate of a -35 dBm tone at tt, in each band. M3's third-order term and its mixing
# with the beat at m set the IIP3, which moves by about 1.2 dB for each dB of this drive (what-if
# copies in the design notes): on the joined view 38.5 mV gives -11.7 dBm in the low band and
# 20.8 mV gives -6.75 dBm in the high band, so 27 and 22 mV aim at -8 dBm or better in both.
G3_LOW_MAX_MV = 27.0
G3_HIGH_MAX_MV = 22.0
# Each mV of drive past its bound costs as much as 1 dB of the lowest S21, and the gain is held
# above the budget at the worst corner, so the search trades the gain above that floor for IIP3.
DRIVE_WEIGHT = 1.0
REUSE_S21_FLOOR_DB = 11.3

# Targets at the crossings, each with room under its row
CROSSING_MU_TARGET = 1.05
REUSE_CROSSING_S21_FLOOR_DB = 11.0
REUSE_CROSSING_S11_TARGET_DB = -8.5
REUSE_CROSSING_NF_TARGET_DB = 4.8
REUSE_CROSSING_WIRES_S11_TARGET_DB = -8.2

# A bound on a figure's worst value over a group of corners: "max" or "min", the limit and the
# weight of each unit past it, and the group ("corners", "crossings" or one corner's name)
Bound = namedtuple("Bound", "figure sense limit weight where")


def reuse_bounds(s11_target=REUSE_S11_TARGET_DB, nf_target=REUSE_NF_TARGET_DB,
                 wires_target=WIRES_S11_TARGET_DB):
    """The current-reuse search's bounds. A new one is a named target and one line here; a new
    figure from the sparam deck's log also takes one entry in REUSE_PRINTED."""
    return (
        Bound("s11", "max", s11_target, PENALTY, "corners"),
        Bound("nf", "max", nf_target, PENALTY, "corners"),
        Bound("s11w", "max", wires_target, PENALTY, "corners"),
        Bound("a1", "max", A1_MAX, PENALTY, "corners"),
        Bound("y", "max", Y_SWING_MAX_V, 20 * PENALTY, "corners"),
        Bound("mu", "min", MU_TARGET, 10 * PENALTY, "corners"),
        Bound("idd", "max", IDD_MAX_MA, 10 * PENALTY, "tt"),
        Bound("g3lo", "max", G3_LOW_MAX_MV, DRIVE_WEIGHT, "tt"),
        Bound("g3hi", "max", G3_HIGH_MAX_MV, DRIVE_WEIGHT, "tt"),
        Bound("s21", "min", REUSE_S21_FLOOR_DB, 10 * PENALTY, "corners"),
        Bound("s21", "min", REUSE_CROSSING_S21_FLOOR_DB, PENALTY, "crossings"),
        Bound("s11", "max", REUSE_CROSSING_S11_TARGET_DB, PENALTY, "crossings"),
        Bound("nf", "max", REUSE_CROSSING_NF_TARGET_DB, PENALTY, "crossings"),
        Bound("s11w", "max", REUSE_CROSSING_WIRES_S11_TARGET_DB, PENALTY, "crossings"),
        Bound("a1", "max", A1_MAX, PENALTY, "crossings"),
        Bound("y", "max", Y_SWING_MAX_V, 20 * PENALTY, "crossings"),
        Bound("mu", "min", CROSSING_MU_TARGET, 10 * PENALTY, "crossings"),
    )


def bound_penalty(bound, figures):
    """Weight times the distance of the group's worst value past the limit; nothing when the
    group has no corner in figures (the crossings of a search without them)."""
    if bound.where == "crossings":
        group = [f for name, f in figures.items() if name in REUSE_CROSSINGS]
    elif bound.where == "corners":
        group = [f for name, f in figures.items() if name not in REUSE_CROSSINGS]
    else:
        if bound.where not in figures:
            raise MeasureError(f"no {bound.where} corner for the bound on {bound.figure}")
        group = [figures[bound.where]]
    if not group:
        return 0.0
    values = [f[bound.figure] for f in group]
    if bound.sense == "max":
        return bound.weight * max(0.0, max(values) - bound.limit)
    return bound.weight * max(0.0, bound.limit - min(values))


def reuse_objective(figures, s11_target=REUSE_S11_TARGET_DB, nf_target=REUSE_NF_TARGET_DB,
                    wires_target=WIRES_S11_TARGET_DB):
    """Lowest S21 over both bands and the five corners (maximised), less the penalties of every
    bound in reuse_bounds(). The five corners are held to the version's budgets at the worst
    corner, the crossings to targets just inside their rows.

    The supply current at tt follows the bias alone, which the search leaves alone. It bounds
    the objective at 4.5 mA rather than being traded against the gain."""
    corners = [f for name, f in figures.items() if name not in REUSE_CROSSINGS]
    if not corners:
        raise MeasureError("no corner outside the crossings")
    s21 = min(f["s21"] for f in corners)
    return -s21 + sum(bound_penalty(bound, figures)
                      for bound in reuse_bounds(s11_target, nf_target, wires_target))


# M1 and M3 at tt, plain model, pre_layout=0, AC at 1 GHz. M1 at vgs 0.584 V and vds 0.62 V
# (4.05 mA), M3 at VSG 0.66 V and VSD 0.58 V, where it carries M1's current.
# Cgd is read from the gate's current with the drain driven. The drain's current with the gate
# driven gives 73 fF (M1) and 61 fF (M3), a transcapacitance that feeds nothing back to the gate.
M1 = {"gm": 41.5e-3, "cgg": 158e-15, "cgd": 55e-15, "cdd": 91e-15, "gds": 2.24e-3}
M3 = {"cgg": 137e-15, "cgd": 48e-15}

# First stage's gain at tt, and the second stage's v(y) / v(g3) at 2.44 and 5.25 GHz at tt on the
# first-cut networks
A1_BUDGET = 4.4
A3 = (2.0, 3.9)

# Wire loads at gin and at d1: the core's estimate and one route
GIN_WIRING = 50e-15
D1_WIRING = 50e-15

NOTCH_HZ = 3.3e9


def reuse_start(circuits=ROOT / "circuits"):
    """Start point of the current-reuse search from the design equations, and the lines that
    show them. Cdc, Cc, Cm and Rd's width are read from the circuit, the output network's values
    from its xout line."""
    def read(file, line, keys, kind="mim"):
        return read_value(circuits, Value(line, file, line, keys, kind, 0.0, 0.0)) * 1e-6

    cdc, cc, cma, cmb = (design.mim_capacitance(read("lna_reuse_core.spice", line, ("w", "l")))
                         for line in ("xcdc", "xcc", "xcma", "xcmb"))
    cm = cma + cmb
    rd_width = read("match_mid.spice", "xrd", ("w",), "length")
    gm, cgd = M1["gm"], M1["cgd"]

    # input loop and degeneration
    cgs = M1["cgg"] - cgd
    cg = design.gate_capacitance(cgs, cgd, A1_BUDGET, GIN_WIRING, cdc)
    ls, lg, ln, cn = design.input_loop(gm, cgs, cgd, A1_BUDGET, cdc, GIN_WIRING, NOTCH_HZ)

    # interstage against the capacitance at d1, one for each band
    cg3 = design.gate_capacitance(M3["cgg"] - M3["cgd"], M3["cgd"], np.array(A3))
    c = design.interstage_capacitance(M1["cdd"] - cgd, cgd, A1_BUDGET, cc, cg3, D1_WIRING, cm)
    l1, lq, cq = design.dual_resonance(c, NOTCH_HZ)
    rp = [design.interstage_loss(l1, lq, cq, w) for w in (design.W1, design.W2)]
    rd = design.damping(gm, A1_BUDGET, max(rp), 1 / M1["gds"])

    values = dict(zip((v.name for v in REUSE_VALUES), read_values(circuits, REUSE_VALUES)))
    values.update(lg=lg * 1e9, ln=ln * 1e9, cn=design.mim_side(cn) * 1e6,
                  l1=l1 * 1e9, lq=lq * 1e9, cq=design.mim_side(cq) * 1e6,
                  rd=design.rppd_length(rd, rd_width) * 1e6, ls=ls * 1e9)
    lines = [
        f"input: Cg {cg * 1e15:.0f} fF at g1 (Cgs {cgs * 1e15:.0f} fF, Cgd {cgd * 1e15:.0f} fF, "
        f"A1 {A1_BUDGET}), Ls {ls * 1e9:.3f} nH for 50 ohm, Lg {lg * 1e9:.3f} nH, "
        f"notch {ln * 1e9:.3f} nH || {cn * 1e12:.3f} pF",
        f"interstage: C {c[0] * 1e15:.0f} / {c[1] * 1e15:.0f} fF at 2.44 / 5.25 GHz "
        f"(Cc {cc * 1e12:.2f} pF, Cg3 {cg3[0] * 1e15:.0f} / {cg3[1] * 1e15:.0f} fF), "
        f"L1 {l1 * 1e9:.3f} nH, notch {lq * 1e9:.3f} nH || {cq * 1e12:.3f} pF",
        f"damping: coils' loss {rp[0]:.0f} / {rp[1]:.0f} ohm, ro {1 / M1['gds']:.0f} ohm, "
        f"Rd {rd:.0f} ohm for A1 {A1_BUDGET} in the worse band",
        "output: the xout line's values"]
    return np.array([values[v.name] for v in REUSE_VALUES]), lines


def drawn_values(values, cell):
    """Names of the values that sit in the core's own netlist, which the extracted view fixes."""
    return [v.name for v in values if v.file == f"{cell}.spice"]


def summary(figures):
    return "  ".join(f"{corner} {f['s21']:.2f}/{f['s11']:.2f}/{f['nf']:.2f}/{f['mu']:.3f}/{f['s11w']:.2f}"
                     + (f"/{f['a1']:.2f}/{f['y']:.3f}/{f['vds']:.3f}" if "a1" in f else "")
                     for corner, f in figures.items())


def watched(figures):
    """Current-reuse version: the figures with the least margin, the estimated swing at y that
    stands in for the desense, and M1's drain-source voltage, each at its worst corner."""
    swing = max(figures, key=lambda corner: figures[corner]["y"])
    vds = min(figures, key=lambda corner: figures[corner]["vds"])
    return (f"swing at y {figures[swing]['y']:.3f} V ({swing}), "
            f"M1 vds {figures[vds]['vds']:.3f} V ({vds}), "
            f"idd {figures['tt']['idd']:.3f} mA (tt), "
            f"drive on g3 {figures['tt']['g3lo']:.1f} / {figures['tt']['g3hi']:.1f} mV (tt)")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--version", choices=("cascode", "reuse"), default="cascode",
                        help="the cascode version (lna) or the current-reuse version (lna_reuse)")
    parser.add_argument("--evaluations", type=int, default=300)
    parser.add_argument("--layout", default="", help="the core's GDS, to tune on the extracted core")
    parser.add_argument("--extracted", default="",
                        help="the project's own extraction of the core, with --layout")
    parser.add_argument("--crossings", action="store_true",
                        help="add the crossings to the objective: the two at 1.08 V, 85 C and bcs "
                        "passives for the cascode version, all four of its crossings configuration "
                        "for the current-reuse version")
    parser.add_argument("--only", default="",
                        help="search only these values, with commas between them; the others keep "
                        "their start values")
    parser.add_argument("--noise", action="store_true",
                        help="minimise the noise figure with the gain held above its floor")
    parser.add_argument("--from-circuit", action="store_true",
                        help="current-reuse version: start from the values in circuits/ rather "
                        "than from the design equations")
    parser.add_argument("--step", type=float, default=0.05,
                        help="relative size of the first simplex's steps from the start point")
    parser.add_argument("--cores", type=int, default=CORES, help="ngspice runs at once")
    parser.add_argument("--s11-target", type=float,
                        help=f"highest S11 at the worst corner before the gain search pays for it, "
                        f"dB ({S11_TARGET_DB} cascode, {REUSE_S11_TARGET_DB} current-reuse)")
    parser.add_argument("--nf-target", type=float,
                        help=f"highest noise figure before the gain search pays for it, dB "
                        f"({NF_TARGET_DB} cascode, {REUSE_NF_TARGET_DB} current-reuse)")
    parser.add_argument("--wires-s11-target", type=float, default=WIRES_S11_TARGET_DB,
                        help="highest S11 with doubled route wires before the search pays, dB")
    args = parser.parse_args(argv)
    version = REUSE if args.version == "reuse" else CASCODE
    if version is REUSE and args.noise:
        parser.error("--noise belongs to the cascode version")
    if bool(args.layout) != bool(args.extracted):
        parser.error("--layout and --extracted go together")
    if version is CASCODE and args.from_circuit:
        parser.error("--from-circuit belongs to the current-reuse version")
    reuse = version is REUSE
    s11_target = args.s11_target if args.s11_target is not None else (
        REUSE_S11_TARGET_DB if reuse else S11_TARGET_DB)
    nf_target = args.nf_target if args.nf_target is not None else (
        REUSE_NF_TARGET_DB if reuse else NF_TARGET_DB)
    corners = CORNERS + (version.crossings if args.crossings else ())
    values = version.values
    names = [v.name for v in values]
    only = [name for name in args.only.split(",") if name]
    unknown = sorted(set(only) - set(names))
    if unknown:
        parser.error(f"--only: no value {', '.join(unknown)} (values: {', '.join(names)})")

    # Set up the worker and the start point
    folder, config = prepare(0, args.layout, args.crossings, args.extracted, version)
    if reuse and not args.from_circuit:
        start, lines = reuse_start()
        for line in lines:
            print(f"tune: design {line}", flush=True)
    else:
        start = read_values(values=values)
    lower = np.array([v.lower for v in values])
    upper = np.array([v.upper for v in values])
    start = np.clip(start, lower, upper)
    print(f"tune: {version.name} start " + " ".join(f"{n}={x:.3f}" for n, x in zip(names, start)),
          flush=True)
    searched = np.array([not only or name in only for name in names])
    if args.extracted:
        drawn = drawn_values(values, version.cell)
        if drawn:
            print(f"tune: {', '.join(drawn)} are drawn in {version.cell} and keep their values "
                  "on its extraction", flush=True)
        searched &= np.array([name not in drawn for name in names])
    print(f"tune: searching {', '.join(n for n, s in zip(names, searched) if s)} over "
          f"{', '.join(corners)}, at most {args.evaluations} evaluations", flush=True)

    # Search in values scaled to the start point
    from scipy.optimize import minimize

    history = []

    def cost(scaled):
        numbers = start.copy()
        numbers[searched] = np.clip(scaled * start[searched], lower[searched], upper[searched])
        write_values(numbers, folder / "circuits", values)
        try:
            figures = corner_figures(config, corners, args.cores, version)
            if reuse:
                value = reuse_objective(figures, s11_target, nf_target, args.wires_s11_target)
            elif args.noise:
                value = noise_objective(figures)
            else:
                value = objective(figures, s11_target, nf_target, args.wires_s11_target)
        except MeasureError as err:
            print(f"tune: evaluation failed: {err}", flush=True)
            return 1e3
        history.append((value, numbers, figures))
        print(f"tune {len(history):3d}: {value:8.3f}  {summary(figures)}", flush=True)
        if reuse:
            print(f"  watched: {watched(figures)}", flush=True)
        if value <= min(entry[0] for entry in history):
            print("  best so far: " + " ".join(f"{v.name}={x:.3f}" for v, x in zip(values, numbers)),
                  flush=True)
        return value

    dimension = int(searched.sum())
    simplex = np.vstack([np.ones(dimension), np.ones(dimension) + args.step * np.eye(dimension)])
    result = minimize(cost, np.ones(dimension), method="Nelder-Mead",
                      options={"maxfev": args.evaluations, "xatol": 2e-3, "fatol": 1e-3,
                               "initial_simplex": simplex})
    if not history:
        print("tune: error: no evaluation succeeded", file=sys.stderr)
        return 1
    best, numbers, figures = min(history, key=lambda entry: entry[0])

    # Print what to type into circuits/
    print(f"tune: {result.message} after {len(history)} evaluations, objective {best:.3f}")
    print("tune: per corner S21 / S11 / NF (dB) / mu / S11 with doubled wires (dB)"
          + (" / A1 / estimated swing at y (V) / M1 vds (V)" if reuse else "")
          + f": {summary(figures)}")
    if reuse:
        print(f"tune: watched {watched(figures)}; check the desense with the tones bench")
    lines = {}
    for number, value in zip(numbers, values):
        for line in lines_of(value):
            lines.setdefault((value.file, line), []).extend(
                f"{key}={shown(number, value)}" for key in value.keys)
    for (file, line), settings in lines.items():
        print(f"circuits/{file}: {line} {' '.join(settings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
