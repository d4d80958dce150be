"""Testbench writers and the measurements that read their waveforms."""
