"""rppd resistor and n-well diode tables."""

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy

from athwartflash.compiler.design import Size
from athwartflash.compiler.netlist import (RPPD_BENDS, RPPD_KAPPA, RPPD_SPACE_UM, RPPD_WIDTH_GAIN_UM, device_line,
                                           rppd_leg)
from athwartflash.compiler.topology import RPPD, Device
from athwartflash.kit import KitError, kit_root
from athwartflash.spice import RESISTOR_CORNERS, RunError, printed_number, run_deck
from athwartflash.tables.columns import ACCURACY, TableError, grid, read_named
from athwartflash.tables.lookup import OutsideTable
from athwartflash.tables.mismatch import fit as pelgrom_fit

RPPD_TABLE = "rppd.json"
WELL_TABLE = "nwell.json"
GENERATOR = "python3 -m athwartflash.tables.build"
TEMPS = (-40.0, 27.0, 125.0)
WELL_CORNERS = ("tt", "ss", "ff")
FREQUENCY_HZ = 1e6
EDGE = 1e-9

# rppd sizes (w, model length) in um
RESISTOR_SIZES = ((0.5, 4.0), (0.5, 16.0), (0.5, 100.0), (1.0, 8.0), (1.0, 50.0), (2.0, 4.0), (2.0, 100.0))
CURRENT_A = 1e-6
TERMINAL_V = 0.6
WIDTH_GAIN_RANGE_UM = (-0.1, 0.1)
HEAD_LENGTH_RANGE_UM = (0.0, 4.0)

# rppd mismatch
MISMATCH_SIZES = ((0.5, 8.0), (0.5, 100.0), (1.0, 32.0))
MISMATCH_CORNER = "typ"
MISMATCH_TEMP = 27.0
COPIES = 400
ONE_SIZE_TOLERANCE = 0.11  # three standard errors of a 400-copy sigma; a root of 2 falls outside

# n-well diode sizes (w, l) in um and reverse bias
WELL_SIZES = ((2.0, 2.0), (3.0, 8.0), (6.0, 6.0), (12.0, 4.0), (20.0, 20.0))
V_REVERSE = numpy.round(grid(0.3, 1.2, 0.05), 6)
WELL_DIODE = "ddnwpsub"

# second simulations at ss_hot
CHECK = {"name": "ss_hot", "process": "ss", "resistors": "wcs", "vdd": 1.08, "temp": 125.0}
LOAD = (0.5, 38.0)  # preamplifier load, w and model length in um
CHECK_WELL = (4.0, 7.0)  # um, none of the table sizes
CHECK_V = 0.6
RAMP_V = 0.01  # either side of the check voltage
RAMP_S = 10e-9
TOLERANCE = 0.01

KIT_MODELS = Path("libs.tech") / "ngspice" / "models"


