"""Measurement, trim and ngspice helpers for the eisvogel-front LNA."""
