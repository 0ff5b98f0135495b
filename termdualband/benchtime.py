"""CPU time of each bench of a sign-off configuration"""
import argparse
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import MeasureError


def benches(config):
    """Bench names of a configuration, in its order."""
    try:
        text = Path(config).read_text()
    except OSError as err:
        raise MeasureError(f"{config}: cannot read ({err.strerror})") from None
    try:
        names = [bench["name"] for bench in tomllib.loads(text).get("bench", [])]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as err:
        raise MeasureError(f"{config}: no readable bench list ({err})") from None
    if not names:
        raise MeasureError(f"{config}: no [[bench]]")
    return names


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_run(returncode, output, what):
    """signoff sim exits with 1 where a row is missed; only a run whose every row was measured
    counts, so a run that gave no value or printed no row fails."""
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    unmeasured = [line for line in rows if "not measured" in line]
    if returncode not in (0, 1) or unmeasured or (returncode == 1 and not rows):
        detail = unmeasured[0] if unmeasured else output.strip()[-300:]
        raise MeasureError(f"{what} exited with {returncode}: {detail}")


def timed(command):
    """(CPU seconds of the command and its children, wall seconds); a failed run raises."""
    cpu, wall = children_cpu(), time.monotonic()
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    check_run(done.returncode, done.stdout, " ".join(command))
    return children_cpu() - cpu, time.monotonic() - wall


def table(rows):
    lines = ["| Configuration | Bench | CPU time | Wall time |", "|---|---|---|---|"]
    lines += [f"| {config} | {bench} | {cpu:.0f} s | {wall:.0f} s |" for config, bench, cpu, wall in rows]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+")
    parser.add_argument("-j", type=int, default=8, help="simulations at a time")
    parser.add_argument("--out", default="build/benchtime")
    args = parser.parse_args(argv)

    rows = []
    try:
        for config in args.configs:
            for bench in benches(config):
                # run every corner and sample that the rows ask for, as signoff run does
                out = Path(args.out) / f"{Path(config).stem}.{bench}"
                shutil.rmtree(out, ignore_errors=True)
                command = ["signoff", "sim", config, bench, "-j", str(args.j), "--out", str(out)]
                print(f"benchtime: {' '.join(command)}", file=sys.stderr, flush=True)
                cpu, wall = timed(command)
                print(f"benchtime: {bench}: {cpu:.1f} s CPU, {wall:.1f} s wall", file=sys.stderr, flush=True)
                rows.append((Path(config).stem, bench, cpu, wall))
    except MeasureError as err:
        print(f"benchtime: error: {err}", file=sys.stderr)
        return 1
    print(table(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
