"""Reference ladders as the benches draw them."""

SEGMENTS = 32
SEGMENT_W_UM = 4.0
SEGMENT_L_UM = 1.27  # 100 ohm of rppd, heads included
SEGMENT_OHM = 100.0
BUFFER_OHM = 50.0
TAP_CAP_F = 30e-15
VREFP = 0.90
VREFN = 0.50


def tap_node(ladder, slice_index):
    """Node of ladder 'p' or 'n' that feeds slice k (node 2k - 1 from its start)."""
    return f"l{ladder}{2 * slice_index - 1}"


def thevenin(ladder, slice_index):
    """Open-circuit voltage and source resistance of the tap of slice k, at nominal resistance."""
    if ladder not in ("p", "n"):
        raise ValueError(f"no ladder '{ladder}', only p and n")
    if not 1 <= slice_index <= SEGMENTS // 2:
        raise ValueError(f"slice {slice_index} is not on a ladder of {SEGMENTS} segments")
    below = BUFFER_OHM + (2 * slice_index - 1) * SEGMENT_OHM
    above = BUFFER_OHM + (SEGMENTS - 2 * slice_index + 1) * SEGMENT_OHM
    fraction = below / (below + above)
    voltage = VREFN + (VREFP - VREFN) * fraction if ladder == "p" else VREFP - (VREFP - VREFN) * fraction
    return voltage, below * above / (below + above)


def midpoint():
    """Middle node of ladder p, the common-mode reference vmid."""
    return (VREFP + VREFN) / 2


def ladder_lines():
    """SPICE lines of both ladders, with the reference buffers' output resistance and tap loads."""
    lines = [
        "* reference buffers",
        f"vrefp refp_src 0 {VREFP}",
        f"vrefn refn_src 0 {VREFN}",
        f"rbufp refp_src vrefp {BUFFER_OHM:g}",
        f"rbufn refn_src vrefn {BUFFER_OHM:g}",
    ]
    # ladder p starts at vrefn beside slice 1, ladder n at vrefp
    for name, start, end in (("p", "vrefn", "vrefp"), ("n", "vrefp", "vrefn")):
        lines.append(f"* ladder {name}")
        nodes = [start] + [f"l{name}{i}" for i in range(1, SEGMENTS)] + [end]
        for i in range(SEGMENTS):
            lines.append(f"xr{name}{i} {nodes[i]} {nodes[i + 1]} 0 rppd w={SEGMENT_W_UM:g}u l={SEGMENT_L_UM:g}u")
        for k in range(1, SEGMENTS // 2 + 1):
            lines.append(f"c{name}{k} {tap_node(name, k)} 0 {TAP_CAP_F * 1e15:g}f")
    return lines
