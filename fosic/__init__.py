"""Fosic: sizing and views for current-mode FLF Gm-C filters on IHP SG13G2."""

__version__ = "0.1.0"
