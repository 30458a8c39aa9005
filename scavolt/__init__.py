"""scavolt: sizing, measurement, layout and sign-off of low-voltage SRAM bitcells."""

__version__ = "0.1.0"
