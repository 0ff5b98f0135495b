"""Measurements and design equations of the concurrent dual-band LNA (IHP SG13G2)."""
import math
import sys


class MeasureError(Exception):
    """A bench output that cannot give a figure: missing, garbled or out of range."""


def print_figures(what, measure):
    """Print the figures that measure() returns as "name = value" lines and return 0, or print
    the error and return 1. A figure that is not finite is an error."""
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is {value}")
    except MeasureError as err:
        print(f"{what}: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:#.6g}")
    return 0
