"""Matching search over the corners"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, noise, sparam
from .bands import BANDS

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "tune"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORNER_TEMPS = {"tt": 27, "ss_cold": -20, "ss_hot": 85, "ff_cold": -20, "ff_hot": 85,
                "ss_hot_bcs": 85, "ff_hot_low": 85}

# Crossings at 1.08 V, 85 C and bcs passives, where the low MIMs and the low current meet
CROSSINGS = ("ss_hot_bcs", "ff_hot_low")

# ngspice runs at once
CORES = 3

# Values searched: name, file, instance, kind (coil in nH, MIM side in um), lower and upper bound
VALUES = (
    ("lg", "match_in.spice", "xlg", "coil", 1.0, 6.0),
    ("ln", "match_in.spice", "xln", "coil", 1.0, 6.0),
    ("cn", "match_in.spice", "xcn", "mim", 8.0, 60.0),
    ("ld", "match_out.spice", "xld", "coil", 1.0, 6.0),
    ("lo", "match_out.spice", "xlo", "coil", 1.0, 6.0),
    ("co", "match_out.spice", "xco", "mim", 8.0, 60.0),
    ("lx", "match_out.spice", "xlx", "coil", 1.0, 6.0),
    ("cx", "match_out.spice", "xcx", "mim", 8.0, 60.0),
    ("ls", "lna.spice", "xls", "coil", 0.02, 0.4),
    ("cex", "lna.spice", "xcex", "mim", 1.5, 20.0),
)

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
name = "lna_core"
schematic = "{schematic}"
{layout}
[[bench]]
name = "sparam"
deck = "{folder}/benches/sparam.sp"
post = ".venv/bin/python -m termdualband.post sparam"

[[bench]]
name = "noise"
deck = "{folder}/benches/noise.sp"
post = ".venv/bin/python -m termdualband.post noise"

[[bench]]
name = "sparam_wires"
deck = "{folder}/benches/sparam_wires.sp"
post = ".venv/bin/python -m termdualband.post sparam"
"""


def pattern(instance, kind):
    """Regex of an instance line whose value groups are replaced."""
    if kind == "coil":
        return re.compile(rf"^({instance}\s+\S+\s+\S+\s+coil\s+l=)([0-9.]+)n", re.M)
    return re.compile(rf"^({instance}\s+\S+\s+\S+\s+cap_cmim\s+w=)([0-9.]+)u(\s+l=)([0-9.]+)u", re.M)


def read_values(circuits=ROOT / "circuits"):
    """Start point: the values now in circuits/."""
    values = []
    for name, file, instance, kind, _, _ in VALUES:
        found = pattern(instance, kind).search((circuits / file).read_text())
        if not found:
            raise MeasureError(f"{file}: no {kind} line for {instance}")
        values.append(float(found.group(2)))
    return np.array(values)


def write_values(values, circuits):
    """Type the values into the copies of the circuits in the worker's folder."""
    for value, (name, file, instance, kind, _, _) in zip(values, VALUES):
        path = circuits / file
        text = path.read_text()
        if kind == "coil":
            text, count = pattern(instance, kind).subn(rf"\g<1>{value:.3f}n", text)
        else:
            text, count = pattern(instance, kind).subn(rf"\g<1>{value:.2f}u\g<3>{value:.2f}u", text)
        if count != 1:
            raise MeasureError(f"{file}: {count} lines for {instance}")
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


def prepare(worker, layout="", crossings=False, extracted=""):
    """A worker's own folder with copies of the circuits and benches and its configuration."""
    folder = FOLDER / f"w{worker}"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT / "circuits", folder / "circuits")
    (folder / "benches").mkdir(parents=True)
    for bench in ("sparam.sp", "noise.sp", "sparam_wires.sp"):
        shutil.copy(ROOT / "benches" / bench, folder / "benches" / bench)
    config = folder / f"tune{worker}.toml"
    corners = corner_blocks(ROOT / "signoff" / "lna.limits.toml")
    if crossings:
        corners += corner_blocks(ROOT / "crossings" / "lna_crossings.toml", CROSSINGS)
    config.write_text(CONFIG.format(
        corners=corners,
        schematic="circuits/lna_core.spice",
        layout=(f'layout = "{layout}"\n' if layout else "")
        + (f'extracted = "{extracted}"\n' if extracted else ""),
        folder=folder.relative_to(ROOT)))
    return folder, config


