"""KAOT, a layout library for SKY130 thick-oxide analog design."""

__version__ = "0.1.0"
