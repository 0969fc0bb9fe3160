"""Sampled z-domain model of the NELQA loop, with its parameters fitted per corner."""

from .loop import CycleResult, IntegralPath, ModelError, Parameters, Plant, RingLaw, linear_step, step_response

__all__ = ["CycleResult", "IntegralPath", "ModelError", "Parameters", "Plant", "RingLaw", "linear_step",
           "step_response"]
