"""Input swapper settling bench."""

import argparse
import bisect
import datetime
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

from athwartflash.benches import dut
from athwartflash.benches.dut import bias_lines
from athwartflash.benches.decision import CLOCK_TO_Q, EDGE, PERIOD, SOURCE_CAP, SOURCE_OHM
from athwartflash.benches.ladder import SEGMENTS, TAP_CAP_F, VREFN, VREFP, midpoint, thevenin
from athwartflash.spice import RunError, run_deck
from athwartflash.benches.waves import MeasureError, crossings, pwl, read_columns, step, value_at
from athwartflash.kit import KitError

TAPS = tuple(round(VREFN - 0.05 + 0.05 * index, 2) for index in range(11))
LEVELS = (VREFP, VREFN)  # vinp before the swap, vinn mirrored about vmid
BUDGET = 0.2e-3
WARMUP = 3  # cycles before the swap
READS = 2  # rising edges read after the swap
# The gates are read as the clock passes 10 % of vdd, before the tails conduct, so the
# comparator's own kick at the rising edge is not counted as residue.
RESET_END = 0.1
# The preamplifier's real deadline is the equalizer's release, where eqb rises through half of vdd
# in the reset phase of the swap, so each gate is read there as well.
RELEASE_LEVEL = 0.5
STEP = 5e-12
JOBS = 4
WAVES = "swapper.txt"
RESULTS = "residues.json"
SETTINGS = "sweep.json"

CORNERS = {
    "cold": ("ss", "wcs", 1.08, -40.0),
    "tt": ("tt", "typ", 1.2, 27.0),
    "ss_hot": ("ss", "wcs", 1.08, 125.0),
    "ff_cold": ("ff", "bcs", 1.32, -40.0),
}


@dataclass(frozen=True)
class Instance:
    name: str
    before: int  # ri before the swap
    after: int


# Each slice that swaps has a twin that holds its final ri from the start, so the twin's gate
# voltage at the same edge is the settled value with the same inputs, clock and kickback.
INSTANCES = (Instance("fall", 1, 0), Instance("low", 0, 0), Instance("rise", 0, 1), Instance("high", 1, 1))
SWAPPING = tuple(instance.name for instance in INSTANCES if instance.before != instance.after)


@dataclass(frozen=True)
class Probe:
    gate: str
    pair: str
    swapped: str
    twin: str


# ga1 and gb2 leave the input for the tap when ri falls, ga2 and gb1 when it rises
PROBES = (Probe("ga1", "A", "fall", "low"), Probe("gb2", "B", "fall", "low"),
          Probe("ga2", "A", "rise", "high"), Probe("gb1", "B", "rise", "high"))


@dataclass(frozen=True)
class Residue:
    gate: str
    pair: str
    tap: float    # the gate's own tap, V
    level: float  # the gate's input before the swap, V
    edges: tuple  # gate less its twin at each rising edge after the swap, V
    release: float  # gate less its twin at the release of its slice's equalizer, V

    @property
    def value(self):
        return self.edges[0]


@dataclass(frozen=True)
class Charges:
    tap: float
    level: float
    ri: float      # drawn from ri by one swap, C
    ladder: float  # pushed into the refp or refn source by one swap up to the sampling edge, C


def own_tap(pair, tap):
    return tap if pair == "A" else round(2 * midpoint() - tap, 6)


def own_level(pair, level):
    return level if pair == "A" else round(2 * midpoint() - level, 6)


