class ModelError(Exception):
    """A plant or a run that the model cannot use."""
