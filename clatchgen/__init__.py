"""Layout generator for SiGe HBT current-mode cells on IHP SG13G2."""

__version__ = "0.1.0"
