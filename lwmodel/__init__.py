"""Behavioural model of the Lullwake Listener channel, fitted per corner from block simulations."""

from lwmeas.waves import MeasureError


class ModelError(MeasureError):
    """A model that cannot be fitted or evaluated from its input."""
