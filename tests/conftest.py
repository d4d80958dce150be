"""Shared test setup."""


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice on the slice or on single devices (up to half a minute); runs by default")
