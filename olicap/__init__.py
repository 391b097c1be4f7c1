"""Matched-layout primitives and a SAR ADC on open PDKs."""
