"""Power of sixteen slices and both ladders, with r as the loop makes it or toggling every cycle."""

import argparse
import math
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

from athwartflash import spice
from athwartflash.benches import kick, runner
from athwartflash.benches.decision import EDGE
from athwartflash.benches.waves import MeasureError, crossings, read_columns, value_at
from athwartflash.benches.swapper import integral

CYCLES = 16
SEED = 0xACE1  # a customary starting state; its first 16 cycles toggle r 9 times
WAVES = "power.txt"
COLUMNS = ("v(clk)", "v(vdd)", "i(vdd)", "i(vrefp)")
PATTERNS = ("random", "toggle")


def lfsr_signs(seed=SEED):
    """r at each rising edge from a 16-bit Fibonacci register (taps 16, 14, 13, 11), as a sign."""
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed < 1 << 16:
        raise ValueError(f"seed {seed!r} must be a whole number from 1 to 65535")
    state, bits = seed, []

    def sign(index):
        nonlocal state
        while len(bits) <= index + 1:
            bit = ((state >> 0) ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
            state = (state >> 1) | (bit << 15)
            bits.append(1 if bit else -1)
        return bits[index + 1]
    return sign


def signs_of(pattern, seed=SEED):
    if pattern == "toggle":
        return kick.r_sign
    if pattern == "random":
        return lfsr_signs(seed)
    raise ValueError(f"unknown r pattern '{pattern}', expected one of {', '.join(PATTERNS)}")


def deck(segment=kick.NOMINAL, cycles=CYCLES, pattern="random", seed=SEED, shift=0.0, bias=kick.BIAS_A):
    """The kick bench's sixteen slices and ladders, run long enough to average their supply current."""
    return kick.deck(segment, cycles, shift, bias, signs_of(pattern, seed),
                     waves=f"wrdata {WAVES} {' '.join(COLUMNS)}")


@dataclass(frozen=True)
class Power:
    start: float   # first rising edge averaged, s
    end: float     # last one
    supply: float  # mean current from vdd, A
    reference: float  # mean current from vrefp, A
    vdd: float

    @property
    def power_mw(self):
        return self.vdd * (self.supply + self.reference) * 1e3


def measure(folder, cycles=CYCLES):
    """Mean power over whole cycles from the first read edge to the last, with the reference current
    counted at vdd."""
    time, (clk, vdd, i_vdd, i_ref) = read_columns(Path(folder) / WAVES, len(COLUMNS))

    # a run of another length would be averaged over the wrong edges
    half = value_at(time, vdd, time[-1]) / 2
    count = sum(1 for a, b in zip(clk, clk[1:]) if a < half <= b)
    if count != kick.WARMUP + cycles:
        raise MeasureError(f"{count} rising clock edges, expected {kick.WARMUP + cycles} ({cycles} read)")

    first, last = kick.rising_edge(kick.WARMUP), kick.rising_edge(kick.WARMUP + cycles - 1)
    edges = []
    for nominal in (first, last):
        half = value_at(time, vdd, nominal) / 2
        found = [t for t in crossings(time, clk, half, nominal - EDGE, nominal + 2 * EDGE)
                 if value_at(time, clk, t + EDGE) > half]
        if len(found) != 1:
            raise MeasureError(f"no single rising clock edge near {nominal * 1e9:.3f} ns")
        edges.append(found[0])
    start, end = edges
    if not end > start:
        raise MeasureError("fewer than two cycles to average")
    span = end - start
    supply = -integral(time, i_vdd, start, end) / span
    reference = -integral(time, i_ref, start, end) / span
    supply_v = integral(time, vdd, start, end) / span
    if not all(math.isfinite(value) for value in (supply, reference, supply_v)):
        raise MeasureError("supply current is not finite")
    return Power(start, end, supply, reference, supply_v)


def report(result):
    print(f"power: {(result.end - result.start) * 1e9:.3f} ns averaged, vdd {result.supply * 1e6:.1f} uA, "
          f"vrefp {result.reference * 1e6:.1f} uA at {result.vdd:g} V")
    print(f"power_mw = {result.power_mw:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.benches.power")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="write, run and measure the bench at one corner")
    runner.run_options(run)
    run.add_argument("--pattern", choices=PATTERNS, default="random")
    run.add_argument("--seed", type=int, default=SEED)
    run.add_argument("--cycles", type=int, default=CYCLES)
    read = commands.add_parser("post", help="print the bench's figure from a run folder")
    read.add_argument("--dir", required=True)
    read.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            print(f"power: {args.process}, res {args.resistors}, {args.vdd:g} V, {args.temp:g} C, r {args.pattern}, "
                  f"{args.cycles} cycles, in {args.dir}", flush=True)
            started = clock.time()
            spice.run_deck(deck(cycles=args.cycles, pattern=args.pattern, seed=args.seed), args.dir, args.netlist,
                           args.process, args.resistors, args.vdd, args.temp)
            print(f"power: ngspice finished in {clock.time() - started:.0f} s", flush=True)
        report(measure(args.dir, args.cycles))
    except (ValueError, MeasureError, spice.RunError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
