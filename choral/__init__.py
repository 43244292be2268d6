"""Measurement, trim procedure and frame timing for the CHORAL column slice."""
