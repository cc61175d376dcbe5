"""Measurements of the kombank benches."""
