"""Two-tone figures at a close spacing"""
import json
import math
import sys
from pathlib import Path

from . import MeasureError
from .runs import bench_figures, commit

BENCH = "two_tone"
CORNER = "tt"
SPACING_MHZ = 4.0
FIGURES = ("iip3_low_dbm", "iip3_high_dbm", "iip3_model_low_dbm", "iip3_model_high_dbm",
           "iip3_model_error_low_db", "iip3_model_error_high_db", "im3_slope_low",
           "im3_slope_high")
VERSIONS = ("lna", "lna_reuse")


def corner_folder(run):
    """The run's one folder of the typical corner; signoff names it after the corner and, for a
    run with --at, the values set (tt_spacing_4000000.0)."""
    folders = sorted(path.name for path in (Path(run) / "spec" / BENCH).glob(f"{CORNER}*")
                     if path.name == CORNER or path.name.startswith(f"{CORNER}_spacing_"))
    if len(folders) != 1:
        raise MeasureError(f"{run}: {len(folders)} {BENCH} runs at {CORNER}, not one")
    return folders[0]


def record(run, spacing_mhz=SPACING_MHZ):
    """The two-tone figures of one run at the typical corner, checked to be at the spacing."""
    found = bench_figures(run, BENCH, corner_folder(run))
    missing = [name for name in ("spacing_mhz", *FIGURES) if name not in found]
    if missing:
        raise MeasureError(f"{run}: the {BENCH} run printed no {', '.join(missing)}")
    if not math.isclose(found["spacing_mhz"], spacing_mhz, rel_tol=1e-6):
        raise MeasureError(f"{run}: tones {found['spacing_mhz']:g} MHz apart, not "
                           f"{spacing_mhz:g} MHz")
    return {"run": "make two-tone-4mhz", "view": "joined extraction", "corner": CORNER,
            "spacing_hz": spacing_mhz * 1e6, **{name: found[name] for name in FIGURES}}


def arguments(argv):
    """(output path, {version: run folder}) from OUT VERSION=RUN ..."""
    if len(argv) < 2:
        raise MeasureError("usage: python -m termdualband.spacing OUT.json lna=RUN lna_reuse=RUN")
    runs = {}
    for word in argv[1:]:
        version, sep, run = word.partition("=")
        if not sep or version not in VERSIONS or version in runs:
            raise MeasureError(f"{word!r} is not VERSION=RUN with a version of "
                               f"{', '.join(VERSIONS)} given once")
        runs[version] = Path(run)
    return Path(argv[0]), runs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        out, runs = arguments(argv)

        # read every run before writing, so a failed one leaves the old file
        data = {version: record(run) for version, run in runs.items()}
        data["commit"] = commit()
    except MeasureError as err:
        print(f"spacing: error: {err}", file=sys.stderr)
        return 1
    out.write_text(json.dumps(data, indent=2) + "\n")
    for version in runs:
        figures = data[version]
        print(f"spacing: {version} at {SPACING_MHZ:g} MHz: IIP3 {figures['iip3_low_dbm']:.2f} and "
              f"{figures['iip3_high_dbm']:.2f} dBm, model {figures['iip3_model_low_dbm']:.2f} "
              f"and {figures['iip3_model_high_dbm']:.2f} dBm")
    print(f"spacing: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
