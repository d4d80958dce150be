"""Run a bench outside sign-off, at any corner and slice."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from athwartflash.benches import decision
from athwartflash.kit import kit_root

RESISTOR_CORNERS = ("typ", "wcs", "bcs")
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
TIME_LIMIT_S = 1800


class RunError(Exception):
    pass


def header(process, resistors, vdd, temp, netlist):
    return [
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{resistors}",
        f".include {netlist}",
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        ".option seed=1",
    ]


def run_deck(text, folder, netlist, process="tt", resistors="typ", vdd=1.2, temp=27.0):
    """Add the model lines after a deck's title, run ngspice on one thread in folder, return its log."""
    if process not in PROCESS_CORNERS:
        raise RunError(f"unknown process corner '{process}'")
    if resistors not in RESISTOR_CORNERS:
        raise RunError(f"unknown resistor corner '{resistors}'")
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
        "\n".join([lines[0], *header(process, resistors, vdd, temp, netlist), *lines[1:]]) + "\n")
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
    return log


def run_decision(netlist, folder, process="tt", resistors="typ", vdd=1.2, temp=27.0, slice_index=1):
    """Run the decision bench at one corner and slice, and measure it."""
    run_deck(decision.deck(slice_index), folder, netlist, process, resistors, vdd, temp)
    return decision.measure(Path(folder) / decision.WAVES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.benches.runner")
    parser.add_argument("bench", choices=["decision"])
    parser.add_argument("--netlist", default="build/signoff/flash17/netlists/flash_slice.spice")
    parser.add_argument("--dir", required=True, help="run folder, one for each run")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--resistors", default="typ")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--slice", type=int, default=1)
    args = parser.parse_args(argv)
    print(f"runner: decision at {args.process}, res {args.resistors}, {args.vdd} V, {args.temp} C, "
          f"slice {args.slice}, in {args.dir}")
    try:
        results, worst = run_decision(args.netlist, args.dir, args.process, args.resistors,
                                      args.vdd, args.temp, args.slice)
    except (RunError, decision.MeasureError) as error:
        print(f"runner: {error}", file=sys.stderr)
        return 1
    for trial, value in results:
        print(f"decision: {trial.describe()}: {value:.3f} ns")
    print(f"tdec_ns = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
