"""Measurement code for the duffel-trip benches."""
