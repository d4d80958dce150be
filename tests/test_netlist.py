"""Slice netlister checks."""

import re

from athwartflash.compiler.design import load
import pytest

from athwartflash.compiler.netlist import RPPD_BENDS, RPPD_SPACE_UM, rppd_leg, slice_subckt
from athwartflash.compiler.topology import PORTS, RPPD, slice_devices

ARCHITECTURE_PINS = ("vinp", "vinn", "refp", "refn", "clk", "ri", "bias", "rq", "y", "vdd", "vss")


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
        if size.kind == RPPD:
            assert float(params["l"].rstrip("u")) == rppd_leg(size.w, size.l), name
            assert int(params["b"]) == RPPD_BENDS, name
        else:
            assert float(params["l"].rstrip("u")) == size.l, name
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


def model_length(w, leg):
    """The kit model's length of a folded rppd: legs plus 2 weff / 1.85 + ps a bend."""
    return (RPPD_BENDS + 1) * leg + RPPD_BENDS * (2 * (w + 0.006) / 1.85 + RPPD_SPACE_UM)


@pytest.mark.parametrize("w, l", [(0.5, 38.0), (0.5, 76.0), (1.0, 20.0)])
def test_folded_load_keeps_its_model_length(w, l):
    leg = rppd_leg(w, l)
    print(f"rppd {w} um by {l} um: legs of {leg} um, model length {model_length(w, leg):.3f} um")
    assert abs(model_length(w, leg) - l) <= (RPPD_BENDS + 1) * 0.005 + 1e-9


def test_hand_figure_of_the_chosen_load():
    # 4 legs of 8.95 um and 3 bends of 2 x 0.506 / 1.85 + 0.18 um
    assert rppd_leg(0.5, 38.0) == 8.95


def test_load_too_short_to_fold_fails():
    with pytest.raises(ValueError, match="too short"):
        rppd_leg(0.5, 3.0)
