"""Netlister and tiler for the quantizer slice and arrays."""
