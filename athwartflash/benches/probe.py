"""Node probes of the decision bench: the preamplifier's gain in its window and its pairs' common sources."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from athwartflash import spice
from athwartflash.benches import decision, runner
from athwartflash.benches.decision import EDGE, PERIOD
from athwartflash.benches.waves import MeasureError, crossings, read_columns, value_at

NODES = ("clk", "vdd", "xdut.ga1", "xdut.ga2", "xdut.gb1", "xdut.gb2", "xdut.pn", "xdut.pp", "xdut.eqb",
         "xdut.sa", "xdut.sb")
WAVES = "probe.txt"
SETTLE_V = 10e-3  # a common source counts as recovered within this of its value at the edge
MIN_GATES_V = 0.25e-3  # below this gate difference the gain is not read


def columns():
    return [f"v({node})" for node in NODES]


def deck(slice_index=1, **options):
    """The decision bench of one slice, writing its inner nodes as well."""
    text = decision.deck(slice_index, **options)
    return text.replace(".endc", f"wrdata {WAVES} {' '.join(columns())}\n.endc", 1)


@dataclass(frozen=True)
class Probe:
    trial: decision.Trial
    release: float     # equalizer release before the rising edge, s
    gates: float       # (ga1 - ga2) + (gb1 - gb2) at the edge, V
    output: float      # pp - pn at the edge, V
    source: str        # the common source of the pair on the lower gates
    settle: float      # time after the falling edge at which that source stays within SETTLE_V of its edge value, s
    source_v: float    # its voltage at the edge, the tail's drain-source voltage

    @property
    def gain(self):
        return self.output / self.gates if abs(self.gates) >= MIN_GATES_V else None

    @property
    def margin(self):
        """Time from the source's recovery to the equalizer's release, s."""
        return PERIOD / 2 - self.release - self.settle


def _edge(time, clk, vdd, nominal, rising):
    half = value_at(time, vdd, nominal) / 2
    found = [t for t in crossings(time, clk, half, nominal - PERIOD / 4, nominal + PERIOD / 4)
             if (value_at(time, clk, t + EDGE) > half) == rising]
    if len(found) != 1:
        raise MeasureError(f"no single {'rising' if rising else 'falling'} clock edge near {nominal * 1e9:.3f} ns")
    return found[0]


def _settle(time, values, fall, rise, final):
    """Time after fall at which values enter the band around final for the last time before rise. The
    band's edge is interpolated, since the last sample outside it can lie a whole time step early."""
    points = [(fall, value_at(time, values, fall))]
    points += [(t, v) for t, v in zip(time, values) if fall < t < rise]
    points.append((rise, final))
    outside = [index for index, (_, v) in enumerate(points) if abs(v - final) > SETTLE_V]
    if not outside:
        return 0.0

    # interpolate the band's edge between the last sample outside and the next one
    (t0, v0), (t1, v1) = points[outside[-1]], points[outside[-1] + 1]
    edge = final + math.copysign(SETTLE_V, v0 - final)
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) - fall


def measure(path, slice_index=1):
    time, vectors = read_columns(path, len(NODES))
    waves = dict(zip(NODES, vectors))
    clk, vdd = waves["clk"], waves["vdd"]
    source = "xdut.sa" if slice_index <= 8 else "xdut.sb"
    found = []
    for trial in decision.trials():
        rise = _edge(time, clk, vdd, trial.edge, True)
        fall = _edge(time, clk, vdd, trial.edge - PERIOD / 2, False)
        half = value_at(time, vdd, rise) / 2

        # release: the last upward crossing of eqb in the reset phase
        releases = [t for t in crossings(time, waves["xdut.eqb"], half, fall + EDGE, rise)
                    if value_at(time, waves["xdut.eqb"], min(t + EDGE, rise)) > half]
        if not releases:
            raise MeasureError(f"the equalizer never releases before {rise * 1e9:.3f} ns")
        release = rise - releases[-1]

        def at(node, t=rise):
            return value_at(time, waves[node], t)
        gates = (at("xdut.ga1") - at("xdut.ga2")) + (at("xdut.gb1") - at("xdut.gb2"))
        output = at("xdut.pp") - at("xdut.pn")

        final = at(source)
        settle = _settle(time, waves[source], fall, rise, final)
        found.append(Probe(trial, release, gates, output, source.split(".")[1], settle, final))
    return found


def report(probes):
    for probe in probes:
        gain = "-" if probe.gain is None else f"{probe.gain:.2f}"
        print(f"probe: {probe.trial.describe()}: release {probe.release * 1e9:.3f} ns before the edge, "
              f"gates {probe.gates * 1e3:+.3f} mV, output {probe.output * 1e3:+.3f} mV, gain {gain}, "
              f"{probe.source} recovered {probe.settle * 1e9:.3f} ns after the fall, {probe.source_v:.3f} V at the edge")
    gains = [probe.gain for probe in probes if probe.gain is not None]
    if not gains:
        raise MeasureError("no trial has a gate difference to read a gain from")
    slowest = max(probes, key=lambda probe: probe.settle)
    print(f"probe: release {min(p.release for p in probes) * 1e9:.3f} to {max(p.release for p in probes) * 1e9:.3f} ns "
          f"before the edge, gain at the edge {min(gains):.2f} to {max(gains):.2f}")
    print(f"probe: {slowest.source} recovers at most {slowest.settle * 1e9:.3f} ns after the fall "
          f"({slowest.trial.describe()}), {min(p.margin for p in probes) * 1e9:+.3f} ns before the release; "
          f"lowest tail drain {min(p.source_v for p in probes):.3f} V")
    print(f"gain_min = {min(gains):.4f}")
    print(f"recovery_margin_ns = {min(p.margin for p in probes) * 1e9:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.benches.probe")
    runner.run_options(parser)
    parser.add_argument("--slice", type=int, default=1)
    args = parser.parse_args(argv)
    if not 1 <= args.slice <= 16:
        parser.error("--slice must be 1 to 16")
    print(f"probe: decision bench at {args.process}, res {args.resistors}, {args.vdd:g} V, {args.temp:g} C, "
          f"slice {args.slice}, in {args.dir}", flush=True)
    try:
        spice.run_deck(deck(args.slice), args.dir, args.netlist, args.process, args.resistors, args.vdd, args.temp)
        report(measure(Path(args.dir) / WAVES, args.slice))
    except (spice.RunError, MeasureError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
