"""Magic Tcl that draws the cells of the design point, one module per cell."""

from .gilbert_quad import quad_tcl
from .lna_core import lna_core_tcl
from .reference import reference_tcl

__all__ = ["quad_tcl", "lna_core_tcl", "reference_tcl"]
