"""Metastability and timing characterisation of open-kit flip-flops and latches."""

__version__ = "0.1.0"
