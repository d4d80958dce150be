"""Second simulations against the gm/ID tables at one bias point."""

import math
import re
from pathlib import Path

from athwartflash import spice
from athwartflash.tables.columns import ACCURACY, TableError
from athwartflash.tables.sweep import DEVICES

# the bias point; vgs and vds lie on the table's grid so that no interpolation enters
POINT = {"corner": "tt", "temp": 27, "l": 0.13, "vgs": 0.6, "vds": 0.6, "vsb": 0.0}
DELTA_V = 0.005
FREQUENCY_HZ = 1e6
TOLERANCE = 0.02
CHECKED = ("ids", "gm", "gds", "cgg_total", "cgd_total")


def deck(device, point=POINT):
    """Drain current and its central differences in gate and drain voltage, and the gate current
    at low frequency for a signal on the gate and on the drain, of one device at one bias."""
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}'")
    sign = DEVICES[device]
    vgs, vds = point["vgs"], point["vds"]
    return "\n".join([
        f"* second simulation of {device} at one bias point",
        f"vg g 0 dc {sign * vgs:g} ac 1",
        f"vd d 0 dc {sign * vds:g} ac 0",
        f"vb b 0 {-sign * point['vsb']:g}",
        f"x1 d g 0 b {device} w=1u l={point['l']:g}u ng=1",
        ACCURACY,
        ".control",
        "set num_threads=1",
        f"dc vg {sign * (vgs - DELTA_V):g} {sign * (vgs + DELTA_V):g} {sign * DELTA_V:g}",
        f"let id_dc = {-sign} * i(vd)[1]",
        f"let gm_fd = {-sign} * (i(vd)[2] - i(vd)[0]) / {2 * DELTA_V:g}",
        "print id_dc",
        "print gm_fd",
        f"dc vd {sign * (vds - DELTA_V):g} {sign * (vds + DELTA_V):g} {sign * 2 * DELTA_V:g}",
        f"let gds_fd = {-sign} * (i(vd)[1] - i(vd)[0]) / {2 * DELTA_V:g}",
        "print gds_fd",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let cgg_ac = -imag(i(vg)) / (2 * pi * {FREQUENCY_HZ:g})",
        "print cgg_ac",
        "alter vg acmag=0",
        "alter vd acmag=1",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let cgd_ac = imag(i(vg)) / (2 * pi * {FREQUENCY_HZ:g})",
        "print cgd_ac",
        ".endc",
        ".end",
    ]) + "\n"


def read(log):
    """The figures of a second simulation from its ngspice log."""
    names = {"id_dc": "ids", "gm_fd": "gm", "gds_fd": "gds", "cgg_ac": "cgg_total", "cgd_ac": "cgd_total"}
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(id_dc|gm_fd|gds_fd|cgg_ac|cgd_ac)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise TableError(f"{log}: {match.group(1)} is '{match.group(2)}'") from None
            if not math.isfinite(value):
                raise TableError(f"{log}: {match.group(1)} is not a finite number")
            found[names[match.group(1)]] = value
    missing = [name for name in names if names[name] not in found]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)} in the ngspice log")
    return found


def compare(table_values, second_values, tolerance=TOLERANCE):
    """Relative difference of each figure; any outside the tolerance is listed as failing."""
    rows = []
    for name in CHECKED:
        if name not in table_values or name not in second_values:
            raise TableError(f"no {name} to compare")
        table, second = table_values[name], second_values[name]
        if second <= 0 or table <= 0:
            raise TableError(f"{name}: table {table:g} and second simulation {second:g} must both be positive")
        difference = table / second - 1
        rows.append({"figure": name, "table": table, "second": second, "difference": difference,
                     "pass": abs(difference) <= tolerance})
    return rows


def check(table, folder, point=POINT):
    """Run the second simulation of table's device and compare it with the table."""
    log = spice.run_deck(deck(table.device, point), folder, None, process=point["corner"],
                         temp=float(point["temp"]))
    bias = {key: point[key] for key in ("corner", "temp", "l", "vds", "vsb")}
    values = {name: table.look(name, vgs=point["vgs"], **bias) for name in CHECKED}
    return compare(values, read(log))
