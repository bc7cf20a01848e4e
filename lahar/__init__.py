"""LAHAR-DRIVE measurement library."""


class MeasurementError(ValueError):
    """Raised when a measurement input is missing, garbled or unusable."""
