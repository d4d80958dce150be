"""Compact slice drawing: diffusion chains on a routing grid."""

import heapq
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from athwartflash.compiler import layers as L
from athwartflash.compiler.netlist import RPPD_BENDS, RPPD_SPACE_UM, rppd_leg
from athwartflash.compiler.topology import NMOS, PMOS, PORTS, RPPD, slice_devices
from athwartflash.kit import klayout_python

# Routing grid: a column per diffusion strip of a 130 nm finger, a row per Metal3 track
COLUMN = 510
ROW = 500

# Front-end rules in nm
ACTIV_BEYOND_STRIP = 150
STRIP_HALF = 105              # Metal1 strip, wide enough for a Via1 landing
CONT_HALF = 80
CONT_INSET = 70               # contact to the active edge along the strip
CONT_PITCH_MIN = 340
CONT_TO_GATE = 110
POLY_SPACE = 180
ENDCAP = 180                  # gate beyond the active
HEAD_HALF = 150               # poly around a gate contact
PAD_CLEAR = 285               # active edge to the centre of a gate pad
PAD_HALF_Y = 105
PAD_BEYOND_CONT = 130
PAD_BEYOND_VIA = 145
PAD_MIN_LENGTH = 440          # a 210 nm pad this long meets the Metal1 area
PSD_BEYOND_X = 180
PSD_BEYOND_Y = 300
NWELL_BEYOND = 310
STRIP_BELOW_PIN = 215         # from the lowest pin row down to the active edge
BODY_SPACE = 210              # between the front ends of two chains
RPPD_CLEARANCE = 600
TAP_BODY_SPACE = 240
NWELL_SPACE_SAME = 620
WELL_TAP_COLUMNS = 2          # from a well tap to the first strip of its chain, as the floorplan draws them
TAP_HALF_X = 150
TAP_HALF_Y = 290              # 0.3 um by 0.58 um of active meets its minimum area
TAP_PSD_BEYOND = 100
RIP_ROUNDS = 400
JOG_COST = 4.0                # one grid step across a layer's direction
RIP_COST = 25.0               # to walk over another net's wiring, which is then routed again

MIRROR_NETS = {}
for _left, _right in (("ga1", "ga2"), ("gb1", "gb2"), ("pn", "pp"), ("xn", "xp"), ("outn", "outp"),
                      ("outn_b", "outp_b"), ("setn", "resetn"), ("q", "qb"), ("latch_q", "latch_qb"),
                      ("vinp", "refp"), ("vinn", "refn")):
    MIRROR_NETS[_left], MIRROR_NETS[_right] = _right, _left

# Comparator partners whose wiring must match
MATCHED = {"ga1", "ga2", "gb1", "gb2", "pn", "pp", "xn", "xp", "outn", "outp", "outn_b", "outp_b"}
# Nets that switch near the sampling edge
CLOCKED = {"clk", "clkb", "eq", "eqb", "delay", "delay_b", "delay_d", "dn", "dp", "cn", "cp", "ri", "rq", "rqb"}
# Weakly driven nets that no switching net may run beside: a kick on bias moves both tails' current
# with the sense of the toggle
QUIET = {"bias", "delay_source"}
NOISY = CLOCKED | {"tail", "setn", "resetn", "q", "qb", "mux", "y", "outn_b", "outp_b"}
# Inputs whose partner under the mirror is a port of another kind, so they route on their own
UNMIRRORED = {"vinp", "refp", "vinn", "refn"}
EDGE_PORTS = {"refp": "top", "refn": "top", "y": "bottom"}
# Grid points kept empty beside a crossover
BLOCKED = "#"


FLOORPLAN = "designs/flash_slice_floorplan.toml"


class LayoutError(Exception):
    pass


def mirror_net(net):
    return MIRROR_NETS.get(net, net)


def _um(nm):
    return f"{nm / 1000:g}u"


def _import_pcells(kit):
    for path in reversed(klayout_python(kit)):
        if path not in sys.path:
            sys.path.insert(0, path)
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db


@dataclass
class Pin:
    net: str
    column: int
    rows: tuple      # grid rows where a Via1 may land


@dataclass
class Part:
    """One placed chain, tap or resistor."""
    kind: str                    # "n", "p", "tap", "rppd"
    text: str
    shapes: list = field(default_factory=list)    # (layer, x1, y1, x2, y2)
    instances: list = field(default_factory=list)  # (cell, x, y)
    pins: list = field(default_factory=list)
    body: tuple = None           # front-end extent
    activ: tuple = None
    well: tuple = None
    well_net: str = None
    devices: list = field(default_factory=list)   # (device, fingers drawn)
    core: bool = False


