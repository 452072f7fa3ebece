"""Measurement and model code of the tafcyc converter."""
