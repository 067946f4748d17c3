"""SG13G2 layout primitives"""

__version__ = "0.1.0"
