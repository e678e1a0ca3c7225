"""Measurements and the model of the etaprint ID array."""
