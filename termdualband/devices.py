"""M1 and the power-down branches, found by their nets"""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError, print_figures
from .leak import TAIL, tail_mean
from .wrdata import Columns

ROOT = Path(__file__).resolve().parent.parent
CELL = "lna_core"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BUFFER = "sg13g2_buf_4"

# model, gate and the unordered drain-source pair of each device class
M1 = ("sg13_lv_nmos", "g1", {"mid", "src"})
BRANCHES = {"pulldown_vb": ("sg13_lv_nmos", "pd", {"vb", "vss"}),
            "pulldown_g1": ("sg13_lv_nmos", "pd", {"g1", "vss"}),
            "pulldown_vcas": ("sg13_lv_nmos", "pd", {"vcas", "vss"}),
            "divider_top": ("sg13_lv_pmos", "pd", {"divp", "vdd"}),
            "reference": ("sg13_lv_pmos", "pd", {"ref", "vdd"})}


@dataclass(frozen=True)
class Core:
    name: str
    top: str
    ports: str
    held_high: tuple
    m1: tuple
    m3: tuple | None
    branches: dict


# cores the bench serves
# In power-down the reuse stack's m rises to vdd and d1 and y follow it through the coils, so
# the leak deck holds all three there.
CORES = {
    "lna_core": Core("lna_core", "lna", "gin src drn pd fc vdd 0", ("drn",), M1, None, BRANCHES),
    "lna_reuse_core": Core(
        "lna_reuse_core", "lna_reuse", "gin src d1 m y pd fc vdd 0", ("d1", "m", "y"),
        ("sg13_lv_nmos", "g1", {"d1", "src"}), ("sg13_lv_pmos", "g3", {"y", "vdd"}),
        {key: BRANCHES[key] for key in ("pulldown_vb", "pulldown_g1", "reference")})}

LEAK_STOP = 2e-6  # s
OUTPUTS = (".spiceinit", "buffers.spice", "op.sp", "op.log", "op.raw", "leak.sp", "leak.log",
           "leak.raw")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    ng: int
    m: int

    @property
    def fingers(self):
        return self.ng * self.m

    @property
    def width(self):
        return self.w * self.m


