"""Build the gm/ID, switch, mismatch and passive tables."""

import argparse
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from athwartflash.spice import RunError
from athwartflash.kit import KitError
from athwartflash.tables import crosscheck, mismatch, passive, switch, sweep
from athwartflash.tables.columns import TableError
from athwartflash.tables.lookup import load

SUMMARY = "summary.json"
ONE_SIZE_TOLERANCE = 0.15  # three standard errors of a 200-sample sigma; a root of 2 falls outside
SUBSET = {"corners": ("tt",), "temps": (27.0,), "lengths_um": (0.13, 0.3), "vgs_every": 2}


def build(root, jobs):
    """Run every table build on one shared pool of single-thread ngspice runs."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    (root / SUMMARY).unlink(missing_ok=True)
    with ThreadPoolExecutor(jobs) as pool, ThreadPoolExecutor(4) as steps:
        parts = {name: steps.submit(part.build, root, pool)
                 for name, part in (("sweep", sweep), ("switch", switch), ("mismatch", mismatch), ("passive", passive))}
        results = {name: future.result() for name, future in parts.items()}

    # fitted coefficients against one size's own samples
    pelgrom = one_size_check(results["mismatch"])
    for row in pelgrom:
        print(f"tables: {row['device']} {row['coefficient']} fit {row['fit']:.3f}, {row['size']} alone "
              f"{row['direct']:.3f}, ratio {row['ratio']:.3f}")
    failing = [f"{row['device']} {row['coefficient']}" for row in pelgrom if not row["pass"]]
    if failing:
        raise TableError(f"the Pelgrom fit differs from its smallest size alone by more than "
                         f"{100 * ONE_SIZE_TOLERANCE:g} %: {', '.join(failing)}")

    # second simulations at one bias point
    checks = {}
    for device in sweep.DEVICES:
        checks[device] = crosscheck.check(load(root, device), root / "crosscheck" / device)
        for row in checks[device]:
            print(f"tables: {device} {row['figure']} table {row['table']:.4g}, second simulation "
                  f"{row['second']:.4g}, {100 * row['difference']:+.2f} %")
    failing = [f"{device} {row['figure']}" for device, rows in checks.items() for row in rows if not row["pass"]]
    if failing:
        raise TableError(f"the tables disagree with the second simulation by more than "
                         f"{100 * crosscheck.TOLERANCE:g} %: {', '.join(failing)}")
    summary = {"crosscheck": checks, "pelgrom": pelgrom, "passive": results["passive"]}
    (root / SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")
    return results


def one_size_check(fit):
    """Each fitted coefficient against sigma times root(WL) of the smallest size alone, which
    carries the most weight in a fit through the origin."""
    rows = []
    for device, entry in fit.items():
        sizes = entry.get("sizes") or []
        if not sizes:
            raise TableError(f"{device}: the Pelgrom fit has no sizes")
        smallest = min(sizes, key=lambda size: size["w_um"] * size["l_um"])
        root_area = math.sqrt(smallest["w_um"] * smallest["l_um"])
        for coefficient, sigma in (("a_vt_mv_um", "sigma_dvt_mv"), ("a_beta_pct_um", "sigma_dbeta_pct")):
            direct = smallest[sigma] * root_area
            ratio = entry[coefficient] / direct
            rows.append({"device": device, "coefficient": coefficient, "fit": entry[coefficient],
                         "size": f"w{smallest['w_um']:g} l{smallest['l_um']:g}", "direct": direct,
                         "ratio": ratio, "pass": abs(ratio - 1) <= ONE_SIZE_TOLERANCE})
    return rows


def subset(root, out):
    """Write the small table the unit tests read, cut from a built one."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for device in sweep.DEVICES:
        with numpy.load(Path(root) / f"{device}.npz") as data:
            arrays = {key: data[key] for key in data.files}
        corners = [list(arrays["corners"]).index(name) for name in SUBSET["corners"]]
        temps = [list(arrays["temps"]).index(value) for value in SUBSET["temps"]]
        lengths = [list(arrays["lengths_um"]).index(value) for value in SUBSET["lengths_um"]]
        gates = numpy.arange(0, len(arrays["vgs"]), SUBSET["vgs_every"])
        picked = {key: arrays[key] for key in ("vsb", "vds", "width_um", "geometry")}
        picked.update(corners=arrays["corners"][corners], temps=arrays["temps"][temps],
                      lengths_um=arrays["lengths_um"][lengths], vgs=arrays["vgs"][gates])
        for output in sweep.OUTPUTS:
            picked[output] = arrays[output][numpy.ix_(corners, temps, lengths, range(len(arrays["vsb"])),
                                                      range(len(arrays["vds"])), gates)]
        picked["generator"] = numpy.array("python3 -m athwartflash.tables.build --subset")
        numpy.savez_compressed(out / f"{device}.npz", **picked)
        print(f"tables: wrote {out / f'{device}.npz'}")

    # copy the passive tables whole, since they are small
    for name in (passive.RPPD_TABLE, passive.WELL_TABLE):
        data = passive.read_json(Path(root) / name, "passive table")
        data["generator"] = "python3 -m athwartflash.tables.build --subset"
        (out / name).write_text(json.dumps(data, indent=1) + "\n")
        print(f"tables: wrote {out / name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.tables.build")
    parser.add_argument("--root", default="build/tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--bench", action="store_true", help="build afresh into root and print the time")
    parser.add_argument("--subset", metavar="FOLDER", help="cut the unit-test tables from a built root")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        if args.subset:
            subset(args.root, args.subset)
            return 0
        if args.bench:
            shutil.rmtree(args.root, ignore_errors=True)
        start = time.monotonic()
        build(args.root, args.jobs)
        elapsed = time.monotonic() - start
    except (TableError, RunError, KitError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: built in {args.root} with {args.jobs} jobs")
    if args.bench:
        print(f"tables: wall time {elapsed:.1f} s on {args.jobs} jobs ({os.cpu_count()} cores), limit 180 s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
