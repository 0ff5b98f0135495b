"""The model bench: the behavioural model of termdualband.model against the transistors.

At one corner it simulates the macro whose core the command names (lna_core when it names
none), through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (included before the top level, because
ngspice keeps a subcircuit's first definition):
  tr        the operating point, with every small-signal quantity of the core's devices on its
            signal nets and the value of every element of the model, then the transistor
            S-parameters from 2 to 6 GHz
  noise     the transistor noise figure over the same grid
  sweep_KEY the drain current of each nonlinear device (M1 and M2 of the cascode core, M1 and
            M3 of the current-reuse core) over its gate and drain voltages around the bias,
            source and bulk held at their operating-point voltages
builds the model from those numbers alone, and prints the model's S21, noise figure and IIP3,
the transistors' S21 and noise figure, and
  s21_error_db          largest |S21 model - S21 transistors| at 2.44 and 5.25 GHz
  iip3_min_dbm          lowest IIP3 of the model over tone pairs 40 MHz apart inside a band
  iip3_model_low_dbm    IIP3 of the model for tones at 2.44 and 2.48 GHz
  iip3_model_high_dbm   IIP3 of the model for tones at 5.24 and 5.28 GHz
  p1db_model_*_dbm      input 1 dB compression at 2.44 (low) and 5.25 GHz (high)
  desense_model_by_*_dbm
                        power of a tone at one centre that lowers the gain at the other by 1 dB
The model's curves from 2 to 6 GHz go to model.txt in the run folder, the IIP3 against the
lower tone of a pair 40 MHz apart, and its IIP3 at each band's pair against the spacing from 1
to 40 MHz to iip3_spacing.txt.
"""
import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError, model, print_figures
from .bands import BANDS, F1, F2
from .devices import (DRIVERS, buffer_cells, command_netlist, core_of, environment, existing,
                      includes, number, ports, read_raw, run_deck, saves, simulate, spiceinit,
                      subckt, tokens, transistor)
from .noise import noise_factor
from .sparam import read as read_touchstone
from .wrdata import read as read_wrdata

BENCH = "model"
PREFIX = "xdut.xcore"
CENTRES = {"2g44": F1, "5g25": F2}
GRID = np.linspace(2.0e9, 6.0e9, 401)  # 10 MHz steps, band edges and centres on the grid
SPACING = 40e6  # between the two tones, Hz
SPACINGS = np.array([1, 1.5, 2, 3, 4, 6, 8, 10, 15, 20, 30, 40]) * 1e6  # of the IIP3 curve, Hz
PAIRS = {"low": 2.44e9, "high": 5.24e9}  # lower tone of the two-tone pair in each band

# M1 and M2 by model, gate and drain-source pair
M1 = ("sg13_lv_nmos", "g1", {"mid", "src"})
M2 = ("sg13_lv_nmos", "vcas", {"drn", "mid"})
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


@dataclass(frozen=True)
class Version:
    """A macro as the model reads it: its core, the core's nets that carry signal, the core's
    ports (nets of xdut), the devices expanded to third order, the elements of the schematic
    blocks by instance path, and the model's network builder."""
    cell: str
    top: str
    signal: tuple
    ports: tuple
    nonlinear: dict
    coils: dict
    caps: dict
    resistors: dict
    amplifier: object


def cascode_amplifier(temp_k, coils, caps, resistors, core):
    return model.amplifier(temp_k, coils, caps, resistors["rsh"], core)


CASCODE = Version("lna_core", "lna", model.CORE_NETS, ("gin", "src", "drn"),
                  {"m1": M1, "m2": M2}, COILS, CAPS, {"rsh": RSH}, cascode_amplifier)
REUSE = Version(
    "lna_reuse_core", "lna_reuse", model.REUSE_NETS, ("gin", "src", "d1", "m", "y"),
    {"m1": ("sg13_lv_nmos", "g1", {"d1", "src"}), "m3": ("sg13_lv_pmos", "g3", {"y", "vdd"})},
    {"lg": "xdut.xin.xlg", "ln": "xdut.xin.xln", "ls": "xdut.xls", "l1": "xdut.xmid.xl1",
     "lq": "xdut.xmid.xlq", "ld": "xdut.xout.xld", "lo": "xdut.xout.xlo", "lx": "xdut.xout.xlx"},
    {"cn": "xdut.xin.xcn", "cq": "xdut.xmid.xcq", "co": "xdut.xout.xco", "cx": "xdut.xout.xcx",
     "cblk": "xdut.xout.xcblk", "w_in1": "xdut.xin.xw1", "w_n1": "xdut.xmid.xw1",
     "w_out1": "xdut.xout.xw1", "w_out2": "xdut.xout.xw2", "w_gin": "xdut.xrw.xwg",
     "w_src": "xdut.xrw.xws", "w_y": "xdut.xrw.xwd", "w_d1": "xdut.xrwm.xwd",
     "w_m": "xdut.xrwm.xwm"},
    {"rin": "xdut.xrin", "rq": "xdut.xmid.xrq", "rd": "xdut.xmid.xrd", "rsh": RSH},
    model.amplifier_reuse)
