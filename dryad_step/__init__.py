"""Measurements of dryad-step: mixed-mode S-parameters, stability, noise figure, start-up."""
from dryad_step.wrdata import MeasurementError

__all__ = ["MeasurementError"]
