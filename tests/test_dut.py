"""Bench instance and tail bias tests."""

import re
import shutil

import pytest

from athwartflash.benches.dut import BIAS_A, DESIGN, MIRROR, bias_lines, instance
from athwartflash.compiler.design import DesignError, load
from athwartflash.compiler.topology import NMOS, PORTS, slice_devices


# instance the slice
def test_instance_takes_the_pin_order():
    assert instance("dut") == f"xdut {' '.join(PORTS)} flash_slice"
    assert PORTS == ("vinp", "vinn", "refp", "refn", "clk", "ri", "bias", "rq", "y", "vdd", "vss")


def test_each_net_lands_on_its_own_port():
    nets = {port: f"net_{port}" for port in PORTS}
    fields = instance("s7", **nets).split()
    print(" ".join(fields))
    assert fields[0] == "xs7" and fields[-1] == "flash_slice"
    assert fields[1:-1] == [f"net_{port}" for port in PORTS]


@pytest.mark.parametrize("port", ["vinp", "bias", "vss"])
def test_one_net_moves_one_port(port):
    fields = instance("dut", **{port: "moved"}).split()[1:-1]
    assert fields == ["moved" if name == port else name for name in PORTS]


def test_instance_matches_the_netlist_subcircuit(schematic_netlist):
    header = next(line for line in schematic_netlist.read_text().splitlines() if line.startswith(".subckt"))
    print(header)
    assert header.split()[2:] == instance("dut").split()[1:-1]


@pytest.mark.parametrize("nets, message", [
    ({"vbias": "b"}, "flash_slice has no port vbias"),
    ({"vdd": "vdd_slice", "ibias": "b", "clock": "c"}, "flash_slice has no port clock, ibias"),
    ({"VDD": "vdd_slice"}, "flash_slice has no port VDD"),
], ids=["one", "two", "case"])
def test_unknown_port_fails(nets, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        instance("dut", **nets)


# bias the tails
def parse_bias(lines):
    """The current source and the diode of the bench's bias lines."""
    sources = [line.split() for line in lines if line.lower().startswith("i")]
    devices = [line.split() for line in lines if line.lower().startswith("x")]
    assert len(sources) == 1 and len(devices) == 1, f"expected one source and one device: {lines}"
    return sources[0], devices[0]


def test_bias_draws_its_current_into_a_diode():
    source, device = parse_bias(bias_lines())
    print(" ".join(source))
    print(" ".join(device))

    # current flows out of vdd through the source into the bias net
    assert source[1:] == ["vdd", "bias", "dc", "10u"]
    assert BIAS_A == pytest.approx(10e-6)

    # drain and gate on the bias net, source and bulk on vss
    assert device[1:5] == ["bias", "bias", "vss", "vss"]
    assert device[5] == NMOS


def test_diode_has_the_tail_size():
    tails = {device.name: device for device in slice_devices() if device.name in ("tail_a", "tail_b")}
    sizes = load(DESIGN).sizes
    _, device = parse_bias(bias_lines())
    size = sizes[MIRROR]
    print(f"diode {' '.join(device[5:])}, tails {sizes['tail_a']} and {sizes['tail_b']}")
    assert device[5:] == [size.kind, f"w={size.w:g}u", f"l={size.l:g}u", f"ng={size.fingers}"]

    # the mirror is 1:1 into both tails only while they share the bias net and the diode's size
    assert sizes["tail_a"] == sizes["tail_b"] == size
    assert all(device.terminals["g"] == "bias" and device.terminals["s"] == "vss" for device in tails.values())


@pytest.mark.parametrize("current, text", [(5e-6, "5u"), (12.5e-6, "12.5u"), (20e-6, "20u")])
def test_bias_takes_the_current(current, text):
    source, _ = parse_bias(bias_lines(current=current))
    assert source[-1] == text


def test_bias_takes_the_net():
    source, device = parse_bias(bias_lines(net="bias_a"))
    assert source[1:3] == ["vdd", "bias_a"] and device[1:3] == ["bias_a", "bias_a"]
    assert instance("dut", bias="bias_a").split()[1 + PORTS.index("bias")] == "bias_a"


def test_diode_follows_the_design_file(tmp_path):
    design = tmp_path / "flash_slice.toml"
    text = DESIGN.read_text()
    block = re.search(r"\[devices\.tail_a\]\n(?:[^\[].*\n)+", text).group(0)
    edited = block.replace("w_um = 8.0", "w_um = 12.0").replace("fingers = 4", "fingers = 6")
    assert edited != block, f"tail_a of the design no longer reads as expected:\n{block}"
    design.write_text(text.replace(block, edited))
    _, device = parse_bias(bias_lines(design=design))
    print(" ".join(device))
    assert device[6:] == ["w=12u", "l=1u", "ng=6"]


@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_bad_design_fails(tmp_path, change):
    design = tmp_path / "flash_slice.toml"
    if change == "garbled":
        shutil.copy(DESIGN, design)
        design.write_text(design.read_text().replace("[devices.tail_a]", "[devices.tail_a"))
    with pytest.raises(DesignError):
        bias_lines(design=design)
