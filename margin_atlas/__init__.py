"""Noise margins and NLDM timing of ASAP7 sequential cells, from ngspice."""

import signal

__version__ = "0.1.0"


class AtlasError(Exception):
    """A refused input or a failed run, reported to the user as one line."""


class Interrupted(Exception):
    """A run ended by Ctrl-C or a signal; the command exits with 128 and the signal's number."""

    def __init__(self, message="interrupted", number=signal.SIGINT):
        super().__init__(message)
        self.number = number


class Signalled(BaseException):
    """Raised in the main thread by the SIGTERM and SIGHUP handlers of the command line."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number


def stop_text(number):
    return "interrupted" if number == signal.SIGINT else f"stopped by {signal.Signals(number).name}"
