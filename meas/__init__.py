"""sar10 measurement: codes, spectrum, code density, fits, agreement, ngspice figures."""

from .agree import largest_difference
from .codes import read_codes
from .fit import odd_poly, pwl, rate, trip_point
from .linearity import code_density
from .spectrum import sndr, spectrum_dbfs
from .spice import read_figures, require

__all__ = ["read_codes", "sndr", "spectrum_dbfs", "code_density", "trip_point", "odd_poly",
           "rate", "pwl", "largest_difference", "read_figures", "require"]
