"""Kisaro CSA input transistor sizing."""

__version__ = "0.1.0"
