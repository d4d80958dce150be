"""Device figures from the tables, cached for the sizer's searches."""

import math
from functools import lru_cache
from pathlib import Path

import numpy

from athwartflash.compiler.topology import NMOS, PMOS
from athwartflash.sizer.inputs import SizerError
from athwartflash.tables import lookup, passive, switch
from athwartflash.tables.columns import TableError
from athwartflash.tables.mismatch import load_fit

VDS_RANGE = (0.1, 1.2)
VSB_RANGE = (0.0, 0.6)


def clamp(value, bounds):
    return min(max(value, bounds[0]), bounds[1])


class Kit:
    """The tables of one build, read once."""

    def __init__(self, root):
        root = Path(root)
        try:
            self.mos = {kind: lookup.load(root, kind) for kind in (NMOS, PMOS)}
            fit = load_fit(root / "pelgrom.json")
            self.switch = switch.load(root / switch.TABLE)
            self.rppd = passive.load_rppd(root / passive.RPPD_TABLE)
            self.well = passive.load_well(root / passive.WELL_TABLE)
        except TableError as error:
            raise SizerError(str(error)) from None
        self.root = root
        self.pelgrom = {}
        for kind in (NMOS, PMOS):
            if kind not in fit:
                raise SizerError(f"{root / 'pelgrom.json'}: no fit of {kind}")
            # the fit gives the sigma of a pair's difference
            self.pelgrom[kind] = (fit[kind]["a_vt_mv_um"] * 1e-9, fit[kind]["a_beta_pct_um"] * 1e-8)
        self._curves = {}
        self._junctions = {}
        self._gates = {}
        self.memo = {}  # operating points that the equations solve, by their inputs

    # gm/ID tables
    def curve(self, name, kind, condition, l, vds, vsb):
        """One quantity against the gate voltage, per um of width; drain and bulk bias held to the table."""
        key = (name, kind, condition.process, condition.temp, round(l, 4),
               round(clamp(vds, VDS_RANGE), 3), round(clamp(vsb, VSB_RANGE), 3))
        if key not in self._curves:
            table = self.mos[kind]
            try:
                values = table.curve(name, condition.process, condition.temp, l, key[5], key[6])
            except TableError as error:
                raise SizerError(f"{kind}: {error}") from None
            self._curves[key] = values / (table.width_um if name in ("ids", "gm", "gds", "cgg", "cgs", "cgd",
                                                                      "cgsol", "cgdol", "cgg_total",
                                                                      "cgs_total", "cgd_total") else 1.0)
        return self._curves[key]

    def look(self, name, kind, condition, l, vgs, vds, vsb=0.0):
        gates = self.mos[kind].axes["vgs"]
        if not gates[0] <= vgs <= gates[-1]:
            raise SizerError(f"{kind}: gate voltage {vgs:.3f} V is outside the table")
        return float(numpy.interp(vgs, gates, self.curve(name, kind, condition, l, vds, vsb)))

    def gate_for(self, kind, condition, l, vds, vsb, current_per_um):
        """Gate voltage at which one um of width carries current_per_um."""
        key = (kind, condition, round(l, 4), round(clamp(vds, VDS_RANGE), 3), round(clamp(vsb, VSB_RANGE), 3),
               float(f"{current_per_um:.6g}"))
        if key not in self._gates:
            self._gates[key] = self._gate_for(kind, condition, l, vds, vsb, current_per_um)
        return self._gates[key]

    def _gate_for(self, kind, condition, l, vds, vsb, current_per_um):
        gates = self.mos[kind].axes["vgs"]
        currents = self.curve("ids", kind, condition, l, vds, vsb)
        usable = currents > 0
        logs = numpy.log(currents[usable])
        if numpy.any(numpy.diff(logs) <= 0):
            # keep the rising part only, the leakage floor can wobble
            start = int(numpy.argmax(numpy.diff(logs) > 0))
            logs, kept = logs[start:], gates[usable][start:]
        else:
            kept = gates[usable]
        target = math.log(current_per_um)
        if not logs[0] <= target <= logs[-1]:
            raise SizerError(f"{kind}: {current_per_um * 1e6:.3g} uA/um lies outside the table at "
                             f"{condition.describe()}, L {l:g} um")
        return float(numpy.interp(target, logs, kept))

    # junctions and switches
    def junction(self, kind, condition, w, fingers, reverse, terminal="drain"):
        """Junction capacitance of a drain or source at a reverse bias, held to the table's range."""
        voltages = self.mos[kind].junction_curves(condition.process, condition.temp)[0]
        bias = round(clamp(reverse, (float(voltages[0]), float(voltages[-1]))), 3)
        key = (kind, condition.process, condition.temp, w, fingers, bias, terminal)
        if key not in self._junctions:
            self._junctions[key] = self._passive(lookup.junction_cap, self.mos[kind], condition.process,
                                                 condition.temp, w, fingers, bias, terminal)
        return self._junctions[key]

    def switch_ohm(self, condition, level, nmos, pmos, own_well=False):
        """On-resistance of a transmission gate of nmos and pmos um at a signal level."""
        conductance = self._passive(switch.conductance, self.switch, condition.name, level, nmos, pmos, own_well)
        return 1 / conductance

    # resistors and wells
    def rppd_ohm(self, condition, w, l):
        return self._passive(passive.resistance, self.rppd, condition.resistors, condition.temp, w, l)

    def rppd_cap(self, condition, w, l):
        """Capacitance of one terminal to the substrate, F."""
        return self._passive(passive.capacitance, self.rppd, condition.resistors, condition.temp, w, l)

    def rppd_sigma(self, w, l):
        """Relative sigma of one resistor among its neighbours."""
        return self._passive(passive.sigma_relative, self.rppd, w, l)

    def rppd_length(self, condition, w, ohm):
        """Model length in um that gives ohm, by bisection on the table's resistance."""
        low, high = 4.0, 100.0
        if not self.rppd_ohm(condition, w, low) <= ohm <= self.rppd_ohm(condition, w, high):
            raise SizerError(f"rppd of {ohm:.0f} ohm at {w:g} um wide lies outside the table's lengths")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if self.rppd_ohm(condition, w, middle) < ohm else (low, middle)
        return (low + high) / 2

    def well_cap(self, condition, area, perimeter, reverse):
        return self._passive(passive.well_capacitance, self.well, condition.process, condition.temp, area,
                             perimeter, reverse)

    @staticmethod
    def _passive(function, *arguments):
        try:
            return function(*arguments)
        except TableError as error:
            raise SizerError(str(error)) from None

    # mismatch
    def sigma_pair(self, kind, w, l, gm_id):
        """Offset sigma of a pair of two devices of w by l um, threshold and current factor, V."""
        a_vt, a_beta = self.pelgrom[kind]
        root = math.sqrt(w * l) * 1e-6
        return math.hypot(a_vt / root, a_beta / root / gm_id)

    def sigma_device(self, kind, w, l):
        """Threshold sigma of one device, V."""
        return self.pelgrom[kind][0] / math.sqrt(2) / (math.sqrt(w * l) * 1e-6)


@lru_cache(maxsize=4)
def kit(root):
    return Kit(root)


def _drawing_geometry():
    # the drawing's own device pitch, kept in one place with the well estimate
    from athwartflash.benches import wells
    from athwartflash.compiler.design import Size
    return wells, Size


def well_geometry(devices):
    """Area and edge in um of the wells on one gate node, as the drawing places them."""
    wells, Size = _drawing_geometry()
    sizes = {name: Size(device.kind, device.w, device.l, device.fingers) for name, device in devices.items()
             if name.startswith("swap_")}
    try:
        found = wells.estimate(sizes)
    except wells.WellError as error:
        raise SizerError(str(error)) from None
    largest = max(found, key=lambda well: well.area_um2)
    return largest.area_um2, largest.perimeter_um


def footprint(device):
    """Active area of one transistor in um2: the drawing's gate pitch along the row by its finger width."""
    return (device.fingers * (device.l + 0.38) + 0.15) * device.w / device.fingers


def rppd_footprint(w, l):
    return (w + 0.18) * l
