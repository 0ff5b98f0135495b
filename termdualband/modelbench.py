"""The model bench: the behavioural model of termdualband.model against the transistors.

At one corner it simulates, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (included before
circuits/lna.spice, because ngspice keeps a subcircuit's first definition):
  tr        the operating point, with every small-signal quantity of the core's devices on its
            signal nets and the value of every element of the model, then the transistor
            S-parameters from 2 to 6 GHz
  noise     the transistor noise figure over the same grid
  sweep_m1, sweep_m2
            the drain current of M1 and of M2 over their gate and drain voltages around the
            bias, source and bulk held at their operating-point voltages
builds the model from those numbers alone, and prints the model's S21, noise figure and IIP3,
the transistors' S21 and noise figure, and
  s21_error_db          largest |S21 model - S21 transistors| at 2.44 and 5.25 GHz
  iip3_min_dbm          lowest IIP3 of the model over tone pairs 40 MHz apart inside a band
  iip3_model_low_dbm    IIP3 of the model for tones at 2.44 and 2.48 GHz
  iip3_model_high_dbm   IIP3 of the model for tones at 5.24 and 5.28 GHz
The model's curves from 2 to 6 GHz go to model.txt in the run folder, the IIP3 against the
lower tone of a pair 40 MHz apart.
"""
import sys

import numpy as np

from . import MeasureError, model, print_figures
from .bands import BANDS, F1, F2
from .devices import (CELL, DRIVERS, PORTS, buffer_cells, command_netlist, environment,
                      existing, includes, number, read_raw, run_deck, saves, simulate, spiceinit,
                      subckt, tokens, transistor)
from .noise import noise_factor
from .sparam import read as read_touchstone
from .wrdata import read as read_wrdata

BENCH = "model"
PREFIX = "xdut.xcore"
SIGNAL = model.CORE_NETS
CENTRES = {"2g44": F1, "5g25": F2}
GRID = np.linspace(2.0e9, 6.0e9, 401)  # 10 MHz steps, band edges and centres on the grid
SPACING = 40e6  # between the two tones, Hz
PAIRS = {"low": 2.44e9, "high": 5.24e9}  # lower tone of the two-tone pair in each band

# M1 and M2 by model, gate and drain-source pair
M1 = ("sg13_lv_nmos", "g1", {"mid", "src"})
M2 = ("sg13_lv_nmos", "vcas", {"drn", "mid"})
NONLINEAR = {"m1": M1, "m2": M2}
OPVARS = ("sdint", "ids", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cdb", "csb", "cgsol",
          "cgdol", "cjd", "cjs", "sid")

# elements of the schematic blocks, by instance path inside the bench's xdut
COILS = {"lg": "xdut.xin.xlg", "ln": "xdut.xin.xln", "ls": "xdut.xls",
         "ld": "xdut.xout.xld", "lo": "xdut.xout.xlo", "lx": "xdut.xout.xlx"}
CAPS = {"cn": "xdut.xin.xcn", "co": "xdut.xout.xco", "cx": "xdut.xout.xcx",
        "cblk": "xdut.xout.xcblk", "cex": "xdut.xcex", "w_in1": "xdut.xin.xw1",
        "w_out1": "xdut.xout.xw1", "w_out2": "xdut.xout.xw2", "w_gin": "xdut.xrw.xwg",
        "w_src": "xdut.xrw.xws", "w_drn": "xdut.xrw.xwd"}
RSH = "xdut.xout.xrsh"
RESISTORS = ("rhigh", "rppd")
CAPACITORS = ("cap_cmim",)

# sweep around the bias and the fit's window, gate-source then drain-source, V
SWEEP_HALF = (0.08, 0.15)
SWEEP_STEP = (0.005, 0.01)
WINDOW = (0.06, 0.1)
AGREEMENT = 0.03  # fitted gm and gds against the operating point's
UNITS = {2: "ma_v2", 3: "ma_v3"}  # of a coefficient's figure, by its order
OUTPUTS = (".spiceinit", "buffers.spice", "tr.sp", "tr.log", "op.raw", "tr.s2p", "noise.sp",
           "noise.log", "noise.txt", "model.txt",
           *(f"sweep_{key}.{ext}" for key in NONLINEAR for ext in ("sp", "log", "raw")))


# The core as its netlist gives it

