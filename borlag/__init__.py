"""Measurement code for the Borlag true-time-delay macro."""
