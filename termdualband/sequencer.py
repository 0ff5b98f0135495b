"""Logic benches of the wake-up sequencer in Icarus"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import MeasureError, print_figures

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "wake_sequencer.sv"
# bench module: its count lines, the first one the judged figure
BENCHES = {"wake_sequencer_tb": ("failures", "checks"),
           "wake_sequencer_reset_tb": ("unknown_outputs", "samples")}
TIMEOUT = 300  # s, for each compilation and each run


def count(text, name, source="output"):
    """N of the one 'name = N' line in text, N a whole number; an error for no such line,
    more than one, or one that does not read as a whole number."""
    lines = [line for line in text.splitlines()
             if re.match(rf"\s*{re.escape(name)}(?![\w.])", line)]
    if not lines:
        raise MeasureError(f"{source}: no '{name} = N' line")
    if len(lines) > 1:
        raise MeasureError(f"{source}: {len(lines)} lines of {name}, not one")
    found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not found:
        raise MeasureError(f"{source}: cannot read {lines[0].strip()!r} as '{name} = N'")
    return int(found[1])


def counts(text, names, source="output"):
    """Each name's count in a bench's output, by name."""
    return {name: count(text, name, source) for name in names}


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasureError(f"{name} is not on the PATH")
    return path


def run_tool(command, log, cwd, what):
    """Run a command with a time-out, keep its output in log, and return that output."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        log.write_text(f"$ {' '.join(command)}\ntimed out after {TIMEOUT} s\n")
        raise MeasureError(f"{what} timed out after {TIMEOUT} s; see {log}") from None
    except OSError as err:
        raise MeasureError(f"cannot start {command[0]} ({err.strerror})") from None
    output = result.stdout + result.stderr
    tail = "" if not output or output.endswith("\n") else "\n"
    log.write_text(f"$ {' '.join(command)}\n{output}{tail}exit status {result.returncode}\n")
    if result.returncode != 0:
        raise MeasureError(f"{what} exited with {result.returncode}; see {log}")
    return output


def compile_bench(root, run, bench):
    """Compile one bench with the design, from root's rtl/, into run; an error on a warning."""
    rtl = Path(root) / "rtl"
    sources = [rtl / f"{bench}.sv", rtl / DESIGN]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source} does not exist")
    image = run / f"{bench}.vvp"
    image.unlink(missing_ok=True)
    output = run_tool([tool("iverilog"), "-g2012", "-Wall", "-s", bench, "-o", str(image),
                       *map(str, sources)], run / f"{bench}.compile.log", run,
                      f"iverilog on {bench}")
    if output.strip():
        first = output.strip().splitlines()[0]
        raise MeasureError(f"iverilog on {bench} warns: {first}; see "
                           f"{run / f'{bench}.compile.log'}")
    if not image.is_file():
        raise MeasureError(f"iverilog wrote no {image}")
    return image


def run_bench(root, run, bench):
    """Compile and run one bench, and return its counts."""
    image = compile_bench(root, run, bench)
    log = run / f"{bench}.log"
    output = run_tool([tool("vvp"), "-n", str(image)], log, run, f"vvp on {bench}")
    return counts(output, BENCHES[bench], str(log))


def measure(root=ROOT, run=None):
    """Figures of both benches, compiled from root's rtl/ in the folder run."""
    if run is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasureError("$SIGNOFF_DIR is not set")
        run = os.environ["SIGNOFF_DIR"]
    run = Path(run).resolve()
    if not run.is_dir():
        raise MeasureError(f"{run} is not a folder")
    figures = {}
    for bench in BENCHES:
        figures.update(run_bench(root, run, bench))
        print(f"sequencer: {bench}: "
              + ", ".join(f"{name} {figures[name]}" for name in BENCHES[bench]),
              file=sys.stderr)
    return figures


def main():
    return print_figures("sequencer", measure)


if __name__ == "__main__":
    sys.exit(main())
