"""Run a bench outside sign-off, at any corner and slice."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from athwartflash.benches import decision, threshold
from athwartflash.benches.waves import MeasureError
from athwartflash.kit import kit_root

RESISTOR_CORNERS = ("typ", "wcs", "bcs")
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
# the kit's diode library has no skewed corners
DIODE_CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}
TIME_LIMIT_S = 1800
FAILED = re.compile(r"^\s*error\b|no such file or directory|warning from checkvalid|is not available", re.IGNORECASE)


class RunError(Exception):
    pass


def printed_number(text, pattern, label):
    """The one finite number that pattern, with one group, finds in an ngspice log; ValueError if not."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one {label}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{label} is '{found[0]}'") from None
    if not math.isfinite(value):
        raise ValueError(f"{label} is {value}")
    return value


def header(process, resistors, vdd, temp, netlist, seed=None):
    """Model lines; a seed selects the mismatch libraries, as a sign-off sample does."""
    suffix = "" if seed is None else "_mismatch"
    return [
        f".lib cornerMOSlv.lib mos_{process}{suffix}",
        f".lib cornerRES.lib res_{resistors}{suffix}",
        f".lib cornerDIO.lib dio_{DIODE_CORNERS[process]}",
        *([] if netlist is None else [f".include {netlist}"]),
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        f".option seed={1 if seed is None else seed}",
    ]


def run_deck(text, folder, netlist, process="tt", resistors="typ", vdd=1.2, temp=27.0, seed=None):
    """Add the model lines after a deck's title, run ngspice on one thread in folder, return its log.
    A deck of kit devices alone needs no netlist."""
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise RunError(f"seed must be a whole number of at least 1, not {seed!r}")
    if process not in PROCESS_CORNERS:
        raise RunError(f"unknown process corner '{process}'")
    if resistors not in RESISTOR_CORNERS:
        raise RunError(f"unknown resistor corner '{resistors}'")
    if netlist is not None:
        netlist = Path(netlist).resolve()
        if not netlist.is_file():
            raise RunError(f"{netlist}: no netlist")
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_root("ihp-sg13g2")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    # the deck's own title line stays first, the model lines follow it
    lines = text.splitlines()
    (folder / "deck.sp").write_text(
        "\n".join([lines[0], *header(process, resistors, vdd, temp, netlist, seed), *lines[1:]]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / "run.txt"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise RunError(f"ngspice ran past {TIME_LIMIT_S} s in {folder}") from None
    if result.returncode != 0:
        raise RunError(f"ngspice failed with code {result.returncode}; see {log}")

    # ngspice exits 0 when a command of the control section fails, so read its log as well
    for line in log.read_text(errors="replace").splitlines():
        if FAILED.search(line):
            raise RunError(f"ngspice reported '{line.strip()}'; see {log}")
    return log


def run_decision(netlist, folder, process="tt", resistors="typ", vdd=1.2, temp=27.0, slice_index=1):
    """Run the decision bench at one corner and slice, and measure it."""
    run_deck(decision.deck(slice_index), folder, netlist, process, resistors, vdd, temp)
    return decision.measure(Path(folder) / decision.WAVES)


def run_threshold(netlist, folder, process="tt", resistors="typ", vdd=1.2, temp=27.0, slice_index=1, seed=None):
    """Run the threshold bench at one corner, slice and mismatch seed, and measure it."""
    run_deck(threshold.deck(slice_index), folder, netlist, process, resistors, vdd, temp, seed)
    return threshold.measure(Path(folder) / threshold.WAVES)


def run_options(parser):
    """Netlist, run folder and corner of one bench run."""
    parser.add_argument("--netlist", default="build/signoff/flash17/netlists/flash_slice.spice")
    parser.add_argument("--dir", required=True, help="run folder, one for each run")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--resistors", default="typ")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.benches.runner")
    parser.add_argument("bench", choices=["decision", "threshold"])
    run_options(parser)
    parser.add_argument("--slice", type=int, default=1)
    parser.add_argument("--seed", type=int, help="mismatch sample; without it the corner runs without mismatch")
    args = parser.parse_args(argv)
    sample = "" if args.seed is None else f", mismatch seed {args.seed}"
    print(f"runner: {args.bench} at {args.process}, res {args.resistors}, {args.vdd} V, {args.temp} C, "
          f"slice {args.slice}{sample}, in {args.dir}")
    try:
        if args.bench == "decision":
            if args.seed is not None:
                raise RunError("the decision bench runs without mismatch")
            results, worst = run_decision(args.netlist, args.dir, args.process, args.resistors,
                                          args.vdd, args.temp, args.slice)
        else:
            thresholds = run_threshold(args.netlist, args.dir, args.process, args.resistors,
                                       args.vdd, args.temp, args.slice, args.seed)
    except (RunError, MeasureError) as error:
        print(f"runner: {error}", file=sys.stderr)
        return 1
    if args.bench == "decision":
        for trial, value in results:
            print(f"decision: {trial.describe()}: {value:.3f} ns")
        print(f"tdec_ns = {worst:.4f}")
    else:
        threshold.report(thresholds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
