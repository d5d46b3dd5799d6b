"""Magic Tcl that draws the cells of the design point, one module per cell."""

from .gilbert_quad import quad_tcl

__all__ = ["quad_tcl"]
