"""Measurement code and behavioural model for the Echtap VGA and AGC loop."""