VERSIONS = {version.cell: version for version in (CASCODE, REUSE)}

# sweep around the bias and the fit's window, gate-source then drain-source, V
SWEEP_HALF = (0.08, 0.15)
SWEEP_STEP = (0.005, 0.01)
WINDOW = (0.06, 0.1)
AGREEMENT = 0.03  # fitted gm and gds against the operating point's
UNITS = {2: "ma_v2", 3: "ma_v3"}  # of a coefficient's figure, by its order
OUTPUTS = (".spiceinit", "buffers.spice", "tr.sp", "tr.log", "op.raw", "tr.s2p", "noise.sp",
           "noise.log", "noise.txt", "model.txt", "iip3_spacing.txt",
           *(f"sweep_{key}.{ext}" for key in ("m1", "m2", "m3") for ext in ("sp", "log", "raw")))


# The core as its netlist gives it

def core_elements(text, version=CASCODE):
    """MOS devices and passive elements of the cell that touch its signal nets.

    Returns (devices, passives): devices as Device, passives as (kind, name, a, b, value) with
    kind 'c' (a capacitor line, value in F) or a kit model of CAPACITORS or RESISTORS (value
    None, read from the operating point). Any other element on a signal net is an error."""
    devices, passives = [], []
    for count, line in subckt(text, version.cell):
        words = tokens(line.lower())
        touches = lambda nodes: any(node in version.signal for node in nodes)  # noqa: E731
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
    missing = [key.upper() for key, wanted in version.nonlinear.items()
               if not select(devices, wanted)]
    if missing:
        raise MeasureError(f"no {' or '.join(missing)} in {version.cell}")
    return devices, passives


def select(devices, wanted):
    model_name, gate, pair = wanted
    return [d for d in devices
            if d.model == model_name and d.gate == gate and {d.drain, d.source} == pair]


def net(node, version=CASCODE):
    """A core net as a node of the model: signal nets keep their names, the rest is ground."""
    return node if node in version.signal else model.GROUND


def mos_probe(device, quantity):
    return f"@n.{PREFIX}.{device.name}.n{device.model}[{quantity}]"


def passive_probe(kind, path):
    if kind in CAPACITORS or kind == "cparasitic":
        return f"@c.{path}.c1[capacitance]"
    return f"@n.{path}.nr1[r_ac]"


def coil_probes(path):
    return (f"@l.{path}.l1[inductance]", f"@r.{path}.r1[resistance]",
            f"@r.{path}.r2[resistance]")


def probes(devices, passives, version=CASCODE):
    names = [mos_probe(d, q) for d in devices for q in OPVARS]
    names += [passive_probe(kind, f"{PREFIX}.{name}") for kind, name, _, _, value in passives
              if value is None]
    names += [p for path in version.coils.values() for p in coil_probes(path)]
    names += [passive_probe("cap_cmim", path) for path in version.caps.values()]
    names += [passive_probe("rppd", path) for path in version.resistors.values()]
    names += [voltage_probe(node, version) for node in (*version.signal, "vdd")]
    return names


def voltage_probe(node, version=CASCODE):
    """Operating-point voltage of a core net; the core's ports are nets of xdut, and vdd is the
    bench's."""
    if node == "vdd":
        return "v(vdd)"
    return f"v(xdut.{node})" if node in version.ports else f"v({PREFIX}.{node})"


# Decks

def tr_deck(run, names, sparam=True, version=CASCODE):
    sweep = f"sp lin {len(GRID)} {GRID[0]:g} {GRID[-1]:g}\nwrs2p tr.s2p\n" if sparam else ""
    return f"""* Operating point and S-parameters of the LNA, for its model
{includes(run, version.top)}
{DRIVERS}
{ports(version.top)}.csparam Rbase=50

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


def noise_deck(run, version=CASCODE):
    return f"""* Noise of the LNA at the band centres, for its model
{includes(run, version.top)}
{DRIVERS}
* 50 ohm source, noiseless 50 ohm load, pads
vsig sig 0 dc 0 ac 1
rsrc sig rfin 50
rload rfout 0 50 noisy=0
cpadi rfin 0 100f
cpado rfout 0 100f

