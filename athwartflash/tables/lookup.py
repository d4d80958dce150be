"""Interpolating lookup in the gm/ID tables."""

import json
import math
import numbers
from pathlib import Path

import numpy

from athwartflash.tables.columns import TableError
from athwartflash.tables.sweep import OUTPUTS, diffusion

AXES = ("lengths_um", "vsb", "vds", "vgs")
DERIVED = {
    "id_w": "drain current per width, A/um",
    "gm_id": "gm/ID, 1/V",
    "gm_gds": "intrinsic gain gm/gds",
    "ft": "transit frequency gm / (2 pi Cgg) with overlaps, Hz",
    "cgg_w": "gate capacitance per width with overlaps, F/um",
    "cgg_total": "gate capacitance with overlaps, F",
    "cgs_total": "gate-source capacitance with overlap, F",
    "cgd_total": "gate-drain capacitance with overlap, F",
}
TERMINALS = {"drain": ("ad", "pd"), "source": ("as", "ps")}
PARTS = ("bot", "sti", "gat")
SAME = 1e-6  # relative, for junction samples that must agree


class OutsideTable(TableError):
    pass


def bracket(axis, value, name, unit):
    """Lower index and weight of value on an increasing axis; a point outside is refused."""
    low, high = axis[0], axis[-1]
    if not math.isfinite(value) or value < low - 1e-12 or value > high + 1e-12:
        raise OutsideTable(f"{name} {value:g}{unit} is outside the table ({low:g} to {high:g}{unit})")
    if len(axis) == 1:
        return 0, 0.0
    index = min(max(int(numpy.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, min(max(weight, 0.0), 1.0)


class Table:
    """One device's table at every corner and temperature."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no table; run make tables")
        try:
            with numpy.load(path) as data:
                arrays = {key: data[key] for key in data.files}
        except (OSError, ValueError) as error:
            raise TableError(f"{path}: not a table ({error})") from None
        missing = [key for key in ("corners", "temps", "width_um", "geometry", *AXES, *OUTPUTS) if key not in arrays]
        if missing:
            raise TableError(f"{path}: no {', '.join(missing)}")
        self.path = path
        self.device = path.stem
        self.corners = [str(corner) for corner in arrays["corners"]]
        self.temps = [float(temp) for temp in arrays["temps"]]
        self.width_um = float(arrays["width_um"])
        self.axes = {axis: numpy.asarray(arrays[axis], dtype=float) for axis in AXES}
        shape = (len(self.corners), len(self.temps), *(len(self.axes[axis]) for axis in AXES))
        for output in OUTPUTS:
            if arrays[output].shape != shape:
                raise TableError(f"{path}: {output} has shape {arrays[output].shape}, expected {shape}")
            if not numpy.all(numpy.isfinite(arrays[output])):
                raise TableError(f"{path}: {output} holds a value that is not a finite number")
        for axis in AXES:
            if numpy.any(numpy.diff(self.axes[axis]) <= 0):
                raise TableError(f"{path}: {axis} does not increase")
        self.raw = {output: arrays[output] for output in OUTPUTS}

        # read the kit's diffusion expressions and try them on the swept device
        try:
            self.geometry = json.loads(str(arrays["geometry"]))
            diffusion(self.geometry, self.width_um, 1)
        except (ValueError, TypeError, KeyError, IndexError) as error:
            raise TableError(f"{path}: geometry is not the kit's diffusion expressions ({error})") from None
        except TableError as error:
            raise TableError(f"{path}: {error}") from None
        self._junctions = {}

    # quantities on the grid
    def grid(self, name):
        raw = self.raw
        with numpy.errstate(divide="ignore", invalid="ignore"):
            if name in raw:
                return raw[name]
            if name == "cgg_total":
                return raw["cgg"] + raw["cgsol"] + raw["cgdol"]
            if name == "cgs_total":
                return raw["cgs"] + raw["cgsol"]
            if name == "cgd_total":
                return raw["cgd"] + raw["cgdol"]
            if name == "id_w":
                return raw["ids"] / self.width_um
            if name == "gm_id":
                return raw["gm"] / raw["ids"]
            if name == "gm_gds":
                return raw["gm"] / raw["gds"]
            if name == "ft":
                return raw["gm"] / (2 * math.pi * self.grid("cgg_total"))
            if name == "cgg_w":
                return self.grid("cgg_total") / self.width_um
        raise TableError(f"unknown quantity '{name}'; known: {', '.join([*OUTPUTS, *DERIVED])}")

    def slot(self, corner, temp):
        if corner not in self.corners:
            raise OutsideTable(f"corner '{corner}' is not in the table ({', '.join(self.corners)})")
        matches = [t for t, value in enumerate(self.temps) if abs(value - temp) < 1e-9]
        if not matches:
            raise OutsideTable(f"temperature {temp:g} C is not in the table "
                               f"({', '.join(f'{value:g}' for value in self.temps)})")
        return self.corners.index(corner), matches[0]

    def junction_curves(self, corner, temp):
        """Reverse bias and the swept device's junction capacitance per bottom area, STI-edge length and
        gate-edge length (F/m2, F/m, F/m), with the gate-edge length of a finger less its drawn width (m)."""
        slot = self.slot(corner, temp)
        if slot in self._junctions:
            return self._junctions[slot]
        unit = diffusion(self.geometry, self.width_um, 1)
        offset = float(self.raw["weff"][slot][0, 0, 0, 0]) - self.width_um * 1e-6

        # require every length and gate voltage to give the same junctions
        for output in ("weff", *(f"cj{side}{part}" for side in "ds" for part in PARTS)):
            values = self.raw[output][slot]
            first = values[:1, :, :, :1]
            if not numpy.all(numpy.abs(values - first) <= SAME * numpy.abs(first)):
                raise TableError(f"{self.path}: {output} changes with length or gate voltage at {corner} {temp:g} C")

        # gather the drain at vds + vsb and the source at vsb
        edge = self.width_um * 1e-6 + offset
        samples = {}
        for side, (area, perimeter) in (("d", TERMINALS["drain"]), ("s", TERMINALS["source"])):
            lengths = (unit[area], unit[perimeter] - edge, edge)
            for j, vsb in enumerate(self.axes["vsb"]):
                for k, vds in enumerate(self.axes["vds"]):
                    reverse = round(vsb + vds if side == "d" else vsb, 9)
                    parts = [self.raw[f"cj{side}{part}"][slot][0, j, k, 0] / size for part, size in zip(PARTS, lengths)]
                    samples.setdefault(reverse, []).append(parts)

        # merge the samples at one reverse bias, which must agree
        voltages = numpy.array(sorted(samples))
        densities = numpy.empty((len(PARTS), len(voltages)))
        for index, reverse in enumerate(voltages):
            group = numpy.array(samples[reverse])
            if numpy.any(numpy.abs(group - group[0]) > SAME * numpy.abs(group[0])):
                raise TableError(f"{self.path}: junctions at {reverse:g} V reverse bias disagree "
                                 f"at {corner} {temp:g} C")
            densities[:, index] = group[0]
        self._junctions[slot] = (voltages, densities, offset)
        return self._junctions[slot]

    def curve(self, name, corner="tt", temp=27, l=0.13, vds=0.6, vsb=0.0):
        """A quantity against the gate voltage, interpolated in length (on log L), drain and bulk bias."""
        c, t = self.slot(corner, temp)
        values = self.grid(name)[c, t]
        lengths = self.axes["lengths_um"]
        bracket(lengths, l, "length", " um")
        steps = [bracket(numpy.log(lengths), math.log(l), "length", " um"),
                 bracket(self.axes["vsb"], vsb, "vsb", " V"),
                 bracket(self.axes["vds"], vds, "vds", " V")]
        result = numpy.zeros(len(self.axes["vgs"]))
        for corner_bits in numpy.ndindex(2, 2, 2):
            weight = 1.0
            index = []
            for bit, (low, fraction) in zip(corner_bits, steps):
                weight *= fraction if bit else 1.0 - fraction
                index.append(min(low + bit, values.shape[len(index)] - 1))
            if weight:
                result += weight * values[tuple(index)]
        return result

    def look(self, name, corner="tt", temp=27, l=0.13, vds=0.6, vsb=0.0, vgs=None, gm_id=None):
        """A quantity at one bias, given either the gate voltage or gm/ID."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        gates = self.axes["vgs"]
        if gm_id is not None:
            vgs = self.gate_for(gm_id, corner, temp, l, vds, vsb)
        index, fraction = bracket(gates, vgs, "vgs", " V")
        values = self.curve(name, corner, temp, l, vds, vsb)
        upper = values[min(index + 1, len(values) - 1)]
        return float(values[index] + fraction * (upper - values[index]))

    def gate_for(self, gm_id, corner="tt", temp=27, l=0.13, vds=0.6, vsb=0.0):
        """Gate voltage that gives gm_id, on the branch from the weak-inversion peak up."""
        ratio = self.curve("gm_id", corner, temp, l, vds, vsb)
        gates = self.axes["vgs"]
        usable = numpy.isfinite(ratio)
        start = int(numpy.argmax(numpy.where(usable, ratio, -numpy.inf)))
        branch, branch_gates = ratio[start:], gates[start:]
        if len(branch) < 2 or numpy.any(numpy.diff(branch) >= 0):
            raise TableError(f"{self.path}: gm/ID does not fall steadily above its peak at "
                             f"{corner} {temp:g} C, L {l:g} um")
        if not math.isfinite(gm_id) or gm_id > branch[0] or gm_id < branch[-1]:
            raise OutsideTable(f"gm/ID {gm_id:g} /V is outside the table ({branch[-1]:.3g} to {branch[0]:.3g} /V "
                               f"at {corner} {temp:g} C, L {l:g} um, vds {vds:g} V, vsb {vsb:g} V)")
        return float(numpy.interp(gm_id, branch[::-1], branch_gates[::-1]))


def load(root, device):
    return Table(Path(root) / f"{device}.npz")


def junction_parts(table, corner, temp, w_um, ng, v_reverse, terminal="drain"):
    """Bottom, STI-edge and gate-edge junction capacitance (F) of one terminal of a device of w_um in ng
    fingers at a reverse bias, scaled from the swept device by the kit's diffusion geometry."""
    if terminal not in TERMINALS:
        raise TableError(f"unknown terminal '{terminal}'; known: {', '.join(TERMINALS)}")
    if isinstance(w_um, bool) or not isinstance(w_um, numbers.Real) or not math.isfinite(w_um) or w_um <= 0:
        raise TableError(f"width {w_um!r} um is not a width")
    if isinstance(ng, bool) or not isinstance(ng, numbers.Real) or not math.isfinite(ng) or ng < 1 or ng != int(ng):
        raise TableError(f"{ng!r} is not a number of fingers")
    voltages, densities, offset = table.junction_curves(corner, temp)
    index, fraction = bracket(voltages, v_reverse, "reverse bias", " V")
    upper = min(index + 1, len(voltages) - 1)
    density = densities[:, index] + fraction * (densities[:, upper] - densities[:, index])

    # take the gate edges as the model does, every finger's width plus the swept finger's offset
    found = diffusion(table.geometry, w_um, int(ng))
    area, perimeter = (found[name] for name in TERMINALS[terminal])
    gate_edge = w_um * 1e-6 + int(ng) * offset
    sti_edge = perimeter - gate_edge
    if sti_edge < 0:
        raise TableError(f"w {w_um:g} um in {int(ng)} fingers leaves the {terminal} a negative STI edge")
    return dict(zip(PARTS, (float(value) for value in density * (area, sti_edge, gate_edge))))


def junction_cap(table, corner, temp, w_um, ng, v_reverse, terminal="drain"):
    """Junction capacitance (F) of the drain or source of a device of w_um in ng fingers and any length, at a
    reverse bias between that terminal and the bulk."""
    return sum(junction_parts(table, corner, temp, w_um, ng, v_reverse, terminal).values())