def tap_resistance(tap):
    """Thevenin resistance of the ladder at the slice whose tap is nearest."""
    nearest = min(range(1, SEGMENTS // 2 + 1), key=lambda k: abs(thevenin("p", k)[0] - tap))
    return thevenin("p", nearest)[1]


def swap_time(delay=CLOCK_TO_Q):
    return WARMUP * PERIOD + delay


def read_edges():
    """Nominal rising edges after the swap, where the clock starts to rise."""
    return [WARMUP * PERIOD + PERIOD / 2 + index * PERIOD for index in range(READS)]


def stop_time():
    return read_edges()[-1] + 2 * EDGE


def columns(extra=()):
    names = ["v(clk)", "v(vdd)"]
    for probe in PROBES:
        names += [f"v(x{probe.swapped}.{probe.gate})", f"v(x{probe.twin}.{probe.gate})"]
    names += [f"v(x{name}.eqb)" for name in SWAPPING]
    for instance in INSTANCES:
        names += [f"i(vri_{instance.name})", f"i(vtapp_{instance.name})", f"i(vtapn_{instance.name})"]
    for net in extra:
        names += [f"v(x{instance.name}.{net})" for instance in INSTANCES]
    return names


def deck(tap, level, delay=CLOCK_TO_Q, extra=()):
    """The swapper bench as ngspice text: four slices, two that swap and two twins that never do."""
    if not 0 <= delay < PERIOD / 2 - 2 * EDGE:
        raise ValueError(f"ri must change inside the reset phase, not {delay * 1e9:g} ns after the falling edge")
    vmid = midpoint()
    swap, sample = swap_time(delay), read_edges()[0]
    lines = [
        f"* input swapper settling of flash_slice, tap {tap:g} V after an input of {level:g} V",
        "* written by athwartflash bench swapper; edit the generator, not this file",
        "",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* clock, rising edges sample",
        f"vclk clk 0 pulse(0 {{vdd}} {PERIOD / 2 * 1e9:g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
        f"{(PERIOD / 2 - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)",
        "",
        *bias_lines(),
        "",
        "* input held at full scale, taps of one slice",
        f"vinp_src inp_src 0 {level:g}",
        f"vinn_src inn_src 0 {2 * vmid - level:g}",
    ]
    resistance = tap_resistance(tap)
    for instance in INSTANCES:
        r_in, r_out = [(0, instance.before)], [(0, instance.before)]
        step(r_in, swap, instance.after, EDGE)
        step(r_out, sample + CLOCK_TO_Q, instance.after, EDGE)
        name = instance.name
        lines += [
            "",
            f"* slice {name}: ri {instance.before} then {instance.after}",
            f"vrin_{name} rin_{name} 0 pwl({pwl(r_in)})",
            f"vrout_{name} rout_{name} 0 pwl({pwl(r_out)})",
            f"bri_{name} ridrive_{name} 0 v=v(rin_{name})*v(vdd)",
            f"vri_{name} ridrive_{name} ri_{name} 0",
            f"brq_{name} rq_{name} 0 v=v(rout_{name})*v(vdd)",
            f"rinp_{name} inp_src vinp_{name} {SOURCE_OHM:g}",
            f"cinp_{name} vinp_{name} 0 {SOURCE_CAP * 1e15:g}f",
            f"rinn_{name} inn_src vinn_{name} {SOURCE_OHM:g}",
            f"cinn_{name} vinn_{name} 0 {SOURCE_CAP * 1e15:g}f",
            f"vtapp_{name} tapp_{name} 0 {tap:g}",
            f"rtapp_{name} tapp_{name} refp_{name} {resistance:.3f}",
            f"ctapp_{name} refp_{name} 0 {TAP_CAP_F * 1e15:g}f",
            f"vtapn_{name} tapn_{name} 0 {2 * vmid - tap:g}",
            f"rtapn_{name} tapn_{name} refn_{name} {resistance:.3f}",
            f"ctapn_{name} refn_{name} 0 {TAP_CAP_F * 1e15:g}f",
            dut.instance(name, vinp=f"vinp_{name}", vinn=f"vinn_{name}", refp=f"refp_{name}", refn=f"refn_{name}",
                     ri=f"ri_{name}", rq=f"rq_{name}", y=f"y_{name}"),
            f"cy_{name} y_{name} 0 5f",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP * 1e12:g}p {stop_time() * 1e9:.4f}n",
        f"wrdata {WAVES} {' '.join(columns(extra))}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurement
def sampling_edge(time, clk, vdd, nominal):
    """End of the reset phase: where the clock leaves the low rail on the rising edge near nominal."""
    supply = value_at(time, vdd, nominal)
    found = [t for t in crossings(time, clk, RESET_END * supply, nominal - PERIOD / 4, nominal + PERIOD / 4)
             if value_at(time, clk, t + EDGE) > supply / 2]
    if len(found) != 1:
        raise MeasureError(f"no single rising clock edge near {nominal * 1e9:.3f} ns")
    return found[0]


def release_time(time, eqb, vdd, start, end):
    """The equalizer's release in the reset phase from start to the sampling edge at end: the one
    upward crossing of eqb through half of vdd, with eqb still high at end."""
    level = RELEASE_LEVEL * value_at(time, vdd, end)
    rising = [t for t in crossings(time, eqb, level, start, end) if eqb[bisect.bisect_left(time, t) - 1] < level]
    if len(rising) != 1:
        raise MeasureError(f"eqb rises {len(rising)} times between {start * 1e9:.3f} and {end * 1e9:.3f} ns, "
                           f"not once")
    if value_at(time, eqb, end) <= level:
        raise MeasureError(f"eqb falls again after the release at {rising[0] * 1e9:.3f} ns")
    return rising[0]


def integral(time, values, start, end):
    """Trapezoidal integral of values over [start, end], which must lie inside the waveform."""
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, value_at(time, values, end)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def measure(path, tap, level, delay=CLOCK_TO_Q):
    """Residue of every probed gate at each read edge and at its equalizer's release, and the charge
    of one swap."""
    count = len(columns())
    time, vectors = read_columns(path, count)
    clk, vdd = vectors[0], vectors[1]
    waves = dict(zip(columns(), vectors))
    edges = [sampling_edge(time, clk, vdd, nominal) for nominal in read_edges()]

    # find each swapping slice's release, from the falling edge of the swap to the sampling edge
    releases = {name: release_time(time, waves[f"v(x{name}.eqb)"], vdd, swap_time(0.0), edges[0])
                for name in SWAPPING}

    # read each gate against its twin
    residues = []
    for probe in PROBES:
        swapped = waves[f"v(x{probe.swapped}.{probe.gate})"]
        settled = waves[f"v(x{probe.twin}.{probe.gate})"]
        values = tuple(value_at(time, swapped, t) - value_at(time, settled, t) for t in edges)
        released = releases[probe.swapped]
        at_release = value_at(time, swapped, released) - value_at(time, settled, released)
        residues.append(Residue(probe.gate, probe.pair, own_tap(probe.pair, tap), own_level(probe.pair, level),
                                values, at_release))

    # integrate the charge of the falling swap against its twin
    start = swap_time(delay) - EDGE
    ri = integral(time, waves["i(vri_fall)"], start, start + PERIOD / 2) \
        - integral(time, waves["i(vri_low)"], start, start + PERIOD / 2)
    pushed = [integral(time, waves[f"i(vtap{side}_fall)"], start, edges[0])
              - integral(time, waves[f"i(vtap{side}_low)"], start, edges[0]) for side in "pn"]
    return residues, Charges(tap, level, ri, max(pushed, key=abs))


def worst(residues):
    """The residue of largest magnitude at the sampling edge."""
    if not residues:
        raise MeasureError("no residues to compare")
    return max(residues, key=lambda residue: abs(residue.value))


def worst_at_release(residues):
    """The residue of largest magnitude at the equalizer's release."""
    if not residues:
        raise MeasureError("no residues to compare")
    return max(residues, key=lambda residue: abs(residue.release))


def lowest_gate(residues):
    """The worst residue at the release among the gates that settle to the lowest tap."""
    if not residues:
        raise MeasureError("no residues to compare")
    lowest = min(residue.tap for residue in residues)
    return worst_at_release([residue for residue in residues if abs(residue.tap - lowest) < 1e-9])


def within_budget(residue):
    return abs(residue.value) <= BUDGET


# netlist variants
def variant(text, name):
    """Schematic netlist with the swapper changed: wells, wide<N>, or several joined by '+'."""
    changes = name.split("+")
    for change in changes:
        if change != "wells" and not re.fullmatch(r"wide[1-9][0-9]*", change):
            raise ValueError(f"unknown swapper variant '{change}'")
    lines, edited = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xswap_"):
            edited += 1
            for change in changes:
                if change == "wells" and fields[0].lower().endswith("_p"):
                    # The well follows the side the signal comes from, the first node of each gate.
                    fields[4] = fields[1]
                elif change.startswith("wide"):
                    factor = int(change[4:])
                    fields = [_scaled(field, factor) for field in fields]
            line = " ".join(fields)
        lines.append(line)
    if edited != 16:
        raise ValueError(f"found {edited} swapper devices, not 16; variants edit the schematic netlist only")
    return "\n".join(lines) + "\n"


def _scaled(field, factor):
    key, _, value = field.partition("=")
    if key == "w":
        return f"w={float(value.rstrip('u')) * factor:g}u"
    if key == "ng":
        return f"ng={int(value) * factor}"
    return field


# sweep
def case_folder(folder, tap, level):
    return Path(folder) / f"tap{tap:.2f}_from{level:.2f}"


def sweep(netlist, folder, corner, name="", delay=CLOCK_TO_Q, taps=TAPS, levels=LEVELS, jobs=JOBS):
    """Run every tap and level at one corner, at most JOBS ngspice runs at a time, then collect."""
    if corner not in CORNERS:
        raise RunError(f"unknown corner '{corner}'")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RunError(f"{netlist}: no netlist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # write the variant and the settings
    if name:
        edited = folder / f"flash_slice_{name}.spice"
        edited.write_text(variant(netlist.read_text(), name))
        netlist = edited
    settings = dict(netlist=str(netlist.resolve()), corner=corner, conditions=CORNERS[corner], variant=name,
                    delay_ns=delay * 1e9, taps=list(taps), levels=list(levels),
                    date=datetime.date.today().isoformat())
    (folder / SETTINGS).write_text(json.dumps(settings, indent=1) + "\n")

    # run the decks
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        futures = {pool.submit(run_deck, deck(tap, level, delay), case_folder(folder, tap, level), netlist,
                               *CORNERS[corner]): (tap, level) for tap in taps for level in levels}
        for future in as_completed(futures):
            tap, level = futures[future]
            future.result()
            print(f"swapper: {corner} tap {tap:.2f} V after {level:.2f} V done", flush=True)
    return collect(folder)


def run_one(netlist, folder, corner, tap, level, delay=CLOCK_TO_Q):
    """One run of the bench at one corner, tap and level, measured."""
    if corner not in CORNERS:
        raise RunError(f"unknown corner '{corner}'")
    run_deck(deck(tap, level, delay), folder, netlist, *CORNERS[corner])
    return measure(Path(folder) / WAVES, tap, level, delay)


def collect(folder):
    """Measure every run of a sweep folder and write its residues beside them."""
    folder = Path(folder)
    path = folder / SETTINGS
    if not path.is_file():
        raise MeasureError(f"{path}: no sweep settings")
    settings = json.loads(path.read_text())

    # measure each run
    residues, charges = [], []
    for tap in settings["taps"]:
        for level in settings["levels"]:
            found, charge = measure(case_folder(folder, tap, level) / WAVES, tap, level, settings["delay_ns"] * 1e-9)
            residues += found
            charges.append(charge)
    record = dict(settings, residues=[asdict(residue) for residue in residues],
                  charges=[asdict(charge) for charge in charges])
    (folder / RESULTS).write_text(json.dumps(record, indent=1) + "\n")
    return residues, charges


def table(residues, pick=worst, read=lambda residue: residue.value):
    """Rows of tap, the worst residue for each pair and input level, and the worst of the row."""
    keys = [(pair, level) for pair in "AB" for level in LEVELS]
    rows = []
    for tap in sorted({residue.tap for residue in residues}):
        mine = [residue for residue in residues if abs(residue.tap - tap) < 1e-9]
        cells = []
        for pair, level in keys:
            group = [residue for residue in mine if residue.pair == pair and abs(residue.level - level) < 1e-9]
            cells.append(read(pick(group)) if group else None)
        rows.append((tap, cells, read(pick(mine))))
    return keys, rows


def print_table(title, keys, rows):
    print(f"swapper: {title}, tap V | " + " | ".join(f"{pair} from {level:g} V" for pair, level in keys)
          + " | worst, mV")
    for tap, cells, largest in rows:
        text = " | ".join("-" if cell is None else f"{cell * 1e3:+.4f}" for cell in cells)
        print(f"swapper: {tap:.2f} | {text} | {largest * 1e3:+.4f}")


def report(residues, charges=()):
    print_table("at the sampling edge", *table(residues))
    print_table("at the release", *table(residues, worst_at_release, lambda residue: residue.release))
    released = worst_at_release(residues)
    print(f"swapper: worst at the release {released.gate} at tap {released.tap:.2f} V after {released.level:.2f} V, "
          f"{released.release * 1e3:+.4f} mV")
    largest = worst(residues)
    verdict = "within" if within_budget(largest) else "over"
    print(f"swapper: worst {largest.gate} at tap {largest.tap:.2f} V after {largest.level:.2f} V, "
          f"{verdict} the {BUDGET * 1e3:g} mV budget")
    if charges:
        print(f"swapper: largest charge per swap {max(abs(c.ri) for c in charges) * 1e15:.2f} fC from ri, "
              f"{max(abs(c.ladder) for c in charges) * 1e15:.2f} fC into a tap")
    print(f"release_mv = {released.release * 1e3:.4f}")
    print(f"residue_mv = {largest.value * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.benches.swapper")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write one bench")
    write.add_argument("--tap", type=float, default=0.55)
    write.add_argument("--level", type=float, default=VREFP)
    write.add_argument("--delay", type=float, default=CLOCK_TO_Q * 1e9, help="ri after the falling edge, ns")
    write.add_argument("--out", default="benches/swapper.sp")
    run = commands.add_parser("sweep", help="run every tap and level at one corner")
    run.add_argument("--netlist", default="build/signoff/flash17/netlists/flash_slice.spice")
    run.add_argument("--dir", required=True, help="folder for this sweep, one subfolder per run")
    run.add_argument("--corner", choices=sorted(CORNERS), default="cold")
    run.add_argument("--variant", default="", help="wells, wide<N>, or both joined by '+' (schematic only)")
    run.add_argument("--delay", type=float, default=CLOCK_TO_Q * 1e9, help="ri after the falling edge, ns")
    run.add_argument("--taps", type=float, nargs="+", default=list(TAPS))
    run.add_argument("--levels", type=float, nargs="+", default=list(LEVELS), help="input before the swap, V")
    run.add_argument("--jobs", type=int, default=JOBS)
    read = commands.add_parser("post", help="print the residues of one run folder")
    read.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    read.add_argument("--tap", type=float, required=True)
    read.add_argument("--level", type=float, required=True)
    read.add_argument("--delay", type=float, default=CLOCK_TO_Q * 1e9, help="ri after the falling edge, ns")
    again = commands.add_parser("collect", help="measure every run of a sweep folder again")
    again.add_argument("--dir", required=True)
    args = parser.parse_args(argv)

    if args.command == "deck":
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(deck(args.tap, args.level, args.delay * 1e-9))
        print(f"swapper: wrote {args.out}")
        return 0
    try:
        if args.command == "sweep":
            print(f"swapper: {args.corner} {CORNERS[args.corner]}, {args.netlist}, variant '{args.variant}', "
                  f"ri {args.delay:g} ns after the falling edge, in {args.dir}", flush=True)
            residues, charges = sweep(args.netlist, args.dir, args.corner, args.variant, args.delay * 1e-9,
                                      tuple(args.taps), tuple(args.levels), args.jobs)
        elif args.command == "collect":
            residues, charges = collect(args.dir)
        else:
            residues, charge = measure(Path(args.dir) / WAVES, args.tap, args.level, args.delay * 1e-9)
            charges = [charge]
        report(residues, charges)
    except (RunError, MeasureError, KitError, ValueError) as error:
        print(f"swapper: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
