"""Kickback bench of sixteen slices."""

import argparse
import math
import os
import re
import sys
import time as clock
import tomllib
from dataclasses import dataclass
from pathlib import Path

from athwartflash import spice
from athwartflash.benches import runner, wells
from athwartflash.benches.dut import BIAS_A, bias_lines, instance
from athwartflash.benches.decision import CLOCK_TO_Q, EDGE, FULL_SCALE, PERIOD, SOURCE_CAP, SOURCE_OHM, clock_lines
from athwartflash.benches.ladder import NOMINAL, SEGMENTS, Segment, ladder_lines, midpoint, tap_node
from athwartflash.benches.swapper import integral
from athwartflash.benches.waves import MeasureError, crossings, pwl, read_columns, step, value_at
from athwartflash.compiler.design import load as load_design
from athwartflash.compiler.topology import GATES, NMOS

SLICES = SEGMENTS // 2
LOAD_CAP = 5e-15
WARMUP = 3  # rising edges before the first one read
CYCLES = 4  # rising edges read
MIN_CYCLES = 2  # one toggle after each input sign
READ_LEAD = 10e-12
STEP = 5e-12
WAVES = "kick.txt"
SETTLED = "settled.txt"
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "flash17.limits.toml"
LIMIT_ROW = "kickback"
GATE = "ga1"
INPUT_DEVICE = "pre_a1"
TAIL_DEVICE = "tail_a"
LOAD_DEVICE = "load_n"
SWAPPER_DEVICES = ("swap_a1_direct_n", "swap_a1_direct_p", "swap_a1_cross_n", "swap_a1_cross_p")
AC_FREQUENCY = 100e6


class KickError(Exception):
    pass


# taps and waveform columns
def taps():
    """Every tap a slice sits on, ladder p first, in slice order."""
    return [tap_node(ladder, k) for ladder in "pn" for k in range(1, SLICES + 1)]


def pins():
    """The 0 V sources between each tap and its slice's pin."""
    return [f"vk{ladder}{k}" for ladder in "pn" for k in range(1, SLICES + 1)]


def columns():
    return ["v(clk)", "v(vdd)", "v(vinp)", "v(vinn)", *(f"v({tap})" for tap in taps()),
            *(f"i({pin})" for pin in pins())]


# timing
def rising_edge(index):
    """Nominal start of rising edge index; edge 0 is the first of the deck."""
    return PERIOD / 2 + index * PERIOD


def read_indices(cycles=CYCLES):
    return range(WARMUP, WARMUP + cycles)


def r_sign(index):
    """r at rising edge index; it toggles every cycle."""
    return 1 if index % 2 == 0 else -1


def input_sign(index):
    """Sign of the full-scale input set just after rising edge index (index -1 is the start)."""
    return 1 if index % 2 == 0 else -1


def stop_time(cycles=CYCLES):
    return rising_edge(WARMUP + cycles - 1) + 2 * EDGE


