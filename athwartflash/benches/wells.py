"""Well of each swapper gate node, as the kit's n-well diode to the substrate."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from athwartflash.compiler import compact, layers
from athwartflash.compiler.topology import GATES, PMOS

DIODE = "ddnwpsub"  # the kit's n-well to substrate diode, its capacitance scaled by area and perimeter
SWITCHES = ("direct", "cross")


class WellError(Exception):
    pass


@dataclass(frozen=True)
class Well:
    """One diode for a node's wells: the rectangle with their total area and perimeter."""
    node: str
    w_um: float
    l_um: float

    @property
    def area_um2(self):
        return self.w_um * self.l_um

    @property
    def perimeter_um(self):
        return 2 * (self.w_um + self.l_um)

    @classmethod
    def of(cls, node, boxes):
        """boxes: (width, height) in um of each well on the node."""
        area = sum(w * h for w, h in boxes)
        half = sum(w + h for w, h in boxes)
        root = math.sqrt(max(half * half / 4 - area, 0.0))
        return cls(node, round(half / 2 + root, 3), round(half / 2 - root, 3))


def _node_well(sizes):
    """Width and height in um of a gate node's well: its tap, two columns out, then both PMOS in one
    diffusion chain."""
    columns = sum(size.fingers * compact.finger_columns(round(size.l * 1000)) for size in sizes)
    width = ((compact.WELL_TAP_COLUMNS + columns) * compact.COLUMN + compact.ACTIV_BEYOND_STRIP
             + compact.NWELL_BEYOND + compact.TAP_HALF_X + layers.NWELL_ENCLOSES_NTAP)
    # the tap sits on the chain's lowest landing row, so its well may reach below the chain's
    finger = max(size.w / size.fingers for size in sizes) * 1000
    tap = compact.TAP_HALF_Y + layers.NWELL_ENCLOSES_NTAP
    bottom = max(compact.STRIP_BELOW_PIN + compact.NWELL_BEYOND, tap)
    top = max(finger - compact.STRIP_BELOW_PIN + compact.NWELL_BEYOND, tap)
    return width / 1000, (bottom + top) / 1000


def estimate(sizes):
    """Each gate node's well as the drawing places it, one chain of its two PMOS."""
    wells = []
    for node in GATES:
        names = [f"swap_{node[1:]}_{side}_p" for side in SWITCHES]
        missing = [name for name in names if name not in sizes]
        if missing:
            raise WellError(f"no size for {', '.join(missing)}")
        devices = [sizes[name] for name in names]
        if any(size.kind != PMOS for size in devices):
            raise WellError(f"{', '.join(names)} must be pmos")
        for name, size in zip(names, devices):
            if not (math.isfinite(size.w) and math.isfinite(size.l) and size.w > 0 and size.l > 0
                    and isinstance(size.fingers, int) and size.fingers >= 1):
                raise WellError(f"{name}: {size.w} um by {size.l} um in {size.fingers} fingers has no well")
        wells.append(Well.of(node, [_node_well(devices)]))
    return wells


def drawn(design, floorplan=compact.FLOORPLAN):
    """Each gate node's wells as drawn, from the slice drawing."""
    boxes = {node: [] for node in GATES}
    drawing = compact.CompactDrawing(design, floorplan)
    drawing.place()
    for net, (x1, y1, x2, y2), _ in drawing.wells():
        if net in boxes:
            boxes[net].append(((x2 - x1) / 1000, (y2 - y1) / 1000))
    empty = [node for node, found in boxes.items() if not found]
    if empty:
        raise WellError(f"the drawing has no well for {', '.join(empty)}")
    return [Well.of(node, found) for node, found in boxes.items()]


def well_lines(wells):
    """Instance lines of the kit's diode, one for each gate node."""
    return [f"xwell_{well.node} {well.node} vss {DIODE} w={well.w_um:g}u l={well.l_um:g}u" for well in wells]


def add_to_netlist(text, wells):
    """A flash_slice netlist with the well diodes added before its end."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".ends flash_slice"
            or line.strip().lower() == ".ends"]
    if len(ends) != 1:
        raise WellError(f"expected one end of the flash_slice subcircuit, found {len(ends)}")
    if any(line.lower().startswith("xwell_") for line in lines):
        raise WellError("the netlist holds well diodes already")
    return "\n".join(lines[:ends[0]] + well_lines(wells) + lines[ends[0]:]) + "\n"


def main(argv=None):
    from athwartflash.compiler.design import DesignError, load

    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.benches.wells")
    parser.add_argument("--netlist", required=True, help="extracted flash_slice netlist")
    parser.add_argument("--design", default="designs/flash_slice.toml")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        wells = drawn(load(args.design))
        text = add_to_netlist(Path(args.netlist).read_text(), wells)
    except (OSError, WellError, compact.LayoutError, DesignError) as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    for well in wells:
        print(f"wells: {well.node} {well.area_um2:.2f} um2, {well.perimeter_um:.2f} um of edge")
    print(f"wells: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
