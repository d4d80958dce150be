"""SPICE netlist of the slice."""

from pathlib import Path

from athwartflash.compiler.topology import PORTS, RPPD, slice_devices


# Every rppd is folded into four legs in the drawing, and the netlist names the same legs. The kit's
# model counts a bend as 2 weff / kappa + ps, with weff 6 nm over the drawn width.
RPPD_BENDS = 3
RPPD_SPACE_UM = 0.18
RPPD_KAPPA = 1.85
RPPD_WIDTH_GAIN_UM = 0.006


def rppd_leg(w, l):
    """Leg length in um of a folded rppd whose model length is l."""
    bend = 2 * (w + RPPD_WIDTH_GAIN_UM) / RPPD_KAPPA + RPPD_SPACE_UM
    leg = (l - RPPD_BENDS * bend) / (RPPD_BENDS + 1)
    if leg < w:
        raise ValueError(f"rppd of {l:g} um is too short to fold {RPPD_BENDS} times at {w:g} um wide")
    return round(leg * 100) / 100


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def device_line(device, size):
    nets = " ".join(device.nets)
    if device.kind == RPPD:
        leg = rppd_leg(size.w, size.l)
        return f"x{device.name} {nets} rppd w={_um(size.w)} l={_um(leg)} b={RPPD_BENDS} ps={_um(RPPD_SPACE_UM)}"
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
