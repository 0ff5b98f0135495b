"""Drawn gate resistance of M1 in the noise bench"""
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError, noise
from .devices import classify, run_deck, spiceinit, transistors
from .gate_path import g1_resistance

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"
RUNS = ROOT / "build" / "signoff" / "lna.sim.noise"
OUT = ROOT / "build" / "gate_resistance"
CORNERS = ("tt", "ss_hot")
GATE = "g1_gate"
GDS = ROOT / "build" / "layout" / "lna_core.gds"


def drawn(gds, temp):
    """Gate (poly and contacts) and wiring of M1's drawn gate path at temp, from the GDS"""
    parts = g1_resistance(gds, temp)
    gate = sum(ohms for _, kind, ohms, _ in parts if kind == "fingers")
    return gate, sum(ohms for _, _, ohms, _ in parts) - gate


def with_resistor(text, ohms):
    """cells.spice with M1's gate moved to its own net and ohms from g1 to that net."""
    m1 = {device.name for device in classify(transistors(text))["m1"]}
    lines, inside, moved = [], False, 0
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1].lower() == "lna_core"
        elif head == ".ends" and inside:
            lines.append(f"rgate g1 {GATE} {ohms:.6g}")
            inside = False
        elif inside and head in m1:
            if words[2].lower() != "g1":
                raise MeasureError(f"{words[0]} does not have its gate on g1 on its first line")
            words[2] = GATE
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved != len(m1):
        raise MeasureError(f"moved the gate of {moved} of {len(m1)} M1 devices")
    return "\n".join(lines) + "\n"


def signoff_run(corner):
    """The noise bench at one corner by signoff, with the current networks and joined core."""
    print(f"gate_resistance: signoff sim {CONFIG} noise --corner {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, "noise", "--corner", corner], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"signoff sim noise at {corner} failed:\n{result.stdout[-2000:]}"
                           f"{result.stderr[-2000:]}")
    folder = RUNS / "spec" / "noise" / corner
    for name in ("run.sp", "cells.spice", "noise.txt"):
        if not (folder / name).is_file():
            raise MeasureError(f"signoff sim left no {name} in {folder}")
    return folder


def temperature(deck):
    found = re.search(r"^\.temp\s+(\S+)", deck, re.M)
    if not found:
        raise MeasureError("run.sp has no .temp line")
    return float(found[1])


def with_gate(folder, target, ohms):
    """Noise figures of signoff's deck in folder rerun in target with ohms in M1's gate."""
    deck = (folder / "run.sp").read_text()
    target.mkdir(parents=True, exist_ok=True)
    (target / "noise.txt").unlink(missing_ok=True)
    (target / ".spiceinit").write_text(spiceinit(RUNS / "spice"))
    (target / "cells.spice").write_text(with_resistor((folder / "cells.spice").read_text(), ohms))
    run_deck(target, "run", deck, "gate_resistance")
    return noise.figures(target / "noise.txt", temperature(deck))


def main():
    rows = []
    try:
        for corner in CORNERS:
            folder = signoff_run(corner)
            temp = temperature((folder / "run.sp").read_text())
            gate, wiring = drawn(GDS, temp)
            print(f"gate_resistance: {corner} at {temp:g} C, gate {gate:.2f} ohm, wiring {wiring:.2f} ohm")
            cases = {"none": 0.0, "gate": gate, "gate and wiring": gate + wiring}
            for case, ohms in cases.items():
                if ohms:
                    target = OUT / corner / case.replace(" ", "_")
                    print(f"gate_resistance: {corner}, {ohms:.2f} ohm in {target}", flush=True)
                    figures = with_gate(folder, target, ohms)
                else:
                    figures = noise.figures(folder / "noise.txt", temp)
                rows.append((corner, case, ohms, figures))
    except MeasureError as err:
        print(f"gate_resistance: error: {err}", file=sys.stderr)
        return 1

    print("\n| Corner | Resistance in series with M1's gate | Highest NF | NF at 2.44 GHz "
          "| NF at 5.25 GHz |\n|---|---|---|---|---|")
    for corner, case, ohms, figures in rows:
        print(f"| {corner} | {case}, {ohms:.2f} ohm | {figures['nf_max_db']:.2f} dB "
              f"| {figures['nf_2g44_db']:.2f} dB | {figures['nf_5g25_db']:.2f} dB |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
