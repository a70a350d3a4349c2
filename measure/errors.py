class MeasureError(Exception):
    """A table or a figure that cannot be trusted."""
