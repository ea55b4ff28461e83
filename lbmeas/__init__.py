"""Measurements for the line buffer benches."""