def finger_columns(length_nm):
    """Columns from strip to strip across one gate of this length."""
    return -(-(length_nm + 2 * CONT_HALF + 2 * CONT_TO_GATE) // COLUMN)


def _gap(a, b):
    """Spacing between two boxes, the larger of the two axis gaps (0 when they touch or overlap)."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return max(dx, dy)


def _grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


class Floorplan:
    """Rows of chains read from the floorplan file."""

    def __init__(self, path):
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise LayoutError(f"{path}: {error}") from None
        self.path = path
        self.buses = data.get("buses", {})
        self.rows = data.get("row", [])
        self.crossovers = data.get("crossover", [])
        if not self.rows:
            raise LayoutError(f"{path}: no rows")
        for index, row in enumerate(self.rows):
            extra = set(row) - {"kind", "mirror", "well", "chains"}
            if extra:
                raise LayoutError(f"{path}: row {index}: unknown key {sorted(extra)[0]}")
        for index, entry in enumerate(self.crossovers):
            extra = set(entry) - {"nets", "row", "offset", "columns", "swap"}
            missing = {"nets", "row", "columns"} - set(entry)
            if extra or missing:
                raise LayoutError(f"{path}: crossover {index}: {'unknown' if extra else 'missing'} key "
                                  f"{sorted(extra or missing)[0]}")
            if not 0 <= entry["row"] < len(self.rows):
                raise LayoutError(f"{path}: crossover {index}: no row {entry['row']}")
        for net, value in self.buses.items():
            rows = value if isinstance(value, list) else [value]
            if not rows or not all(isinstance(r, int) and not isinstance(r, bool) and r >= 1 for r in rows):
                raise LayoutError(f"{path}: bus {net}: rows must be whole numbers from 1")


class CompactDrawing:
    """Placement, routing and shapes of one flash_slice."""

    def __init__(self, design, floorplan=FLOORPLAN):
        self.design = design
        self.plan = Floorplan(floorplan)
        self.db = _import_pcells(design.kit)
        self.layout = self.db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("flash_slice")
        self.devices = {device.name: device for device in slice_devices()}
        self.width = round(design.pitch * 1000)
        if self.width % (2 * 10):
            raise LayoutError(f"pitch {design.pitch} um must be a multiple of 20 nm")
        self.axis = self.width // 2
        self.columns = (self.axis - 300) // COLUMN
        self._cells = {}
        self.parts = []
        self.height = 0
        self.rows = 0
        self.core_rows = None
        self.occupied = {}
        self.routes = {}    # net -> set of nodes
        self.row_base = []
        self.crossover_drops = {}
        self.fixed = set()
        self.soft = {}
        self.job_nodes = {}
        self.keepout = {}

    # grid
    def x(self, column):
        return self.axis + column * COLUMN

    def y(self, row):
        return row * ROW

    # PCells
    def _pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self._cells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell '{kind}'")
            self._cells[key] = cell
        return self._cells[key]

    def _boxes(self, cell, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return sorted({(s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top)
                       for s in cell.shapes(index).each() if s.is_box() or s.is_polygon()})

    # chains
    def _parse(self, text):
        match = re.fullmatch(r"\s*(-?\d+)\s*:\s*(.+?)\s*", text)
        if not match:
            raise LayoutError(f"chain '{text}': expected 'COLUMN: net device net ...'")
        return int(match.group(1)), match.group(2).split()

    def chain(self, kind, column, words, base, text, symmetric=False):
        """Draw a diffusion chain 'net device net device ... net' with its first strip at column."""
        if len(words) < 3 or len(words) % 2 == 0:
            raise LayoutError(f"chain '{text}': needs net, device, net, ... and ends on a net")
        nets, names = words[0::2], words[1::2]
        part = Part(kind, text)
        widths, fingers, strips = set(), {}, [column]
        spans = []
        for index, word in enumerate(names):
            name, _, columns = word.partition("@")
            names[index] = name
            spans.append(int(columns) if columns else None)
        for index, name in enumerate(names):
            device = self.devices.get(name)
            if device is None:
                raise LayoutError(f"chain '{text}': no device {name}")
            if device.kind != (NMOS if kind == "n" else PMOS):
                raise LayoutError(f"chain '{text}': {name} is not a {kind}mos device")
            terminals = device.terminals
            if {nets[index], nets[index + 1]} != {terminals["d"], terminals["s"]}:
                raise LayoutError(f"chain '{text}': {name} joins {terminals['d']} and {terminals['s']}, "
                                  f"not {nets[index]} and {nets[index + 1]}")
            size = self.design.sizes[name]
            widths.add(round(size.w * 1000) // size.fingers)
            fingers[name] = fingers.get(name, 0) + 1
            least = finger_columns(round(size.l * 1000))
            if spans[index] is not None and spans[index] < least:
                raise LayoutError(f"chain '{text}': {name} needs {least} columns a finger")
            strips.append(strips[-1] + (spans[index] or least))
        if len(widths) != 1:
            raise LayoutError(f"chain '{text}': fingers of different widths {sorted(widths)}")
        width = widths.pop()
        part.devices = list(fingers.items())

        # active, strips and contacts
        bottom = self.y(base) - STRIP_BELOW_PIN
        top = bottom + width
        xs = [self.x(c) for c in strips]
        part.activ = (xs[0] - ACTIV_BEYOND_STRIP, bottom, xs[-1] + ACTIV_BEYOND_STRIP, top)
        part.shapes.append((L.ACTIV, *part.activ))
        count = max(1, (width - 2 * CONT_INSET + (CONT_PITCH_MIN - 2 * CONT_HALF)) // CONT_PITCH_MIN)
        span = width - 2 * CONT_INSET - 2 * CONT_HALF
        centres = [bottom + CONT_INSET + CONT_HALF + (span * k // (count - 1) if count > 1 else span // 2) // 10 * 10
                   for k in range(count)]
        pin_rows = tuple(r for r in range(base, base + width // ROW + 2)
                         if bottom + L.VIA_REACH <= self.y(r) <= top - L.VIA_REACH)
        if not pin_rows:
            raise LayoutError(f"chain '{text}': fingers of {width} nm leave no Via1 landing")
        for net, x, c in zip(nets, xs, strips):
            part.shapes.append((L.METAL[1], x - STRIP_HALF, bottom, x + STRIP_HALF, top))
            for centre in centres:
                part.shapes.append((L.CONT, x - CONT_HALF, centre - CONT_HALF, x + CONT_HALF, centre + CONT_HALF))
            part.pins.append(Pin(net, c, pin_rows))

        # group neighbouring fingers of one device under one gate pad
        up_row = -(-(top + PAD_CLEAR) // ROW)
        down_row = (bottom - PAD_CLEAR) // ROW
        groups = []
        for index, name in enumerate(names):
            if groups and groups[-1][0] == name and groups[-1][2] == index - 1:
                groups[-1][1].append(index)
                groups[-1][2] = index
            else:
                groups.append([name, [index], index])
        # each gate group's pad: its via column and its Metal1 and poly extents along the row
        pads = []
        for name, members, _ in groups:
            first, last = members[0], members[-1]
            length = round(self.design.sizes[name].l * 1000)
            centres_x = [(xs[i] + xs[i + 1]) // 2 for i in members]
            middle = (strips[first] + strips[last + 1]) / 2
            if len(members) > 1:
                inner = strips[first + 1:last + 1]
                via_column = min(inner, key=lambda c: (abs(c - middle), abs(c)))
            elif (strips[first + 1] - strips[first]) % 2 == 0:
                via_column = (strips[first] + strips[first + 1]) // 2
            else:
                via_column = min(strips[first], strips[first + 1], key=abs)
            vx = self.x(via_column)
            half = max(HEAD_HALF, length // 2)
            metal = (min(centres_x[0] - PAD_BEYOND_CONT, vx - PAD_BEYOND_VIA),
                     max(centres_x[-1] + PAD_BEYOND_CONT, vx + PAD_BEYOND_VIA))
            if metal[1] - metal[0] < PAD_MIN_LENGTH:
                middle = (metal[0] + metal[1]) // 2
                metal = (middle - PAD_MIN_LENGTH // 2, middle + PAD_MIN_LENGTH // 2)
            poly = (centres_x[0] - half, centres_x[-1] + half)
            pads.append((name, length, centres_x, half, via_column, metal, poly))

        def crowded(one, other):
            return (max(other[5][0] - one[5][1], one[5][0] - other[5][1]) < L.M1_SPACE
                    or max(other[6][0] - one[6][1], one[6][0] - other[6][1]) < POLY_SPACE)

        # pads go above the chain unless they crowd the last pad there; a chain across the axis
        # takes its right half's sides from the left
        sides = []
        for number, pad in enumerate(pads):
            twin = len(pads) - 1 - number
            if symmetric and xs[0] < self.axis < xs[-1] and twin < number:
                sides.append(sides[twin])
                continue
            above = [pads[k] for k in range(number) if sides[k] == "up"]
            sides.append("down" if above and crowded(above[-1], pad) else "up")
        for side in ("up", "down"):
            placed = [pad for pad, s in zip(pads, sides) if s == side]
            for one, other in zip(placed, placed[1:]):
                if crowded(one, other):
                    raise LayoutError(f"chain '{text}': the gate pads of {one[0]} and {other[0]} crowd each other")

        low, high = bottom - ENDCAP, top + ENDCAP
        for (name, length, centres_x, half, via_column, metal, poly), side in zip(pads, sides):
            pad_row = up_row if side == "up" else down_row
            py = self.y(pad_row)
            gate_net = self.devices[name].terminals["g"]
            for gx in centres_x:
                y1, y2 = (bottom - ENDCAP, py + HEAD_HALF) if side == "up" else (py - HEAD_HALF, top + ENDCAP)
                part.shapes.append((L.GATPOLY, gx - length // 2, y1, gx + length - length // 2, y2))
                part.shapes.append((L.CONT, gx - CONT_HALF, py - CONT_HALF, gx + CONT_HALF, py + CONT_HALF))
            part.shapes.append((L.GATPOLY, poly[0], py - HEAD_HALF, poly[1], py + HEAD_HALF))
            part.shapes.append((L.METAL[1], metal[0], py - PAD_HALF_Y, metal[1], py + PAD_HALF_Y))
            part.pins.append(Pin(gate_net, via_column, (pad_row,)))
            low = min(low, py - HEAD_HALF)
            high = max(high, py + HEAD_HALF)
        part.body = (xs[0] - ACTIV_BEYOND_STRIP, low, xs[-1] + ACTIV_BEYOND_STRIP, high)
        if kind == "p":
            part.shapes.append((L.PSD, *_grow(part.activ, PSD_BEYOND_X, PSD_BEYOND_Y)))
            part.well = _grow(part.activ, NWELL_BEYOND)
        return part

    def tap(self, kind, column, base, net):
        """A substrate tap in an n row, a well tap in a p row, centred on a grid point."""
        x, y = self.x(column), self.y(base)
        part = Part("tap", f"{column}: tap {net}")
        part.activ = (x - TAP_HALF_X, y - TAP_HALF_Y, x + TAP_HALF_X, y + TAP_HALF_Y)
        part.shapes.append((L.ACTIV, *part.activ))
        part.shapes.append((L.CONT, x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF))
        part.shapes.append((L.METAL[1], x - STRIP_HALF, y - TAP_HALF_Y, x + STRIP_HALF, y + TAP_HALF_Y))
        part.pins.append(Pin(net, column, (base,)))
        if kind == "n":
            implant = _grow(part.activ, TAP_PSD_BEYOND)
            part.shapes.append((L.PSD, *implant))
            part.body = implant
        else:
            part.body = part.activ
            part.well = _grow(part.activ, L.NWELL_ENCLOSES_NTAP)
            part.well_net = net
        return part

    def rppd(self, column, base, name, flip=False):
        """A folded load with its heads on the grid row base; flipped, the body hangs below them."""
        device = self.devices[name]
        size = self.design.sizes[name]
        leg = round(rppd_leg(size.w, size.l) * 1000)
        cell = self._pcell("rppd", {"w": _um(round(size.w * 1000)), "l": _um(leg), "b": str(RPPD_BENDS),
                                    "ps": _um(round(RPPD_SPACE_UM * 1000))})
        heads = self._boxes(cell, L.METAL[1])
        if len(heads) != 2:
            raise LayoutError(f"{name}: the rppd PCell has {len(heads)} heads")
        if flip:
            heads = sorted((x1, -y2, x2, -y1) for x1, y1, x2, y2 in heads)
        first, second = heads
        hx = (first[0] + first[2]) // 2
        hy = (first[1] + first[3]) // 2
        ox, oy = self.x(column) - hx, self.y(base) - hy
        sx = ox + (second[0] + second[2]) // 2
        offset = sx - self.x(column)
        if offset % COLUMN:
            raise LayoutError(f"{name}: the rppd heads are {offset} nm apart, off the column grid")
        part = Part("rppd", f"{column}: rppd {name}")
        part.instances.append((cell, ox, oy, "m0" if flip else "r0"))
        terminals = device.terminals
        for net, c in ((terminals["plus"], column), (terminals["minus"], column + offset // COLUMN)):
            # a via pad on each head, on the grid row
            cx = self.x(c)
            part.shapes.append((L.METAL[1], cx - PAD_BEYOND_VIA, self.y(base) - PAD_HALF_Y,
                                cx + PAD_BEYOND_VIA, self.y(base) + PAD_HALF_Y))
            part.pins.append(Pin(net, c, (base,)))
        bbox = cell.bbox()
        low, high = (-bbox.top, -bbox.bottom) if flip else (bbox.bottom, bbox.top)
        part.body = _grow((ox + bbox.left, oy + low, ox + bbox.right, oy + high), RPPD_CLEARANCE - BODY_SPACE)
        part.activ = part.body
        part.devices = [(name, 1)]
        return part

    # mirror
    def mirror_part(self, part):
        w = self.width
        other = Part(part.kind, part.text + " (mirror)")
        other.shapes = [(layer, w - x2, y1, w - x1, y2) for layer, x1, y1, x2, y2 in part.shapes]
        other.instances = [(cell, w - x, y, {"r0": "m90", "m0": "r180"}[code]) for cell, x, y, code in part.instances]
        other.pins = [Pin(mirror_net(p.net), -p.column, p.rows) for p in part.pins]
        flip = (lambda b: (w - b[2], b[1], w - b[0], b[3]))
        other.body = flip(part.body)
        other.activ = flip(part.activ)
        other.well = flip(part.well) if part.well else None
        other.well_net = mirror_net(part.well_net) if part.well_net else None
        other.devices = []
        for name, count in part.devices:
            partner = self.partner(name)
            other.devices.append((partner, count))
        return other

    def partner(self, name):
        device = self.devices[name]
        wanted = tuple(mirror_net(net) for net in device.nets)
        if wanted == device.nets:
            return name
        swapped = (wanted[2], wanted[1], wanted[0], wanted[3]) if device.kind != RPPD else None
        for other in self.devices.values():
            if other.kind == device.kind and other.name != name and other.nets in (wanted, swapped):
                if self.design.sizes[other.name] != self.design.sizes[name]:
                    raise LayoutError(f"{name} and its mirror {other.name} differ in size")
                return other.name
        raise LayoutError(f"{name} has no mirror partner")

    # placement
    def _build_row(self, spec, base):
        kind = spec.get("kind")
        if kind not in ("n", "p", "rppd"):
            raise LayoutError(f"row {spec}: kind must be n, p or rppd")
        mirror = spec.get("mirror", False)
        well = spec.get("well", "vdd" if kind == "p" else None)
        parts = []
        for text in spec.get("chains", []):
            column, words = self._parse(text)
            if words[0] == "tap":
                net = words[1] if len(words) > 1 else ("vss" if kind == "n" else well)
                part = self.tap(kind, column, base, net)
            elif words[0] == "rppd":
                part = self.rppd(column, base, words[1], flip="flip" in words[2:])
            else:
                part = self.chain(kind, column, words, base, text, symmetric=mirror)
                if kind == "p":
                    part.well_net = well
            parts.append(part)
            if mirror:
                left, right = part.body[0], part.body[2]
                if right <= self.axis:
                    parts.append(self.mirror_part(part))
                elif left < self.axis:
                    # a chain across the axis must be its own mirror image
                    pins = {(p.net, p.column) for p in part.pins}
                    if {(mirror_net(n), -c) for n, c in pins} != pins:
                        raise LayoutError(f"chain '{text}' crosses the axis but is not its own mirror")
                else:
                    raise LayoutError(f"chain '{text}': a mirrored row lists its left half only")
        # the two halves of a well on its own net stay apart; a vdd well spans the row
        sides = {}
        for part in parts:
            if part.well:
                sides.setdefault(part.well_net, []).append(part)
        for group in sides.values():
            self._row_wells(group)
        return parts

    def _clash(self, part, others):
        """What keeps a part from its place beside the parts drawn so far, or None."""
        for other in others:
            space = TAP_BODY_SPACE if "tap" in (part.kind, other.kind) else BODY_SPACE
            if _gap(part.body, other.body) < space:
                return f"{part.text} and {other.text}"
            for a, b in ((part, other), (other, part)):
                if a.well and not b.well and b.kind != "rppd" and _gap(a.well, b.activ) < L.NWELL_TO_N:
                    return f"the well of {a.text} and {b.text}"
            if part.well and other.well and part.well != other.well:
                gap = _gap(part.well, other.well)
                if part.well_net != other.well_net and gap < L.NWELL_SPACE_OTHER:
                    return f"wells of {part.text} and {other.text}"
                if part.well_net == other.well_net and gap < NWELL_SPACE_SAME:
                    return f"wells of {part.text} and {other.text} would merge"
        return None

    def _fits(self, parts):
        inside = all(p.body[1] >= 0 and min(r for pin in p.pins for r in pin.rows) >= 1 for p in parts)
        return inside and not any(self._clash(p, self.parts) for p in parts)

    @staticmethod
    def _row_wells(parts):
        """One well a net across each row, so a row of PMOS sits in a single strip."""
        boxes = {}
        for part in parts:
            if part.well:
                box = boxes.get(part.well_net, part.well)
                boxes[part.well_net] = (min(box[0], part.well[0]), min(box[1], part.well[1]),
                                        max(box[2], part.well[2]), max(box[3], part.well[3]))
        for part in parts:
            if part.well:
                part.well = boxes[part.well_net]

    def place(self):
        self.parts = []
        self.row_base = []
        base = 1
        core_low, core_high = None, None
        for index, spec in enumerate(self.plan.rows):
            start = base
            for trial in range(start, start + 200):
                parts = self._build_row(spec, trial)
                if self._fits(parts):
                    break
            else:
                raise LayoutError(f"row {index} finds no place")
            # rows are packed downwards as far as they go without a clash
            while trial > start:
                lower = self._build_row(spec, trial - 1)
                if not self._fits(lower):
                    break
                trial, parts = trial - 1, lower
            for p in parts:
                if p.body[0] < 0 or p.body[2] > self.width:
                    raise LayoutError(f"{p.text} leaves the pitch")
            self.row_base.append(trial)
            for p in parts:
                p.core = bool(spec.get("mirror"))
            self.parts += parts
            if spec.get("mirror"):
                low = min(p.body[1] for p in parts) // ROW
                high = -(-max(p.body[3] for p in parts) // ROW)
                core_low = low if core_low is None else min(core_low, low)
                core_high = high if core_high is None else max(core_high, high)
            base = trial
        self.core_rows = (core_low, core_high)
        drawn = {}
        for p in self.parts:
            for name, count in p.devices:
                drawn[name] = drawn.get(name, 0) + count
        for name, device in self.devices.items():
            wanted = 1 if device.kind == RPPD else self.design.sizes[name].fingers
            if drawn.get(name, 0) != wanted:
                raise LayoutError(f"device {name} has {drawn.get(name, 0)} fingers drawn, the design {wanted}")
        top = max(p.body[3] for p in self.parts)
        well_top = max((p.well[3] for p in self.parts if p.well), default=0)
        self.rows = -(-(max(top, well_top) + ROW) // ROW)
        self.height = self.rows * ROW

        # the rule deck grows a buried layer under a well over 2.99 um both ways, which these wells
        # must not have
        for net, _, polygon in self.wells():
            if not self.db.Region(polygon).sized(-L.NBL_SHRINK).is_empty():
                raise LayoutError(f"a well of {net} is wider than 2.99 um in both directions")

    def wells(self):
        """Merged n-wells with their nets."""
        db = self.db
        regions = {}
        for p in self.parts:
            if p.well:
                regions.setdefault(p.well_net, db.Region()).insert(db.Box(*p.well))
        found = []
        for net, region in regions.items():
            for polygon in region.merged().each():
                b = polygon.bbox()
                found.append((net, (b.left, b.bottom, b.right, b.top), polygon))
        return found

    # routing
    def place_crossovers(self):
        """Two partners cross the axis on neighbouring Metal3 rows, each dropping on Metal4 at both
        ends, and other nets keep out of the rows they take."""
        self.crossover_drops = {}
        self.keepout = {}
        for index, entry in enumerate(self.plan.crossovers):
            lower, upper = entry["nets"]
            if mirror_net(lower) != upper:
                raise LayoutError(f"crossover {index}: {lower} and {upper} are not partners")
            row = self.row_base[entry["row"]] + entry.get("offset", 0)
            top = row + 1
            near, far = entry["columns"]
            if not 0 < near < far <= self.columns:
                raise LayoutError(f"crossover {index}: columns must satisfy 0 < {near} < {far}")
            # the lower net runs from near its left end to far right of the axis, unless the
            # spans are swapped, so two crossovers can balance each other in rows and in spans
            if entry.get("swap", False):
                spans = {lower: (-far, near), upper: (-near, far)}
            else:
                spans = {lower: (-near, far), upper: (-far, near)}
            shapes = {lower: [(3, c, row) for c in range(spans[lower][0], spans[lower][1] + 1)],
                      upper: [(3, c, top) for c in range(spans[upper][0], spans[upper][1] + 1)]}
            for net, (left, right) in spans.items():
                for column in (left, right):
                    shapes[net] += [(4, column, r) for r in range(row, top + 1)]
                self.crossover_drops.setdefault(net, []).append({(4, left, r) for r in range(row, top + 1)})
            for net, nodes in shapes.items():
                for node in nodes:
                    if self.occupied.get(node, net) not in (net, BLOCKED):
                        raise LayoutError(f"crossover {index}: {node} is taken by {self.occupied[node]}")
                    self.occupied[node] = net
                    self.routes.setdefault(net, set()).add(node)
            for guard in range(row - 1, top + 2):
                for c in range(-far - 1, far + 2):
                    self.occupied.setdefault((3, c, guard), BLOCKED)
            # other nets keep off the crossovers, so both partners see the same surroundings
            for each in (2, 3, 4, 5):
                for r in range(row, top + 1):
                    for c in range(-far - 1, far + 2):
                        self.keepout.setdefault((each, c, r), set()).update((lower, upper))

    def rip(self, key):
        """Take up the wiring that one job laid, keeping pins, buses and crossovers."""
        for node in sorted(self.job_nodes.pop(key, set())):
            if self.soft.get(node) != key:
                continue
            del self.soft[node]
            net = self.occupied.pop(node)
            self.routes[net].discard(node)

    def _free(self, node, net):
        return self.occupied.get(node, net) == net

    def _mirror_node(self, node):
        layer, column, row = node
        return (layer, -column, row)

    def _neighbours(self, node):
        layer, column, row = node
        if layer in (2, 4):
            yield (layer, column, row - 1), 1.0
            yield (layer, column, row + 1), 1.0
            yield (layer, column - 1, row), JOG_COST
            yield (layer, column + 1, row), JOG_COST
        else:
            cost = 1.0 if layer == 3 else 1.6
            yield (layer, column - 1, row), cost
            yield (layer, column + 1, row), cost
            yield (layer, column, row - 1), JOG_COST
            yield (layer, column, row + 1), JOG_COST
        if layer > 2:
            yield (layer - 1, column, row), 2.5
        if layer < 5:
            yield (layer + 1, column, row), 2.5

    def _inside(self, node, job):
        layer, column, row = node
        if not (-self.columns <= column <= self.columns and 1 <= row < self.rows):
            return False
        if job.mirror and (column > 0 or (column == 0 and mirror_net(job.net) != job.net)):
            return False
        if job.rows and not job.rows[0] <= row <= job.rows[1]:
            return False
        return True

    def _movable(self, node, job):
        """Whether node holds wiring of another job that a forced route may take up."""
        return job.force and self.soft.get(node) not in (None, job.key)

    def _beside(self, node):
        """The grid points on the tracks either side of node, which a parallel wire would take."""
        layer, column, row = node
        if layer in (2, 4):
            return ((layer, column - 1, row), (layer, column + 1, row))
        return ((layer, column, row - 1), (layer, column, row + 1))

    def _quiet(self, node, net):
        """Whether node keeps a quiet net and a switching net off neighbouring tracks."""
        if net in QUIET:
            return not any(self.occupied.get(n) in NOISY for n in self._beside(node))
        if net in NOISY:
            return not any(self.occupied.get(n) in QUIET for n in self._beside(node))
        return True

    def _usable(self, node, job):
        if not self._inside(node, job):
            return False
        if not self._quiet(node, job.net) or (job.mirror and node[1] != 0
                                             and not self._quiet(self._mirror_node(node), mirror_net(job.net))):
            return False
        if node in self.keepout and job.net not in self.keepout[node]:
            return False
        if not self._free(node, job.net) and not self._movable(node, job):
            return False
        if job.mirror and node[1] != 0:
            twin = self._mirror_node(node)
            return self._free(twin, mirror_net(job.net)) or self._movable(twin, job)
        return True

    def _long(self, node, net):
        """Whether the net's metal at node already runs on to a neighbour along its layer."""
        layer, column, row = node
        ends = ((layer, column, row - 1), (layer, column, row + 1), (layer, column - 1, row), (layer, column + 1, row))
        return any(self.occupied.get(end) == net for end in ends)

    def _search(self, sources, targets, job):
        """Cheapest path from any source node to any target node. A state remembers whether its node
        was entered through a via, because a piece of metal that a via enters and leaves at one grid
        point is too small, so the path must run along the layer first."""
        targets = set(targets)
        if not targets:
            return None
        tx = [t[1] for t in targets]
        ty = [t[2] for t in targets]
        box = (min(tx), max(tx), min(ty), max(ty))

        def guess(node):
            dx = max(box[0] - node[1], node[1] - box[1], 0)
            dy = max(box[2] - node[2], node[2] - box[3], 0)
            return dx + dy

        frontier = []
        came = {}
        cost = {}
        for node in sorted(sources):
            state = (node, not self._long(node, job.net))
            cost[state] = 0.0
            came[state] = None
            heapq.heappush(frontier, (guess(node), 0.0, state))
        while frontier:
            _, spent, state = heapq.heappop(frontier)
            if spent > cost.get(state, float("inf")):
                continue
            node, entered = state
            if node in targets and (not entered or self._long(node, job.net) or node[0] == 5
                                    and node not in job.pin_nodes):
                path = []
                while state is not None:
                    path.append(state[0])
                    state = came[state]
                return path[::-1]
            for nxt, step in self._neighbours(node):
                via = nxt[0] != node[0]
                if via and entered and not self._long(node, job.net):
                    continue
                if not self._usable(nxt, job):
                    continue
                owner = self.occupied.get(nxt)
                total = spent + step + (0.3 if owner != job.net and nxt[0] == 5 else 0)
                if owner not in (None, job.net):
                    total += RIP_COST
                following = (nxt, via)
                if total < cost.get(following, float("inf")):
                    cost[following] = total
                    came[following] = state
                    heapq.heappush(frontier, (total + guess(nxt), total, following))
        return None

    def _take(self, nodes, job):
        placed = [(node, job.net) for node in nodes]
        if job.mirror:
            placed += [(self._mirror_node(node), mirror_net(job.net)) for node in nodes if node[1] != 0]
        for node, net in placed:
            owner = self.occupied.get(node)
            if owner == net:
                self.routes.setdefault(net, set()).add(node)
                continue
            if owner is not None:
                key = self.soft.get(node)
                if key is None:
                    raise LayoutError(f"net {net}: {node} is fixed to {owner}")
                self.rip(key)
                job.ripped.add(key)
            self.occupied[node] = net
            self.routes.setdefault(net, set()).add(node)
            self.soft[node] = job.key
            self.job_nodes.setdefault(job.key, set()).add(node)

    def route_job(self, job):
        """Join every terminal of a job, each a set of alternative nodes, into one tree."""
        job.pin_nodes = {n for t in job.terminals for n in t if n[0] == 2}
        terminals = [set(n for n in t if self._usable(n, job)) for t in job.terminals]
        for index, t in enumerate(terminals):
            if not t:
                raise LayoutError(f"net {job.net}: terminal {index} ({job.about[index]}) has no free grid point")
        tree = set()
        # start from a terminal with one choice, so the tree begins on a fixed pin
        order = sorted(range(len(terminals)), key=lambda i: (len(terminals[i]), i))
        first = order[0]
        start = sorted(terminals[first])[0]
        tree.add(start)
        self._take([start], job)
        job.reached[first] = start
        remaining = [i for i in order[1:]]
        while remaining:
            targets = {}
            for i in remaining:
                if terminals[i] & tree:
                    targets = None
                    job.reached[i] = sorted(terminals[i] & tree)[0]
                    remaining.remove(i)
                    break
                for node in terminals[i]:
                    targets.setdefault(node, i)
            if targets is None:
                continue
            path = self._search(tree, targets, job)
            if path is None and not job.force:
                # walk over the wiring of other jobs, which is taken up and routed again
                job.force = True
                path = self._search(tree, targets, job)
                job.force = False
            if path is None:
                names = ", ".join(job.about[i] for i in remaining)
                kind = "mirrored" if job.mirror else "unmirrored"
                raise LayoutError(f"net {job.net}: the {kind} route finds no path to {names}")
            reached = targets[path[-1]]
            job.reached[reached] = path[-1]
            remaining.remove(reached)
            tree |= set(path)
            self._take(path, job)
        return tree


@dataclass
class Job:
    net: str
    terminals: list
    about: list
    mirror: bool = False
    key: tuple = None
    rows: tuple = None
    force: bool = False
    pin_nodes: set = field(default_factory=set)
    reached: dict = field(default_factory=dict)
    ripped: set = field(default_factory=set)


def _bus_rows(value):
    return list(value) if isinstance(value, list) else [value]


class Router:
    """Builds the jobs of a placed drawing and routes them in order."""

    def __init__(self, drawing):
        self.d = drawing

    def pins_by_net(self):
        core, logic = {}, {}
        for part in self.d.parts:
            target = core if part.core else logic
            for pin in part.pins:
                target.setdefault(pin.net, []).append(pin)
        return core, logic

    @staticmethod
    def pin_terminal(pin):
        return {(2, pin.column, r) for r in pin.rows}

    def bus_terminal(self, net, job_mirror):
        rows = _bus_rows(self.d.plan.buses.get(net, []))
        limit = 0 if job_mirror else self.d.columns
        return {(5, c, r) for r in rows for c in range(-self.d.columns, limit + 1)}

    def edge_terminal(self, net):
        row = self.d.rows - 1 if EDGE_PORTS[net] == "top" else 1
        return {(4, c, row) for c in range(-self.d.columns, self.d.columns + 1)}

    def jobs(self):
        """Mirrored jobs for the core's left half, then one job each that completes a net."""
        d = self.d
        core, logic = self.pins_by_net()
        low, high = d.core_rows
        edge = low - 1
        nets = sorted(set(core) | set(logic) | set(d.plan.buses))

        def priority(net):
            if net in MATCHED:
                return 0
            if net in ("sa", "sb", "tail"):
                return 1
            if net in CLOCKED:
                return 2
            if net in ("vdd", "vss"):
                return 4
            return 3

        mirrored, completing = [], []
        for net in sorted(nets, key=lambda n: (priority(n), n)):
            partner = mirror_net(net)
            bus = net in d.plan.buses and partner == net
            left = [p for p in core.get(net, []) if p.column < 0 or (p.column == 0 and partner == net)]
            if left:
                terminals = [self.pin_terminal(p) for p in left]
                about = [f"pin at column {p.column}, rows {p.rows[0]} to {p.rows[-1]}" for p in left]
                for drop in d.crossover_drops.get(net, []):
                    terminals.append(drop)
                    about.append("crossover")
                if bus:
                    # every run of a bus joins the core symmetrically, so runs meet in the core
                    for low_row, high_row in _runs(_bus_rows(d.plan.buses[net])):
                        terminals.append({n for n in self.bus_terminal(net, True) if low_row <= n[2] <= high_row})
                        about.append(f"bus at row {low_row}")
                elif logic.get(net) or logic.get(partner):
                    terminals.append({(layer, c, edge) for layer in (2, 4) for c in range(-d.columns, 1)})
                    about.append("core edge")
                elif partner == net and not any(p.column == 0 for p in left):
                    # the two halves of a net on the axis meet there
                    terminals.append({(layer, 0, r) for layer in (2, 3, 4) for r in range(low, high + 1)})
                    about.append("axis")
                mirrored.append(Job(net, terminals, about, mirror=True))
            extra = logic.get(net, [])
            terminals = [self.pin_terminal(p) for p in extra]
            about = [f"pin at column {p.column}, rows {p.rows[0]} to {p.rows[-1]}" for p in extra]
            if net in d.plan.buses and not (bus and left):
                terminals.append(self.bus_terminal(net, False))
                about.append("bus")
            if net in EDGE_PORTS:
                terminals.append(self.edge_terminal(net))
                about.append(f"{EDGE_PORTS[net]} edge")
            # unmirrored wiring stays out of the core, but for the inputs, whose partners are ports
            # of another kind
            rows = (1, edge) if extra and net not in UNMIRRORED else None
            completing.append((net, terminals, about, rows))
        return mirrored, completing

    def route(self):
        d = self.d
        d.occupied, d.routes = {}, {}
        for net, value in d.plan.buses.items():
            for row in _bus_rows(value):
                for c in range(-d.columns, d.columns + 1):
                    node = (5, c, row)
                    if node in d.occupied:
                        raise LayoutError(f"buses {d.occupied[node]} and {net} share row {row}")
                    d.occupied[node] = net
                    d.routes.setdefault(net, set()).add(node)
        d.place_crossovers()
        # each pin keeps one landing of its own
        reserved = {}
        for part in d.parts:
            for pin in part.pins:
                # the landing nearest the middle of the strip that lies outside the crossovers
                rows = sorted(pin.rows, key=lambda r: abs(r - pin.rows[len(pin.rows) // 2]))
                clear = [r for r in rows if (2, pin.column, r) not in d.keepout]
                node = (2, pin.column, (clear or rows)[0])
                owner = d.occupied.get(node)
                if owner not in (None, pin.net):
                    raise LayoutError(f"pins of {owner} and {pin.net} share a landing at {node}")
                d.occupied[node] = pin.net
                reserved[node] = pin.net
        mirrored, completing = self.jobs()
        d.soft, d.job_nodes = {}, {}
        # supplies reach every chain, so they complete first, while the rows are still open
        completing.sort(key=lambda item: item[0] not in ("vss", "vdd"))
        specs = {}
        for job in mirrored:
            job.key = ("mirrored", job.net)
            specs[job.key] = job
        for net, terminals, about, rows in completing:
            specs[("completing", net)] = (terminals, about, rows)
        order = {key: index for index, key in enumerate(specs)}
        queue = list(specs)
        rounds = 0
        while True:
            while queue:
                # mirrored jobs first, so that completions find every piece they must join
                queue.sort(key=order.get)
                key = queue.pop(0)
                kind, net = key
                if kind == "mirrored":
                    job = specs[key]
                    job = Job(job.net, job.terminals, job.about, mirror=True, key=key)
                else:
                    terminals, about, rows = specs[key]
                    pieces = self.halves(net)
                    everything = terminals + pieces
                    if len(everything) < 2:
                        continue
                    job = Job(net, everything, about + ["piece"] * len(pieces), rows=rows, key=key)
                rounds += 1
                if rounds > RIP_ROUNDS:
                    raise LayoutError(f"routing does not settle after {RIP_ROUNDS} routes; last {net}")
                d.route_job(job)
                again = set(job.ripped)
                # a net whose mirrored piece moved is completed again
                for ripped in job.ripped:
                    if ripped[0] == "mirrored":
                        for each in (ripped[1], mirror_net(ripped[1])):
                            follow = ("completing", each)
                            if follow in d.job_nodes:
                                d.rip(follow)
                                again.add(follow)
                queue += sorted(k for k in again if k not in queue and k in specs)
            ripped = self.grow_short_pieces()
            if not ripped:
                break
            queue += sorted(k for k in ripped if k not in queue and k in specs)
        # landings that no route used are given back
        for node, net in reserved.items():
            if node not in d.routes.get(net, set()):
                del d.occupied[node]
        for node in [n for n, net in d.occupied.items() if net == BLOCKED]:
            del d.occupied[node]
        if self.grow_short_pieces():
            raise LayoutError("a short piece of metal found room only by taking up a route")

    def halves(self, net):
        """Connected pieces of a net's routes so far."""
        nodes = set(self.d.routes.get(net, set()))
        pieces = []
        while nodes:
            start = nodes.pop()
            piece, stack = {start}, [start]
            while stack:
                node = stack.pop()
                for nxt, _ in self.d._neighbours(node):
                    if nxt in nodes:
                        nodes.remove(nxt)
                        piece.add(nxt)
                        stack.append(nxt)
            pieces.append(piece)
        return sorted(pieces, key=lambda p: min(p))

    def grow_short_pieces(self):
        """Lengthen each one-point piece of metal to two points, the twin of a mirrored one alike.
        Where only another net's unmirrored wiring is in the way, it is taken up; the nets taken up
        are returned to be routed again."""
        d = self.d
        ripped = set()
        for net in sorted(d.routes):
            for node in sorted(d.routes[net]):
                layer, column, row = node
                if layer < 2 or layer > 5 or d.occupied.get(node) != net:
                    continue
                step = (0, 1) if layer in (2, 4) else (1, 0)
                before = (layer, column - step[0], row - step[1])
                after = (layer, column + step[0], row + step[1])
                if d._long(node, net):
                    continue
                choices = [after, before] if layer in (2, 4) else ([before, after] if column <= 0 else [after, before])
                choices = [g for g in choices if -d.columns <= g[1] <= d.columns and 1 <= g[2] < d.rows]
                free = [g for g in choices if g not in d.occupied]
                taken = [g for g in choices if d.soft.get(g) is not None and d.occupied.get(g) != net]
                if free:
                    grow = free[0]
                elif taken:
                    grow = taken[0]
                    owner = d.soft[grow]
                    d.rip(owner)
                    ripped.add(owner)
                else:
                    raise LayoutError(f"net {net}: the piece at {node} is too short and has no room to grow")
                d.occupied[grow] = net
                d.routes[net].add(grow)
                # the growth belongs to the job that laid the piece, and leaves with it
                key = d.soft.get(node)
                if key is not None:
                    d.soft[grow] = key
                    d.job_nodes.setdefault(key, set()).add(grow)
        return ripped

def _runs(values):
    """Consecutive runs of sorted integers."""
    runs = []
    for value in sorted(values):
        if runs and value == runs[-1][1] + 1:
            runs[-1][1] = value
        else:
            runs.append([value, value])
    return runs


def draw(drawing):
    d, db = drawing, drawing.db
    half, reach = L.HALF_WIRE, L.VIA_REACH

    def box(layer, x1, y1, x2, y2):
        d.top.shapes(d.layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    for part in d.parts:
        for cell, x, y, code in part.instances:
            rotation = {"r0": db.Trans.R0, "m90": db.Trans.M90, "m0": db.Trans.M0, "r180": db.Trans.R180}[code]
            transform = db.Trans(rotation, x, y)
            d.top.insert(db.CellInstArray(cell.cell_index(), transform))
        for layer, *coordinates in part.shapes:
            box(layer, *coordinates)
    nwell = d.layout.layer(*L.NWELL)
    for _, _, polygon in d.wells():
        d.top.shapes(nwell).insert(polygon)

    # wires along each layer's direction
    for net, nodes in sorted(d.routes.items()):
        for layer in (2, 3, 4, 5):
            on = [n for n in nodes if n[0] == layer]
            if layer in (2, 4):
                for column in sorted({n[1] for n in on}):
                    for low, high in _runs(n[2] for n in on if n[1] == column):
                        x = d.x(column)
                        box(L.METAL[layer], x - half, d.y(low) - reach, x + half, d.y(high) + reach)
            else:
                for row in sorted({n[2] for n in on}):
                    if layer == 5 and net in d.plan.buses and row in _bus_rows(d.plan.buses[net]):
                        continue
                    for low, high in _runs(n[1] for n in on if n[2] == row):
                        y = d.y(row)
                        box(L.METAL[layer], d.x(low) - reach, y - half, d.x(high) + reach, y + half)
        # jogs across a layer's direction
        for layer, column, row in sorted(nodes):
            if layer in (2, 4) and (layer, column + 1, row) in nodes:
                y = d.y(row)
                box(L.METAL[layer], d.x(column) - reach, y - half, d.x(column + 1) + reach, y + half)
            if layer in (3, 5) and (layer, column, row + 1) in nodes:
                x = d.x(column)
                box(L.METAL[layer], x - half, d.y(row) - reach, x + half, d.y(row + 1) + reach)
        # vias wherever two layers of the net meet
        for layer, column, row in sorted(nodes):
            if layer < 5 and (layer + 1, column, row) in nodes:
                drawing_via(d, box, layer, column, row)

    # a Via1 on every pin whose landing carries its net; a net on one shared strip needs none
    counts = {}
    for part in d.parts:
        for pin in part.pins:
            counts[pin.net] = counts.get(pin.net, 0) + 1
    for part in d.parts:
        for pin in part.pins:
            if counts[pin.net] == 1 and pin.net not in PORTS:
                continue
            landed = [r for r in pin.rows if d.occupied.get((2, pin.column, r)) == pin.net]
            if not landed:
                raise LayoutError(f"pin of {pin.net} at column {pin.column} is not reached")
            for row in landed:
                drawing_via(d, box, 1, pin.column, row)

    # buses from edge to edge, labelled; edge ports run out on Metal4
    for net, value in sorted(d.plan.buses.items()):
        rows = _bus_rows(value)
        for number, (low, high) in enumerate(_runs(rows)):
            y1, y2 = d.y(low) - half, d.y(high) + half
            box(L.METAL[5], 0, y1, d.width, y2)
            if number == 0:
                label(d, 5, net, 0, y1, d.width, y2)
    for net, edge in EDGE_PORTS.items():
        row = d.rows - 1 if edge == "top" else 1
        ends = sorted(n for n in d.routes.get(net, set()) if n[0] == 4 and n[2] == row)
        if not ends:
            raise LayoutError(f"port {net} does not reach the {edge} edge")
        x = d.x(ends[0][1])
        if edge == "top":
            box(L.METAL[4], x - half, d.y(row), x + half, d.height)
            label(d, 4, net, x - half, d.height - 400, x + half, d.height)
        else:
            box(L.METAL[4], x - half, 0, x + half, d.y(row))
            label(d, 4, net, x - half, 0, x + half, 400)


def drawing_via(d, box, level, column, row):
    x, y, size = d.x(column), d.y(row), L.VIA_SIZE // 2
    box(L.VIA[level], x - size, y - size, x + size, y + size)


def label(d, level, net, x1, y1, x2, y2):
    d.top.shapes(d.layout.layer(*L.PIN[level])).insert(d.db.Box(x1, y1, x2, y2))
    d.top.shapes(d.layout.layer(*L.TEXT[level])).insert(
        d.db.Text(net, d.db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def build(design, floorplan=FLOORPLAN):
    drawing = CompactDrawing(design, floorplan)
    drawing.place()
    Router(drawing).route()
    draw(drawing)
    return drawing


def write_slice_gds(design, out, floorplan=FLOORPLAN):
    """Draw the slice and write it to GDS, the same bytes for the same design."""
    drawing = build(design, floorplan)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = drawing.db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    drawing.layout.write(str(out), options)
    return out
