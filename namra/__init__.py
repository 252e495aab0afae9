"""Measurements and generators for the NAMRA benches."""
