"""Noise margins and NLDM timing of ASAP7 sequential cells, from ngspice."""

__version__ = "0.1.0"


class AtlasError(Exception):
    """A refused input or a failed run, reported to the user as one line."""


class Interrupted(Exception):
    """A run ended by the user; the command exits with 130."""
