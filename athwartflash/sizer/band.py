"""Agreement band of the sizer against ngspice."""

import argparse
import csv
import json
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from athwartflash import spice
from athwartflash.benches import static, swapper
from athwartflash.benches.decision import NO_DECISION_NS
from athwartflash.benches.ladder import VREFP, thevenin
from athwartflash.benches.runner import run_decision
from athwartflash.benches.waves import MeasureError
from athwartflash.kit import KitError

SLICE = 1
JOBS = 2
RESULTS = "band.json"
PENDING_KEY = "build:step:sizer"
MISSES = "band misses:"  # then the missed figures, separated by commas, up to a semicolon
HEADER = ("generator", "design", "decision_settled_ns")  # read, not compared


class BandError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    key: str  # in the predictions file
    unit: str
    conditions: tuple
    low: float  # least measured over predicted inside the band
    high: float


FIGURES = {figure.name: figure for figure in (
    Figure("offset_sigma", "offset_sigma_mv", "mV", ("slice1", "slice8"), 0.75, 1.25),
    Figure("decision_time", "decision_ns", "ns", ("tt", "ss_hot", "ff_cold", "ss_cold"), 0.8, 1.2),
    # No band is set for the residue, so it is held to a factor of 2 either way.
    Figure("residue", "residue_mv", "mV", ("ss_cold",), 0.5, 2.0),
    Figure("static_current", "static_ua", "uA", ("tt", "ss_hot", "ff_cold"), 0.9, 1.1),
)}

CONDITIONS = {
    "tt": swapper.CORNERS["tt"],
    "ss_hot": swapper.CORNERS["ss_hot"],
    "ff_cold": swapper.CORNERS["ff_cold"],
    "ss_cold": swapper.CORNERS["cold"],
}

# sign-off rows of the extracted slice
SIGMA_ROWS = {"slice1": "offset_sigma", "slice8": "offset_sigma_slice8"}
SIGMA_WHERE = "tt, sigma of 40 samples"
DECISION_ROW = "decision_time"
SIGNED_OFF = ("tt", "ss_hot", "ff_cold")
EXTRACTED = "layout"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")


@dataclass(frozen=True)
class Comparison:
    figure: str
    condition: str
    predicted: float | None  # None when the sizer predicts a decision case wrong
    measured: float | None  # None when the decision bench decided a case wrong
    note: str = ""  # why measured is None, or which gate a residue was read on

    @property
    def spec(self):
        return FIGURES[self.figure]

    @property
    def ratio(self):
        return None if self.measured is None or self.predicted is None else self.measured / self.predicted

    @property
    def inside(self):
        return self.ratio is not None and self.spec.low <= self.ratio <= self.spec.high

    @property
    def excess(self):
        """Distance of the ratio from 1 over the band's width on that side, so the band's edge is 1."""
        if self.ratio is None:
            return math.inf
        if self.ratio >= 1:
            return (self.ratio - 1) / (self.spec.high - 1)
        return (1 - self.ratio) / (1 - self.spec.low)

    @property
    def reason(self):
        if self.inside:
            return ""
        if self.predicted is None:
            found = self.note if self.measured is None else f"the bench decided within {self.measured:.4g} {self.spec.unit}"
            return f"the sizer predicts a case decided wrong, and {found}"
        if self.measured is None:
            return self.note
        return (f"{self.measured:.4g} {self.spec.unit} is {self.ratio:.3f} times the predicted "
                f"{self.predicted:.4g} {self.spec.unit}, outside {self.spec.low:g} to {self.spec.high:g}")


# read the inputs
def read_predictions(path):
    """Predicted figures by (figure, condition), every figure and condition present, each a finite number."""
    path = Path(path)
    if not path.is_file():
        raise BandError(f"{path}: no predictions")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BandError(f"{path}: not a JSON file ({error})") from None
    if not isinstance(data, dict):
        raise BandError(f"{path}: not a JSON object")
    keys = {figure.key: figure for figure in FIGURES.values()}
    unknown = sorted(set(data) - set(keys) - set(HEADER))
    if unknown:
        raise BandError(f"{path}: no band for {', '.join(unknown)}")

    predictions = {}
    for key, figure in keys.items():
        group = data.get(key)
        if not isinstance(group, dict):
            raise BandError(f"{path}: no {key} table")
        missing = [condition for condition in figure.conditions if condition not in group]
        extra = sorted(set(group) - set(figure.conditions))
        if missing or extra:
            raise BandError(f"{path}: {key} must hold exactly {', '.join(figure.conditions)}, "
                            f"missing {missing}, unknown {extra}")
        for condition in figure.conditions:
            value = group[condition]
            if value is None and figure.name == DECISION_ROW:
                # the sizer predicts a case decided wrong
                predictions[figure.name, condition] = None
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BandError(f"{path}: {key}.{condition} is {value!r}, not a number")
            if value == 0 or (figure.name != "residue" and value < 0):
                raise BandError(f"{path}: {key}.{condition} is {value}, which no ratio can be taken against")
            predictions[figure.name, condition] = float(value)
    return predictions


