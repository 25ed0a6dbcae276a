# ----------------------------------------------------------------------------------------------------
# __init__.py: dolir measurement and bench package
# ----------------------------------------------------------------------------------------------------
"""Measurements on ngspice output for the dolir receiver channel."""


class MeasurementError(Exception):
    """An input that can't be measured: missing, garbled, or without the event that was asked for."""
