"""Transmission gate on-resistance."""

import argparse
import csv
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy

from athwartflash.spice import RunError, run_deck
from athwartflash.kit import KitError
from athwartflash.tables.columns import ACCURACY, TableError, check_scale, grid, read_named

LIMITS = Path("signoff/flash17.limits.toml")
SIGNOFF = ("tt", "ss_hot", "ff_cold")
START, STOP, STEP = 0.3, 1.0, 0.001
DELTA = 1e-3  # across the gate, V
EDGE = 1e-9  # slack at the ends of the range, V
TOLERANCE = 0.01
CHECK_VSIG = 0.6
DEVICE = "w=1u l=0.13u ng=1"
SWEEP = "sweep.txt"
CHECK = "check.txt"
TABLE = "switch.csv"
FIELDS = ("corner", "process", "vdd", "temp", "vsig_v", "r_on_ohm")
SHOWN = (0.3, 0.5, 0.6, 0.7, 1.0)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def describe(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C)"


@dataclass(frozen=True, eq=False)
class Curve:
    corner: Corner
    vsig: numpy.ndarray  # V, rising
    r_on: numpy.ndarray  # ohm, unit width


# corners
def _number(path, name, entry, key):
    value = entry.get(key)
    if value is None:
        raise TableError(f"{path}: corner {name} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{path}: corner {name} has {key} = {value!r}, expected a number")
    return float(value)


def corners(limits=LIMITS):
    """Sign-off corners of the limits file, then the two crossings of their process and temperature."""
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TableError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    listing = data.get("corner", [])
    if not isinstance(listing, list):
        raise TableError(f"{path}: corner is not a list of [[corner]] tables")
    entries = {entry.get("name"): entry for entry in listing if isinstance(entry, dict)}

    # read the sign-off corners
    found = {}
    for name in SIGNOFF:
        if name not in entries:
            raise TableError(f"{path}: no [[corner]] named {name}")
        entry = entries[name]
        process = entry.get("process")
        if not isinstance(process, str):
            raise TableError(f"{path}: corner {name} has no process")
        found[name] = Corner(name, process, _number(path, name, entry, "vdd"), _number(path, name, entry, "temp"))

    # cross slow and fast with the other temperature
    slow, fast = found["ss_hot"], found["ff_cold"]
    found["ss_cold"] = Corner("ss_cold", slow.process, slow.vdd, fast.temp)
    found["ff_hot"] = Corner("ff_hot", fast.process, fast.vdd, slow.temp)
    return found


# sweep
def sweep_deck(corner):
    return "\n".join([
        f"* transmission gate on-resistance at {corner.describe()}",
        "vsupply vdd 0 dc {vdd}",
        f"vsig sig 0 dc {START:g}",
        f"vhigh a sig dc {DELTA / 2:g}",
        f"vlow sig b dc {DELTA / 2:g}",
        f"xn a vdd b 0 sg13_lv_nmos {DEVICE}",
        f"xp a 0 b vdd sg13_lv_pmos {DEVICE}",
        ACCURACY,
        ".control",
        "set num_threads=1",
        f"dc vsig {START:g} {STOP:g} {STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {SWEEP} i(vhigh) i(vlow)",
        ".endc",
        ".end",
    ]) + "\n"


def read_sweep(path):
    """Signal voltages and on-resistance of one sweep's output."""
    scale, columns = read_named(path, ["i(vhigh)", "i(vlow)"])
    check_scale(path, scale, grid(START, STOP, STEP))

    # flip the signs, since ngspice counts a source's current from its plus node through the source
    into, out = -columns["i(vhigh)"], -columns["i(vlow)"]
    if numpy.any(into <= 0) or numpy.any(out <= 0):
        raise TableError(f"{path}: the gate carries no forward current at some point")

    # average both terminals to cancel most of the junction leakage, but refuse a point where it matters
    spread = numpy.abs(into - out) / numpy.maximum(into, out)
    if spread.max() > TOLERANCE:
        raise TableError(f"{path}: terminal currents differ by {spread.max():.1%} at {scale[spread.argmax()]:.3f} V")
    return scale, DELTA / ((into + out) / 2)