def deck(segment=NOMINAL, cycles=CYCLES, shift=0.0, bias=BIAS_A, signs=r_sign, waves=None):
    """The kickback bench as ngspice text: both ladders and sixteen slices on one input. signs gives r
    at each rising edge; waves replaces the written columns, for benches that read other nodes."""
    if cycles < MIN_CYCLES:
        raise ValueError(f"the bench reads at least {MIN_CYCLES} edges, not {cycles}")
    last = WARMUP + cycles - 1

    # step the input and r one cycle at a time
    pattern = [(0, input_sign(-1) * FULL_SCALE)]
    r_in, r_out = [(0, 1 if signs(0) > 0 else 0)], [(0, 1 if signs(-1) > 0 else 0)]
    for index in range(last + 1):
        rise = rising_edge(index)
        if index > 0:
            step(r_in, rise - PERIOD / 2 + CLOCK_TO_Q, 1 if signs(index) > 0 else 0, EDGE)
        step(r_out, rise + CLOCK_TO_Q, 1 if signs(index) > 0 else 0, EDGE)
        if index < last:
            step(pattern, rise + EDGE, input_sign(index) * FULL_SCALE, EDGE)

    lines = [
        f"* kickback of {SLICES} flash_slice on both ladders, {cycles} edges read after {WARMUP}",
        "* written by athwartflash bench kick; edit the generator, not this file",
        "",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        f"* ladders of {segment.ohm:g} ohm segments, rppd {segment.w_um:g} um by {segment.l_um:g} um",
        *ladder_lines(segment, shift),
        "",
        *clock_lines(r_in, r_out),
        "",
        "* full-scale input of alternating sign, changed just after each rising edge",
        f"vpattern pattern 0 pwl({pwl(pattern)})",
        f"binp vinp_src 0 v={midpoint(shift):g}+v(pattern)/2",
        f"binn vinn_src 0 v={midpoint(shift):g}-v(pattern)/2",
        f"rsrcp vinp_src vinp {SOURCE_OHM:g}",
        f"rsrcn vinn_src vinn {SOURCE_OHM:g}",
        f"cinp vinp 0 {SOURCE_CAP * 1e15:g}f",
        f"cinn vinn 0 {SOURCE_CAP * 1e15:g}f",
        "",
        *bias_lines(current=bias),
        "",
        "* slices, each tap pin through its own 0 V source",
    ]
    for k in range(1, SLICES + 1):
        lines += [
            f"vkp{k} {tap_node('p', k)} kp{k} 0",
            f"vkn{k} {tap_node('n', k)} kn{k} 0",
            instance(f"s{k}", refp=f"kp{k}", refn=f"kn{k}", y=f"y{k}"),
            f"cy{k} y{k} 0 {LOAD_CAP * 1e15:g}f",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "* settled taps with the clock stopped",
        "op",
        f"print {' '.join(f'v({tap})' for tap in taps())} > {SETTLED}",
        f"tran {STEP * 1e12:g}p {stop_time(cycles) * 1e9:.4f}n",
        waves or f"wrdata {WAVES} {' '.join(columns())}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurement
def read_settled(path):
    """Tap voltages of the operating point, as ngspice's print writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no settled taps")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*v\((\w+)\)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a tap voltage: '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not a finite number")
        found[match.group(1).lower()] = value
    missing = [tap for tap in taps() if tap not in found]
    if missing:
        raise MeasureError(f"{path}: no settled voltage of {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class Edge:
    time: float   # 50 % crossing of the clock, s
    tap: str
    error: float  # worst tap less its settled value, V


@dataclass(frozen=True)
class Toggle:
    start: float  # 50 % crossing of the falling clock, s
    end: float    # the next rising one
    sign: int     # of the input while the slices swap
    charge: dict  # ladder to the charge pushed into its taps, C
    inputs: dict  # ladder to its input (vinp for p, vinn for n) as ri moves, V


@dataclass(frozen=True)
class Kickback:
    edges: tuple
    toggles: tuple

    @property
    def worst(self):
        return max(self.edges, key=lambda edge: abs(edge.error))

    @property
    def kick_mv(self):
        return abs(self.worst.error) * 1e3

    def split(self, ladder):
        """Charge per toggle that follows the input sign, and the part common to both signs."""
        charges = [(toggle.sign, toggle.charge[ladder]) for toggle in self.toggles]
        signed = sum(sign * charge for sign, charge in charges) / len(charges)
        common = sum(charge for _, charge in charges) / len(charges)
        return signed, common


def clock_edge(time, clk, vdd, nominal, rising):
    """The single 50 % crossing of the clock near nominal, in the direction asked for."""
    half = value_at(time, vdd, nominal) / 2
    found = crossings(time, clk, half, nominal - PERIOD / 4, nominal + PERIOD / 4)
    found = [t for t in found if (value_at(time, clk, t + EDGE) > half) == rising]
    if len(found) != 1:
        raise MeasureError(f"no single {'rising' if rising else 'falling'} clock edge near {nominal * 1e9:.3f} ns")
    return found[0]


def measure(folder, cycles=CYCLES):
    """Worst tap error at every read edge, and the charge of the toggle before it."""
    folder = Path(folder)
    if cycles < MIN_CYCLES:
        raise MeasureError(f"the bench reads at least {MIN_CYCLES} edges, not {cycles}")
    settled = read_settled(folder / SETTLED)
    time, vectors = read_columns(folder / WAVES, len(columns()))
    waves = dict(zip(columns(), vectors))
    clk, vdd = waves["v(clk)"], waves["v(vdd)"]

    # a run of another length would be read at the wrong edges
    half = value_at(time, vdd, time[-1]) / 2
    count = sum(1 for a, b in zip(clk, clk[1:]) if a < half <= b)
    if count != WARMUP + cycles:
        raise MeasureError(f"{count} rising clock edges, expected {WARMUP + cycles} ({cycles} read)")

    edges, toggles = [], []
    for index in read_indices(cycles):
        nominal = rising_edge(index)
        rise = clock_edge(time, clk, vdd, nominal + EDGE / 2, True)
        fall = clock_edge(time, clk, vdd, nominal - PERIOD / 2 + EDGE / 2, False)

        # read every tap just before the edge
        read = rise - READ_LEAD
        errors = [(tap, value_at(time, waves[f"v({tap})"], read) - settled[tap]) for tap in taps()]
        tap, error = max(errors, key=lambda item: abs(item[1]))
        edges.append(Edge(rise, tap, error))

        # i(vk) flows from the tap into the slice, so the charge into the tap is its negative
        charge = {}
        for ladder in "pn":
            charge[ladder] = -sum(integral(time, waves[f"i(vk{ladder}{k})"], fall, rise) for k in range(1, SLICES + 1))
        swap = fall + CLOCK_TO_Q
        inputs = {"p": value_at(time, waves["v(vinp)"], swap), "n": value_at(time, waves["v(vinn)"], swap)}
        toggles.append(Toggle(fall, rise, input_sign(index - 1), charge, inputs))
    return Kickback(tuple(edges), tuple(toggles))


# limit
def row_bounds(name, path=LIMITS):
    """The lower and upper limit of a row of the specification; a side the row leaves open is None."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no limits file")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one '{name}' row, found {len(found)}")
    row = found[0]
    bounds = [row.get(key) for key in ("min", "max")]
    if row.get("unit") != "mV" or any(isinstance(value, bool) or not isinstance(value, (int, float, type(None)))
                                      for value in bounds) or bounds == [None, None]:
        raise MeasureError(f"{path}: the '{name}' row has no limit in mV")
    return tuple(None if value is None else float(value) for value in bounds)