def core_elements(text, cell=CELL):
    """MOS devices and passive elements of the cell that touch its signal nets.

    Returns (devices, passives): devices as Device, passives as (kind, name, a, b, value) with
    kind 'c' (a capacitor line, value in F) or a kit model of CAPACITORS or RESISTORS (value
    None, read from the operating point). Any other element on a signal net is an error."""
    devices, passives = [], []
    for count, line in subckt(text, cell):
        words = tokens(line.lower())
        touches = lambda nodes: any(node in SIGNAL for node in nodes)  # noqa: E731
        device = transistor(count, line)
        if device:
            if touches((device.drain, device.gate, device.source)):
                devices.append(device)
            continue
        kind = words[0][0]
        if kind == "c":
            if len(words) < 4:
                raise MeasureError(f"line {count}: cannot read '{line}' as a capacitor")
            if touches(words[1:3]):
                passives.append(("c", words[0], words[1], words[2],
                                 number(words[3].removeprefix("c="), f"line {count} value")))
        elif kind == "x":
            first = next((k for k, word in enumerate(words) if "=" in word), len(words))
            name = words[first - 1]
            nodes = words[1:first - 1]
            if name in CAPACITORS + RESISTORS:
                if len(nodes) < 2:
                    raise MeasureError(f"line {count}: {words[0]} has {len(nodes)} nodes")
                if touches(nodes[:2]):
                    passives.append((name, words[0], nodes[0], nodes[1], None))
            elif touches(nodes):
                raise MeasureError(f"line {count}: the model has no law for {name} ({words[0]})")
        elif touches(words[1:3]):
            raise MeasureError(f"line {count}: the model has no law for '{line}'")
    m1 = select(devices, M1)
    if not m1 or not select(devices, M2):
        raise MeasureError(f"no M1 or no M2 in {cell}")
    return devices, passives


def select(devices, wanted):
    model_name, gate, pair = wanted
    return [d for d in devices
            if d.model == model_name and d.gate == gate and {d.drain, d.source} == pair]


def net(node):
    """A core net as a node of the model: signal nets keep their names, the rest is ground."""
    return node if node in SIGNAL else model.GROUND


def mos_probe(device, quantity):
    return f"@n.{PREFIX}.{device.name}.n{device.model}[{quantity}]"


def passive_probe(kind, path):
    if kind in CAPACITORS or kind == "cparasitic":
        return f"@c.{path}.c1[capacitance]"
    return f"@n.{path}.nr1[r_ac]"


def coil_probes(path):
    return (f"@l.{path}.l1[inductance]", f"@r.{path}.r1[resistance]",
            f"@r.{path}.r2[resistance]")


def probes(devices, passives):
    names = [mos_probe(d, q) for d in devices for q in OPVARS]
    names += [passive_probe(kind, f"{PREFIX}.{name}") for kind, name, _, _, value in passives
              if value is None]
    names += [p for path in COILS.values() for p in coil_probes(path)]
    names += [passive_probe("cap_cmim", path) for path in CAPS.values()]
    names += [passive_probe("rppd", RSH)]
    names += [voltage_probe(node) for node in SIGNAL]
    return names


def voltage_probe(node):
    """Operating-point voltage of a core net; the core's ports are nets of xdut."""
    return f"v(xdut.{node})" if node in ("gin", "src", "drn") else f"v({PREFIX}.{node})"


# Decks

def tr_deck(run, names, sparam=True):
    sweep = f"sp lin {len(GRID)} {GRID[0]:g} {GRID[-1]:g}\nwrs2p tr.s2p\n" if sparam else ""
    return f"""* Operating point and S-parameters of the LNA, for its model
{includes(run)}
{DRIVERS}
{PORTS}.csparam Rbase=50

* all vectors, so that the S-parameters are kept too, and the model's values
.save all
{saves(names)}
.control
set filetype=ascii
op
write op.raw
{sweep}.endc
.end
"""


