"""Equation sizer of the slice."""
