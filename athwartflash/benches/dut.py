"""The slice as the benches instantiate it, and the bias that each bench gives it."""

from pathlib import Path

from athwartflash.compiler.design import load
from athwartflash.compiler.topology import PORTS

DESIGN = Path(__file__).resolve().parents[2] / "designs" / "flash_slice.toml"
# into the bench's diode, mirrored 1:1 into each preamplifier tail
BIAS_A = load(DESIGN).tail_current_ua * 1e-6
MIRROR = "tail_a"


def instance(name, **nets):
    """A flash_slice instance line; each port takes the net of its own name unless given."""
    unknown = set(nets) - set(PORTS)
    if unknown:
        raise ValueError(f"flash_slice has no port {', '.join(sorted(unknown))}")
    return f"x{name} {' '.join(nets.get(port, port) for port in PORTS)} flash_slice"


def bias_lines(net="bias", current=BIAS_A, design=DESIGN):
    """The bench's own current into a diode-connected kit device of the tails' size."""
    size = load(design).sizes[MIRROR]
    return [
        "* tail bias: the bench's current into a diode of the tails' size",
        f"ibias vdd {net} dc {current * 1e6:g}u",
        f"xbias {net} {net} vss vss {size.kind} w={size.w:g}u l={size.l:g}u ng={size.fingers}",
    ]