def _number(path, row):
    try:
        value = float(row["value"])
    except (TypeError, ValueError):
        raise BandError(f"{path}: {row['row']} at {row['where']} has the value '{row['value']}'") from None
    if not math.isfinite(value) or value <= 0:
        raise BandError(f"{path}: {row['row']} at {row['where']} is {value}")
    return value


def _one_row(path, rows, name, where, unit):
    found = [row for row in rows if row["row"] == name and (where is None or row["where"] == where)]
    place = name if where is None else f"{name} at {where}"
    if len(found) != 1:
        raise BandError(f"{path}: expected one {place} row, found {len(found)}")
    row = found[0]
    if row["unit"] != unit:
        raise BandError(f"{path}: {place} is in '{row['unit']}', not {unit}")
    if row["netlist"] != EXTRACTED:
        raise BandError(f"{path}: {place} comes from the '{row['netlist']}' netlist, not the extracted slice")
    return row


def read_values(path):
    """Offset sigmas at slices 1 and 8 in mV and decision times at the sign-off corners in ns, from a
    sign-off run's spec/values.csv; a decision time is None if a case was decided wrong."""
    path = Path(path)
    if not path.is_file():
        raise BandError(f"{path}: no sign-off values")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(column not in reader.fieldnames for column in VALUE_COLUMNS):
            raise BandError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
        rows = list(reader)
    if any(None in row.values() for row in rows):
        raise BandError(f"{path}: a row is short of columns")

    measured = {}
    for condition, name in SIGMA_ROWS.items():
        row = _one_row(path, rows, name, None, "mV")
        if row["where"] != SIGMA_WHERE:
            raise BandError(f"{path}: {name} is '{row['where']}', not the {SIGMA_WHERE}")
        measured["offset_sigma", condition] = _number(path, row)
    for condition in SIGNED_OFF:
        value = _number(path, _one_row(path, rows, DECISION_ROW, condition, "ns"))
        measured["decision_time", condition] = None if value >= NO_DECISION_NS else value
    return measured


def read_pending(path):
    """Figures that the build:step:sizer row of the pending file names as band misses, each with the
    row's reason. The locked pending list takes no new keys, so the misses stand in that one row."""
    path = Path(path)
    if not path.is_file():
        raise BandError(f"{path}: no pending file")
    found = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or fields[0] != PENDING_KEY:
            continue
        if found is not None:
            raise BandError(f"{path}:{number}: {PENDING_KEY} stands twice")
        found = fields[1].strip() if len(fields) > 1 else ""
    if found is None or MISSES not in found:
        return {}
    before, _, after = found.partition(MISSES)
    listed, _, rest = after.partition(";")
    reason = " ".join(f"{before.strip(' ;,')}; {rest.strip(' ;,')}".strip(" ;").split())
    names = [name.strip() for name in listed.split(",")]
    if not all(names):
        raise BandError(f"{path}: the {PENDING_KEY} row's band misses hold an empty name")
    return {name: reason for name in names}


# run the benches
def decision_run(netlist, folder):
    """Slowest decision at ss_cold in ns, or None with the count of cases decided wrong."""
    results, slowest = run_decision(netlist, folder, *CONDITIONS["ss_cold"], slice_index=SLICE)
    wrong = sum(1 for _, value in results if value >= NO_DECISION_NS)
    if wrong:
        return None, f"{wrong} of {len(results)} cases decided wrong"
    return slowest, ""


def residue_run(netlist, folder):
    """Residue at the release in mV of the lowest gate of the slice after a full-scale input, at ss_cold."""
    tap = thevenin("p", SLICE)[0]
    residues, _ = swapper.run_one(netlist, folder, "cold", tap, VREFP)
    found = swapper.lowest_gate(residues)
    return found.release * 1e3, f"{found.gate} at {found.tap:.4f} V after {found.level:g} V"


def static_run(netlist, folder, condition):
    """Supply current of the slice with the clock stopped, in uA."""
    return static.run(netlist, folder, *CONDITIONS[condition]) * 1e6, ""


def runs(netlist, wells_netlist, folder):
    """Every ngspice run, JOBS at a time, each in a fresh folder: measured figures with their notes, and
    the seconds each run took."""
    for path in (netlist, wells_netlist):
        if not Path(path).is_file():
            raise BandError(f"{path}: no netlist")
    jobs = {("decision_time", "ss_cold"): (decision_run, (netlist,)),
            ("residue", "ss_cold"): (residue_run, (wells_netlist,))}
    for condition in FIGURES["static_current"].conditions:
        jobs["static_current", condition] = (static_run, (netlist,), condition)

    def timed(name, job):
        function, netlists, *extra = job
        place = Path(folder) / f"{name[0]}_{name[1]}"
        shutil.rmtree(place, ignore_errors=True)
        started = time.monotonic()
        value = function(*netlists, place, *extra)
        seconds = time.monotonic() - started
        print(f"band: {name[0]} at {name[1]} done in {seconds:.1f} s", flush=True)
        return value, seconds

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(timed, name, job) for name, job in jobs.items()}
    found, seconds = {}, {}
    for name, future in futures.items():
        found[name], seconds[name] = future.result()
    return found, seconds


