"""Benches, measurements and model of the quadrature fabric-clock PLL."""