def number(text, what):
    """Value of a SPICE number such as 4u, 0.13e-6 or 2meg."""
    found = NUMBER.fullmatch(text.lower())
    if not found:
        raise MeasureError(f"{what}: {text!r} is not a number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def logical_lines(text):
    """Lines with comments removed and continuations joined, each with its first line number."""
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$|//", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"line {count}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((count, line))
    return lines


def subckt(text, name):
    """Logical lines inside the first definition of subcircuit name (as ngspice keeps)."""
    body, depth = None, 0
    for count, line in logical_lines(text):
        words = line.lower().split()
        if body is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
                body = []
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends" and depth == 0:
            return body
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0:
            body.append((count, line))
    if body is None:
        raise MeasureError(f"no subcircuit {name}")
    raise MeasureError(f"subcircuit {name} has no .ends")


def tokens(line):
    """Words of an element line, with 'key = value' closed up and braces or quotes kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}'])+", line)


def transistor(count, line):
    """The MOS device on an element line, or None when the line holds another element."""
    where = f"line {count}"
    words = tokens(line.lower())
    if words[0][0] != "x":
        if any(word in MODELS for word in words):
            raise MeasureError(f"{where}: {words[0]} names a kit MOS, but only an X instance can")
        return None
    first = next((k for k, word in enumerate(words) if "=" in word), len(words))
    nodes, model = words[1:first - 1], words[first - 1]
    if model not in MODELS:
        # A net may hold a model's name, but a garbled model or parameter must not pass.
        if any(name in word for word in [model, *words[first:]] for name in MODELS):
            raise MeasureError(f"{where}: cannot read '{line}' as a kit MOS")
        return None
    if len(nodes) != 4:
        raise MeasureError(f"{where}: cannot read '{line}' as a 4-terminal kit MOS")
    params = {}
    for word in words[first:]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise MeasureError(f"{where}: cannot read parameter {word!r} of {words[0]}")
        params[key] = value
    if "w" not in params:
        raise MeasureError(f"{where}: {words[0]} has no width")
    w = number(params["w"], f"{where} w")
    ng = number(params.get("ng", "1"), f"{where} ng")
    m = number(params.get("m", "1"), f"{where} m")
    if w <= 0 or ng < 1 or ng != round(ng) or m < 1 or m != round(m):
        raise MeasureError(f"{where}: {words[0]} has w={w:g}, ng={ng:g}, m={m:g}")
    return Device(words[0], model, *nodes, w, round(ng), round(m))


def transistors(text, cell=CELL):
    """Every kit MOS in the cell's own subcircuit, nets and names in lower case."""
    found = [transistor(count, line) for count, line in subckt(text, cell)]
    return [device for device in found if device]


def select(devices, model, gate, pair):
    return [d for d in devices
            if d.model == model and d.gate == gate and {d.drain, d.source} == pair]


def classify(devices, core=CORES[CELL]):
    """M1's fingers, M3's where the core has one, and each branch's; an error for a class found
    nowhere."""
    found = {"m1": select(devices, *core.m1)}
    if core.m3:
        found["m3"] = select(devices, *core.m3)
    found.update({key: select(devices, *branch) for key, branch in core.branches.items()})
    missing = [key for key, chosen in found.items() if not chosen]
    if missing:
        raise MeasureError(f"no device for {', '.join(missing)} in {core.name}")
    return found


def probe(prefix, device, quantity):
    return f"@n.{prefix}.{device.name}.n{device.model}[{quantity}]"


def read_raw(path):
    """Real vectors of an ASCII raw file with one plot, by lower-case name, with i(...) and
    v(@...) dropped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    head, sep, body = text.partition("Values:\n")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line)
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        names = head.split("Variables:\n", 1)[1].split("\n")[:count]
        names = [line.split()[1].lower() for line in names]
    except (KeyError, IndexError, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if not sep or fields.get("Flags", "").strip() != "real":
        raise MeasureError(f"{path}: no real values")
    try:
        table = np.array(body.split(), float)
    except ValueError as err:
        raise MeasureError(f"{path}: {err}") from None
    if points < 1 or table.size != points * (count + 1):
        raise MeasureError(f"{path}: {table.size} numbers for {points} points of {count} "
                           f"vectors")
    table = table.reshape(points, count + 1)[:, 1:]
    vectors = {}
    for k, name in enumerate(names):
        name = re.sub(r"^i\((.*)\)$|^v\((@.*)\)$", lambda found: found[1] or found[2], name)
        if not np.all(np.isfinite(table[:, k])):
            raise MeasureError(f"{path}: vector {name} is not finite")
        vectors[name] = table[:, k]
    return Columns(path, vectors)


def m1_figures(cols, fingers, prefix="xdut.xcore"):
    """Drain current, gm and Cgs with overlap summed over M1's fingers, and ft."""
    def total(quantity):
        values = [cols[probe(prefix, d, quantity)] for d in fingers]
        if any(len(value) != 1 or not np.isfinite(value[0]) for value in values):
            raise MeasureError(f"M1 {quantity} is not one finite operating point")
        return float(sum(value[0] for value in values))

    ids, gm = total("ids"), total("gm")
    cgs = total("cgs") + total("cgsol")
    if ids <= 0 or gm <= 0 or cgs <= 0:
        raise MeasureError(f"M1 is not conducting: ids={ids:g} A, gm={gm:g} S, cgs={cgs:g} F")
    return {"m1_id_ma": 1e3 * ids, "m1_gm_ms": 1e3 * gm, "m1_cgs_ff": 1e15 * cgs,
            "m1_ft_ghz": gm / cgs / (2 * math.pi) / 1e9,
            "m1_fingers": sum(d.fingers for d in fingers)}


def m3_figures(cols, fingers, prefix="xdut.xcore"):
    """Current and gm of M3 summed over its fingers, and its source-drain voltage and margin
    over the saturation voltage at the finger with the least margin."""
    def value(device, quantity):
        found = cols[probe(prefix, device, quantity)]
        if len(found) != 1 or not np.isfinite(found[0]):
            raise MeasureError(f"M3 {quantity} is not one finite operating point")
        return float(found[0])

    # PSP reports a PMOS's vds and vdss as positive numbers, so vds is its source-drain voltage
    ids = sum(value(d, "ids") for d in fingers)
    gm = sum(value(d, "gm") for d in fingers)
    worst = min(fingers, key=lambda d: value(d, "vds") - value(d, "vdss"))
    vsd, vdsat = value(worst, "vds"), value(worst, "vdss")
    if gm <= 0 or vsd <= 0:
        raise MeasureError(f"M3 is not conducting: ids={ids:g} A, gm={gm:g} S, vsd={vsd:g} V")
    return {"m3_id_ma": 1e3 * abs(ids), "m3_gm_ms": 1e3 * gm, "m3_vsd_v": vsd,
            "m3_vdsat_v": vdsat, "m3_vsd_margin_v": vsd - vdsat,
            "m3_fingers": sum(d.fingers for d in fingers)}


def branch_figures(cols, found, prefix="xcore", tail=TAIL, branches=BRANCHES):
    """Drain current magnitude of each branch over the record's tail, and the largest."""
    figures = {}
    for key in branches:
        currents = [tail_mean(cols, probe(prefix, d, "ids"), tail, key) for d in found[key]]
        figures[f"i_{key}_na"] = 1e9 * sum(abs(current) for current in currents)
    figures["i_branch_max_na"] = max(figures.values())
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set")
    return value


def existing(name):
    path = Path(environment(name))
    if not path.exists():
        raise MeasureError(f"${name}: {path} does not exist")
    return path


def buffer_cells(pdk_root):
    path = Path(pdk_root) / STDCELLS
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    body = subckt(text, BUFFER)
    ports = next(line for _, line in logical_lines(text)
                 if line.lower().split()[:2] == [".subckt", BUFFER])
    return "\n".join([ports, *(line for _, line in body), ".ends", ""])


def saves(probes):
    return "".join(f".save {name}\n" for name in probes)


def includes(run, top="lna"):
    files = [existing("SIGNOFF_HEADER"), existing("SIGNOFF_NETLIST"),
             ROOT / "circuits" / f"{top}.spice", run / "buffers.spice"]
    return "".join(f".include {path}\n" for path in files)


DRIVERS = f"""* supplies, pd and fc held low through kit buffers
vdd vdd 0 {{vdd}}
vdl vdl 0 {{vdd}}
vpdin pdin 0 0
vfcin fcin 0 0
xbpd pd pdin vdl 0 {BUFFER}
xbfc fc fcin vdl 0 {BUFFER}
"""


def ports(top):
    return f"""* 50 ohm ports and pads
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
cpadi rfin 0 100f
cpado rfout 0 100f

xdut rfin rfout pd fc vdd 0 {top}
"""


PORTS = ports("lna")


def op_deck(run, found, core=CORES[CELL]):
    probes = [probe("xdut.xcore", d, quantity) for d in found["m1"]
              for quantity in ("ids", "gm", "cgs", "cgsol")]
    probes += [probe("xdut.xcore", d, quantity) for d in found.get("m3", [])
               for quantity in ("ids", "gm", "vds", "vdss")]
    return f"""* Operating point of the LNA, device by device and finger by finger
{includes(run, core.top)}
{DRIVERS}
{ports(core.top)}
{saves(probes)}
.control
set filetype=ascii
op
write op.raw
.endc
.end
"""


def leak_deck(run, found, core=CORES[CELL]):
    probes = [probe("xcore", d, "ids") for key in core.branches for d in found[key]]
    held = "".join(f"v{net} {net} 0 {{vdd}}\n" for net in core.held_high)
    return f"""* Power-down branch currents of the core alone
{includes(run, core.top)}
* core supply and {", ".join(core.held_high)} at vdd
vvdd vdd 0 {{vdd}}
{held}vdl vdl 0 {{vdd}}

* pd high, fc low, through kit buffers
vpdin pdin 0 {{vdd}}
vfcin fcin 0 0
xbpd pd pdin vdl 0 {BUFFER}
xbfc fc fcin vdl 0 {BUFFER}

* source and gate side to vss
vsrc src 0 0
vgin gin 0 0

xcore {core.ports} {core.name}

* gear integration, sg13 MOS often stop on 'timestep too small' without it
.options method=gear reltol=1e-4

{saves(probes)}
.control
set filetype=ascii
tran 1n {LEAK_STOP:g} 0 10n
write leak.raw
.endc
.end
"""


def spiceinit(folder=None):
    """signoff's start-up file, from folder or $SPICE_USERINIT_DIR, held to one thread."""
    path = (Path(folder) if folder else existing("SPICE_USERINIT_DIR")) / ".spiceinit"
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    lines = [line for line in lines if not re.match(r"\s*set\s+num_threads\b", line)]
    return "\n".join(["set num_threads=1", *lines, ""])


def run_deck(run, name, deck, bench="devices"):
    """Run one deck in batch mode in folder run; its log is name.log."""
    (run / f"{name}.sp").write_text(deck)
    print(f"{bench}: running {run / name}.sp", file=sys.stderr)
    env = {**os.environ, "SPICE_USERINIT_DIR": str(run), "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, env=env,
                                capture_output=True, text=True)
    except OSError as err:
        raise MeasureError(f"cannot start ngspice ({err.strerror})") from None
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice on {name}.sp exited with {result.returncode}"
                           + (f": {errors[0].strip()}" if errors else "")
                           + f"; see {run / name}.log")


