"""Noise and gain with M1's gate wiring"""
import sys
from pathlib import Path

from . import MeasureError, gate_path, noise, print_figures, sparam
from .devices import (ROOT, buffer_cells, classify, command_netlist, environment, existing,
                      run_deck, spiceinit, transistors)

BENCH = "gate_wiring"
GATE = "g1_gate"
LAYOUT = ROOT / "build" / "layout" / "lna_core.gds"
DECKS = {"noise": ROOT / "benches" / "noise.sp", "sparam": ROOT / "benches" / "sparam.sp"}
TOP = ".include ../circuits/lna.spice"
OUTPUTS = (".spiceinit", "cells_gate.spice", "buffers.spice", "noise.sp", "noise.log", "noise.txt", "sparam.sp",
           "sparam.log", "lna.s2p")


def with_resistor(text, ohms):
    """The netlist with M1's gate moved to its own net and ohms from g1 to that net."""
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


def bench_deck(path, run):
    """A bench's own deck with its top level read through the netlist of this run."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    if text.count(TOP) != 1:
        raise MeasureError(f"{path}: expected one line '{TOP}'")
    files = [existing("SIGNOFF_HEADER"), run / "cells_gate.spice", ROOT / "circuits" / "lna.spice",
             run / "buffers.spice"]

    # point the deck's shared parts at the benches, because the deck runs in the run folder
    lines = []
    for line in text.splitlines():
        words = line.split()
        if line != TOP and len(words) == 2 and words[0].lower() == ".include" \
                and not Path(words[1]).is_absolute():
            line = f".include {(Path(path).parent / words[1]).resolve()}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    return text.replace(TOP, "".join(f".include {name}\n" for name in files).rstrip())


def measure():
    run, text = command_netlist(OUTPUTS)
    temp_c = float(environment("SIGNOFF_TEMP"))

    # estimate the wiring at this corner's temperature
    ohms = sum(part[2] for part in gate_path.g1_resistance(LAYOUT, temp_c))
    print(f"{BENCH}: {ohms:.3f} ohm from Cdc to M1's gate at {temp_c:g} C", file=sys.stderr)

    # add it to the core and run both benches
    (run / "cells_gate.spice").write_text(with_resistor(text, ohms))
    (run / ".spiceinit").write_text(spiceinit())
    (run / "buffers.spice").write_text(buffer_cells(environment("PDK_ROOT")))
    for name in ("noise.txt", "lna.s2p"):
        (run / name).unlink(missing_ok=True)
    for name, path in DECKS.items():
        run_deck(run, name, bench_deck(path, run), BENCH)
    found = noise.figures(run / "noise.txt", temp_c)
    found.update(sparam.figures(run / "lna.s2p"))
    return {"g1_resistance_ohm": ohms, "nf_max_db": found["nf_max_db"],
            "s21_min_db": found["s21_min_db"], "s11_max_db": found["s11_max_db"],
            "mu_min": found["mu_min"]}


def main():
    return print_figures(BENCH, measure)


if __name__ == "__main__":
    sys.exit(main())
