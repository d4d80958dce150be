"""Shared test setup."""


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice on the slice (about half a minute); runs by default")