def simulate(run, name, deck, bench="devices"):
    """Run one deck in batch mode and return its raw file's vectors."""
    (run / f"{name}.raw").unlink(missing_ok=True)
    run_deck(run, name, deck, bench)
    return read_raw(run / f"{name}.raw")


def command_netlist(outputs):
    """Run folder and text of the netlist that signoff gives a command bench. A bench file
    would overwrite signoff's own where the names meet, so that is refused."""
    run = existing("SIGNOFF_DIR")
    netlist = existing("SIGNOFF_NETLIST")
    given = {netlist.resolve(), existing("SIGNOFF_HEADER").resolve()}
    if given & {(run / name).resolve() for name in outputs}:
        raise MeasureError(f"the netlist or header in {run} has the name of a file of this bench")
    try:
        return run, netlist.read_text()
    except OSError as err:
        raise MeasureError(f"{netlist}: cannot read ({err.strerror})") from None


def core_of(argv):
    """The core that the bench's command names, the cascode core when it names none."""
    if len(argv) > 1:
        raise MeasureError(f"one core at most, not {' '.join(argv)}")
    name = argv[0] if argv else CELL
    if name not in CORES:
        raise MeasureError(f"no core {name!r}, only {', '.join(CORES)}")
    return CORES[name]


def measure(argv=()):
    core = core_of(list(argv))
    run, text = command_netlist(OUTPUTS)
    pdk_root = environment("PDK_ROOT")

    # find the devices
    found = classify(transistors(text, core.name), core)
    for key, chosen in found.items():
        print(f"devices: {key} is {sum(d.fingers for d in chosen)} fingers, "
              f"{1e6 * sum(d.width for d in chosen):g} um, in {len(chosen)} device(s) "
              f"({', '.join(d.name for d in chosen[:4])}{', ...' if len(chosen) > 4 else ''})",
              file=sys.stderr)

    # start-up file and buffers
    (run / ".spiceinit").write_text(spiceinit())
    (run / "buffers.spice").write_text(buffer_cells(pdk_root))

    # operating point, then power-down transient
    cols = simulate(run, "op", op_deck(run, found, core))
    figures = m1_figures(cols, found["m1"])
    if core.m3:
        figures.update(m3_figures(cols, found["m3"]))
    cols = simulate(run, "leak", leak_deck(run, found, core))
    end = cols["time"][-1]
    if end < LEAK_STOP * (1 - 1e-9):
        raise MeasureError(f"leak.raw stops at {end:g} s, short of {LEAK_STOP:g} s")
    figures.update(branch_figures(cols, found, branches=core.branches))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return print_figures("devices", lambda: measure(argv))


if __name__ == "__main__":
    sys.exit(main())
