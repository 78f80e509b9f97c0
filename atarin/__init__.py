"""Atarin all-digital PLL: bench support code."""
