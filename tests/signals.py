"""Bench outputs of known answer, in ngspice's formats, for the tests."""
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"
W1, W2 = 2 * np.pi * 2.44e9, 2 * np.pi * 5.25e9


def wrdata_text(columns):
    """Text of a wrdata file: the first column is the scale; complex vectors take two columns."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        names += [name] * len(parts)
        data += parts
    lines = [" " + " ".join(f"{n:<15}" for n in names)]
    lines += [" " + " ".join(f"{v: .8e}" for v in row) for row in np.transpose(data)]
    return "\n".join(lines) + "\n"


def touchstone_text(f, s):
    """Text of a 2-port Touchstone file as wrs2p writes it (RI, 50 ohm, S11 S21 S12 S22)."""
    lines = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for fi, si in zip(f, s):
        pairs = [si[0, 0], si[1, 0], si[0, 1], si[1, 1]]
        lines.append(f" {fi:.6e} " + " ".join(f"{p.real: .6e} {p.imag: .6e}" for p in pairs))
    return "\n".join(lines) + "\n"


def unequal_steps(stop, step, seed=1, start=0.0):
    """A time axis from start to stop whose steps vary at random between step/2 and step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step / 2, step, int(2 * (stop - start) / step) + 2)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def unilateral(f, s11, s21, s22):
    """S-parameter array (n, 2, 2) with S12 = 0."""
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = s11, s21, s22
    return s


def from_db(db, phase=0.5):
    return 10 ** (np.asarray(db) / 20) * np.exp(1j * phase)


def tones_record(a1, a2, stop=150e-9, step=3e-12, seed=1):
    """tones.txt: a1 at 2.44 GHz and a2 at 5.25 GHz at rfout, doubled before the last 100 ns;
    v(xdut.drn) swings +0.4 / -0.2 V around 1.0 V (mean 1 + 0.2 / pi), v(xdut.xcore.mid) 0.1 V in phase."""
    t = unequal_steps(stop, step, seed)
    late = np.where(t >= stop - 100e-9, 1.0, 2.0)
    rfout = 0.6 + late * (a1 * np.sin(W1 * t + 0.3) + a2 * np.cos(W2 * t - 1.0)) \
        + 0.05 * np.sin(2 * np.pi * 3.7e9 * t)
    s = np.sin(W1 * t)
    return {"time": t, "v(rfout)": rfout, "v(xdut.drn)": 1.0 + np.where(s > 0, 0.4, 0.2) * s,
            "v(xdut.xcore.mid)": 0.5 + 0.1 * s}


def ramp(t, t_mid, length, vdd, rising):
    """A straight edge of the given length centred on t_mid, from 0 to vdd or back."""
    share = np.clip(0.5 + (t - t_mid) / length, 0, 1)
    return vdd * (share if rising else 1 - share)


def settled_cascode(t_edge, final=0.95, tau=12e-9):
    """vcas at 0 until t_edge, then final (1 - exp(-x / tau))."""
    return lambda t: np.where(t > t_edge, final * (1 - np.exp(-(t - t_edge) / tau)), 0.0)


def wakeup_record(envelope, t_edge=190e-9, after=2.1e-6, step=10e-12, vdd=1.2, seed=2,
                  fc_width=62.5e-9, vcas=None):
    """wakeup.txt: pd falls linearly over 10 ns through vdd / 2 at t_edge; rfout carries a slow
    bias transient and a 2.44 GHz tone of amplitude envelope(t); fc rises through vdd / 2 at
    t_edge and falls through it fc_width later, each over 200 ps (flat at 0 for a width of 0);
    v(xdut.xcore.vcas) is vcas(t), by default settled_cascode."""
    t = unequal_steps(t_edge + after, step, seed)
    pd = vdd * np.clip(0.5 - (t - t_edge) / 10e-9, 0, 1)
    rfout = 0.4 + 0.2 * (1 - np.exp(-t / 300e-9)) + envelope(t) * np.sin(W1 * t + 0.7)
    fc = np.zeros_like(t)
    if fc_width:
        fc = np.minimum(ramp(t, t_edge, 200e-12, vdd, True),
                        ramp(t, t_edge + fc_width, 200e-12, vdd, False))
    vcas = (vcas or settled_cascode(t_edge))(t)
    return {"time": t, "v(rfout)": rfout, "v(pdcore)": pd, "v(xdut.xcore.vcas)": vcas,
            "v(fc)": fc}
