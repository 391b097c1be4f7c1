"""Geometry helpers shared by the generators."""