xdut rfin rfout pd fc vdd 0 {version.top}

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
    operating-point voltages of d, g, s and b."""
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
vb b 0 {bias["b"]:.6f}
xdut d g s b dut

* Newton stops within reltol of the current, which at the default leaves errors as large as the
* third-order terms of a 5 mA device
.options reltol=1e-6 abstol=1e-14 vntol=1e-9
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


def small_signal(cols, device, version=CASCODE):
    """The device's Mos in its effective orientation (sdint -1: drain and source swapped)."""
    q = {name: one(cols, mos_probe(device, name)) for name in OPVARS}
    if q["sdint"] not in (1.0, -1.0):
        raise MeasureError(f"{device.name}: sdint is {q['sdint']:g}")
    d, s = (device.drain, device.source) if q["sdint"] > 0 else (device.source, device.drain)
    # an off switch may read a few pS below zero; anything larger is a wrong reading
    for name, floor in (("gm", -1e-9), ("gds", -1e-9), ("sid", 0.0)):
        if q[name] < floor:
            raise MeasureError(f"{device.name}: {name} = {q[name]:g} is negative")
    return model.Mos(device.name, net(d, version), net(device.gate, version), net(s, version),
                     net(device.bulk, version),
                     gm=q["gm"], gmb=q["gmb"], gds=q["gds"],
                     cgs=q["cgs"] + q["cgsol"], cgd=q["cgd"] + q["cgdol"], cgb=q["cgb"],
                     cdb=q["cdb"] + q["cjd"], csb=q["csb"] + q["cjs"], sid=q["sid"])


def positive(value, what):
    if not value > 0:
        raise MeasureError(f"{what} is {value:g}, not positive")
    return value


def build(cols, devices, passives, temp_k, version=CASCODE):
    """The model's network from the operating point's numbers."""
    mos = [small_signal(cols, d, version) for d in devices]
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
        if net(a, version) != net(b, version):
            branches.append((net(a, version), net(b, version), element))
    coils = {key: model.Coil(*(positive(one(cols, p), p) for p in coil_probes(path)))
             for key, path in version.coils.items()}
    caps = {key: model.Capacitor(positive(one(cols, passive_probe("cap_cmim", path)), path))
            for key, path in version.caps.items()}
    resistors = {key: positive(one(cols, passive_probe("rppd", path)), path)
                 for key, path in version.resistors.items()}
    core = model.Core(mos, branches)
    return version.amplifier(temp_k, coils, caps, resistors, core), core, caps


def terminals(fingers, cols, version=CASCODE):
    """Nets of a device class as d, g, s and b, and their operating-point voltages. The drain
    is the pair's net at the higher voltage for NMOS, the lower for PMOS; the bulk is vss for
    NMOS and vdd for PMOS."""
    gates = {d.gate for d in fingers}
    pairs = {frozenset((d.drain, d.source)) for d in fingers}
    kinds = {d.model for d in fingers}
    bulks = {d.bulk for d in fingers}
    if len(gates) != 1 or len(pairs) != 1 or len(kinds) != 1:
        raise MeasureError(f"{', '.join(d.name for d in fingers)} do not share their nets")
    pmos = kinds.pop().endswith("pmos")
    bulk = "vdd" if pmos else "vss"
    if bulks != {bulk}:
        raise MeasureError(f"{', '.join(d.name for d in fingers)} do not have their bulk at "
                           f"{bulk}")
    a, b = sorted(pairs.pop())
    v = {node: 0.0 if node == "vss" else one(cols, voltage_probe(node, version))
         for node in {a, b, bulk, *gates}}
    drain, source = (a, b) if (v[a] > v[b]) != pmos else (b, a)
    names = {drain: "d", gates.pop(): "g", source: "s"}
    bias = {role: v[node] for node, role in names.items()}
    if bulk not in names:
        names[bulk] = "b"
    bias["b"] = v[bulk]
    return names, bias


def swept(cols, bias):
    """Gate-source and drain-source voltages and the drain current of a sweep."""
    x = cols["v(g)"] - bias["s"]
    y = cols["v(d)"] - bias["s"]
    return x, y, -cols["vd"]


def expansions(run, text, cols, devices, mos, bench=BENCH, version=CASCODE):
    """The Expansion of each nonlinear device (M1 and M2, or M1 and M3) from its sweeps, and
    their coefficients as figures."""
    lines = {tokens(line.lower())[0]: line for _, line in subckt(text, version.cell)}
    found, figures = [], {}
    for key, wanted in version.nonlinear.items():
        fingers = select(devices, wanted)
        names, bias = terminals(fingers, cols, version)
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
        node = {role: net(name, version) for name, role in names.items()}
        found.append(model.Expansion(key, node["d"], node["g"], node["s"], **coef))
        figures.update({f"{key}_{name}_{UNITS[sum(model.TERMS[name])]}": 1e3 * value
                        for name, value in coef.items() if sum(model.TERMS[name]) > 1})
    return found, figures


def iip3_curve(network, found, f1, spacing=SPACING):
    """IIP3 of the model for tone pairs at f1 and f1 + spacing."""
    f1 = np.atleast_1d(np.asarray(f1, float))
    products = model.intermodulation(network, found, f1, f1 + spacing, "rfin", "rfout")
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


