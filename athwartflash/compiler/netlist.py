"""SPICE netlist of the slice."""

from pathlib import Path

from athwartflash.compiler.topology import PORTS, RPPD, slice_devices


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def device_line(device, size):
    nets = " ".join(device.nets)
    if device.kind == RPPD:
        return f"x{device.name} {nets} rppd w={_um(size.w)} l={_um(size.l)}"
    return f"x{device.name} {nets} {device.kind} w={_um(size.w)} l={_um(size.l)} ng={size.fingers}"


def slice_subckt(design, devices=None):
    """The flash_slice subcircuit as text."""
    devices = slice_devices() if devices is None else devices
    lines = [f"* flash_slice, written by athwartflash netlist from {design.path.name}",
             f".subckt flash_slice {' '.join(PORTS)}"]
    lines += [device_line(device, design.sizes[device.name]) for device in devices]
    lines.append(".ends flash_slice")
    return "\n".join(lines) + "\n"


def write_slice(design, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(slice_subckt(design))
    return out
