"""Synapse figures from ngspice raw files."""

from .errors import MeasureError
from .raw import Plot, read, read_plot

__all__ = ["MeasureError", "Plot", "read", "read_plot"]
