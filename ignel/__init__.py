"""Ignel: dual-rail NCL leaf cells and adder macro for sky130A."""
