"""Static supply current of one slice with the clock stopped."""

import argparse
import sys
from pathlib import Path

from athwartflash import spice
from athwartflash.benches import runner
from athwartflash.benches.dut import BIAS_A, bias_lines, instance
from athwartflash.benches.ladder import NOMINAL, midpoint, thevenin

class StaticError(Exception):
    pass


# The bias node recovers from the clock pulse over several nanoseconds at 5 uA, and the delay node
# discharges as slowly, so the current is read 10 ns after the clock falls.
SETTLE = 12e-9
OVERDRIVE = 10e-3


def deck(slice_index=1, segment=NOMINAL, shift=0.0, bias=BIAS_A):
    """One slice at the taps of slice_index, decided once with its input a little above the threshold and
    then held with the clock low, its supply current averaged over the last half nanosecond. An operating
    point alone can leave the latches at their balance point, which no real cycle reaches."""
    tap_p, tap_n = thevenin("p", slice_index, segment, shift)[0], thevenin("n", slice_index, segment, shift)[0]
    middle, difference = midpoint(shift), tap_p - tap_n + OVERDRIVE
    return "\n".join([
        f"* static current of flash_slice with the clock low, taps of slice {slice_index}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vslice vdd vdd_slice 0",
        "vclk clk 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0)",
        "vri ri 0 {vdd}",
        "vrq rq 0 {vdd}",
        f"vinp vinp 0 {middle + difference / 2:.6f}",
        f"vinn vinn 0 {middle - difference / 2:.6f}",
        f"vrefp refp 0 {tap_p:.6f}",
        f"vrefn refn 0 {tap_n:.6f}",
        *bias_lines(current=bias),
        instance("dut", vdd="vdd_slice"),
        "cy y 0 5f",
        ".control",
        "set num_threads=1",
        f"tran 10p {SETTLE * 1e9:g}n",
        f"meas tran slice_current avg i(vslice) from={(SETTLE - 0.5e-9) * 1e9:g}n to={SETTLE * 1e9:g}n",
        ".endc",
        ".end",
    ]) + "\n"


def read_current(log):
    """The slice's supply current in A from ngspice's measurement."""
    log = Path(log)
    if not log.is_file():
        raise StaticError(f"{log}: no log")
    # ngspice's meas line goes on with the window after the value
    try:
        return spice.printed_number(log.read_text(errors="replace"), r"^slice_current\s*=\s*(\S+)", "slice current")
    except ValueError as error:
        raise StaticError(f"{log}: {error}") from None


def run(netlist, folder, process="tt", resistors="typ", vdd=1.2, temp=27.0):
    log = spice.run_deck(deck(), folder, netlist, process, resistors, vdd, temp)
    return read_current(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.benches.static")
    runner.run_options(parser)
    args = parser.parse_args(argv)
    try:
        current = run(args.netlist, args.dir, args.process, args.resistors, args.vdd, args.temp)
    except (spice.RunError, StaticError, ValueError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1
    print(f"static: {args.process}, res {args.resistors}, {args.vdd:g} V, {args.temp:g} C, clock low")
    print(f"static_ua = {current * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
