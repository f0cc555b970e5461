"""Measurement code for the duithermtrip benches."""