def simulate(config, bench, cores=CORES):
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--samples", "0",
                             "-j", str(cores)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"signoff sim {bench} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def corner_figures(config, corners=CORNERS, cores=CORES):
    """S21, S11, mu, noise figure and S11 with doubled route wires at every corner, from the
    files the benches wrote."""
    for bench in ("sparam", "noise", "sparam_wires"):
        simulate(config, bench, cores)
    runs = ROOT / "build" / "signoff"
    figures = {}
    for corner in corners:
        s2p = runs / f"{config.stem}.sim.sparam" / "spec" / "sparam" / corner / "lna.s2p"
        noise_txt = runs / f"{config.stem}.sim.noise" / "spec" / "noise" / corner / "noise.txt"
        wires = runs / f"{config.stem}.sim.sparam_wires" / "spec" / "sparam_wires" / corner / "lna.s2p"
        two_port = sparam.figures(s2p)
        figures[corner] = {"s21": two_port["s21_min_db"], "s11": two_port["s11_max_db"],
                           "mu": two_port["mu_min"], "s11w": sparam.figures(wires)["s11_max_db"],
                           "nf": noise.figures(noise_txt, CORNER_TEMPS[corner])["nf_max_db"]}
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


def summary(figures):
    return "  ".join(f"{corner} {f['s21']:.2f}/{f['s11']:.2f}/{f['nf']:.2f}/{f['mu']:.3f}/{f['s11w']:.2f}"
                     for corner, f in figures.items())


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--evaluations", type=int, default=300)
    parser.add_argument("--layout", default="", help="the core's GDS, to tune on the extracted core")
    parser.add_argument("--extracted", default="",
                        help="the project's own extraction of the core, with --layout")
    parser.add_argument("--crossings", action="store_true",
                        help="add the crossings at 1.08 V, 85 C and bcs passives to the objective")
    parser.add_argument("--noise", action="store_true",
                        help="minimise the noise figure with the gain held above its floor")
    parser.add_argument("--cores", type=int, default=CORES, help="ngspice runs at once")
    parser.add_argument("--s11-target", type=float, default=S11_TARGET_DB,
                        help="highest S11 at the worst corner before the gain search pays for it, dB")
    parser.add_argument("--nf-target", type=float, default=NF_TARGET_DB,
                        help="highest noise figure before the gain search pays for it, dB")
    parser.add_argument("--wires-s11-target", type=float, default=WIRES_S11_TARGET_DB,
                        help="highest S11 with doubled route wires before the search pays, dB")
    args = parser.parse_args(argv)
    corners = CORNERS + (CROSSINGS if args.crossings else ())

    # Set up the worker and the start point
    folder, config = prepare(0, args.layout, args.crossings, args.extracted)
    start = read_values()
    lower = np.array([v[4] for v in VALUES])
    upper = np.array([v[5] for v in VALUES])
    print(f"tune: start {dict(zip((v[0] for v in VALUES), start))}", flush=True)

    # Search in values scaled to the start point
    from scipy.optimize import minimize

    history = []

    def cost(scaled):
        values = np.clip(scaled * start, lower, upper)
        write_values(values, folder / "circuits")
        try:
            figures = corner_figures(config, corners, args.cores)
        except MeasureError as err:
            print(f"tune: evaluation failed: {err}", flush=True)
            return 1e3
        value = (noise_objective(figures) if args.noise
                 else objective(figures, args.s11_target, args.nf_target, args.wires_s11_target))
        history.append((value, values, figures))
        print(f"tune {len(history):3d}: {value:8.3f}  {summary(figures)}", flush=True)
        if value <= min(entry[0] for entry in history):
            print("  best so far: " + " ".join(f"{v[0]}={x:.3f}" for v, x in zip(VALUES, values)),
                  flush=True)
        return value

    result = minimize(cost, np.ones(len(start)), method="Nelder-Mead",
                      options={"maxfev": args.evaluations, "xatol": 2e-3, "fatol": 1e-3,
                               "initial_simplex": None})
    if not history:
        print("tune: error: no evaluation succeeded", file=sys.stderr)
        return 1
    best, values, figures = min(history, key=lambda entry: entry[0])

    # Print what to type into circuits/
    print(f"tune: {result.message} after {len(history)} evaluations, objective {best:.3f}")
    print(f"tune: per corner S21 / S11 / NF (dB) / mu / S11 with doubled wires (dB): {summary(figures)}")
    for value, (name, file, instance, kind, _, _) in zip(values, VALUES):
        shown = f"l={value:.3f}n" if kind == "coil" else f"w={value:.2f}u l={value:.2f}u"
        print(f"circuits/{file}: {instance} {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