def kick_limit(path=LIMITS):
    """The kickback row's limit in mV."""
    limit = row_bounds(LIMIT_ROW, path)[1]
    if limit is None:
        raise MeasureError(f"{path}: the '{LIMIT_ROW}' row has no maximum in mV")
    return limit


def check(kick_mv, path=LIMITS):
    """Whether kick_mv meets the kickback row, and the limit it was held to."""
    limit = kick_limit(path)
    if not math.isfinite(kick_mv):
        raise MeasureError(f"kickback {kick_mv} mV")
    return kick_mv <= limit, limit


# hand estimate
@dataclass(frozen=True)
class GateLoad:
    levels: tuple      # node voltages, V
    nodes: tuple       # the four switches, off, and the node's well, F
    injections: tuple  # half the channel of the direct switches, released into the node as they open, F
    depths: tuple      # input device's gate below the conducting gate of its pair, V
    inputs: tuple      # input device, its source and drain held where the tail current puts them, F

    @property
    def node(self):
        return _mean(self.nodes)

    @property
    def injection(self):
        return _mean(self.injections)

    @property
    def input(self):
        return _mean(self.inputs)

    @property
    def total(self):
        return self.node + self.injection + self.input

    def charge(self, low, high):
        """Charge in C that moves the node from low to high, by the trapezoidal rule on both curves."""
        if not self.levels[0] - 1e-9 <= min(low, high) and max(low, high) <= self.levels[-1] + 1e-9:
            raise KickError(f"{low:.3f} V to {high:.3f} V lies outside the load curve "
                            f"({self.levels[0]:.3f} V to {self.levels[-1]:.3f} V)")
        swing = abs(high - low)
        if swing > self.depths[-1] + 1e-9:
            raise KickError(f"a swing of {swing:.3f} V lies outside the input device's curve "
                            f"(0 V to {self.depths[-1]:.3f} V)")
        # The swap only exchanges the two gates of the pair, so its common source stays a tail's gate-source
        # voltage below the higher of them, and the input device's gate moves by the swing below that one.
        caps = [node + injection for node, injection in zip(self.nodes, self.injections)]
        area = _area(self.levels, caps, min(low, high), max(low, high)) + _area(self.depths, self.inputs, 0.0, swing)
        return area if high >= low else -area