def size_name(w, l):
    return f"w{w:g}_l{l:g}"


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def printed(log, names):
    """Named values that a deck prints, one each."""
    text = Path(log).read_text(errors="replace")
    values = {}
    for name in names:
        try:
            values[name] = printed_number(text, rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", name)
        except ValueError as error:
            raise TableError(f"{log}: {error}") from None
    return values


def minimize(cost, low, high, points=81, rounds=60):
    """Argument of the least cost between low and high, by a grid and then a golden section.
    A least cost at either end means the fit has no interior minimum and is refused."""
    trials = numpy.linspace(low, high, points)
    costs = [cost(value) for value in trials]
    best = int(numpy.argmin(costs))
    if best in (0, points - 1):
        raise TableError(f"the fit's least cost lies at its bound {trials[best]:g}")
    a, b = trials[best - 1], trials[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(rounds):
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if cost(c) < cost(d):
            b = d
        else:
            a = c
    return float((a + b) / 2)


def relative_fit(columns, values):
    """Least squares of values on columns, weighted so that each row counts by its relative error."""
    values = numpy.asarray(values, dtype=float)
    matrix = numpy.column_stack(columns) / values[:, None]
    coefficients, *_ = numpy.linalg.lstsq(matrix, numpy.ones_like(values), rcond=None)
    return coefficients, matrix @ coefficients - 1


def checked_sizes(sizes, values, label):
    if len(sizes) != len(values) or len(sizes) < 3:
        raise TableError(f"the {label} fit needs three sizes or more, each with one value")
    w, l = (numpy.array(column, dtype=float) for column in zip(*sizes))
    values = numpy.asarray(values, dtype=float)
    if not (numpy.all(numpy.isfinite(values)) and numpy.all(values > 0)):
        raise TableError(f"the {label} fit has a value that is not a positive number")
    return w, l, values


# rppd fits
def fit_resistance(sizes, resistances):
    """Sheet resistance over w plus a width gain, and the head resistance per width of each end:
    R = sheet l / (w + gain) + 2 head / w. The kit's head resistance scales with the drawn width."""
    w, l, resistances = checked_sizes(sizes, resistances, "resistance")
    if len(set(w)) < 2:
        raise TableError("the resistance fit needs two widths or more")

    def solve(gain):
        return relative_fit([l / (w + gain), 2 / w], resistances)

    gain = minimize(lambda value: float(numpy.sum(solve(value)[1] ** 2)), *WIDTH_GAIN_RANGE_UM)
    (sheet, head), residuals = solve(gain)
    return {"sheet_ohm": float(sheet), "head_ohm_um": float(head), "width_gain_um": gain,
            "resistance_residual_pct": float(100 * numpy.abs(residuals).max())}


def fit_capacitance(sizes, capacitances):
    """Area and edge parts of one terminal's capacitance to the substrate. The kit gives each terminal
    half of the body lengthened by a head, and the head length is fitted with them."""
    w, l, capacitances = checked_sizes(sizes, capacitances, "capacitance")

    def solve(head):
        return relative_fit([w * (l + head) / 2, l + head + w], capacitances)

    head = minimize(lambda value: float(numpy.sum(solve(value)[1] ** 2)), *HEAD_LENGTH_RANGE_UM)
    (area, edge), residuals = solve(head)
    return {"c_area_f_um2": float(area), "c_edge_f_um": float(edge), "head_length_um": head,
            "capacitance_residual_pct": float(100 * numpy.abs(residuals).max())}


# rppd decks
def resistor_deck(sizes=RESISTOR_SIZES):
    """Each size on its own current for its resistance, and each size with one terminal driven for the
    capacitance to its own substrate source."""
    lines = ["* rppd resistance and terminal capacitance",
             f"va a 0 dc {TERMINAL_V:g} ac 1", f"vb b 0 dc {TERMINAL_V:g}"]
    for k, (w, l) in enumerate(sizes):
        lines += [f"i{k} 0 r{k} {CURRENT_A:g}", f"xr{k} r{k} 0 0 rppd w={w:g}u l={l:g}u",
                  f"vs{k} s{k} 0 0", f"xc{k} a b s{k} rppd w={w:g}u l={l:g}u"]
    lines += [ACCURACY, ".control", "set num_threads=1", "op"]
    for k in range(len(sizes)):
        lines += [f"let res{k} = v(r{k}) / {CURRENT_A:g}", f"print res{k}"]
    lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
    for k in range(len(sizes)):
        lines += [f"let cap{k} = imag(i(vs{k})) / (2 * pi * {FREQUENCY_HZ:g})", f"print cap{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_resistors(corner, temp, folder, sizes=RESISTOR_SIZES):
    """Resistance and capacitance fits of one resistor corner and temperature."""
    log = run_deck(resistor_deck(sizes), folder, None, resistors=corner, temp=temp)
    values = printed(log, [f"{kind}{k}" for kind in ("res", "cap") for k in range(len(sizes))])
    resistances = [values[f"res{k}"] for k in range(len(sizes))]
    capacitances = [values[f"cap{k}"] for k in range(len(sizes))]
    point = {"corner": corner, "temp": temp}
    point.update(fit_resistance(sizes, resistances))
    point.update(fit_capacitance(sizes, capacitances))
    point.update(resistance_ohm=resistances, capacitance_f=capacitances)
    return point


def mismatch_deck(w, l, copies):
    lines = [f"* {copies} rppd copies w={w:g}u l={l:g}u under the mismatch library"]
    for n in range(copies):
        lines += [f"i{n} 0 r{n} {CURRENT_A:g}", f"x{n} r{n} 0 0 rppd w={w:g}u l={l:g}u"]
    lines += [ACCURACY, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "wrdata copies.txt " + " ".join(f"v(r{n})" for n in range(copies)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seed_of(w, l):
    """Fixed seed of one mismatch size, 301 up in the order of MISMATCH_SIZES."""
    if (w, l) not in MISMATCH_SIZES:
        raise TableError(f"size w={w:g}u l={l:g}u is not one of the mismatch sizes")
    return 301 + MISMATCH_SIZES.index((w, l))


def run_mismatch(w, l, copies, seed, folder):
    """Relative sigma of one resistor among copies, in percent."""
    if isinstance(copies, bool) or not isinstance(copies, int) or copies < 2:
        raise TableError(f"copies must be a whole number of at least 2, not {copies!r}")
    output = Path(folder) / "copies.txt"
    output.unlink(missing_ok=True)
    run_deck(mismatch_deck(w, l, copies), folder, None, resistors=MISMATCH_CORNER, temp=MISMATCH_TEMP, seed=seed)
    mean, sigma = copy_spread(output, copies)
    return {"w_um": w, "l_um": l, "copies": copies, "seed": seed, "mean_ohm": mean, "sigma_pct": sigma}


def copy_spread(path, copies):
    """Mean resistance and relative sigma in percent of the copies in one run's output."""
    _, columns = read_named(path, [f"v(r{n})" for n in range(copies)])
    if len(columns["v(r0)"]) != 1:
        raise TableError(f"{path}: expected one operating point, found {len(columns['v(r0)'])}")
    resistances = numpy.array([columns[f"v(r{n})"][0] for n in range(copies)]) / CURRENT_A
    if numpy.any(resistances <= 0):
        raise TableError(f"{path}: a copy has no positive resistance")
    sigma = float(100 * numpy.std(resistances, ddof=1) / numpy.mean(resistances))
    if sigma <= 0:
        raise TableError(f"{path}: the copies do not vary, so the mismatch library was not used")
    return float(numpy.mean(resistances)), sigma


def mismatch_fit(runs):
    """A_R of sigma(dR/R) = A_R / sqrt(W L) through the origin, one resistor, with each size's residual."""
    result = pelgrom_fit([(run["w_um"], run["l_um"], run["sigma_pct"]) for run in runs])
    sizes = [dict(run, residual_pct=residual) for run, residual in zip(runs, result["residuals"])]
    return {"a_r_pct_um": result["a"], "corner": MISMATCH_CORNER, "temp": MISMATCH_TEMP,
            "sigma_of": "one resistor", "sizes": sizes}


def one_size_check(entry):
    """A_R against sigma times root(WL) of the smallest size alone."""
    sizes = entry.get("sizes") or []
    if not sizes:
        raise TableError("the rppd mismatch fit has no sizes")
    smallest = min(sizes, key=lambda size: size["w_um"] * size["l_um"])
    direct = smallest["sigma_pct"] * math.sqrt(smallest["w_um"] * smallest["l_um"])
    ratio = entry["a_r_pct_um"] / direct
    return {"figure": "a_r_pct_um", "fit": entry["a_r_pct_um"], "size": f"w{smallest['w_um']:g} l{smallest['l_um']:g}",
            "direct": direct, "ratio": ratio, "pass": abs(ratio - 1) <= ONE_SIZE_TOLERANCE}


# n-well decks and fit
def well_deck(sizes=WELL_SIZES, voltages=V_REVERSE):
    """Each diode on its own current probe from one reverse-bias source, an AC run at each bias."""
    lines = ["* n-well diode capacitance against reverse bias", f"vr nw 0 dc {voltages[0]:g} ac 1"]
    for k, (w, l) in enumerate(sizes):
        lines += [f"vm{k} nw n{k} 0", f"xw{k} n{k} 0 {WELL_DIODE} w={w:g}u l={l:g}u"]
    lines += [ACCURACY, ".control", "set num_threads=1"]
    for i, voltage in enumerate(voltages):
        lines += [f"alter vr dc = {voltage:g}", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
        for k in range(len(sizes)):
            lines += [f"let cap{k}_{i} = imag(i(vm{k})) / (2 * pi * {FREQUENCY_HZ:g})", f"print cap{k}_{i}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_well(sizes, capacitances):
    """Area, edge and fixed corner parts at one bias: C = area A + edge P + corner."""
    w, l, capacitances = checked_sizes(sizes, capacitances, "n-well")
    (area, edge, corner), residuals = relative_fit([w * l, 2 * (w + l), numpy.ones_like(w)], capacitances)
    return float(area), float(edge), float(corner), float(100 * numpy.abs(residuals).max())


def run_well(corner, temp, folder, sizes=WELL_SIZES, voltages=V_REVERSE):
    log = run_deck(well_deck(sizes, voltages), folder, None, process=corner, temp=temp)
    values = printed(log, [f"cap{k}_{i}" for i in range(len(voltages)) for k in range(len(sizes))])
    parts = [fit_well(sizes, [values[f"cap{k}_{i}"] for k in range(len(sizes))]) for i in range(len(voltages))]
    area, edge, fixed, residual = (list(column) for column in zip(*parts))
    return {"corner": corner, "temp": temp, "c_area_f_um2": area, "c_edge_f_um": edge, "c_corner_f": fixed,
            "residual_pct": max(residual)}


# reading the tables
def require(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise TableError(f"{where} has no {key}")
    return data[key]


def require_number(data, key, where, positive=False):
    value = require(data, key, where)
    if not number(value):
        raise TableError(f"{where} {key} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise TableError(f"{where} {key} is {value!r}, not positive")
    return float(value)


def require_sizes(data, where, least=3):
    sizes = require(data, "sizes", where)
    if not isinstance(sizes, list) or len(sizes) < least:
        raise TableError(f"{where} needs a list of {least} sizes or more")
    for position, size in enumerate(sizes, 1):
        for key in ("w_um", "l_um"):
            require_number(size, key, f"{where} size {position}", positive=True)
    return sizes


def read_json(path, label):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no {label}")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise TableError(f"{path}: expected an object")
    return data


def require_points(data, where, corners):
    """Every corner at every temperature, once each, keyed by corner and temperature."""
    points = require(data, "points", where)
    if not isinstance(points, list):
        raise TableError(f"{where} points is not a list")
    found = {}
    for point in points:
        corner = require(point, "corner", f"{where} point")
        temp = require_number(point, "temp", f"{where} point {corner}")
        if (corner, temp) in found:
            raise TableError(f"{where} holds {corner} at {temp:g} C twice")
        found[corner, temp] = point
    missing = [f"{corner} {temp:g} C" for corner in corners for temp in TEMPS if (corner, temp) not in found]
    if missing:
        raise TableError(f"{where} has no point for {', '.join(missing)}")
    return found


def check_rppd(data, where):
    """The rppd table as a dictionary with its points keyed by corner and temperature."""
    sizes = require_sizes(data, where)
    points = require_points(data, where, RESISTOR_CORNERS)
    for (corner, temp), point in points.items():
        label = f"{where} {corner} {temp:g} C"
        for key in ("sheet_ohm", "head_ohm_um", "c_area_f_um2", "c_edge_f_um"):
            require_number(point, key, label, positive=True)
        for key in ("width_gain_um", "head_length_um", "resistance_residual_pct", "capacitance_residual_pct"):
            require_number(point, key, label)
    mismatch = require(data, "mismatch", where)
    require_number(mismatch, "a_r_pct_um", f"{where} mismatch", positive=True)
    for position, size in enumerate(require_sizes(mismatch, f"{where} mismatch", least=2), 1):
        require_number(size, "sigma_pct", f"{where} mismatch size {position}", positive=True)
    widths = [size["w_um"] for size in sizes]
    lengths = [size["l_um"] for size in sizes]
    mismatch_widths = [size["w_um"] for size in mismatch["sizes"]]
    mismatch_lengths = [size["l_um"] for size in mismatch["sizes"]]
    return dict(data, lookup=points,
                limits={"w_um": (min(widths), max(widths)), "l_um": (min(lengths), max(lengths))},
                mismatch_limits={"w_um": (min(mismatch_widths), max(mismatch_widths)),
                                 "l_um": (min(mismatch_lengths), max(mismatch_lengths))})


def check_well(data, where):
    voltages = require(data, "v_reverse", where)
    if (not isinstance(voltages, list) or len(voltages) < 2 or not all(number(value) for value in voltages)
            or any(b <= a for a, b in zip(voltages, voltages[1:]))):
        raise TableError(f"{where} v_reverse must be two rising numbers or more")
    require_sizes(data, where)
    points = require_points(data, where, WELL_CORNERS)
    for (corner, temp), point in points.items():
        label = f"{where} {corner} {temp:g} C"
        for key in ("c_area_f_um2", "c_edge_f_um", "c_corner_f"):
            values = require(point, key, label)
            if not isinstance(values, list) or len(values) != len(voltages):
                raise TableError(f"{label} {key} needs {len(voltages)} values, one for each reverse bias")
            if not all(number(value) and value > 0 for value in values):
                raise TableError(f"{label} {key} holds a value that is not a positive finite number")
        require_number(point, "residual_pct", label)
    return dict(data, lookup=points, axis=numpy.array(voltages, dtype=float))


def load_rppd(path):
    """Read and check rppd.json."""
    return check_rppd(read_json(path, "rppd table"), str(path))


def load_well(path):
    """Read and check nwell.json."""
    return check_well(read_json(path, "n-well table"), str(path))


# lookups
def shown(value, unit=""):
    return f"{value:.8g}{unit}" if number(value) else repr(value)


def within(value, limits, name, unit):
    low, high = limits
    if not number(value) or not low - EDGE <= value <= high + EDGE:
        raise OutsideTable(f"{name} {shown(value, unit)} is outside the table ({low:g} to {high:g}{unit})")


def point_of(table, corner, temp):
    for (known, degrees), point in table["lookup"].items():
        if known == corner and number(temp) and abs(degrees - temp) < EDGE:
            return point
    corners = sorted({known for known, _ in table["lookup"]})
    if corner not in corners:
        raise OutsideTable(f"corner '{corner}' is not in the table ({', '.join(corners)})")
    temps = ", ".join(f"{value:g}" for value in TEMPS)
    raise OutsideTable(f"temperature {shown(temp, ' C')} is not in the table ({temps} C)")


def rppd_point(table, corner, temp, w_um, l_um):
    point = point_of(table, corner, temp)
    within(w_um, table["limits"]["w_um"], "width", " um")
    within(l_um, table["limits"]["l_um"], "length", " um")
    return point


def resistance(table, corner, temp, w_um, l_um):
    """Resistance in ohm of an rppd of drawn width w_um and model length l_um."""
    point = rppd_point(table, corner, temp, w_um, l_um)
    return point["sheet_ohm"] * l_um / (w_um + point["width_gain_um"]) + 2 * point["head_ohm_um"] / w_um


def capacitance(table, corner, temp, w_um, l_um):
    """Capacitance in F from one terminal of an rppd to the substrate."""
    point = rppd_point(table, corner, temp, w_um, l_um)
    length = l_um + point["head_length_um"]
    return point["c_area_f_um2"] * w_um * length / 2 + point["c_edge_f_um"] * (length + w_um)


def sigma_relative(table, w_um, l_um):
    """Sigma of dR/R of one rppd among its neighbours, as a fraction."""
    within(w_um, table["mismatch_limits"]["w_um"], "width", " um")
    within(l_um, table["mismatch_limits"]["l_um"], "length", " um")
    return table["mismatch"]["a_r_pct_um"] / 100 / math.sqrt(w_um * l_um)


def model_length(w_um, leg_um, bends=RPPD_BENDS, space_um=RPPD_SPACE_UM):
    """Model length in um of an rppd folded into legs of leg_um, as the kit counts its bends."""
    return (bends + 1) * leg_um + (2 * (w_um + RPPD_WIDTH_GAIN_UM) / RPPD_KAPPA + space_um) * bends


def well_capacitance(table, corner, temp, area_um2, perimeter_um, v_reverse):
    """Capacitance in F of one n-well diode of the given area and perimeter at a reverse bias in V."""
    point = point_of(table, corner, temp)
    axis = table["axis"]
    within(v_reverse, (axis[0], axis[-1]), "reverse bias", " V")
    for value, name in ((area_um2, "area"), (perimeter_um, "perimeter")):
        if not number(value) or value <= 0:
            raise TableError(f"well {name} {value!r} is not a positive number")
    parts = [float(numpy.interp(v_reverse, axis, point[key])) for key in ("c_area_f_um2", "c_edge_f_um", "c_corner_f")]
    return parts[0] * area_um2 + parts[1] * perimeter_um + parts[2]


# second simulations
def compare(figure, table, second, tolerance=TOLERANCE):
    if not (number(table) and number(second)) or table <= 0 or second <= 0:
        raise TableError(f"{figure}: table {table!r} and second simulation {second!r} must both be positive")
    difference = table / second - 1
    return {"figure": figure, "table": table, "second": second, "difference": difference,
            "pass": abs(difference) <= tolerance}


def ramp(voltage, rising=True):
    low, high = voltage - RAMP_V, voltage + RAMP_V
    start, stop = (low, high) if rising else (high, low)
    return f"pwl(0 {start:g} {RAMP_S:g} {stop:g})"


def load_check_deck():
    """The folded load as the netlister writes it: resistance on a forced current, and the current into
    the substrate while one terminal ramps."""
    size = Size(RPPD, *LOAD)
    return "\n".join([
        f"* folded rppd load {LOAD[0]:g} um by {LOAD[1]:g} um, resistance and terminal charge",
        f"iforce 0 r {CURRENT_A:g}",
        device_line(Device("load", RPPD, ("r", "0", "0")), size),
        f"va a 0 {ramp(CHECK_V)}",
        f"vb b 0 dc {CHECK_V:g}",
        "vs s 0 0",
        device_line(Device("load_ramp", RPPD, ("a", "b", "s")), size),
        ACCURACY,
        ".control",
        "set num_threads=1",
        "op",
        f"let load_res = v(r) / {CURRENT_A:g}",
        "print load_res",
        f"tran {RAMP_S / 200:g} {RAMP_S:g}",
        f"meas tran load_body find i(vs) at={RAMP_S / 2:g}",
        ".endc",
        ".end",
    ]) + "\n"


def well_check_deck():
    """One diode on a rising and one on a falling ramp through the check voltage; their currents' difference
    leaves the charging current with the leakage cancelled."""
    w, l = CHECK_WELL
    return "\n".join([
        f"* n-well diode {w:g} um by {l:g} um, charging current at {CHECK_V:g} V",
        f"vup up 0 {ramp(CHECK_V)}",
        f"vdown down 0 {ramp(CHECK_V, rising=False)}",
        f"xup up 0 {WELL_DIODE} w={w:g}u l={l:g}u",
        f"xdown down 0 {WELL_DIODE} w={w:g}u l={l:g}u",
        ACCURACY,
        ".control",
        "set num_threads=1",
        f"tran {RAMP_S / 200:g} {RAMP_S:g}",
        f"meas tran well_up find i(vup) at={RAMP_S / 2:g}",
        f"meas tran well_down find i(vdown) at={RAMP_S / 2:g}",
        ".endc",
        ".end",
    ]) + "\n"


def check_load(table, folder):
    log = run_deck(load_check_deck(), folder, None, process=CHECK["process"], resistors=CHECK["resistors"],
                   vdd=CHECK["vdd"], temp=CHECK["temp"])
    values = printed(log, ["load_res", "load_body"])
    length = model_length(LOAD[0], rppd_leg(*LOAD))
    slope = 2 * RAMP_V / RAMP_S
    where = f"{CHECK['name']}, folded {LOAD[0]:g} um by {length:.2f} um"
    corner, temp = CHECK["resistors"], CHECK["temp"]
    return [compare(f"rppd resistance, {where}", resistance(table, corner, temp, LOAD[0], length), values["load_res"]),
            compare(f"rppd terminal capacitance, {where}", capacitance(table, corner, temp, LOAD[0], length),
                    values["load_body"] / slope)]


def check_well_point(table, folder):
    log = run_deck(well_check_deck(), folder, None, process=CHECK["process"], vdd=CHECK["vdd"], temp=CHECK["temp"])
    values = printed(log, ["well_up", "well_down"])
    second = (values["well_down"] - values["well_up"]) / 2 / (2 * RAMP_V / RAMP_S)
    w, l = CHECK_WELL
    expected = well_capacitance(table, CHECK["process"], CHECK["temp"], w * l, 2 * (w + l), CHECK_V)
    return [compare(f"n-well capacitance, {CHECK['name']}, {w:g} um by {l:g} um at {CHECK_V:g} V", expected, second)]


# build
def gather(futures, describe):
    """Results of every future; all failures are listed together."""
    results, failures = {}, []
    for future in as_completed(futures):
        key = futures[future]
        try:
            results[key] = future.result()
        except (RunError, TableError, KitError) as error:
            failures.append(f"{key}: {error}")
            print(f"passive: {key} failed: {error}", flush=True)
            continue
        print(describe(key, results[key]), flush=True)
    if failures:
        raise TableError(f"{len(failures)} passive run(s) failed: " + "; ".join(failures))
    return results


def describe(key, result):
    if "sheet_ohm" in result:
        return (f"passive: {key} sheet {result['sheet_ohm']:.2f} ohm, head {result['head_ohm_um']:.2f} ohm um, "
                f"residual {result['resistance_residual_pct']:.3f} %; area {result['c_area_f_um2'] * 1e18:.2f} aF/um2, "
                f"edge {result['c_edge_f_um'] * 1e18:.2f} aF/um, residual {result['capacitance_residual_pct']:.3f} %")
    if "sigma_pct" in result:
        return (f"passive: {key} seed {result['seed']}, {result['copies']} copies: "
                f"sigma dR/R {result['sigma_pct']:.3f} %")
    index = int(numpy.argmin(numpy.abs(V_REVERSE - CHECK_V)))
    return (f"passive: {key} at {V_REVERSE[index]:g} V area {result['c_area_f_um2'][index] * 1e18:.2f} aF/um2, "
            f"edge {result['c_edge_f_um'][index] * 1e18:.2f} aF/um, "
            f"corner {result['c_corner_f'][index] * 1e15:.2f} fF, "
            f"residual {result['residual_pct']:.3f} %")


def build(root, pool, copies=COPIES):
    """Submit every run to pool, fit, hold one point of each table against a second simulation, then write
    root/rppd.json and root/nwell.json. Returns the checks."""
    root = Path(root)
    folder = root / "passive"
    for name in (RPPD_TABLE, WELL_TABLE):
        (root / name).unlink(missing_ok=True)

    # run every corner, temperature and mismatch size
    futures = {}
    for corner in RESISTOR_CORNERS:
        for temp in TEMPS:
            key = f"rppd {corner} {temp:g} C"
            futures[pool.submit(run_resistors, corner, temp, folder / f"rppd_{corner}_{temp:g}")] = key
    for w, l in MISMATCH_SIZES:
        key = f"rppd mismatch {size_name(w, l)}"
        futures[pool.submit(run_mismatch, w, l, copies, seed_of(w, l), folder / f"mismatch_{size_name(w, l)}")] = key
    for corner in WELL_CORNERS:
        for temp in TEMPS:
            key = f"nwell {corner} {temp:g} C"
            futures[pool.submit(run_well, corner, temp, folder / f"nwell_{corner}_{temp:g}")] = key
    results = gather(futures, describe)

    # assemble both tables in a fixed order
    rppd = {"generator": GENERATOR, "model": "rppd", "current_a": CURRENT_A, "terminal_v": TERMINAL_V,
            "frequency_hz": FREQUENCY_HZ,
            "sizes": [{"w_um": w, "l_um": l} for w, l in RESISTOR_SIZES],
            "points": [results[f"rppd {corner} {temp:g} C"] for corner in RESISTOR_CORNERS for temp in TEMPS],
            "mismatch": mismatch_fit([results[f"rppd mismatch {size_name(w, l)}"] for w, l in MISMATCH_SIZES])}
    well = {"generator": GENERATOR, "model": WELL_DIODE, "frequency_hz": FREQUENCY_HZ,
            "sizes": [{"w_um": w, "l_um": l} for w, l in WELL_SIZES],
            "v_reverse": [float(value) for value in V_REVERSE],
            "points": [results[f"nwell {corner} {temp:g} C"] for corner in WELL_CORNERS for temp in TEMPS]}
    rppd_table, well_table = check_rppd(rppd, RPPD_TABLE), check_well(well, WELL_TABLE)

    # check the fit against its smallest size and both tables against second simulations
    one_size = one_size_check(rppd["mismatch"])
    print(f"passive: rppd A_R fit {one_size['fit']:.3f} % um, {one_size['size']} alone {one_size['direct']:.3f}, "
          f"ratio {one_size['ratio']:.3f}", flush=True)
    seconds = [pool.submit(check_load, rppd_table, folder / "check_load"),
               pool.submit(check_well_point, well_table, folder / "check_well")]
    rows = [row for future in seconds for row in future.result()]
    for row in rows:
        print(f"passive: {row['figure']} table {row['table']:.5g}, second simulation {row['second']:.5g}, "
              f"{100 * row['difference']:+.3f} %", flush=True)
    if not one_size["pass"]:
        raise TableError(f"the rppd A_R fit is {one_size['ratio']:.3f} times its smallest size alone, more than "
                         f"{100 * ONE_SIZE_TOLERANCE:g} % apart")
    failing = [row["figure"] for row in rows if not row["pass"]]
    if failing:
        raise TableError(f"the passive tables disagree with the second simulation by more than "
                         f"{100 * TOLERANCE:g} %: {', '.join(failing)}")

    # write both tables once every check has passed
    for name, data in ((RPPD_TABLE, rppd), (WELL_TABLE, well)):
        (root / name).write_text(json.dumps(data, indent=1) + "\n")
        print(f"passive: wrote {root / name}", flush=True)
    return {"crosscheck": rows, "one_size": one_size}


# hand checks from the kit's files
def kit_section(path, start, end):
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read: {error.strerror}") from None
    match = re.search(rf"^\s*{start}\b(.*?)^\s*{end}\b", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise TableError(f"{path}: no section from '{start}' to '{end}'")
    return match.group(1)


def kit_value(text, name, where):
    match = re.search(rf"(?:^|\s|\+){name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise TableError(f"{where}: no {name}")
    return float(match.group(1))


def kit_parameters(kit="ihp-sg13g2"):
    """rppd and n-well figures as the kit's libraries set them, for hand checks only."""
    models = kit_root(kit) / KIT_MODELS
    found = {"rsh_ohm": {}}
    for corner in RESISTOR_CORNERS:
        section = kit_section(models / "cornerRES.lib", rf"\.lib\s+res_{corner}", r"\.endl")
        found["rsh_ohm"][corner] = kit_value(section, "rsh_rppd", f"cornerRES.lib res_{corner}")
    resistor = kit_section(models / "resistors_mod_mismatch.lib", r"\.subckt\s+rppd", r"\.ends\s+rppd")
    for name in ("lhead", "cax", "cpx", "rzspec", "tc1", "tc2", "smm_rsh", "smm_w", "smm_l"):
        found[name] = kit_value(resistor, name, "rppd")
    diode = kit_section(models / "diodes.lib", r"\.model\s+doutcaparea_mod", r"\+nbv")
    for name in ("cj", "mj", "vj"):
        found[name] = kit_value(diode, name, "doutcaparea_mod")
    return found


def hand_sigma(parameters, w_um, l_um):
    """Sigma of dR/R in percent from the kit's sheet, width and length spreads of one rppd."""
    return math.sqrt(parameters["smm_rsh"] ** 2 / (w_um * l_um)
                     + (100 * parameters["smm_w"] / w_um) ** 2 / l_um
                     + (100 * parameters["smm_l"] / l_um) ** 2 / w_um)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.tables.passive")
    parser.add_argument("--root", default="build/tables", help="folder of the tables and their runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            build(Path(args.root), pool)
    except (TableError, RunError, KitError) as error:
        print(f"passive: {error}", file=sys.stderr)
        return 1
    print(f"passive: built in {time.monotonic() - started:.1f} s with {args.jobs} runs at a time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
