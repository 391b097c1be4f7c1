"""Behavioural models of the SAR ADC."""