def _area(points, values, low, high):
    """Trapezoidal integral of a curve from low to high."""
    inside = sorted({low, high, *(point for point in points if low < point < high)})
    found = [_interpolate(points, values, point) for point in inside]
    return sum((b - a) * (c + d) / 2 for a, b, c, d in zip(inside, inside[1:], found, found[1:]))


def _interpolate(levels, values, level):
    for a, b, c, d in zip(levels, levels[1:], values, values[1:]):
        if a - 1e-9 <= level <= b + 1e-9:
            return c + (d - c) * (level - a) / (b - a)
    raise KickError(f"{level:.3f} V lies outside the load curve")


def hand_charge(gate_cap, vinp, tap_voltages):
    """Charge in C that one r toggle pushes into a ladder: each gate that held vinp lands on its tap.
    gate_cap is one capacitance for every slice, one per slice, or a GateLoad curve."""
    tap_voltages = list(tap_voltages)
    if isinstance(gate_cap, GateLoad):
        return sum(gate_cap.charge(tap, vinp) for tap in tap_voltages)
    caps = [gate_cap] * len(tap_voltages) if isinstance(gate_cap, (int, float)) else list(gate_cap)
    if len(caps) != len(tap_voltages):
        raise ValueError(f"{len(caps)} gate capacitances for {len(tap_voltages)} taps")
    return sum(cap * (vinp - tap) for cap, tap in zip(caps, tap_voltages))


def _levels(low, high, points):
    return [low + (high - low) * index / (points - 1) for index in range(points)]


def _mean(values):
    """Mean over equally spaced points by the trapezoidal rule."""
    return (sum(values) - (values[0] + values[-1]) / 2) / (len(values) - 1)


def _size(design, name):
    if name not in design.sizes:
        raise KickError(f"{design.path}: no device '{name}'")
    return design.sizes[name]


def _device(design, instance, name, drain, gate, source, bulk):
    size = _size(design, name)
    return f"x{instance} {drain} {gate} {source} {bulk} {size.kind} w={size.w:g}u l={size.l:g}u ng={size.fingers}"


def _is_nmos(design, name):
    return _size(design, name).kind == NMOS


