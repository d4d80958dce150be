"""Run a bench outside sign-off, at any corner and slice."""

import argparse
import sys
from pathlib import Path

from athwartflash.benches import decision, threshold
from athwartflash.benches.waves import MeasureError
from athwartflash.spice import RunError, run_deck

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
