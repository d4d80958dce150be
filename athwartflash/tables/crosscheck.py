"""Second simulations against the gm/ID tables at one bias point."""

import math
import re
from pathlib import Path

from athwartflash import spice
from athwartflash.tables.columns import ACCURACY, TableError
from athwartflash.tables.lookup import junction_cap
from athwartflash.tables.sweep import DEVICES

# the bias point; vgs and vds lie on the table's grid so that no interpolation enters
POINT = {"corner": "tt", "temp": 27, "l": 0.13, "vgs": 0.6, "vds": 0.6, "vsb": 0.0}
DELTA_V = 0.005
FREQUENCY_HZ = 1e6
TOLERANCE = 0.02
CHECKED = ("ids", "gm", "gds", "cgg_total", "cgd_total")
PRINTED = {"id_dc": "ids", "gm_fd": "gm", "gds_fd": "gds", "cgg_ac": "cgg_total", "cgd_ac": "cgd_total"}

# a multi-finger device whose drain and source differ, both at one reverse bias
JUNCTION = {"w_um": 8.0, "ng": 4, "v_reverse": 0.6}
JUNCTION_CHECKED = ("cjd_w8_ng4", "cjs_w8_ng4")
JUNCTION_PRINTED = {"cjd_ac": "cjd_w8_ng4", "cjs_ac": "cjs_w8_ng4"}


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


def junction_deck(device, point=POINT, junction=JUNCTION):
    """Drain and source junction capacitance of a multi-finger device from the currents of an AC signal
    on its bulk, with the device off and both terminals at the reverse bias."""
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}'")
    sign = DEVICES[device]
    return "\n".join([
        f"* junction second simulation of {device}, {junction['w_um']:g} um in {junction['ng']} fingers",
        f"vd d 0 dc {sign * junction['v_reverse']:g}",
        f"vs s 0 dc {sign * junction['v_reverse']:g}",
        "vg g 0 dc 0",
        "vb b 0 dc 0 ac 1",
        f"x1 d g s b {device} w={junction['w_um']:g}u l={point['l']:g}u ng={junction['ng']}",
        ACCURACY,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let cjd_ac = imag(i(vd)) / (2 * pi * {FREQUENCY_HZ:g})",
        f"let cjs_ac = imag(i(vs)) / (2 * pi * {FREQUENCY_HZ:g})",
        "print cjd_ac",
        "print cjs_ac",
        ".endc",
        ".end",
    ]) + "\n"


def read(log, printed=PRINTED):
    """The figures of a second simulation from its ngspice log."""
    pattern = re.compile(rf"^\s*({'|'.join(map(re.escape, printed))})\s*=\s*(\S+)\s*$")
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise TableError(f"{log}: {match.group(1)} is '{match.group(2)}'") from None
            if not math.isfinite(value):
                raise TableError(f"{log}: {match.group(1)} is not a finite number")
            found[printed[match.group(1)]] = value
    missing = [name for name in printed if printed[name] not in found]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)} in the ngspice log")
    return found


def compare(table_values, second_values, tolerance=TOLERANCE, names=CHECKED):
    """Relative difference of each figure; any outside the tolerance is listed as failing."""
    rows = []
    for name in names:
        if name not in table_values or name not in second_values:
            raise TableError(f"no {name} to compare")
        table, second = table_values[name], second_values[name]
        if second <= 0 or table <= 0:
            raise TableError(f"{name}: table {table:g} and second simulation {second:g} must both be positive")
        difference = table / second - 1
        rows.append({"figure": name, "table": table, "second": second, "difference": difference,
                     "pass": abs(difference) <= tolerance})
    return rows


def check(table, folder, point=POINT, junction=JUNCTION):
    """Run the second simulations of table's device and compare them with the table."""
    folder = Path(folder)
    log = spice.run_deck(deck(table.device, point), folder, None, process=point["corner"],
                         temp=float(point["temp"]))
    bias = {key: point[key] for key in ("corner", "temp", "l", "vds", "vsb")}
    values = {name: table.look(name, vgs=point["vgs"], **bias) for name in CHECKED}
    rows = compare(values, read(log))

    # scale the swept junctions to the multi-finger device
    log = spice.run_deck(junction_deck(table.device, point, junction), folder / "junction", None,
                         process=point["corner"], temp=float(point["temp"]))
    sizes = (point["corner"], point["temp"], junction["w_um"], junction["ng"], junction["v_reverse"])
    values = {name: junction_cap(table, *sizes, terminal)
              for name, terminal in zip(JUNCTION_CHECKED, ("drain", "source"))}
    return rows + compare(values, read(log, JUNCTION_PRINTED), names=JUNCTION_CHECKED)
