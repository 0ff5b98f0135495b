"""Stability with m's capacitor feed"""
import argparse
import sys

from . import MeasureError, feed_path, print_figures, sparam
from .devices import (CORES, ROOT, buffer_cells, command_netlist, environment, logical_lines,
                      run_deck, spiceinit, tokens)
from .gate_wiring import BENCHES, bench_deck

BENCH = "feed_wiring"
CORE = CORES["lna_reuse_core"]
PLATES = "m_plates"
LAYOUT = ROOT / "build" / "layout" / "lna_reuse_core.gds"
OUTPUTS = (".spiceinit", "cells_feed.spice", "buffers.spice", "sparam.sp", "sparam.log",
           "lna.s2p")
# m's plates: Cma and Cmb to vss, Cmda and Cmdb to their dampers
FOUR = 4


def with_feed(text, henry, ohms):
    """The netlist with the m terminal of m's four MIMs moved to their own net, fed from m
    through the feed's inductance and resistance in series."""
    lines, inside, moved = [], False, 0
    for count, line in logical_lines(text):
        words = tokens(line)
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == CORE.name
        elif head == ".ends" and inside:
            lines += [f"lfeed m m_feed {henry:.6g}", f"rfeed m_feed {PLATES} {ohms:.6g}"]
            inside = False
        elif inside and head.startswith("x") and len(words) > 3 and words[3].lower() == "cap_cmim":
            nets = [word.lower() for word in words[1:3]]
            if "m" in nets:
                if nets.count("m") != 1:
                    raise MeasureError(f"line {count}: {words[0]} has both plates on m")
                words[1 + nets.index("m")] = PLATES
                line = " ".join(words)
                moved += 1
        lines.append(line)
    if moved != FOUR:
        raise MeasureError(f"found {moved} MIMs on m in {CORE.name}, not {FOUR}")
    return "\n".join(lines) + "\n"


def measure(scale):
    run, text = command_netlist(OUTPUTS)
    temp_c = float(environment("SIGNOFF_TEMP"))

    # estimate the feed at this corner's temperature
    henry, ohms, _ = feed_path.estimate(LAYOUT, temp_c)
    henry, ohms = scale * henry, scale * ohms
    print(f"{BENCH}: {henry * 1e12:.2f} pH and {ohms:.3f} ohm in series with m's MIMs at "
          f"{temp_c:g} C", file=sys.stderr)

    # add it to the core and run the sparam deck
    (run / "cells_feed.spice").write_text(with_feed(text, henry, ohms))
    (run / ".spiceinit").write_text(spiceinit())
    (run / "buffers.spice").write_text(buffer_cells(environment("PDK_ROOT")))
    (run / "lna.s2p").unlink(missing_ok=True)
    deck = bench_deck(BENCHES[CORE.name] / "sparam.sp", run, CORE, "cells_feed.spice")
    run_deck(run, "sparam", deck, BENCH)
    found = sparam.figures(run / "lna.s2p")
    return {"feed_inductance_ph": henry * 1e12, "feed_resistance_ohm": ohms,
            "mu_min": found["mu_min"], "mu_min_ghz": found["mu_min_ghz"],
            "s21_min_db": found["s21_min_db"], "s11_max_db": found["s11_max_db"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="sparam with m's feed in series with its MIMs")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="multiple of the estimate to insert (1)")
    options = parser.parse_args(argv)
    if options.scale <= 0:
        parser.error("--scale must be positive")
    return print_figures(BENCH, lambda: measure(options.scale))


if __name__ == "__main__":
    sys.exit(main())
