"""Measurement and modelling code of the SANTRIMSAR converter."""
