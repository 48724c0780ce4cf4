"""Musaro receiver: measurement, model and calibration code."""