def prepare(run, text, bench=BENCH, version=CASCODE):
    """The core's elements, and the run folder's start-up file and buffer cells."""
    devices, passives = core_elements(text, version)
    m1 = select(devices, version.nonlinear["m1"])
    print(f"{bench}: {len(devices)} MOS and {len(passives)} passive elements on the signal nets "
          f"of {version.cell}, M1 in {len(m1)} device(s)", file=sys.stderr)
    (run / ".spiceinit").write_text(spiceinit())
    (run / "buffers.spice").write_text(buffer_cells(environment("PDK_ROOT")))
    return devices, passives


def operating_point(run, devices, passives, bench=BENCH, sparam=True, version=CASCODE):
    (run / "tr.s2p").unlink(missing_ok=True)
    (run / "op.raw").unlink(missing_ok=True)
    run_deck(run, "tr", tr_deck(run, probes(devices, passives, version), sparam, version), bench)
    return read_raw(run / "op.raw")


def spacing_curves(network, found):
    """IIP3 of the model at each band's pair against the tone spacing, as rows of SPACINGS."""
    table = [SPACINGS]
    for f1 in PAIRS.values():
        table.append(np.array([iip3_curve(network, found, f1, spacing)[0]
                               for spacing in SPACINGS]))
    return np.column_stack(table)


def strong_signals(network, found):
    """The model's input 1 dB compression at each centre, and the power of a tone at one centre
    that lowers the gain at the other by 1 dB, in dBm; NaN where its cubic gives none."""
    low, high = CENTRES["2g44"], CENTRES["5g25"]
    figures = {}
    for band, f, other in (("low", low, high), ("high", high, low)):
        h1, self_term, cross = model.gain_terms(network, found, f, other, "rfin", "rfout")
        figures[f"p1db_model_{band}_dbm"] = float(model.one_db_point(h1, self_term)[0])
        # the cross term at f is the desense of f by the tone at the other centre
        figures[f"desense_model_by_{'high' if band == 'low' else 'low'}_dbm"] = float(
            model.one_db_point(h1, cross)[0])
    return figures


def measure(argv=()):
    version = VERSIONS[core_of(list(argv)).name]
    run, text = command_netlist(OUTPUTS)
    temp_k = float(environment("SIGNOFF_TEMP")) + 273.15
    devices, passives = prepare(run, text, BENCH, version)

    # operating point and transistor S-parameters, then noise
    cols = operating_point(run, devices, passives, BENCH, True, version)
    f_tr, s_tr = read_touchstone(run / "tr.s2p")
    on_grid(f_tr, "tr.s2p")
    (run / "noise.txt").unlink(missing_ok=True)
    run_deck(run, "noise", noise_deck(run, version), BENCH)
    noise = read_wrdata(run / "noise.txt")
    on_grid(noise["frequency"], "noise.txt")
    nf_tr = 10 * np.log10(noise_factor(noise["inoise_spectrum"], temp_k))

    # the model's small-signal response
    network, core, caps = build(cols, devices, passives, temp_k, version)
    mos = core.devices
    response = model.solve(network, GRID, "rfin", "rfout")

    # IIP3 from the nonlinear devices' sweeps
    found, coefficients = expansions(run, text, cols, devices, mos, BENCH, version)
    iip3 = iip3_curve(network, found, GRID)
    write_curves(run / "model.txt", response, iip3)
    np.savetxt(run / "iip3_spacing.txt", spacing_curves(network, found), fmt="%.6e",
               header="spacing_hz iip3_low_dbm iip3_high_dbm", comments="")

    m1 = {d.name for d in select(devices, version.nonlinear["m1"])}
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
        **coefficients,
    })
    if version is CASCODE:
        figures["drn_core_cap_ff"] = 1e15 * drain_capacitance(core, caps["w_drn"])

    # the strong-signal estimates print only where the cubic gives one
    for name, value in strong_signals(network, found).items():
        if np.isfinite(value):
            figures[name] = value
        else:
            print(f"{BENCH}: {name} has no estimate, the model's cubic term does not lower "
                  "the gain by 1 dB", file=sys.stderr)
    return figures


def drain_capacitance(core, wire):
    """Capacitance that the core and the wire estimate put on drn (R17): the devices'
    gate-drain and drain-bulk capacitances and the core's capacitors on drn."""
    devices = sum(m.cgd + m.cdb for m in core.devices if m.d == "drn")
    devices += sum(m.cgs + m.csb for m in core.devices if m.s == "drn")
    extracted = sum(element.c for a, b, element in core.branches
                    if isinstance(element, model.Capacitor) and "drn" in (a, b))
    return devices + extracted + wire.c


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return print_figures(BENCH, lambda: measure(argv))


if __name__ == "__main__":
    sys.exit(main())
