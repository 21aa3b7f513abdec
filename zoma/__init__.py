"""ZOMA: sky130 device variability and sequential cell characterisation."""

__version__ = "0.1.0"
