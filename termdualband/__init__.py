"""Measurements and design equations of the concurrent dual-band LNA (IHP SG13G2)."""


class MeasureError(Exception):
    """A bench output that cannot give a figure: missing, garbled or out of range."""
