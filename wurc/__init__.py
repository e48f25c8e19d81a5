"""Leaky RC tree delay estimation on sky130."""

__version__ = "0.1.0"
