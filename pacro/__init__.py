"""Pacro, a sizing tool for the analog core of single-slope converters on SG13G2."""

__version__ = "0.1.0"
