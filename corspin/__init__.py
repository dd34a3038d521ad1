"""Measurements of the corspin front end, read from ngspice raw files."""
