"""Transmission gate and switch half on-resistance."""

import argparse
import csv
import math
import numbers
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
HALVES = ("nmos", "pmos_vdd_well", "pmos_own_well")
# the transmission gate first, then each half on its own
CIRCUITS = {"gate": ("nmos", "pmos_vdd_well"), **{half: (half,) for half in HALVES}}
TITLES = {"gate": "transmission gate", "nmos": "nmos half", "pmos_vdd_well": "pmos half with its bulk at vdd",
          "pmos_own_well": "pmos half in its own well"}
COLUMNS = {"gate": "r_on_ohm", "nmos": "r_nmos_ohm", "pmos_vdd_well": "r_pmos_vdd_well_ohm",
           "pmos_own_well": "r_pmos_own_well_ohm"}
FIELDS = ("corner", "process", "vdd", "temp", "vsig_v", *COLUMNS.values())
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
    halves: dict  # half name to ohm for 1 um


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
def device(half, name, drain, source, node):
    """One half of a switch. The own-well pmos has its bulk on the node side, as the swapper's gate nodes do."""
    if half == "nmos":
        return f"xn{name} {drain} vdd {source} 0 sg13_lv_nmos {DEVICE}"
    bulk = "vdd" if half == "pmos_vdd_well" else node
    return f"xp{name} {drain} 0 {source} {bulk} sg13_lv_pmos {DEVICE}"


def currents(circuit):
    return f"i(vhigh_{circuit})", f"i(vlow_{circuit})"


