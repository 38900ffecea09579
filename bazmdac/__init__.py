"""Measurement code of the bazmdac benches."""
