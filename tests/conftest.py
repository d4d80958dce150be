"""Shared test setup."""

import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice on the slice or on single devices (up to half a minute); runs by default")


@pytest.fixture
def schematic_netlist(tmp_path):
    """The slice netlist written by the project's netlister into the test's folder."""
    netlist = tmp_path / "flash_slice.spice"
    built = subprocess.run([sys.executable, "-m", "athwartflash.cli", "netlist", "--out", str(netlist)],
                           cwd=REPOSITORY, capture_output=True, text=True)
    assert built.returncode == 0, f"netlist failed: {built.stderr}"
    return netlist


@pytest.fixture(params=["design", "schematic_timing"])
def timed_netlist(request, tmp_path, schematic_netlist):
    """The slice as the design file holds it, whose delay source is timed for the drawn delay node, and
    the same slice with the delay source that times the schematic's own node."""
    if request.param == "design":
        return schematic_netlist
    from athwartflash.benches import study
    return study.netlist(study.VARIANTS["schematic_timing"], tmp_path / "schematic_timing.spice")

