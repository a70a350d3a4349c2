class ModelError(Exception):
    """A model run that cannot give a figure."""
