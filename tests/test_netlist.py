"""Slice netlister checks."""

import re

from athwartflash.compiler.design import load
from athwartflash.compiler.netlist import slice_subckt
from athwartflash.compiler.topology import PORTS, RPPD, slice_devices

ARCHITECTURE_PINS = ("vinp", "vinn", "refp", "refn", "clk", "ri", "rq", "y", "vdd", "vss")


def parse(text):
    devices = {}
    for line in text.splitlines():
        if not line.startswith("x"):
            continue
        fields = line.split()
        params = dict(field.split("=") for field in fields if "=" in field)
        model = [field for field in fields[1:] if "=" not in field][-1]
        devices[fields[0][1:]] = (model, params)
    return devices


def test_ports_follow_the_pin_table():
    assert PORTS == ARCHITECTURE_PINS
    header = [line for line in slice_subckt(load()).splitlines() if line.startswith(".subckt")]
    assert header == [".subckt flash_slice " + " ".join(ARCHITECTURE_PINS)]


def test_devices_equal_the_design_file():
    design = load()
    devices = parse(slice_subckt(design))
    assert set(devices) == set(design.sizes)
    for name, size in design.sizes.items():
        model, params = devices[name]
        assert model == size.kind, name
        assert float(params["w"].rstrip("u")) == size.w, name
        assert float(params["l"].rstrip("u")) == size.l, name
        if size.kind != RPPD:
            assert int(params["ng"]) == size.fingers, name


def test_no_multiplier_on_any_device():
    text = slice_subckt(load())
    assert not re.search(r"\bm\s*=", text)


def test_every_net_has_two_connections():
    counts = {}
    for device in slice_devices():
        for net in set(device.nets):
            counts[net] = counts.get(net, 0) + 1
    lonely = [net for net, count in counts.items() if count < 2 and net not in PORTS]
    assert not lonely, f"nets with one connection: {lonely}"
