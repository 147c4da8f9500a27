"""Sizing tool for the constant-gm rail-to-rail comparator."""

__version__ = "0.1.0"
