"""Sizer for RF receiver front ends on sky130."""

__version__ = "0.1.0"
