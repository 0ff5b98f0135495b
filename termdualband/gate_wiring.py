"""Noise and gain with M1's gate wiring"""
import os
import sys
from pathlib import Path

from . import MeasureError, gate_path, noise, print_figures, sparam
from .devices import (CELL, CORES, ROOT, buffer_cells, classify, command_netlist, core_of,
                      environment, existing, run_deck, spiceinit, transistors)

BENCH = "gate_wiring"
GATE = "g1_gate"
# folder of each core's sparam and noise decks
BENCHES = {"lna_core": ROOT / "benches", "lna_reuse_core": ROOT / "benches" / "reuse"}


def top_line(core=CORES[CELL]):
    """The line by which the core's decks include their top level"""
    path = os.path.relpath(ROOT / "circuits" / f"{core.top}.spice", BENCHES[core.name])
    return f".include {path}"


TOP = top_line()
OUTPUTS = (".spiceinit", "cells_gate.spice", "buffers.spice", "noise.sp", "noise.log", "noise.txt", "sparam.sp",
           "sparam.log", "lna.s2p")


def with_resistor(text, ohms, core=CORES[CELL]):
    """The netlist with M1's gate moved to its own net and ohms from g1 to that net."""
    m1 = {device.name for device in classify(transistors(text, core.name), core)["m1"]}
    lines, inside, moved = [], False, 0
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1].lower() == core.name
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


def bench_deck(path, run, core=CORES[CELL], cells="cells_gate.spice"):
    """A bench's own deck with its top level read through the run's netlist copy, cells."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    top = top_line(core)
    if text.count(top) != 1:
        raise MeasureError(f"{path}: expected one line '{top}'")
    files = [existing("SIGNOFF_HEADER"), run / cells,
             ROOT / "circuits" / f"{core.top}.spice", run / "buffers.spice"]
    text = text.replace(top, "".join(f".include {name}\n" for name in files).rstrip())

    # point the deck's other includes (its shared parts) at the deck's own folder
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {Path(path).resolve().parent / words[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def measure(argv=()):
    core = core_of(list(argv))
    run, text = command_netlist(OUTPUTS)
    temp_c = float(environment("SIGNOFF_TEMP"))

    # estimate the wiring at this corner's temperature
    layout = ROOT / "build" / "layout" / f"{core.name}.gds"
    ohms = sum(part[2] for part in gate_path.g1_resistance(layout, temp_c))
    print(f"{BENCH}: {ohms:.3f} ohm from Cdc to M1's gate in {core.name} at {temp_c:g} C",
          file=sys.stderr)

    # add it to the core and run both benches
    (run / "cells_gate.spice").write_text(with_resistor(text, ohms, core))
    (run / ".spiceinit").write_text(spiceinit())
    (run / "buffers.spice").write_text(buffer_cells(environment("PDK_ROOT")))
    for name in ("noise.txt", "lna.s2p"):
        (run / name).unlink(missing_ok=True)
    for name in ("noise", "sparam"):
        run_deck(run, name, bench_deck(BENCHES[core.name] / f"{name}.sp", run, core), BENCH)
    found = noise.figures(run / "noise.txt", temp_c)
    found.update(sparam.figures(run / "lna.s2p"))
    return {"g1_resistance_ohm": ohms, "nf_max_db": found["nf_max_db"],
            "s21_min_db": found["s21_min_db"], "s11_max_db": found["s11_max_db"],
            "mu_min": found["mu_min"]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return print_figures(BENCH, lambda: measure(argv))


if __name__ == "__main__":
    sys.exit(main())
