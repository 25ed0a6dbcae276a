# ----------------------------------------------------------------------------------------------------
# __init__.py: dolir measurement and bench package
# ----------------------------------------------------------------------------------------------------
"""Measurements on ngspice output for the dolir receiver channel."""
import sys


class MeasurementError(Exception):
    """An input that can't be measured: missing, garbled, or without the event that was asked for."""


def report(action):
    """Run a command's measurement; print its error and return 1 where the input can't be measured."""
    try:
        action()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
