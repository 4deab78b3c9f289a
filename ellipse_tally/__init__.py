"""Measurement code and behavioural model of the ellipse-tally converter."""
