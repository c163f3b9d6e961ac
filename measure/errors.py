"""Measurement errors."""


class MeasureError(Exception):
    """Input that cannot give a figure: a bad raw file, a vector or a window."""
