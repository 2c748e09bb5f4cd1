"""ostrack: a SKY130 standard-cell library generator and row-template retargeter."""

__version__ = "0.1.0"