def load_deck(design, levels, depths, top):
    """AC deck of the pair A gate node as an r toggle finds it. Node g holds the four switches, all
    off, with the pmos bulk on the node and the node's well; each direct switch is also driven from
    its gate with its channel at the level, once conducting and once not. The input device sits at
    each depth below a conducting gate at top."""
    for name in (INPUT_DEVICE, TAIL_DEVICE, *SWAPPER_DEVICES):
        _size(design, name)
    load = _size(design, LOAD_DEVICE)
    for node in GATES:
        for side in wells.SWITCHES:
            _size(design, f"swap_{node[1:]}_{side}_p")
    try:
        well = next(well for well in wells.estimate(design.sizes) if well.node == GATE)
    except wells.WellError as error:
        raise KickError(f"{design.path}: {error}") from None
    lines = [
        "* gate node load of pair A at an r toggle",
        "vdd vdd 0 {vdd}",
        "vlo lo 0 0",
        "",
        "* one tail's mirrored current through the input device and one load, as the pair carries it",
        "* with the equalizer closed at the swap",
        f"ibias vdd bias dc {BIAS_A * 1e6:g}u",
        _device(design, "bias", TAIL_DEVICE, "bias", "bias", "0", "0"),
        _device(design, "tail", TAIL_DEVICE, "top_source", "bias", "0", "0"),
        _device(design, "conducting", INPUT_DEVICE, "top_drain", "top", "top_source", "0"),
        f"xload vdd top_drain 0 rppd w={load.w:g}u l={load.l:g}u",
        f"vtop top 0 dc {top:.6f}",
        "eheld_source held_source 0 top_source 0 1",
        "eheld_drain held_drain 0 top_drain 0 1",
    ]

    # input device below the conducting gate, source and drain held
    for index, depth in enumerate(depths):
        lines += [f"vin{index} in{index} 0 dc {top - depth:.6f} ac 1",
                  _device(design, f"input{index}", INPUT_DEVICE, "held_drain", f"in{index}", "held_source", "0")]

    for index, level in enumerate(levels):
        node, side, bulk = f"g{index}", f"s{index}", f"w{index}"
        lines += ["", f"vg{index} {node} 0 dc {level:.6f} ac 1", f"vs{index} {side} 0 {level:.6f}",
                  f"vw{index} {bulk} 0 {level:.6f}"]

        # switches off, pmos in the node's well
        for name in SWAPPER_DEVICES:
            nmos = _is_nmos(design, name)
            lines.append(_device(design, f"{name}_{index}", name, side, "lo" if nmos else "vdd", node,
                                 "0" if nmos else node))
        lines.append(f"xwell{index} {node} 0 {wells.DIODE} w={well.w_um:g}u l={well.l_um:g}u")

        # channels of the direct switches, read at their drain and source
        for name in SWAPPER_DEVICES[:2]:
            nmos = _is_nmos(design, name)
            for state, high in (("on", nmos), ("off", not nmos)):
                label = f"{state}_{name}_{index}"
                lines += [f"vgate_{label} gate_{label} 0 dc {'{vdd}' if high else 0} ac 1",
                          f"vchannel_{label} channel_{label} 0 {level:.6f}",
                          _device(design, label, name, f"channel_{label}", f"gate_{label}", f"channel_{label}",
                                  "0" if nmos else bulk)]
    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    names = []
    for index in range(len(depths)):
        lines.append(f"let input{index} = -imag(i(vin{index})) / (2 * pi * {AC_FREQUENCY:g})")
        names.append(f"input{index}")
    for index in range(len(levels)):
        lines.append(f"let node{index} = -imag(i(vg{index})) / (2 * pi * {AC_FREQUENCY:g})")
        names.append(f"node{index}")
        for name in SWAPPER_DEVICES[:2]:
            for state in ("on", "off"):
                label = f"{state}_{name}_{index}"
                lines.append(f"let c{label} = imag(i(vchannel_{label})) / (2 * pi * {AC_FREQUENCY:g})")
                names.append(f"c{label}")
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _values(log, names):
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", Path(log).read_text(), re.MULTILINE))
    values = {}
    for name in names:
        try:
            value = float(found[name])
        except (KeyError, ValueError):
            raise KickError(f"{log}: no value of {name}") from None
        if not math.isfinite(value) or value <= 0:
            raise KickError(f"{log}: {name} is {value} F")
        values[name] = value
    return values


def gate_capacitance(design_path, folder, low, high, process="tt", vdd=1.2, temp=27.0, points=9):
    """Load of a pair A gate node while an r toggle moves it between low and high, from a small AC
    run of the kit's models."""
    design = load_design(design_path)
    if not high > low:
        raise KickError(f"the load curve runs from low to high, not {low:.3f} V to {high:.3f} V")
    levels, depths = _levels(low, high, points), _levels(0.0, high - low, points)
    log = spice.run_deck(load_deck(design, levels, depths, (low + high) / 2), folder, None, process, "typ",
                         vdd, temp)
    names = [f"input{index}" for index in range(points)] + [f"node{index}" for index in range(points)]
    names += [f"c{state}_{name}_{index}" for index in range(points) for name in SWAPPER_DEVICES[:2]
              for state in ("on", "off")]
    values = _values(log, names)
    injections = []
    for index in range(points):
        channel = sum(values[f"con_{name}_{index}"] - values[f"coff_{name}_{index}"] for name in SWAPPER_DEVICES[:2])
        if channel < 0:
            raise KickError(f"{log}: the direct switches hold less charge on than off at {levels[index]:.3f} V")
        injections.append(channel / 2)
    return GateLoad(tuple(levels), tuple(values[f"node{index}"] for index in range(points)), tuple(injections),
                    tuple(depths), tuple(values[f"input{index}"] for index in range(points)))


