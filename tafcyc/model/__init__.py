"""Behavioural model of the converter's errors and noise."""
