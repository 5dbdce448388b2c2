"""Measurements of the vasmod benches, read from ngspice rawfiles."""
