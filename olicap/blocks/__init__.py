"""Blocks of the SAR ADC, each drawn with its subcircuit from one parameter set."""
