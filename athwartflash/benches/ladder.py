"""Reference ladders as the benches draw them."""

import math
from dataclasses import dataclass

SEGMENTS = 32
SEGMENT_W_UM = 8.0
SEGMENT_L_UM = 1.27  # 50 ohm of rppd, heads included
SEGMENT_OHM = 50.0
BUFFER_OHM = 50.0
TAP_CAP_F = 30e-15
# the input common mode is their mean, 0.80 V, so the lowest tap clears the swapper's weakest point
VREFP = 1.00
VREFN = 0.60

# typical rppd, each head adding HEAD_OHM_UM / W
SHEET_OHM = 260.0
HEAD_OHM_UM = 35.0
GRID_UM = 0.005
MIN_L_UM = 0.5
MIN_W_UM = 0.5


@dataclass(frozen=True)
class Segment:
    ohm: float  # nominal, as the Thevenin model takes it
    w_um: float
    l_um: float

    @classmethod
    def of(cls, ohm, w_um):
        """A segment of about ohm at width w_um, its length on the drawing grid."""
        return cls(float(ohm), float(w_um), rppd_length(ohm, w_um))


NOMINAL = Segment(SEGMENT_OHM, SEGMENT_W_UM, SEGMENT_L_UM)


def rppd_ohm(w_um, l_um):
    """Typical resistance of one rppd resistor, both heads included."""
    return SHEET_OHM * l_um / w_um + 2 * HEAD_OHM_UM / w_um


def rppd_length(ohm, w_um):
    """Length in um that gives ohm at width w_um, rounded to the grid."""
    if not math.isfinite(ohm) or ohm <= 0:
        raise ValueError(f"segment of {ohm} ohm")
    if not (math.isfinite(w_um) and w_um >= MIN_W_UM):
        raise ValueError(f"rppd width {w_um:g} um is below the kit's {MIN_W_UM:g} um")
    exact = (ohm - 2 * HEAD_OHM_UM / w_um) * w_um / SHEET_OHM
    length = round(round(exact / GRID_UM) * GRID_UM, 3)
    if not length >= MIN_L_UM:
        raise ValueError(f"{ohm:g} ohm at {w_um:g} um wide needs {exact:.3f} um of rppd, "
                         f"below the kit's {MIN_L_UM:g} um (use a wider segment)")
    return length


def tap_node(ladder, slice_index):
    """Node of ladder 'p' or 'n' that feeds slice k (node 2k - 1 from its start)."""
    return f"l{ladder}{2 * slice_index - 1}"


def thevenin(ladder, slice_index, segment=NOMINAL, shift=0.0):
    """Open-circuit voltage and source resistance of the tap of slice k, at nominal resistance, with both
    references moved by shift."""
    if ladder not in ("p", "n"):
        raise ValueError(f"no ladder '{ladder}', only p and n")
    if not 1 <= slice_index <= SEGMENTS // 2:
        raise ValueError(f"slice {slice_index} is not on a ladder of {SEGMENTS} segments")
    below = BUFFER_OHM + (2 * slice_index - 1) * segment.ohm
    above = BUFFER_OHM + (SEGMENTS - 2 * slice_index + 1) * segment.ohm
    fraction = below / (below + above)
    voltage = VREFN + (VREFP - VREFN) * fraction if ladder == "p" else VREFP - (VREFP - VREFN) * fraction
    return voltage + shift, below * above / (below + above)


def midpoint(shift=0.0):
    """Middle node of ladder p, the common-mode reference vmid."""
    return (VREFP + VREFN) / 2 + shift


def ladder_lines(segment=NOMINAL, shift=0.0):
    """SPICE lines of both ladders, with the reference buffers' output resistance and tap loads; shift
    moves both references, and with them the input common mode."""
    lines = [
        "* reference buffers",
        f"vrefp refp_src 0 {VREFP + shift:g}",
        f"vrefn refn_src 0 {VREFN + shift:g}",
        f"rbufp refp_src vrefp {BUFFER_OHM:g}",
        f"rbufn refn_src vrefn {BUFFER_OHM:g}",
    ]
    # ladder p starts at vrefn beside slice 1, ladder n at vrefp
    for name, start, end in (("p", "vrefn", "vrefp"), ("n", "vrefp", "vrefn")):
        lines.append(f"* ladder {name}")
        nodes = [start] + [f"l{name}{i}" for i in range(1, SEGMENTS)] + [end]
        for i in range(SEGMENTS):
            lines.append(f"xr{name}{i} {nodes[i]} {nodes[i + 1]} 0 rppd w={segment.w_um:g}u l={segment.l_um:g}u")
        for k in range(1, SEGMENTS // 2 + 1):
            lines.append(f"c{name}{k} {tap_node(name, k)} 0 {TAP_CAP_F * 1e15:g}f")
    return lines