def run_sweep(corner, folder):
    """Sweep the signal voltage at one corner and return the curve."""
    folder = Path(folder)

    # clear the old output so a run that writes none cannot pass on a stale file
    (folder / SWEEP).unlink(missing_ok=True)
    run_deck(sweep_deck(corner), folder, None, process=corner.process, vdd=corner.vdd, temp=corner.temp)
    _, resistance = read_sweep(folder / SWEEP)
    return Curve(corner, numpy.round(grid(START, STOP, STEP), 6), resistance)


# cross-check
def check_deck(corner, vsig, current):
    # The instances are written in the other order with their terminals swapped, so a wiring
    # mistake in either deck shows as a mismatch instead of repeating in both.
    return "\n".join([
        f"* transmission gate forced-current check at {corner.describe()}, {vsig:.3f} V",
        "vsupply vdd 0 dc {vdd}",
        f"vlow b 0 dc {vsig - DELTA / 2:.9g}",
        f"iforce 0 a dc {current:.9g}",
        f"xp b 0 a vdd sg13_lv_pmos {DEVICE}",
        f"xn b vdd a 0 sg13_lv_nmos {DEVICE}",
        ACCURACY,
        ".control",
        "set num_threads=1",
        "op",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {CHECK} v(a) v(b)",
        ".endc",
        ".end",
    ]) + "\n"


def compare(expected, forced, where):
    if not abs(forced / expected - 1) <= TOLERANCE:
        raise TableError(f"{where}: forced current gives {forced:.6g} ohm, the table {expected:.6g} ohm, "
                         f"more than {TOLERANCE:.0%} apart")


def cross_check(table, corner, vsig, folder):
    """Force about DELTA across the gate in an op run and hold its resistance against the table."""
    folder = Path(folder)
    expected = r_on(table, corner, vsig)
    current = DELTA / expected
    condition = table[corner].corner
    (folder / CHECK).unlink(missing_ok=True)
    run_deck(check_deck(condition, vsig, current), folder, None,
             process=condition.process, vdd=condition.vdd, temp=condition.temp)

    # read the one operating point
    _, columns = read_named(folder / CHECK, ["v(a)", "v(b)"])
    if len(columns["v(a)"]) != 1:
        raise TableError(f"{folder / CHECK}: expected one operating point, found {len(columns['v(a)'])}")
    forced = (columns["v(a)"][0] - columns["v(b)"][0]) / current
    compare(expected, forced, f"{corner} at {vsig:.3f} V")
    return expected, forced


# table
def _curve(table, corner):
    if corner not in table:
        raise TableError(f"no corner {corner} in the switch table; it holds {', '.join(table)}")
    return table[corner]


def r_on(table, corner, vsig):
    """On-resistance of unit width at one corner, interpolated, in ohm."""
    curve = _curve(table, corner)
    if not curve.vsig[0] - EDGE <= vsig <= curve.vsig[-1] + EDGE:
        raise TableError(f"{vsig:g} V is outside the table's {curve.vsig[0]:g} to {curve.vsig[-1]:g} V at {corner}")
    return float(numpy.interp(vsig, curve.vsig, curve.r_on))


def worst(table, corner):
    """Largest on-resistance at one corner and its signal voltage."""
    curve = _curve(table, corner)
    index = int(numpy.argmax(curve.r_on))
    return float(curve.r_on[index]), float(curve.vsig[index])