def noise_deck(run):
    return f"""* Noise of the LNA at the band centres, for its model
{includes(run)}
{DRIVERS}
* 50 ohm source, noiseless 50 ohm load, pads
vsig sig 0 dc 0 ac 1
rsrc sig rfin 50
rload rfout 0 50 noisy=0
cpadi rfin 0 100f
cpado rfout 0 100f

xdut rfin rfout pd fc vdd 0 lna

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsig lin {len(GRID)} {GRID[0]:g} {GRID[-1]:g}
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def finger_line(line, terminals):
    """A device's netlist line with its nets renamed to the sweep's d, g, s and b."""
    words = tokens(line.lower())
    try:
        nodes = [terminals[node] for node in words[1:5]]
    except KeyError as err:
        raise MeasureError(f"{words[0]}: net {err} is none of {', '.join(terminals)}") from None
    return " ".join([words[0], *nodes, *words[5:]])


def sweep_deck(key, lines, bias):
    """Drain current of one device class against its gate and drain voltages; bias holds the
    operating-point voltages of d, g and s, and the bulk is at vss."""
    (gate_half, drain_half), (gate_step, drain_step) = SWEEP_HALF, SWEEP_STEP
    gate = f"vg {bias['g'] - gate_half:.6f} {bias['g'] + gate_half:.6f} {gate_step:g}"
    drain = f"vd {bias['d'] - drain_half:.6f} {bias['d'] + drain_half:.6f} {drain_step:g}"
    body = "\n".join(lines)
    return f"""* Drain current of {key.upper()} around its bias, source and bulk held
.include {existing("SIGNOFF_HEADER")}

.subckt dut d g s b
{body}
.ends dut

vd d 0 {bias["d"]:.6f}
vg g 0 {bias["g"]:.6f}
vs s 0 {bias["s"]:.6f}
xdut d g s 0 dut

.save v(g) v(d) i(vd)
.control
set filetype=ascii
dc {gate} {drain}
write sweep_{key}.raw
.endc
.end
"""


# Reading the runs into the model

def one(cols, name):
    """One operating-point value; ngspice may write a probe as v(...) after the quantity's type."""
    value = cols[name] if name in cols or f"v({name})" not in cols else cols[f"v({name})"]
    if len(value) != 1 or not np.isfinite(value[0]):
        raise MeasureError(f"{name} is not one finite operating-point value")
    return float(value[0])


def small_signal(cols, device):
    """The device's Mos in its effective orientation (sdint -1: drain and source swapped)."""
    q = {name: one(cols, mos_probe(device, name)) for name in OPVARS}
    if q["sdint"] not in (1.0, -1.0):
        raise MeasureError(f"{device.name}: sdint is {q['sdint']:g}")
    d, s = (device.drain, device.source) if q["sdint"] > 0 else (device.source, device.drain)
    # an off switch may read a few pS below zero; anything larger is a wrong reading
    for name, floor in (("gm", -1e-9), ("gds", -1e-9), ("sid", 0.0)):
        if q[name] < floor:
            raise MeasureError(f"{device.name}: {name} = {q[name]:g} is negative")
    return model.Mos(device.name, net(d), net(device.gate), net(s), net(device.bulk),
                     gm=q["gm"], gmb=q["gmb"], gds=q["gds"],
                     cgs=q["cgs"] + q["cgsol"], cgd=q["cgd"] + q["cgdol"], cgb=q["cgb"],
                     cdb=q["cdb"] + q["cjd"], csb=q["csb"] + q["cjs"], sid=q["sid"])


def positive(value, what):
    if not value > 0:
        raise MeasureError(f"{what} is {value:g}, not positive")
    return value


def build(cols, devices, passives, temp_k):
    """The model's network from the operating point's numbers."""
    mos = [small_signal(cols, d) for d in devices]
    branches = []
    for kind, name, a, b, value in passives:
        if kind == "c":
            element = model.Capacitor(value)
        elif kind in CAPACITORS:
            element = model.Capacitor(positive(one(cols, passive_probe(kind, f"{PREFIX}.{name}")),
                                               name))
        else:
            element = model.Resistor(positive(one(cols, passive_probe(kind, f"{PREFIX}.{name}")),
                                              name))
        if net(a) != net(b):
            branches.append((net(a), net(b), element))
    coils = {key: model.Coil(*(positive(one(cols, p), p) for p in coil_probes(path)))
             for key, path in COILS.items()}
    caps = {key: model.Capacitor(positive(one(cols, passive_probe("cap_cmim", path)), path))
            for key, path in CAPS.items()}
    rsh = positive(one(cols, passive_probe("rppd", RSH)), RSH)
    core = model.Core(mos, branches)
    return model.amplifier(temp_k, coils, caps, rsh, core), core, caps


