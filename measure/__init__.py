"""Synapse figures from ngspice raw files."""

import os

# Hold numpy's BLAS to one thread before numpy loads, because its thread pool costs
# several times the CPU time of a whole measurement and no figure uses BLAS
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from .errors import MeasureError  # noqa: E402
from .raw import Plot, read, read_plot  # noqa: E402

__all__ = ["MeasureError", "Plot", "read", "read_plot"]
