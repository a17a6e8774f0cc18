"""Measurements of the 16-phase LO generator's benches."""