# report
def report(result, path=LIMITS):
    passed, limit = check(result.kick_mv, path)
    for edge in result.edges:
        print(f"kick: edge {edge.time * 1e9:.4f} ns, worst tap {edge.tap} {edge.error * 1e3:+.4f} mV")
    for toggle in result.toggles:
        print(f"kick: toggle {toggle.start * 1e9:.4f} to {toggle.end * 1e9:.4f} ns after {toggle.sign:+d} FS: "
              f"{toggle.charge['p'] * 1e15:+.2f} fC into ladder p, {toggle.charge['n'] * 1e15:+.2f} fC into ladder n")
    for ladder in "pn":
        signed, common = result.split(ladder)
        print(f"kick: ladder {ladder} per toggle {signed * 1e15:+.2f} fC with the input sign, "
              f"{common * 1e15:+.2f} fC common to both")
    print(f"kick: worst tap {result.worst.tap} at {result.worst.time * 1e9:.4f} ns, "
          f"{'pass' if passed else 'miss'} against the {limit:g} mV limit of {LIMIT_ROW}")
    print(f"kick_mv = {result.kick_mv:.4f}")
    return passed


# command line
def segment_of(args):
    if args.segment_ohm is None and args.segment_w is None:
        return NOMINAL
    ohm = NOMINAL.ohm if args.segment_ohm is None else args.segment_ohm
    width = NOMINAL.w_um if args.segment_w is None else args.segment_w
    return Segment.of(ohm, width)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.benches.kick")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write the bench")
    write.add_argument("--out", default="benches/kick.sp")
    read = commands.add_parser("post", help="print the bench's figures from a run folder")
    read.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    run = commands.add_parser("run", help="write, run and measure the bench at one corner")
    runner.run_options(run)
    for command in (write, run):
        command.add_argument("--segment-ohm", type=float, help="ladder segment, ohm")
        command.add_argument("--segment-w", type=float, help="ladder segment width, um")
    for command in (write, read, run):
        command.add_argument("--cycles", type=int, default=CYCLES, help="rising edges read")
    args = parser.parse_args(argv)
    if args.cycles < MIN_CYCLES:
        parser.error(f"--cycles must be at least {MIN_CYCLES}")

    try:
        if args.command == "deck":
            segment = segment_of(args)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(deck(segment, args.cycles))
            print(f"kick: wrote {args.out}")
            return 0
        if args.command == "run":
            segment = segment_of(args)
            print(f"kick: {args.process}, res {args.resistors}, {args.vdd:g} V, {args.temp:g} C, "
                  f"segments {segment.ohm:g} ohm ({segment.w_um:g} um by {segment.l_um:g} um), "
                  f"{args.cycles} edges read after {WARMUP}, in {args.dir}", flush=True)
            print(f"kick: running ngspice for {stop_time(args.cycles) * 1e9:.2f} ns of {SLICES} slices", flush=True)
            started = clock.time()
            spice.run_deck(deck(segment, args.cycles), args.dir, args.netlist, args.process, args.resistors,
                           args.vdd, args.temp)
            print(f"kick: ngspice finished in {clock.time() - started:.0f} s", flush=True)
        passed = report(measure(args.dir, args.cycles))
    except (ValueError, MeasureError, spice.RunError) as error:
        print(f"kick: {error}", file=sys.stderr)
        return 2
    # a missed limit fails the command, after its figure is printed
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