def terminals(fingers, cols):
    """Nets of a device class as d, g, s and b, the drain being the pair's net at the higher
    voltage (NMOS), and their operating-point voltages."""
    gates = {d.gate for d in fingers}
    pairs = {frozenset((d.drain, d.source)) for d in fingers}
    bulks = {d.bulk for d in fingers}
    if len(gates) != 1 or len(pairs) != 1 or bulks != {"vss"}:
        raise MeasureError(f"{', '.join(d.name for d in fingers)} do not share their nets "
                           "with the bulk at vss")
    a, b = sorted(pairs.pop())
    v = {node: one(cols, voltage_probe(node)) for node in (a, b, *gates)}
    drain, source = (a, b) if v[a] > v[b] else (b, a)
    names = {drain: "d", gates.pop(): "g", source: "s", "vss": "b"}
    return names, {role: v[node] for node, role in names.items() if role != "b"}


def swept(cols, bias):
    """Gate-source and drain-source voltages and the drain current of a sweep."""
    x = cols["v(g)"] - bias["s"]
    y = cols["v(d)"] - bias["s"]
    return x, y, -cols["vd"]


def expansions(run, text, cols, devices, mos, bench=BENCH):
    """The Expansion of M1 and of M2 from their sweeps, and their coefficients as figures."""
    lines = {tokens(line.lower())[0]: line for _, line in subckt(text, CELL)}
    found, figures = [], {}
    for key, wanted in NONLINEAR.items():
        fingers = select(devices, wanted)
        names, bias = terminals(fingers, cols)
        deck = sweep_deck(key, [finger_line(lines[d.name], names) for d in fingers], bias)
        x, y, i = swept(simulate(run, f"sweep_{key}", deck, bench), bias)
        coef = model.taylor(x, y, i, bias["g"] - bias["s"], bias["d"] - bias["s"], WINDOW)

        # the linear terms must be the operating point's, which the network carries
        chosen = [m for m in mos if m.name in {d.name for d in fingers}]
        for name in ("gm", "gds"):
            at_op = sum(getattr(m, name) for m in chosen)
            if abs(coef[name] / at_op - 1) > AGREEMENT:
                raise MeasureError(f"{key.upper()}'s fitted {name} {1e3 * coef[name]:.4g} mS is "
                                   f"not within {100 * AGREEMENT:g}% of the operating point's "
                                   f"{1e3 * at_op:.4g} mS")
        node = {role: net(name) for name, role in names.items()}
        found.append(model.Expansion(key, node["d"], node["g"], node["s"], **coef))
        figures.update({f"{key}_{name}_{UNITS[sum(model.TERMS[name])]}": 1e3 * value
                        for name, value in coef.items() if sum(model.TERMS[name]) > 1})
    return found, figures


def iip3_curve(network, found, f1):
    """IIP3 of the model for tone pairs at f1 and f1 + SPACING."""
    f1 = np.atleast_1d(np.asarray(f1, float))
    products = model.intermodulation(network, found, f1, f1 + SPACING, "rfin", "rfout")
    return model.iip3_dbm(products)


def in_band_pairs(f1):
    """Lower tones whose pair lies inside a band."""
    inside = np.zeros(len(f1), bool)
    for lo, hi in BANDS:
        inside |= (f1 >= lo * (1 - 1e-9)) & (f1 + SPACING <= hi * (1 + 1e-9))
    return inside


def db(x):
    return 20 * np.log10(np.abs(x))


