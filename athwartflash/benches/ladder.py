"""Reference ladders as the benches draw them."""

SEGMENTS = 32
SEGMENT_W_UM = 4.0
SEGMENT_L_UM = 1.27  # 100 ohm of rppd, heads included
BUFFER_OHM = 50.0
TAP_CAP_F = 30e-15
VREFP = 0.90
VREFN = 0.50


def tap_node(ladder, slice_index):
    """Node of ladder 'p' or 'n' that feeds slice k (node 2k - 1 from its start)."""
    return f"l{ladder}{2 * slice_index - 1}"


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