def write(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for curve in table.values():
            corner = curve.corner
            for vsig, resistance in zip(curve.vsig, curve.r_on):
                writer.writerow([corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
                                 f"{vsig:.4f}", f"{resistance:.6g}"])


def load(path):
    """Read switch.csv and check it."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no switch table")
    points = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [field for field in FIELDS if field not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: no column {missing[0]}")
        for number, row in enumerate(reader, 2):
            try:
                vdd, temp, vsig, resistance = (float(row[field]) for field in FIELDS[2:])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in (vdd, temp, vsig, resistance)):
                raise TableError(f"{path}:{number}: not a finite number")
            if resistance <= 0:
                raise TableError(f"{path}:{number}: on-resistance {resistance:g} ohm is not positive")
            corner = Corner(row["corner"], row["process"], vdd, temp)
            known, rows = points.setdefault(corner.name, (corner, []))
            if known != corner:
                raise TableError(f"{path}:{number}: corner {corner.name} changes its process, vdd or temp")
            rows.append((vsig, resistance))
    if not points:
        raise TableError(f"{path}: no rows")

    # check each corner spans the range in rising steps
    table = {}
    for name, (corner, rows) in points.items():
        vsig, resistance = (numpy.array(column) for column in zip(*rows))
        if len(vsig) < 2 or numpy.any(numpy.diff(vsig) <= 0):
            raise TableError(f"{path}: signal voltages of {name} do not rise")
        if abs(vsig[0] - START) > EDGE or abs(vsig[-1] - STOP) > EDGE:
            raise TableError(f"{path}: {name} runs from {vsig[0]:g} to {vsig[-1]:g} V, not {START:g} to {STOP:g} V")
        table[name] = Curve(corner, vsig, resistance)
    return table


# build
def _gather(futures, describe):
    """Wait for every future, print a line as each finishes, and cancel the rest on a failure."""
    results = {}
    try:
        for future in as_completed(futures):
            key = futures[future]
            results[key] = future.result()
            print(describe(key, results[key]), flush=True)
    except BaseException:
        for future in futures:
            future.cancel()
        raise
    return results


def build(root, pool, limits=LIMITS):
    """Sweep every corner in pool, cross-check two points, write root/switch.csv and return the table."""
    root = Path(root)
    target = root / TABLE
    root.mkdir(parents=True, exist_ok=True)

    # remove the old table so a failed build leaves none behind
    target.unlink(missing_ok=True)
    found = corners(limits)

    # sweep every corner
    def swept(name, curve):
        resistance, vsig = worst({name: curve}, name)
        return f"switch: {curve.corner.describe()} done, worst {resistance / 1e3:.1f} kohm at {vsig:.3f} V"

    futures = {pool.submit(run_sweep, corner, root / "switch" / name): name for name, corner in found.items()}
    curves = _gather(futures, swept)
    table = {name: curves[name] for name in found}

    # check tt at mid-range and the peak of the slow cold crossing
    def checked(point, result):
        (name, vsig), (expected, forced) = point, result
        return (f"switch: check {name} at {vsig:.3f} V, table {expected / 1e3:.3f} kohm, "
                f"forced current {forced / 1e3:.3f} kohm")

    points = [("tt", CHECK_VSIG), ("ss_cold", worst(table, "ss_cold")[1])]
    futures = {pool.submit(cross_check, table, name, vsig, root / "switch" / f"{name}_check"): (name, vsig)
               for name, vsig in points}
    _gather(futures, checked)

    write(table, target)
    print(f"switch: wrote {target}", flush=True)
    return table


def report(table):
    print("corner  process  vdd V  temp C  " + "  ".join(f"{vsig:.2f} V" for vsig in SHOWN) + "   worst kohm at V")
    for name, curve in table.items():
        corner = curve.corner
        values = "  ".join(f"{r_on(table, name, vsig) / 1e3:6.2f}" for vsig in SHOWN)
        resistance, vsig = worst(table, name)
        print(f"{name:<7} {corner.process:<8} {corner.vdd:5.2f}  {corner.temp:6g}  {values}   "
              f"{resistance / 1e3:7.2f} at {vsig:.3f}")
    print("on-resistance in kohm for W = 1 um, L = 0.13 um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.tables.switch")
    parser.add_argument("--root", default="build/tables", help="folder of the tables and their runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            table = build(Path(args.root), pool, args.limits)
    except (TableError, RunError, KitError) as error:
        print(f"switch: {error}", file=sys.stderr)
        return 1
    report(table)
    print(f"switch: built in {time.monotonic() - started:.1f} s with {args.jobs} runs at a time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
