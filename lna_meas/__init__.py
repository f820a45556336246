"""LNA bench measurements"""


class MeasurementError(ValueError):
    """A figure that cannot be measured from the data at hand."""
