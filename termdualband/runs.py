"""Figures and rows of signoff run folders"""
import re
import subprocess
import tomllib
from pathlib import Path

from . import MeasureError

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:e[-+]?\d+)?|[-+]?inf|nan)$")


def load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise MeasureError(f"{path}: {err}") from None


def config_rows(config):
    """[[spec]] rows of the included limits and of the configuration, and the corners by name."""
    top = load(config)
    base = load(top["include"]) if "include" in top else {}
    rows = base.get("spec", []) + top.get("spec", [])
    corners = {c["name"]: c for c in base.get("corner", []) + top.get("corner", [])}
    if not rows or not corners:
        raise MeasureError(f"{config}: no [[spec]] rows or no corners")
    return rows, corners


def printed(path):
    """name = value lines of a post or command log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise MeasureError(f"{path}: no figures")
    return found


def bench_figures(run, bench, corner):
    """Figures of one bench at one corner: what the deck printed (run.log) and what its post
    script or command printed (post.log, command.log)."""
    folder = Path(run) / "spec" / bench / corner
    logs = [folder / name for name in ("run.log", "post.log", "command.log")
            if (folder / name).is_file()]
    if not any(log.name != "run.log" for log in logs):
        raise MeasureError(f"{folder}: no post.log or command.log")
    found = {}
    for log in logs:
        try:
            found.update(printed(log))
        except MeasureError:
            if log.name != "run.log":
                raise
    return found


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")