# compare
def compare(predictions, signed_off, measured):
    """One comparison for every predicted figure and condition."""
    comparisons = []
    for (figure, condition), predicted in predictions.items():
        if (figure, condition) in measured:
            value, note = measured[figure, condition]
        elif (figure, condition) in signed_off:
            value = signed_off[figure, condition]
            note = "a case decided wrong in sign-off" if value is None else ""
        else:
            raise BandError(f"{figure} at {condition} is neither signed off nor run")
        comparisons.append(Comparison(figure, condition, predicted, value, note))
    return comparisons


def worst(comparisons):
    """The comparison of each figure that lies furthest out of its band."""
    found = {}
    for comparison in comparisons:
        held = found.get(comparison.figure)
        if held is None or comparison.excess > held.excess:
            found[comparison.figure] = comparison
    return found


def cross_check(comparisons, pending):
    """Problems between the misses and the figures that the build:step:sizer row names."""
    missed = {comparison.figure for comparison in comparisons if not comparison.inside}
    problems = []
    for figure in FIGURES:
        if figure in missed and figure not in pending:
            problems.append(f"{figure} is missed but the {PENDING_KEY} row does not name it")
        elif figure in missed and not pending[figure]:
            problems.append(f"{figure} is named in the {PENDING_KEY} row without a reason")
    for figure in pending:
        if figure not in missed:
            problems.append(f"{figure} is named in the {PENDING_KEY} row but nothing under it fails; "
                            f"remove it from the row")
    return problems


# report
def report(comparisons):
    rows = [("figure", "condition", "predicted", "measured", "ratio", "band", "verdict")]
    for comparison in comparisons:
        spec = comparison.spec
        predicted = "wrong" if comparison.predicted is None else f"{comparison.predicted:.4g} {spec.unit}"
        rows.append((comparison.figure, comparison.condition, predicted,
                     "wrong" if comparison.measured is None else f"{comparison.measured:.4g} {spec.unit}",
                     "-" if comparison.ratio is None else f"{comparison.ratio:.3f}",
                     f"{spec.low:g} to {spec.high:g}", "in" if comparison.inside else "miss"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("band: " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())

    # give each miss its reason, then each figure its worst condition
    for comparison in comparisons:
        place = f"{comparison.figure} at {comparison.condition}"
        if comparison.note and comparison.measured is not None:
            place += f" ({comparison.note})"
        if not comparison.inside:
            print(f"band: miss: {place}, {comparison.reason}")
        elif comparison.note:
            print(f"band: {place}, in its band")
    for figure, comparison in worst(comparisons).items():
        print(f"band: {figure} worst at {comparison.condition}, {'in its band' if comparison.inside else 'miss'}")


def record(path, comparisons, seconds, problems, inputs):
    figures = {}
    for figure, comparison in worst(comparisons).items():
        figures[figure] = dict(worst=comparison.condition, ratio=comparison.ratio,
                               verdict="in" if comparison.inside else "miss", reason=comparison.reason)
    data = dict(inputs, comparisons=[dict(figure=c.figure, condition=c.condition, unit=c.spec.unit,
                                          predicted=c.predicted, measured=c.measured, ratio=c.ratio,
                                          band=[c.spec.low, c.spec.high], verdict="in" if c.inside else "miss",
                                          note=c.note, reason=c.reason) for c in comparisons],
                figures=figures, run_seconds={f"{name[0]}:{name[1]}": value for name, value in seconds.items()},
                pending_problems=problems)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.sizer.band")
    parser.add_argument("--predictions", default="build/sizer/predictions.json")
    parser.add_argument("--values", default="build/signoff/flash17/spec/values.csv", help="of the last sign-off run")
    parser.add_argument("--netlist", default="build/signoff/flash17/netlists/flash_slice.spice", help="extracted slice")
    parser.add_argument("--wells-netlist", default="build/flash_slice_extracted_wells.spice",
                        help="extracted slice with its gate-node wells, from make extracted-wells")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--dir", default="build/band", help="one folder for each ngspice run, and band.json")
    args = parser.parse_args(argv)
    results = Path(args.dir) / RESULTS
    results.unlink(missing_ok=True)

    # read the inputs before any run
    try:
        predictions = read_predictions(args.predictions)
        signed_off = read_values(args.values)
        pending = read_pending(args.pending)
        print(f"band: {len(predictions)} predictions from {args.predictions}, sign-off figures from {args.values}",
              flush=True)
        measured, seconds = runs(args.netlist, args.wells_netlist, args.dir)
        comparisons = compare(predictions, signed_off, measured)
    except (BandError, spice.RunError, MeasureError, static.StaticError, KitError, OSError, ValueError) as error:
        print(f"band: {error}", file=sys.stderr)
        return 1

    # report and hold the misses against pending
    report(comparisons)
    problems = cross_check(comparisons, pending)
    inputs = dict(predictions=args.predictions, values=args.values, netlist=args.netlist,
                  wells_netlist=args.wells_netlist, pending=args.pending)
    record(results, comparisons, seconds, problems, inputs)
    print(f"band: wrote {results}")
    for problem in problems:
        print(f"band: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
