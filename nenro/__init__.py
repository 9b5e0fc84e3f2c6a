"""Measurement code of the Nenro ratio-metric readout."""
