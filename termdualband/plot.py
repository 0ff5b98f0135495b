"""S21, S11 and noise figure of one corner"""
import shutil
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, noise, sparam
from .bands import BANDS
from .wrdata import read


def plot(s2p, noise_txt, folder, temp_c=27.0, title="tt, 1.2 V, 27 C, extracted core"):
    f, s = sparam.read(s2p)
    cols = read(noise_txt)
    nf = 10 * np.log10(noise.noise_factor(cols["inoise_spectrum"], temp_c + 273.15))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    for lo, hi in BANDS:
        for axis in (top, bottom):
            axis.axvspan(lo / 1e9, hi / 1e9, color="0.9")
    top.plot(f / 1e9, sparam.db(s[:, 1, 0]), label="S21")
    top.plot(f / 1e9, sparam.db(s[:, 0, 0]), label="S11")
    top.plot(f / 1e9, sparam.db(s[:, 1, 1]), label="S22", linewidth=0.8)
    top.set_ylabel("dB")
    top.set_ylim(-30, 25)
    top.legend(loc="lower right")
    top.grid(True, linewidth=0.3)
    top.set_title(f"Dual-band LNA, {title}")
    bottom.plot(cols["frequency"] / 1e9, nf, color="C3", label="NF")
    bottom.set_ylabel("NF (dB)")
    bottom.set_ylim(0, 8)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(0, 8)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(s2p, folder / "lna_tt.s2p")
    figure.savefig(folder / "lna_tt.png", dpi=90)
    return folder / "lna_tt.png"


def main(argv):
    if len(argv) != 3:
        print("usage: python -m termdualband.plot S2P NOISE_TXT OUTDIR", file=sys.stderr)
        return 2
    try:
        written = plot(*argv)
    except MeasureError as err:
        print(f"plot: error: {err}", file=sys.stderr)
        return 1
    print(f"plot: wrote {written} and the Touchstone file beside it", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
