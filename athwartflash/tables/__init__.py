"""gm/ID, switch and mismatch tables of the kit's devices."""
