"""sg13cells: matched layout primitives for IHP SG13G2, drawn on our own laygo2 templates and grids."""

__version__ = "0.1.0"
