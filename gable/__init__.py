"""Measurement, deck and trim helpers for the gable-biquad benches."""
