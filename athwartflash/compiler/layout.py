"""Slice drawing with the kit's PCells."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

from athwartflash.compiler import layers as L
from athwartflash.compiler.netlist import RPPD_BENDS, RPPD_SPACE_UM, rppd_leg
from athwartflash.compiler.topology import NMOS, PMOS, PORTS, RPPD, slice_devices
from athwartflash.kit import klayout_python

# Net partners under the mirror of the core
MIRROR_NETS = {}
for _left, _right in (("ga1", "ga2"), ("gb1", "gb2"), ("pn", "pp"), ("xn", "xp"), ("outn", "outp"),
                      ("outn_b", "outp_b"), ("setn", "resetn"), ("q", "qb"), ("latch_q", "latch_qb"),
                      ("vinp", "refp"), ("vinn", "refn")):
    MIRROR_NETS[_left], MIRROR_NETS[_right] = _right, _left

# Partners whose wiring must match exactly: the comparator's inputs and inner nodes
MATCHED = {"ga1", "ga2", "gb1", "gb2", "pn", "pp", "xn", "xp", "outn", "outp", "outn_b", "outp_b"}

# Rows from the bottom up: polarity, devices from the left edge, whether the row is the left half
# of a mirrored row, and the net of its n-well where that is not vdd. A device that is its own
# mirror is drawn as two halves.
ROWS = (
    ("n", ("delay_source", "out_n", "mux_q_n", "mux_qb_n", "rq_inv_n"), False),
    ("p", ("out_p", "mux_q_p", "mux_qb_p", "rq_inv_p"), False),
    ("n", ("clk_inv_n", "delay_switch", "delay_inv1_n", "delay_inv2_n", "nand_eq_nb",
           "nand_eq_na", "eq_inv_n"), False),
    ("p", ("clk_inv_p", "delay_precharge", "delay_inv1_p", "delay_inv2_p", "nand_eq_pb", "nand_eq_pa",
           "eq_inv_p"), False),
    ("n", ("nand_q_nb", "nand_q_na", "buf1_n"), True),
    ("p", ("nand_q_pb", "nand_q_pa", "buf1_p"), True),
    ("p", ("reset_int1", "iso1_p"), True),
    ("p", ("reset_out1", "regen_p1"), True),
    ("n", ("iso1_n", "regen_n1"), True),
    ("n", ("equalizer_nn", "latch_in1", "latch_tail"), True),
    ("p", ("equalizer_pn",), True),
    ("n", ("load_n",), True),
    ("n", ("pre_a1", "tail_a"), True),
    ("n", ("pre_b1", "tail_b"), True),
    ("n", ("swap_a1_cross_n", "swap_a1_direct_n", "swap_b1_cross_n", "swap_b1_direct_n"), True),
    ("p", ("swap_a1_direct_p",), True, "ga1"),
    ("p", ("swap_a1_cross_p",), True, "ga1"),
    ("p", ("swap_b1_cross_p",), True, "gb1"),
    ("p", ("swap_b1_direct_p",), True, "gb1"),
    ("n", ("nand_dp_na", "nand_dp_nb", "drive_dn_n", "nor_cn_na", "nor_cn_nb", "drive_cp_n"), False),
    ("p", ("nand_dp_pa", "nand_dp_pb", "drive_dn_p", "nor_cn_pa", "nor_cn_pb", "drive_cp_p"), False),
)

# Nets that cross every slice of an array on Metal5, with the row whose channel carries each
BUSES = {"rq": 0, "clk": 1, "vss": 2, "vdd": 3, "bias": 12, "vinp": 14, "vinn": 16, "ri": 19}
BUS_WIDTH = {"vss": 600, "vdd": 600}
# Ports that leave the slice on a Metal4 spine through its top or bottom edge
EDGE_PORTS = {"refp": "top", "refn": "top", "y": "bottom"}

# Nets that switch near the sampling edge, kept away from the crossovers of the comparator's partners
CLOCKED = {"clk", "clkb", "eq", "eqb", "delay", "delay_b", "delay_d", "dn", "dp", "cn", "cp", "ri", "rq", "rqb"}
CROSSOVER_GAP = 2  # empty tracks between a channel's own wires and its crossovers
PARTNER_SPINE_SPACE = 3 * L.PITCH  # between the spines of two partners on one side of the axis

EDGE_MARGIN = 400  # front end kept clear of the slice sides, so slices abut
ROW_GAP = 620  # between the front-end extents of two rows (NWell space)
MIN_LENGTH = 720  # a 200 nm wire this long meets the Metal2 to Metal5 minimum area
TAP_CLEARANCE = {"n": 1000, "p": 1500}  # from a tap column to the first device column
TAP_REACH = 740  # front end of a tap beyond its column
RPPD_CLEARANCE = 600  # keeps pSD, SalBlock and EXTBlock of neighbours apart
# A well on its own net keeps half the space to a well of another net from the axis and the slice sides
WELL_HALF_SPACE = L.NWELL_SPACE_OTHER // 2


class LayoutError(Exception):
    pass


def mirror_net(net):
    return MIRROR_NETS.get(net, net)


@dataclass
class Access:
    """A Via1 landing on a pin, the foot of a Metal2 stub; y is relative to the row."""
    net: str
    x: int
    y: int


@dataclass
class Row:
    polarity: str
    names: tuple
    symmetric: bool
    well: str = None  # net of the n-well of a p row, vdd where None
    shapes: list = field(default_factory=list)      # (layer, x1, y1, x2, y2), row-relative
    instances: list = field(default_factory=list)   # (cell, x, y, mirrored), row-relative
    accesses: list = field(default_factory=list)
    nwells: list = field(default_factory=list)
    bottom: int = 0
    top: int = 0
    y: int = 0
    tracks: dict = field(default_factory=dict)      # wire -> track index in the channel above
    segments: dict = field(default_factory=dict)    # wire -> (left, right)
    joins: dict = field(default_factory=dict)       # wire -> spine columns it lands on
    track_count: int = 0
    first_track: int = 0


@dataclass
class Spine:
    net: str
    x: int
    low: int   # row index of the lowest channel, or -1 for the bottom edge
    high: int  # row index of the highest channel, or the row count for the top edge
    side: str = None  # "L" or "R" for the two spines of a net that crosses the axis


def _import_pcells(kit):
    for path in reversed(klayout_python(kit)):
        if path not in sys.path:
            sys.path.insert(0, path)
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db


def _um(nm):
    return f"{nm / 1000:g}u"


class SliceDrawing:
    """Placement, wiring and shapes of one flash_slice."""

    def __init__(self, design, rows=ROWS):
        self.design = design
        self.db = _import_pcells(design.kit)
        self.layout = self.db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("flash_slice")
        self.devices = {device.name: device for device in slice_devices()}
        self.width = round(design.pitch * 1000)
        if self.width % 10:
            raise LayoutError(f"pitch {design.pitch} um must be a multiple of 10 nm")
        self.axis = self.width // 2
        self.row_spec = rows
        self._cells = {}
        self.rows = []
        self.spines = []
        self.crossing = set()
        self.height = 0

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
        found = set()
        for shape in cell.shapes(index).each():
            if shape.is_box() or shape.is_polygon():
                b = shape.bbox()
                found.add((b.left, b.bottom, b.right, b.top))
        return sorted(found)

    # mirror partners
    def partner(self, name):
        """The device drawn at the mirror place of name, or name itself for a split device."""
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

    # one row, drawn at y = 0
    def _mos(self, row, name, x, split):
        device = self.devices[name]
        size = self.design.sizes[name]
        fingers, width = size.fingers, round(size.w * 1000)
        if split:
            if fingers % 2:
                raise LayoutError(f"{name} is split about the axis and needs an even finger count")
            fingers, width = fingers // 2, width // 2
        cell = self._pcell("nmos" if device.kind == NMOS else "pmos",
                           {"w": _um(width), "l": _um(round(size.l * 1000)), "ng": str(fingers)})
        finger = width // fingers
        strips = sorted({(b[0] + b[2]) // 2 for b in self._boxes(cell, L.METAL[1])})
        gates = sorted({(b[0], b[2]) for b in self._boxes(cell, L.GATPOLY)})
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise LayoutError(f"{name}: the PCell has {len(strips)} strips and {len(gates)} gates")
        origin = x - strips[0]
        row.instances.append((cell, origin, 0, False))
        nets = device.terminals

        # source and drain strips, reached at their top end
        for index, strip in enumerate(strips):
            sx = origin + strip
            row.accesses.append(Access(nets["s"] if index % 2 == 0 else nets["d"], sx, finger - L.VIA_REACH))
            row.shapes.append((L.METAL[1], sx - 105, finger - 290, sx + 105, finger))

        # gate bar above the active, reached one column right of the last strip
        gate_column = origin + strips[-1] + L.PITCH
        row.shapes.append((L.GATPOLY, origin + gates[0][0], finger + 180, origin + gates[-1][1], finger + 480))
        for left, right in gates:
            centre = origin + (left + right) // 2
            row.shapes.append((L.GATPOLY, min(centre - 150, origin + left), finger + 180,
                               max(centre + 150, origin + right), finger + 480))
            row.shapes.append((L.CONT, centre - 80, finger + 250, centre + 80, finger + 410))
        first = origin + (gates[0][0] + gates[0][1]) // 2
        row.shapes.append((L.METAL[1], first - 130, finger + 200, gate_column + L.VIA_REACH, finger + 460))
        row.accesses.append(Access(nets["g"], gate_column, finger + 330))

        row.bottom = min(row.bottom, -180 - (L.NWELL_ENCLOSES_P if device.kind == PMOS else 0))
        row.top = max(row.top, finger + 480, finger + L.NWELL_ENCLOSES_P)
        if device.kind == PMOS:
            row.nwells.append((origin - L.NWELL_ENCLOSES_P, -L.NWELL_ENCLOSES_P,
                               origin + strips[-1] + 150 + L.NWELL_ENCLOSES_P, finger + L.NWELL_ENCLOSES_P))
        return gate_column

    def _rppd_cell(self, name):
        size = self.design.sizes[name]
        leg = round(rppd_leg(size.w, size.l) * 1000)
        return self._pcell("rppd", {"w": _um(round(size.w * 1000)), "l": _um(leg), "b": str(RPPD_BENDS),
                                    "ps": _um(round(RPPD_SPACE_UM * 1000))})

    def _rppd_heads(self, cell, name):
        heads = self._boxes(cell, L.METAL[1])
        if len(heads) != 2:
            raise LayoutError(f"{name}: the rppd PCell has {len(heads)} heads")
        return heads

    def _rppd(self, row, name, x):
        device = self.devices[name]
        cell = self._rppd_cell(name)
        first, second = self._rppd_heads(cell, name)
        head = x + RPPD_CLEARANCE
        origin = head - (first[0] + first[2]) // 2
        row.instances.append((cell, origin, 0, False))
        nets = device.terminals
        row.accesses.append(Access(nets["plus"], head, (first[1] + first[3]) // 2))
        row.accesses.append(Access(nets["minus"], origin + (second[0] + second[2]) // 2,
                                   (second[1] + second[3]) // 2))
        bbox = cell.bbox()
        row.bottom = min(row.bottom, bbox.bottom)
        row.top = max(row.top, bbox.top)
        return x + self._span(name)

    def _tap(self, row, x):
        if row.polarity == "n":
            cell, net = self._pcell("ptap1", {"w": "1u", "l": "1u"}), "vss"
        else:
            cell, net = self._pcell("ntap1", {"w": "1u", "l": "1u"}), row.well or "vdd"
        pad = self._boxes(cell, L.METAL[1])[0]
        origin = x - (pad[0] + pad[2]) // 2
        row.instances.append((cell, origin, 0, False))
        row.accesses.append(Access(net, x, (pad[1] + pad[3]) // 2))
        bbox = cell.bbox()
        row.bottom = min(row.bottom, bbox.bottom)
        row.top = max(row.top, bbox.top)
        if row.polarity == "p":
            row.nwells.append((origin + bbox.left, bbox.bottom, origin + bbox.right, bbox.top))

    def _span(self, name, split=False):
        """Distance from a device's first access column to its last."""
        size = self.design.sizes[name]
        if self.devices[name].kind == RPPD:
            cell = self._rppd_cell(name)
            first = self._rppd_heads(cell, name)[0]
            return cell.bbox().right - (first[0] + first[2]) // 2 + 2 * RPPD_CLEARANCE
        fingers = size.fingers // 2 if split else size.fingers
        return fingers * (round(size.l * 1000) + 380) + L.PITCH

    def _mirror_row(self, row):
        """Add the mirror image of everything drawn so far in a row."""
        w = self.width
        row.shapes += [(layer, w - x2, y1, w - x1, y2) for layer, x1, y1, x2, y2 in list(row.shapes)]
        row.instances += [(cell, w - x, y, True) for cell, x, y, _ in list(row.instances)]
        row.accesses += [Access(mirror_net(a.net), w - a.x, a.y) for a in list(row.accesses)]
        row.nwells += [(w - x2, y1, w - x1, y2) for x1, y1, x2, y2 in list(row.nwells)]

    def place(self):
        """Build every row at y = 0."""
        self.rows = []
        for polarity, names, symmetric, *well in self.row_spec:
            row = Row(polarity, names, symmetric, well[0] if well else None)
            if row.well and (polarity != "p" or not symmetric or mirror_net(row.well) == row.well):
                raise LayoutError(f"row of {names[0]}: a well of its own needs a mirrored p row on a mirrored net")
            splits = [symmetric and self.partner(name) == name for name in names]
            inner = sum(self._span(n, s) for n, s in zip(names, splits)) + L.PITCH * (len(names) - 1)
            span = TAP_REACH + TAP_CLEARANCE[polarity] + inner
            if symmetric:
                # the last gate column of the half stays a column short of the axis; a well of its
                # own stays clear of its mirror and of the next slice's well by the space between nets
                margin = WELL_HALF_SPACE if row.well else EDGE_MARGIN
                inside = WELL_HALF_SPACE if row.well else L.PITCH // 2
                x = self.axis - inside - inner
                x -= x % 10
                if x - TAP_CLEARANCE[polarity] - TAP_REACH < margin:
                    raise LayoutError(f"row of {names[0]}: the half needs {span + inside + margin} nm, "
                                      f"the half pitch is {self.axis} nm")
            else:
                if span + 2 * EDGE_MARGIN > self.width:
                    raise LayoutError(f"row of {names[0]}: needs {span + 2 * EDGE_MARGIN} nm, "
                                      f"the pitch is {self.width} nm")
                x = EDGE_MARGIN + TAP_REACH + TAP_CLEARANCE[polarity]
            self._tap(row, x - TAP_CLEARANCE[polarity])
            for name, split in zip(names, splits):
                if self.devices[name].kind == RPPD:
                    last = self._rppd(row, name, x)
                else:
                    last = self._mos(row, name, x, split)
                x = last + L.PITCH
            if symmetric:
                self._mirror_row(row)
            columns = sorted(access.x for access in row.accesses)
            for left, right in zip(columns, columns[1:]):
                if right - left < L.PITCH:
                    raise LayoutError(f"row of {names[0]}: access columns {left} and {right} are too close")
            self.rows.append(row)
        # every device once, a split device as its two halves
        drawn = {}
        for row in self.rows:
            for name in row.names:
                for placed in ({name, self.partner(name)} if row.symmetric else {name}):
                    drawn[placed] = drawn.get(placed, 0) + 1
        for name in self.devices:
            if drawn.get(name, 0) != 1:
                raise LayoutError(f"device {name} is drawn {drawn.get(name, 0)} times")

    # wiring in row-index space
    def _columns(self):
        low, high = EDGE_MARGIN + L.PITCH, self.width - EDGE_MARGIN - L.PITCH
        reach = (self.axis - low) // L.PITCH
        return [self.axis + k * L.PITCH for k in range(-reach, reach + 1) if low <= self.axis + k * L.PITCH <= high]

    def _side(self, x):
        return "L" if x < self.axis else "R"

    def _key(self, row, net, x):
        """Wire that a pin joins: a crossing net of a mirrored row has one wire on each side."""
        if row.symmetric and net in self.crossing:
            return (net, self._side(x))
        return (net, None)

    def route(self):
        rows = self.rows
        present = {}
        for index, row in enumerate(rows):
            for access in row.accesses:
                present.setdefault(access.net, set()).add(index)
        for net in list(BUSES) + list(EDGE_PORTS):
            if net not in present:
                raise LayoutError(f"port {net} has no pin in the slice")
        for port in PORTS:
            if port not in BUSES and port not in EDGE_PORTS:
                raise LayoutError(f"port {port} has neither a bus nor an edge")

        # spine intervals in channel indices
        wanted = {}
        for net in sorted(present):
            channels = set(present[net])
            if net in BUSES:
                channels.add(BUSES[net])
            low, high = min(channels), max(channels)
            if EDGE_PORTS.get(net) == "top":
                high = len(rows)
            if EDGE_PORTS.get(net) == "bottom":
                low = -1
            if low == high and net not in BUSES:
                continue
            wanted[net] = (low, high)
        core = {index for index, row in enumerate(rows) if row.symmetric}
        for net, (low, high) in wanted.items():
            symmetric_net = mirror_net(net) != net or any(rows[i].symmetric for i in present[net])
            crosses = core & set(range(max(low, 0), min(high, len(rows) - 1) + 1))
            if crosses and not symmetric_net:
                raise LayoutError(f"net {net} would climb through the mirrored core on one side only")

        # partners that reach over the axis in a mirrored row
        self.crossing = set()
        for row in rows:
            if not row.symmetric:
                continue
            sides = {}
            for access in row.accesses:
                sides.setdefault(access.net, set()).add(self._side(access.x))
            for net, found in sides.items():
                if len(found) == 2 and mirror_net(net) != net:
                    self.crossing |= {net, mirror_net(net)}
        for net in self.crossing:
            if net not in wanted:
                raise LayoutError(f"net {net} crosses the axis but has no spine")

        columns = self._columns()
        used = {column: [] for column in columns}

        def free(column, low, high):
            return all(high < a or low > b for a, b in used[column])

        def take(net, column, low, high, side=None, reserve=None):
            used[column].append(reserve or (low, high))
            self.spines.append(Spine(net, column, low, high, side))

        def median(net):
            xs = sorted(a.x for row in rows for a in row.accesses if a.net == net)
            return xs[len(xs) // 2]

        order = sorted(wanted, key=lambda n: (n not in self.crossing, -(wanted[n][1] - wanted[n][0]), n))
        self.spines = []
        done = set()
        left_columns = [c for c in columns if c < self.axis]
        for net in order:
            if net in done:
                continue
            low, high = wanted[net]
            partner = mirror_net(net)
            in_core = any(rows[i].symmetric for i in present[net])
            if net in self.crossing:
                # four columns: each net keeps a spine on each side
                partner_low, partner_high = wanted[partner]
                # a spine is drawn as far as its mirror, so each column holds both spans
                both = (min(low, partner_low), max(high, partner_high))
                placed = False
                for column in sorted(left_columns, key=lambda c: (abs(c - (self.axis - 2 * L.PITCH)), -c)):
                    for other in sorted(left_columns, key=lambda c: (abs(c - column), -c)):
                        # partners' spines run side by side over many rows, so they keep apart
                        if abs(other - column) < PARTNER_SPINE_SPACE:
                            continue
                        # net: column (left) and mirror of other (right); partner: the mirrors
                        spots = (column, self.width - other, self.width - column, other)
                        if all(free(c, *both) for c in spots):
                            take(net, column, low, high, "L", both)
                            take(net, self.width - other, low, high, "R", both)
                            take(partner, self.width - column, partner_low, partner_high, "R", both)
                            take(partner, other, partner_low, partner_high, "L", both)
                            placed = True
                            break
                    if placed:
                        break
                if not placed:
                    raise LayoutError(f"no four free Metal4 columns for {net} and {partner}")
                done |= {net, partner}
            elif partner != net or in_core:
                if partner != net and partner not in wanted:
                    raise LayoutError(f"net {net} climbs and its mirror {partner} does not")
                if partner != net and median(net) > self.axis:
                    net, partner = partner, net
                low, high = wanted[net]
                # port nets leave by different ways, so partners may span different rows
                partner_low, partner_high = wanted[partner]
                both = (min(low, partner_low), max(high, partner_high))
                centre = median(net)
                target = min(centre, self.width - centre)
                choices = [c for c in columns if c <= self.axis]
                for column in sorted(choices, key=lambda c: (abs(c - target), -c)):
                    mirror = self.width - column
                    if column == mirror and partner != net:
                        continue
                    if free(column, *both) and free(mirror, *both):
                        take(net, column, low, high, reserve=both)
                        if mirror != column:
                            take(partner, mirror, partner_low, partner_high, reserve=both)
                        break
                else:
                    raise LayoutError(f"no free mirrored Metal4 columns for net {net}")
                done |= {net, partner}
            else:
                centre = median(net)
                for column in sorted(columns, key=lambda c: (abs(c - centre), c)):
                    if free(column, low, high):
                        take(net, column, low, high)
                        break
                else:
                    raise LayoutError(f"no free Metal4 column for net {net}")
                done.add(net)

        # crossovers: each crossing pair joins its two sides in two channels, taking the lower
        # track in one and the upper in the other, so both nets see the same wiring. A clocked wire
        # near one crossover and not the other gives the comparator an offset, so quiet channels
        # come first.
        crossovers = {index: [] for index in range(len(rows))}
        for net in sorted(self.crossing):
            partner = mirror_net(net)
            if net > partner:
                continue
            low, high = wanted[net]
            candidates = [i for i in range(max(low, 0), min(high, len(rows) - 1) + 1) if rows[i].symmetric]
            quiet = [i for i in candidates if not any(a.net in CLOCKED for a in rows[i].accesses)
                     and not any(BUSES[bus] == i for bus in BUSES if bus in CLOCKED)]
            channels = sorted((quiet + [i for i in candidates if i not in quiet])[:2])
            if len(channels) < 2:
                raise LayoutError(f"{net} crosses the axis in fewer than two mirrored rows")
            crossovers[channels[0]].append((net, partner))
            crossovers[channels[1]].append((partner, net))

        def spines_of(net, index, side=None):
            return [spine.x for spine in self.spines if spine.net == net and spine.low <= index <= spine.high
                    and (side is None or spine.side == side)]

        for index, row in enumerate(rows):
            points, joins = {}, {}
            for access in row.accesses:
                key = self._key(row, access.net, access.x)
                points.setdefault(key, []).append(access.x)
            for key in points:
                net, side = key
                joins[key] = spines_of(net, index, side)
                if not row.symmetric and len(joins[key]) > 1:
                    nearest = min(joins[key], key=lambda x: min(abs(x - p) for p in points[key]))
                    joins[key] = [nearest]
                points[key] = points[key] + joins[key]
            row.segments, row.tracks, row.joins = {}, {}, {}
            occupied = []

            def fits(track, span):
                return all(span[1] + L.MN_SPACE <= a or span[0] >= b + L.MN_SPACE for a, b in occupied[track])

            def interval(xs):
                left, right = min(xs) - L.VIA_REACH, max(xs) + L.VIA_REACH
                # lengthen a short wire away from the axis, so it keeps clear of its mirror
                if right - left < MIN_LENGTH:
                    if right <= self.axis:
                        left = right - MIN_LENGTH
                    elif left >= self.axis:
                        right = left + MIN_LENGTH
                    else:
                        middle = (left + right) // 20 * 10
                        left, right = middle - MIN_LENGTH // 2, middle + MIN_LENGTH // 2
                return left, right

            intervals = {key: interval(xs) for key, xs in points.items()}
            # clocked wires take the lowest tracks, farthest from the crossovers
            for key in sorted(intervals, key=lambda k: (k[0] not in CLOCKED, intervals[k][0], k[0], k[1] or "")):
                if key in row.tracks:
                    continue
                group = [key]
                mirror = (mirror_net(key[0]), {"L": "R", "R": "L", None: None}[key[1]])
                if row.symmetric and mirror != key:
                    if mirror not in intervals:
                        raise LayoutError(f"row of {row.names[0]}: {key[0]} has no mirror wire")
                    group.append(mirror)
                spans = [intervals[k] for k in group]
                if len(spans) == 2 and not (spans[0][1] + L.MN_SPACE <= spans[1][0]
                                            or spans[1][1] + L.MN_SPACE <= spans[0][0]):
                    if key[0] in MATCHED:
                        raise LayoutError(f"row of {row.names[0]}: {key[0]} and its mirror overlap")
                    group, spans = [key], spans[:1]
                track = 0
                while True:
                    if track == len(occupied):
                        occupied.append([])
                    if all(fits(track, span) for span in spans):
                        break
                    track += 1
                for k, span in zip(group, spans):
                    occupied[track].append(span)
                    row.tracks[k], row.segments[k], row.joins[k] = track, span, joins[k]
            # empty tracks keep the crossovers from coupling to one side of the row's wires
            count = len(occupied) + (CROSSOVER_GAP if crossovers[index] else 0)
            for lower, upper in crossovers[index]:
                for offset, net in enumerate((lower, upper)):
                    xs = [spines_of(net, index, "L")[0], spines_of(net, index, "R")[0]]
                    key = (net, "X")
                    row.tracks[key], row.segments[key], row.joins[key] = count + offset, interval(xs), xs
                count += 2
            row.track_count = count

    def stack(self):
        """Fix the height of every row and channel, bottom up."""
        previous = None
        for row in self.rows:
            lowest_access = min(access.y for access in row.accesses)
            if previous is None:
                row.y = max(EDGE_MARGIN - row.bottom, L.PITCH - lowest_access)
            else:
                top_track = previous.first_track + (previous.track_count - 1) * L.PITCH
                gap = ROW_GAP
                if previous.polarity == row.polarity == "p" and previous.well != row.well:
                    gap = L.NWELL_SPACE_OTHER
                row.y = max(previous.y + previous.top + gap - row.bottom,
                            top_track + L.PITCH - lowest_access)
            row.y = -(-row.y // 10) * 10
            highest_access = max(access.y for access in row.accesses)
            row.first_track = row.y + highest_access + L.PITCH
            previous = row
        top_track = previous.first_track + max(previous.track_count - 1, 0) * L.PITCH
        self.height = max(top_track + L.PITCH, previous.y + previous.top + EDGE_MARGIN)
        self.height = -(-self.height // L.PITCH) * L.PITCH

    # shapes
    def _box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(self.db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def _via(self, level, x, y):
        half = L.VIA_SIZE // 2
        self._box(L.VIA[level], x - half, y - half, x + half, y + half)

    def _label(self, level, net, x1, y1, x2, y2):
        self._box(L.PIN[level], x1, y1, x2, y2)
        index = self.layout.layer(*L.TEXT[level])
        self.top.shapes(index).insert(self.db.Text(net, self.db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))

    def _track_y(self, row, key):
        return row.first_track + row.tracks[key] * L.PITCH

    def bus_y(self, net):
        row = self.rows[BUSES[net]]
        return row.first_track + max(row.track_count, 1) * L.PITCH // 2 // 10 * 10

    def wells(self):
        """Every n-well with the net of its tap, in slice coordinates: one across a vdd row, and one a
        side where the well takes the row's own net."""
        found = []
        for row in self.rows:
            sides = [("vdd", row.nwells)]
            if row.well:
                sides = [(row.well, [w for w in row.nwells if w[2] <= self.axis]),
                         (mirror_net(row.well), [w for w in row.nwells if w[0] >= self.axis])]
            for net, boxes in sides:
                if boxes:
                    found.append((net, (min(w[0] for w in boxes), min(w[1] for w in boxes) + row.y,
                                        max(w[2] for w in boxes), max(w[3] for w in boxes) + row.y)))
        return found

    def draw(self):
        db = self.db
        half, reach = L.HALF_WIRE, L.VIA_REACH
        landings = {}
        for row in self.rows:
            for cell, x, y, mirrored in row.instances:
                transform = db.Trans(db.Trans.M90, x, y + row.y) if mirrored else db.Trans(x, y + row.y)
                self.top.insert(db.CellInstArray(cell.cell_index(), transform))
            for layer, x1, y1, x2, y2 in row.shapes:
                self._box(layer, x1, y1 + row.y, x2, y2 + row.y)
            for access in row.accesses:
                foot, head = access.y + row.y, self._track_y(row, self._key(row, access.net, access.x))
                self._via(1, access.x, foot)
                self._box(L.METAL[2], access.x - half, foot - reach, access.x + half, head + reach)
                self._via(2, access.x, head)
            for key, (left, right) in row.segments.items():
                y = self._track_y(row, key)
                self._box(L.METAL[3], left, y - half, right, y + half)
                for x in row.joins[key]:
                    self._via(3, x, y)
                    landings.setdefault((key[0], x), []).append(y)

        labelled = set()
        for _, box in self.wells():
            self._box(L.NWELL, *box)

        for spine in self.spines:
            # a spine runs as far as its mirror image, so partners see the same Metal4
            points = landings.get((spine.net, spine.x), []) + landings.get(
                (mirror_net(spine.net), self.width - spine.x), [])
            if spine.net in BUSES:
                self._via(4, spine.x, self.bus_y(spine.net))
                points.append(self.bus_y(spine.net))
            if not points:
                raise LayoutError(f"spine of {spine.net} connects to nothing")
            low, high = min(points) - reach, max(points) + reach
            if high - low < MIN_LENGTH:
                middle = (low + high) // 20 * 10
                low, high = middle - MIN_LENGTH // 2, middle + MIN_LENGTH // 2
            if spine.low == -1:
                low = 0
            if spine.high == len(self.rows):
                high = self.height
            self._box(L.METAL[4], spine.x - half, low, spine.x + half, high)
            # label a port once, on the first of its spines
            edge = EDGE_PORTS.get(spine.net) if spine.net not in labelled else None
            labelled.add(spine.net)
            if edge == "top":
                self._label(4, spine.net, spine.x - half, high - 400, spine.x + half, high)
            elif edge == "bottom":
                self._label(4, spine.net, spine.x - half, 0, spine.x + half, 400)

        for net in BUSES:
            y, width = self.bus_y(net), BUS_WIDTH.get(net, L.MN_WIDTH)
            self._box(L.METAL[5], 0, y - width // 2, self.width, y + width // 2)
            self._label(5, net, 0, y - width // 2, self.width, y + width // 2)

    def build(self):
        self.place()
        self.route()
        self.stack()
        self.draw()
        return self


def write_slice_gds(design, out):
    """Draw the slice and write it to GDS, the same bytes for the same design."""
    drawing = SliceDrawing(design).build()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = drawing.db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    drawing.layout.write(str(out), options)
    return out