def band_points(f):
    inside = np.zeros(len(f), bool)
    for lo, hi in BANDS:
        inside |= (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    return inside


def compare(model_s21, tr_s21):
    """Largest |dB difference| of two sets of S21 at the same frequencies."""
    model_s21, tr_s21 = np.asarray(model_s21), np.asarray(tr_s21)
    if model_s21.shape != tr_s21.shape or model_s21.size == 0:
        raise MeasureError(f"cannot compare {model_s21.shape} model values with "
                           f"{tr_s21.shape} transistor values")
    return float(np.max(np.abs(db(model_s21) - db(tr_s21))))


def write_curves(path, response, iip3):
    s = response.s
    table = np.column_stack([response.f, db(s[:, 1, 0]), db(s[:, 0, 0]), db(s[:, 1, 1]),
                             db(s[:, 0, 1]), response.nf_db, iip3])
    header = "frequency s21_db s11_db s22_db s12_db nf_db iip3_dbm"
    np.savetxt(path, table, fmt="%.6e", header=header, comments="")


def on_grid(f, what):
    if len(f) != len(GRID) or np.max(np.abs(f - GRID)) > 1e3:
        raise MeasureError(f"{what}: {len(f)} frequencies that are not the model's grid")


def prepare(run, text, bench=BENCH):
    """The core's elements, and the run folder's start-up file and buffer cells."""
    devices, passives = core_elements(text)
    print(f"{bench}: {len(devices)} MOS and {len(passives)} passive elements on the core's "
          f"signal nets, M1 in {len(select(devices, M1))} device(s)", file=sys.stderr)
    (run / ".spiceinit").write_text(spiceinit())
    (run / "buffers.spice").write_text(buffer_cells(environment("PDK_ROOT")))
    return devices, passives


def operating_point(run, devices, passives, bench=BENCH, sparam=True):
    (run / "tr.s2p").unlink(missing_ok=True)
    (run / "op.raw").unlink(missing_ok=True)
    run_deck(run, "tr", tr_deck(run, probes(devices, passives), sparam), bench)
    return read_raw(run / "op.raw")


def measure():
    run, text = command_netlist(OUTPUTS)
    temp_k = float(environment("SIGNOFF_TEMP")) + 273.15
    devices, passives = prepare(run, text)

    # operating point and transistor S-parameters, then noise
    cols = operating_point(run, devices, passives)
    f_tr, s_tr = read_touchstone(run / "tr.s2p")
    on_grid(f_tr, "tr.s2p")
    (run / "noise.txt").unlink(missing_ok=True)
    run_deck(run, "noise", noise_deck(run), BENCH)
    noise = read_wrdata(run / "noise.txt")
    on_grid(noise["frequency"], "noise.txt")
    nf_tr = 10 * np.log10(noise_factor(noise["inoise_spectrum"], temp_k))

    # the model's small-signal response
    network, core, caps = build(cols, devices, passives, temp_k)
    mos = core.devices
    response = model.solve(network, GRID, "rfin", "rfout")

    # IIP3 from M1's and M2's sweeps
    found, coefficients = expansions(run, text, cols, devices, mos)
    iip3 = iip3_curve(network, found, GRID)
    write_curves(run / "model.txt", response, iip3)

    m1 = {d.name for d in select(devices, M1)}
    m1_mos = [m for m in mos if m.name in m1]
    gm = sum(m.gm for m in m1_mos)
    centre = [int(np.argmin(np.abs(GRID - f0))) for f0 in CENTRES.values()]
    inside = band_points(GRID)
    s21_model, s21_tr = response.s[:, 1, 0], s_tr[:, 1, 0]
    figures = {
        "s21_error_db": compare(s21_model[centre], s21_tr[centre]),
        "iip3_min_dbm": float(np.min(iip3[in_band_pairs(GRID)])),
        **{f"iip3_model_{band}_dbm": float(iip3_curve(network, found, f1)[0])
           for band, f1 in PAIRS.items()},
        "s21_error_bands_db": compare(s21_model[inside], s21_tr[inside]),
        "s11_error_bands_db": compare(response.s[inside, 0, 0], s_tr[inside, 0, 0]),
        "nf_error_bands_db": float(np.max(np.abs(response.nf_db[inside] - nf_tr[inside]))),
    }
    for tag, k in zip(CENTRES, centre):
        figures[f"s21_model_{tag}_db"] = float(db(s21_model[k]))
        figures[f"s21_tr_{tag}_db"] = float(db(s21_tr[k]))
        figures[f"nf_model_{tag}_db"] = float(response.nf_db[k])
        figures[f"nf_tr_{tag}_db"] = float(nf_tr[k])
    figures.update({
        "m1_gm_ms": 1e3 * gm,
        "m1_gamma": sum(m.sid for m in m1_mos) / (4 * model.K * temp_k * gm),
        "m1_cgs_ff": 1e15 * sum(m.cgs for m in m1_mos),
        "m1_cgd_ff": 1e15 * sum(m.cgd for m in m1_mos),
        "drn_core_cap_ff": 1e15 * drain_capacitance(core, caps["w_drn"]),
        **coefficients,
    })
    return figures


def drain_capacitance(core, wire):
    """Capacitance that the core and the wire estimate put on drn (R17): the devices'
    gate-drain and drain-bulk capacitances and the core's capacitors on drn."""
    devices = sum(m.cgd + m.cdb for m in core.devices if m.d == "drn")
    devices += sum(m.cgs + m.csb for m in core.devices if m.s == "drn")
    extracted = sum(element.c for a, b, element in core.branches
                    if isinstance(element, model.Capacitor) and "drn" in (a, b))
    return devices + extracted + wire.c


def main():
    return print_figures(BENCH, measure)


if __name__ == "__main__":
    sys.exit(main())
