"""Common-centroid analog primitives for sky130A and IHP SG13G2 on klayout.db."""

__version__ = "0.1.0"
