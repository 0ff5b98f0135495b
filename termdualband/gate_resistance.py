"""Drawn gate resistance of M1 in the noise bench"""
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError, noise
from .devices import classify, run_deck, spiceinit, transistors

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"
RUNS = ROOT / "build" / "signoff" / "lna.sim.noise"
OUT = ROOT / "build" / "gate_resistance"
CORNERS = ("tt", "ss_hot")
GATE = "g1_gate"

# typical values of the SG13G2 Process Specification, sections 2.7, 2.13 and 2.14
POLY = 7.0  # salicided n+ GatPoly, ohm/sq
CONTACT = 15.0  # Metal1 to silicide on GatPoly, ohm per contact
METAL1 = 0.110  # ohm/sq
METAL2 = 0.088  # ohm/sq
VIA1 = 9.0  # ohm per cut

# M1 as layout/lna_core.py draws it (um)
FINGERS = 48
WIDTH = 4.0
LENGTH = 0.13
END = 0.18  # PCell poly past the active edge, up to the gate bar
BAR = 0.21  # gate bar from the finger to its contact, taken at the contact's width
CUT = 0.16
STRAP = (23.97, 0.26)  # Metal1 over the contacts, first to last finger
FEED = (0.8, 0.26)  # Metal1 from the Via1 to the first finger
RISER = (6.65, 0.5)  # Metal2 from the stack under Cdc to the Via1


def finger_resistance():
    """One finger contacted at one end: the channel's poly as a distributed line (1/3), then the
    poly outside the channel and the contact, lumped."""
    channel = POLY * WIDTH / LENGTH / 3
    outside = POLY * END / LENGTH + POLY * BAR / CUT
    return channel + outside + CONTACT


def gate_resistance():
    """Poly and contacts of the 48 fingers in parallel."""
    return finger_resistance() / FINGERS


def wiring_resistance():
    """Metal from Cdc to the contacts: the strap feeds the fingers along its length from one end
    (1/3), the rest is lumped."""
    strap = METAL1 * STRAP[0] / STRAP[1] / 3
    return strap + METAL1 * FEED[0] / FEED[1] + VIA1 + METAL2 * RISER[0] / RISER[1]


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
    cases = {"none": 0.0, "gate": gate_resistance()}
    cases["gate and wiring"] = cases["gate"] + wiring_resistance()
    print(f"gate_resistance: finger {finger_resistance():.1f} ohm, gate {cases['gate']:.2f} ohm, "
          f"wiring {wiring_resistance():.2f} ohm")
    rows = []
    try:
        for corner in CORNERS:
            folder = signoff_run(corner)
            temp = temperature((folder / "run.sp").read_text())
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
        print(f"| {corner} | {case}, {ohms:.1f} ohm | {figures['nf_max_db']:.2f} dB "
              f"| {figures['nf_2g44_db']:.2f} dB | {figures['nf_5g25_db']:.2f} dB |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
