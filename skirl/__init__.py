"""Skirl supply-regulated ring PLL: benches, measurements and model."""
