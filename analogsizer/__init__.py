"""gm/ID sizing for IHP SG13G2 1.2 V CMOS."""

__version__ = "0.1.0"