def sweep_deck(corner):
    lines = [
        f"* transmission gate and switch half on-resistance at {corner.describe()}",
        "vsupply vdd 0 dc {vdd}",
        f"vsig sig 0 dc {START:g}",
    ]

    # place each circuit between its own pair of sources, with b on the node side
    for circuit, halves in CIRCUITS.items():
        high, low = f"a_{circuit}", f"b_{circuit}"
        lines += [f"vhigh_{circuit} {high} sig dc {DELTA / 2:g}", f"vlow_{circuit} sig {low} dc {DELTA / 2:g}"]
        lines += [device(half, f"_{circuit}", high, low, low) for half in halves]

    vectors = " ".join(name for circuit in CIRCUITS for name in currents(circuit))
    return "\n".join([
        *lines,
        ACCURACY,
        ".control",
        "set num_threads=1",
        f"dc vsig {START:g} {STOP:g} {STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {SWEEP} {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def read_sweep(path):
    """Signal voltages and the on-resistance of the gate and of each half."""
    scale, columns = read_named(path, [name for circuit in CIRCUITS for name in currents(circuit)])
    check_scale(path, scale, grid(START, STOP, STEP))

    # flip the signs, since ngspice counts a source's current from its plus node through the source
    flows = {circuit: tuple(-columns[name] for name in currents(circuit)) for circuit in CIRCUITS}
    into, out = flows["gate"]
    if numpy.any(into <= 0) or numpy.any(out <= 0):
        raise TableError(f"{path}: the gate carries no forward current at some point")

    # average both terminals to cancel most of the junction leakage, but refuse a point where it matters
    spread = numpy.abs(into - out) / numpy.maximum(into, out)
    if spread.max() > TOLERANCE:
        raise TableError(f"{path}: terminal currents differ by {spread.max():.1%} at {scale[spread.argmax()]:.3f} V")
    gate = (into + out) / 2
    resistances = {"gate": DELTA / gate}

    # An off half carries less current than its junctions leak, so its leakage is held
    # against the gate's current instead of its own. Its value there only shows that it is negligible.
    for half in HALVES:
        into, out = flows[half]
        mean = (into + out) / 2
        if numpy.any(mean <= 0):
            raise TableError(f"{path}: the {half} half carries no forward current at {scale[mean.argmin()]:.3f} V")
        leak = numpy.abs(into - out) / gate
        if leak.max() > TOLERANCE:
            raise TableError(f"{path}: terminal currents of the {half} half differ by {leak.max():.1%} of the "
                             f"gate's current at {scale[leak.argmax()]:.3f} V")
        resistances[half] = DELTA / mean
    return scale, resistances


def run_sweep(corner, folder):
    """Sweep the signal voltage at one corner and return the curve."""
    folder = Path(folder)

    # clear the old output so a run that writes none cannot pass on a stale file
    (folder / SWEEP).unlink(missing_ok=True)
    run_deck(sweep_deck(corner), folder, None, process=corner.process, vdd=corner.vdd, temp=corner.temp)
    _, resistances = read_sweep(folder / SWEEP)
    halves = {half: resistances[half] for half in HALVES}
    return Curve(corner, numpy.round(grid(START, STOP, STEP), 6), resistances["gate"], halves)


# cross-check
def check_deck(corner, vsig, current, circuit="gate"):
    # The instances are written in the other order with their terminals swapped, so a wiring
    # mistake in either deck shows as a mismatch instead of repeating in both.
    if circuit not in CIRCUITS:
        raise TableError(f"unknown switch circuit '{circuit}'; known: {', '.join(CIRCUITS)}")
    lines = [
        f"* {TITLES[circuit]} forced-current check at {corner.describe()}, {vsig:.3f} V",
        "vsupply vdd 0 dc {vdd}",
        f"vlow b 0 dc {vsig - DELTA / 2:.9g}",
        f"iforce 0 a dc {current:.9g}",
    ]
    lines += [device(half, "", "b", "a", "b") for half in reversed(CIRCUITS[circuit])]
    return "\n".join([
        *lines,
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


def resistance(table, corner, vsig, circuit):
    return r_on(table, corner, vsig) if circuit == "gate" else r_half(table, corner, vsig, circuit)


def cross_check(table, corner, vsig, folder, circuit="gate"):
    """Force about DELTA across the gate or one half in an op run and hold its resistance against the table."""
    folder = Path(folder)
    expected = resistance(table, corner, vsig, circuit)
    current = DELTA / expected
    condition = table[corner].corner
    (folder / CHECK).unlink(missing_ok=True)
    run_deck(check_deck(condition, vsig, current, circuit), folder, None,
             process=condition.process, vdd=condition.vdd, temp=condition.temp)

    # read the one operating point
    _, columns = read_named(folder / CHECK, ["v(a)", "v(b)"])
    if len(columns["v(a)"]) != 1:
        raise TableError(f"{folder / CHECK}: expected one operating point, found {len(columns['v(a)'])}")
    forced = (columns["v(a)"][0] - columns["v(b)"][0]) / current
    compare(expected, forced, f"{circuit} at {corner}, {vsig:.3f} V")
    return expected, forced


# table
def _curve(table, corner):
    if corner not in table:
        raise TableError(f"no corner {corner} in the switch table; it holds {', '.join(table)}")
    return table[corner]


def _inside(table, corner, vsig):
    curve = _curve(table, corner)
    if not curve.vsig[0] - EDGE <= vsig <= curve.vsig[-1] + EDGE:
        raise TableError(f"{vsig:g} V is outside the table's {curve.vsig[0]:g} to {curve.vsig[-1]:g} V at {corner}")
    return curve


def r_on(table, corner, vsig):
    """On-resistance of unit width at one corner, interpolated, in ohm."""
    curve = _inside(table, corner, vsig)
    return float(numpy.interp(vsig, curve.vsig, curve.r_on))


def r_half(table, corner, vsig, half):
    """On-resistance of one half alone, 1 um wide, at one corner, interpolated, in ohm."""
    if half not in HALVES:
        raise TableError(f"unknown switch half '{half}'; known: {', '.join(HALVES)}")
    curve = _inside(table, corner, vsig)
    return float(numpy.interp(vsig, curve.vsig, curve.halves[half]))


def conductance(table, corner, vsig, nmos_um, pmos_um, own_well=False):
    """Conductance in siemens of a gate of the given widths, L 0.13 um, with the pmos bulk at vdd or
    on the node side (own_well), summed from its halves. A width of 0 leaves that half out."""
    widths = {"nmos": nmos_um, "pmos": pmos_um}
    for name, width in widths.items():
        if isinstance(width, bool) or not isinstance(width, numbers.Real) or not math.isfinite(width) or width < 0:
            raise TableError(f"{name} width {width!r} um is not a width")
    if nmos_um == 0 and pmos_um == 0:
        raise TableError("a gate needs a nmos or a pmos wider than 0 um")
    pmos = "pmos_own_well" if own_well else "pmos_vdd_well"
    return nmos_um / r_half(table, corner, vsig, "nmos") + pmos_um / r_half(table, corner, vsig, pmos)


def check_halves(table, corner, vsig):
    """Hold the halves against the gate at one point and return how far their sum lies from it."""
    curve = _curve(table, corner)

    # compare the unit halves in parallel with the unit gate
    gate = 1 / r_on(table, corner, vsig)
    summed = conductance(table, corner, vsig, 1.0, 1.0)
    difference = summed / gate - 1
    if not abs(difference) <= TOLERANCE:
        raise TableError(f"{corner} at {vsig:.3f} V: the halves add to {summed:.6g} S, the gate has {gate:.6g} S, "
                         f"more than {TOLERANCE:.0%} apart")

    # require the own well to help, since it takes the body effect away
    own, shared = r_half(table, corner, vsig, "pmos_own_well"), r_half(table, corner, vsig, "pmos_vdd_well")
    if not own < shared:
        raise TableError(f"{corner} at {vsig:.3f} V: the own-well pmos has {own:.6g} ohm, "
                         f"not less than {shared:.6g} ohm with its bulk at vdd")

    # check each half conducts best at its own end of the range
    for half in HALVES:
        low, high = curve.halves[half][0], curve.halves[half][-1]
        if (low < high) != (half == "nmos"):
            raise TableError(f"{corner}: the {half} half has {low:.6g} ohm at {curve.vsig[0]:g} V and "
                             f"{high:.6g} ohm at {curve.vsig[-1]:g} V, the wrong way round")
    return difference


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
            for index, vsig in enumerate(curve.vsig):
                values = [curve.r_on[index], *(curve.halves[half][index] for half in HALVES)]
                writer.writerow([corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
                                 f"{vsig:.4f}", *(f"{value:.6g}" for value in values)])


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
                vdd, temp, vsig, *resistances = (float(row[field]) for field in FIELDS[2:])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in (vdd, temp, vsig, *resistances)):
                raise TableError(f"{path}:{number}: not a finite number")
            for field, resistance in zip(COLUMNS.values(), resistances):
                if resistance <= 0:
                    raise TableError(f"{path}:{number}: {field} {resistance:g} ohm is not positive")
            corner = Corner(row["corner"], row["process"], vdd, temp)
            known, rows = points.setdefault(corner.name, (corner, []))
            if known != corner:
                raise TableError(f"{path}:{number}: corner {corner.name} changes its process, vdd or temp")
            rows.append((vsig, *resistances))
    if not points:
        raise TableError(f"{path}: no rows")

    # check each corner spans the range in rising steps
    table = {}
    for name, (corner, rows) in points.items():
        vsig, gate, *halves = (numpy.array(column) for column in zip(*rows))
        if len(vsig) < 2 or numpy.any(numpy.diff(vsig) <= 0):
            raise TableError(f"{path}: signal voltages of {name} do not rise")
        if abs(vsig[0] - START) > EDGE or abs(vsig[-1] - STOP) > EDGE:
            raise TableError(f"{path}: {name} runs from {vsig[0]:g} to {vsig[-1]:g} V, not {START:g} to {STOP:g} V")
        table[name] = Curve(corner, vsig, gate, dict(zip(HALVES, halves)))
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
    """Sweep every corner in pool, check the halves and three points, write root/switch.csv and return the table."""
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

    # hold the halves against the gate at every point
    for name, curve in table.items():
        differences = [check_halves(table, name, vsig) for vsig in curve.vsig]
        print(f"switch: halves of {name} add up to the gate within {max(map(abs, differences)):.1e}", flush=True)

    # check the gate at tt mid-range, and the gate and the own-well pmos at the peak of the slow cold crossing
    def checked(point, result):
        (name, vsig, circuit), (expected, forced) = point, result
        return (f"switch: check {circuit} at {name}, {vsig:.3f} V, table {expected / 1e3:.3f} kohm, "
                f"forced current {forced / 1e3:.3f} kohm")

    peak = worst(table, "ss_cold")[1]
    points = [("tt", CHECK_VSIG, "gate"), ("ss_cold", peak, "gate"), ("ss_cold", peak, "pmos_own_well")]
    futures = {pool.submit(cross_check, table, name, vsig, root / "switch" / f"{name}_{circuit}_check", circuit):
               (name, vsig, circuit) for name, vsig, circuit in points}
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

    # show the halves where the gate is worst
    print("corner  at V    " + "  ".join(f"{half:>13}" for half in HALVES))
    for name in table:
        vsig = worst(table, name)[1]
        values = "  ".join(f"{r_half(table, name, vsig, half) / 1e3:13.2f}" for half in HALVES)
        print(f"{name:<7} {vsig:.3f}  {values}")
    print("half on-resistance in kohm for W = 1 um at the gate's worst point")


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
