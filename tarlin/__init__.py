"""Measurement code for the Tarlin filter benches."""
