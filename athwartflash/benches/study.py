"""Slice circuit study: variants of the slice on the decision, threshold and kick benches."""

import argparse
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from athwartflash.benches import decision, kick, runner, threshold
from athwartflash.benches.ladder import Segment
from athwartflash.benches.waves import MeasureError
from athwartflash.compiler import design as slice_design
from athwartflash.compiler.netlist import device_line
from athwartflash.compiler.topology import NMOS, PMOS, PORTS, Device, slice_devices

# decision conditions: the three sign-off corners and the crossings of the slice study
CONDITIONS = {
    "tt": ("tt", "typ", 1.2, 27.0),
    "ss_hot": ("ss", "wcs", 1.08, 125.0),
    "ff_cold": ("ff", "bcs", 1.32, -40.0),
    "ss_cold": ("ss", "wcs", 1.08, -40.0),
    "ss_27": ("ss", "wcs", 1.08, 27.0),
    "ff_hot": ("ff", "bcs", 1.08, 125.0),
}
DECISION_SLICES = (1, 8, 16)
THRESHOLD_SLICES = (1, 8)
KICK_CONDITIONS = ("tt", "ss_hot", "ff_cold")
KICK_CYCLES = 4
GATES = ("ga1", "ga2", "gb1", "gb2")
INPUTS = ("in_a1", "in_a2", "in_b1", "in_b2")
DEM_ROW = "dem_mean"


class StudyError(Exception):
    pass


# circuit edits
def _mos(name, kind, d, g, s):
    return Device(name, kind, (d, g, s, "vss" if kind == NMOS else "vdd"))


def _rename(devices, mapping, names=None):
    return [Device(d.name, d.kind, tuple(mapping.get(n, n) for n in d.nets))
            if names is None or d.name in names else d for d in devices]


def landed(devices, sizes):
    """The slice as it landed before the study: no tail precharge, 100 fF filters, 2 um swapper and
    its small ri inverter."""
    devices = [d for d in devices if not d.name.startswith("precharge_")]
    sizes = {name: size for name, size in sizes.items() if not name.startswith("precharge_")}
    for name in sizes:
        if name.startswith("filter_") and name.endswith("_c"):
            sizes[name] = slice_design.Size(NMOS, 4.0, 2.0, 1)
        if name.startswith("swap_"):
            sizes[name] = slice_design.Size(sizes[name].kind, 2.0, 0.13, 2)
        if name in INPUTS:
            sizes[name] = slice_design.Size(NMOS, 10.0, 0.3, 4)
    sizes["ri_inv_n"] = slice_design.Size(NMOS, 1.0, 0.13, 2)
    sizes["ri_inv_p"] = slice_design.Size(PMOS, 2.0, 0.13, 2)
    return devices, sizes


def small_ri_inverter(devices, sizes):
    """The ri inverter of the first drawing, 1 um and 2 um."""
    sizes = dict(sizes, ri_inv_n=slice_design.Size(NMOS, 1.0, 0.13, 2), ri_inv_p=slice_design.Size(PMOS, 2.0, 0.13, 2))
    return devices, sizes


def precharge(devices, sizes):
    """A 1 um PMOS on each tail that holds it at vdd while clk is low."""
    devices = devices + [_mos("precharge_a", PMOS, "tail_a", "clk", "vdd"),
                         _mos("precharge_b", PMOS, "tail_b", "clk", "vdd")]
    sizes = dict(sizes, precharge_a=slice_design.Size(PMOS, 1.0, 0.13, 2),
                 precharge_b=slice_design.Size(PMOS, 1.0, 0.13, 2))
    return devices, sizes


def filter_cap(width):
    """Filter capacitors of the given width at 2 um length (25 fF per um)."""
    def edit(devices, sizes):
        sizes = dict(sizes)
        for name in sizes:
            if name.startswith("filter_") and name.endswith("_c"):
                sizes[name] = slice_design.Size(NMOS, width, 2.0, 1)
        return devices, sizes
    return edit


def no_filter_cap(devices, sizes):
    """Filter resistors kept, capacitors removed."""
    devices = [d for d in devices if not (d.name.startswith("filter_") and d.name.endswith("_c"))]
    return devices, {d.name: sizes[d.name] for d in devices}


def no_filter(devices, sizes):
    """No input filters: the swapper meets the pins."""
    devices = [d for d in devices if not d.name.startswith("filter_")]
    devices = _rename(devices, {pin + "_f": pin for pin in ("vinp", "vinn", "refp", "refn")})
    return devices, {d.name: sizes[d.name] for d in devices}


def swapper(width, fingers):
    """Every device of the input swapper at the given width."""
    def edit(devices, sizes):
        sizes = dict(sizes)
        for name in sizes:
            if name.startswith("swap_"):
                sizes[name] = slice_design.Size(sizes[name].kind, width, 0.13, fingers)
        return devices, sizes
    return edit


def inputs(width):
    """Input devices of both pairs at the given width, 0.3 um long."""
    def edit(devices, sizes):
        sizes = dict(sizes)
        for name in INPUTS:
            sizes[name] = slice_design.Size(NMOS, width, 0.3, 4)
        return devices, sizes
    return edit


def sampled(devices, sizes):
    """A transmission gate in series with each input gate, closed while clk is low."""
    swaps = {d.name for d in devices if d.name.startswith("swap_")}
    devices = _rename(devices, {gate: "s" + gate for gate in GATES}, swaps)
    sizes = dict(sizes)
    for gate in GATES:
        devices += [_mos(f"sample_{gate}_n", NMOS, "s" + gate, "clkb", gate),
                    _mos(f"sample_{gate}_p", PMOS, "s" + gate, "clk", gate)]
        sizes[f"sample_{gate}_n"] = slice_design.Size(NMOS, 2.0, 0.13, 2)
        sizes[f"sample_{gate}_p"] = slice_design.Size(PMOS, 2.0, 0.13, 2)
    devices += [_mos("clock_inv_n", NMOS, "clkb", "clk", "vss"), _mos("clock_inv_p", PMOS, "clkb", "clk", "vdd")]
    sizes["clock_inv_n"] = slice_design.Size(NMOS, 1.0, 0.13, 1)
    sizes["clock_inv_p"] = slice_design.Size(PMOS, 2.0, 0.13, 1)
    return devices, sizes


def delayed_tails(devices, sizes):
    """Tails and their precharge on clk delayed by two inverters, so sample gates open first."""
    clocked = {"tail_a", "tail_b", "precharge_a", "precharge_b"}
    devices = _rename(devices, {"clk": "clkd"}, clocked)
    devices += [_mos("delay1_n", NMOS, "clkdb", "clk", "vss"), _mos("delay1_p", PMOS, "clkdb", "clk", "vdd"),
                _mos("delay2_n", NMOS, "clkd", "clkdb", "vss"), _mos("delay2_p", PMOS, "clkd", "clkdb", "vdd")]
    sizes = dict(sizes, delay1_n=slice_design.Size(NMOS, 1.0, 0.13, 1),
                 delay1_p=slice_design.Size(PMOS, 2.0, 0.13, 1),
                 delay2_n=slice_design.Size(NMOS, 2.0, 0.13, 2),
                 delay2_p=slice_design.Size(PMOS, 4.0, 0.13, 2))
    return devices, sizes


def dummies(width, length, clock="clk"):
    """A dummy NMOS on each input gate, source and drain on the clock, whose channel vanishes
    as the tails turn on."""
    def edit(devices, sizes):
        sizes = dict(sizes)
        devices = list(devices)
        for gate in GATES:
            devices.append(Device(f"dummy_{gate}", NMOS, (clock, gate, clock, "vss")))
            sizes[f"dummy_{gate}"] = slice_design.Size(NMOS, width, length, 2 if width <= 5 else 4)
        return devices, sizes
    return edit


def drain_switched(devices, sizes):
    """Input sources on vss, the clocked devices moved above the pairs, one on each side."""
    moved = []
    for d in devices:
        if d.name in ("in_a1", "in_b1"):
            d = _mos(d.name, NMOS, "dn", d.nets[1], "vss")
        elif d.name in ("in_a2", "in_b2"):
            d = _mos(d.name, NMOS, "dp", d.nets[1], "vss")
        elif d.name == "tail_a":
            d = _mos("tail_a", NMOS, "xn", "clk", "dn")
        elif d.name == "tail_b":
            d = _mos("tail_b", NMOS, "xp", "clk", "dp")
        moved.append(d)
    return moved, sizes


@dataclass(frozen=True)
class Variant:
    name: str
    edits: tuple
    segment_ohm: float = 100.0
    about: str = ""


# attempts in the order of the study, each relative to the slice as designed now
VARIANTS = {v.name: v for v in (
    Variant("landed", (landed,), about="slice before the study"),
    Variant("precharge", (landed, precharge), about="tail precharge of R8"),
    Variant("sampled", (landed, no_filter, sampled, delayed_tails), about="series sample gates"),
    Variant("sampled_precharge", (landed, no_filter, sampled, precharge, delayed_tails)),
    Variant("sampled_dummy", (landed, no_filter, sampled, delayed_tails, dummies(10.0, 0.2, "clkd"))),
    Variant("sampled_precharge_dummy", (landed, no_filter, sampled, precharge, delayed_tails,
                                         dummies(10.0, 0.2, "clkd"))),
    Variant("dummy", (landed, dummies(10.0, 0.2)), about="channel-charge dummies"),
    Variant("dummy_half", (landed, dummies(5.0, 0.2))),
    Variant("precharge_dummy", (landed, precharge, dummies(10.0, 0.2))),
    Variant("drain_switched", (landed, drain_switched, no_filter), about="sources on vss"),
    Variant("precharge_no_filter_50", (landed, precharge, no_filter), 50.0),
    Variant("precharge_c25_50", (landed, precharge, filter_cap(1.0)), 50.0),
    Variant("precharge_c25_sw2_50", (landed, precharge, filter_cap(1.0), swapper(4.0, 4)), 50.0),
    Variant("precharge_c25_sw15_50", (landed, precharge, filter_cap(1.0), swapper(3.0, 2)), 50.0),
    Variant("precharge_r_sw2_50", (landed, precharge, no_filter_cap, swapper(4.0, 4)), 50.0),
    Variant("precharge_c25_sw2_in8_50", (landed, precharge, filter_cap(1.0), swapper(4.0, 4), inputs(8.0)), 50.0),
    Variant("precharge_c12_sw2_50", (landed, precharge, filter_cap(0.5), swapper(4.0, 4)), 50.0),
    Variant("precharge_c25_sw4_50", (landed, precharge, filter_cap(1.0), swapper(8.0, 8)), 50.0),
    Variant("precharge_c25_sw4_in8_50", (landed, precharge, filter_cap(1.0), swapper(8.0, 4), inputs(8.0)), 50.0),
    Variant("precharge_c25_sw6_in8_50", (landed, precharge, filter_cap(1.0), swapper(12.0, 6), inputs(8.0)), 50.0),
    Variant("chosen_small_ri", (small_ri_inverter,), 50.0, about="the chosen circuit before its ri inverter grew"),
    Variant("chosen", (), 50.0, about="designs/flash_slice.toml as it stands"),
    Variant("chosen_25", (), 25.0, about="the chosen circuit on 25 ohm segments"),
)}


def segment_of(ohm):
    """Ladder segment of the benches: 4 um wide at 100 ohm, 8 um at 50 ohm, 10 um below."""
    return Segment.of(ohm, 4.0 if ohm >= 100 else 8.0 if ohm >= 50 else 10.0)


def build(variant, design_path="designs/flash_slice.toml"):
    """Devices and sizes of a variant, from the present slice circuit and design file."""
    design = slice_design.load(design_path)
    devices, sizes = list(slice_devices()), dict(design.sizes)
    for edit in variant.edits:
        devices, sizes = edit(devices, sizes)
    missing = [d.name for d in devices if d.name not in sizes]
    if missing:
        raise StudyError(f"{variant.name}: no size for {', '.join(missing)}")
    return devices, sizes


def netlist(variant, out, design_path="designs/flash_slice.toml"):
    devices, sizes = build(variant, design_path)
    lines = [f"* flash_slice, study variant {variant.name}, written by athwartflash bench study",
             f".subckt flash_slice {' '.join(PORTS)}"]
    lines += [device_line(device, sizes[device.name]) for device in devices]
    lines.append(".ends flash_slice")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# one run
@dataclass(frozen=True)
class Job:
    bench: str
    netlist: str
    folder: str
    condition: str
    slice_index: int = 1
    seed: int | None = None
    segment_ohm: float = 100.0


def _run(job):
    process, resistors, vdd, temp = CONDITIONS[job.condition]
    segment = segment_of(job.segment_ohm)
    try:
        if job.bench == "decision":
            text = decision.deck(job.slice_index, segment=segment)
            runner.run_deck(text, job.folder, job.netlist, process, resistors, vdd, temp)
            results, _ = decision.measure(Path(job.folder) / decision.WAVES)
            return job, [value for _, value in results]
        if job.bench == "threshold":
            text = threshold.deck(job.slice_index, segment=segment)
            runner.run_deck(text, job.folder, job.netlist, process, resistors, vdd, temp, job.seed)
            result = threshold.measure(Path(job.folder) / threshold.WAVES)
            return job, (result.vos_mv, result.dem_mean_mv)
        runner.run_deck(kick.deck(segment, KICK_CYCLES), job.folder, job.netlist, process, resistors, vdd, temp)
        return job, kick.measure(job.folder, KICK_CYCLES).kick_mv
    except (runner.RunError, MeasureError, kick.KickError) as error:
        return job, StudyError(f"{job.bench} {job.condition} slice {job.slice_index}: {error}")


# figures
def decision_line(condition, slice_index, times):
    wrong = sum(1 for value in times if value >= decision.NO_DECISION_NS)
    right = [value for value in times if value < decision.NO_DECISION_NS]
    slowest = f"{max(right):.3f} ns" if right else "none"
    return f"decision {condition} slice {slice_index}: {wrong} of {len(times)} wrong, slowest right {slowest}"


def threshold_line(condition, slice_index, pairs):
    """Offset sigma (population, about the mean) and the DEM means of a set of mismatch samples."""
    if len(pairs) < 2:
        raise StudyError(f"slice {slice_index}: {len(pairs)} threshold samples, at least 2 needed")
    offsets = [vos for vos, _ in pairs]
    means = [mean for _, mean in pairs]
    sigma = statistics.pstdev(offsets)
    worst = max(means, key=abs)
    low, high = kick.row_bounds(DEM_ROW)
    outside = sum(1 for mean in means if (low is not None and mean < low) or (high is not None and mean > high))
    return (f"threshold {condition} slice {slice_index}: {len(pairs)} samples, offset sigma {sigma:.2f} mV, "
            f"DEM mean worst {worst:+.2f} mV, {outside} outside {low:g} to {high:g} mV, "
            f"sigma {statistics.pstdev(means):.2f} mV")


def nominal_line(condition, slice_index, pair):
    vos, mean = pair
    return f"threshold {condition} slice {slice_index}: no mismatch, offset {vos:+.2f} mV, DEM mean {mean:+.2f} mV"


def summary(results):
    """Summary lines of a study run, each failed run named."""
    lines, failures = [], []
    decisions, thresholds, nominal, kicks = {}, {}, {}, {}
    for job, value in results:
        if isinstance(value, Exception):
            failures.append(str(value))
        elif job.bench == "decision":
            decisions[(job.condition, job.slice_index)] = value
        elif job.bench == "threshold" and job.seed is None:
            nominal[(job.condition, job.slice_index)] = value
        elif job.bench == "threshold":
            thresholds.setdefault((job.condition, job.slice_index), []).append(value)
        else:
            kicks[job.condition] = value
    for (condition, slice_index), times in decisions.items():
        lines.append(decision_line(condition, slice_index, times))
    for (condition, slice_index), pair in nominal.items():
        lines.append(nominal_line(condition, slice_index, pair))
    for (condition, slice_index), pairs in thresholds.items():
        lines.append(threshold_line(condition, slice_index, pairs))
    for condition, value in kicks.items():
        lines.append(f"kick {condition}: {value:.2f} mV")
    return lines, failures


def jobs(variant, root, benches, seeds, conditions, decision_slices=DECISION_SLICES,
         threshold_slices=THRESHOLD_SLICES, threshold_conditions=("tt",)):
    folder = Path(root) / variant.name
    net = str(netlist(variant, folder / "flash_slice.spice"))
    found = []
    if "decision" in benches:
        found += [Job("decision", net, str(folder / f"decision_{c}_{s}"), c, s, None, variant.segment_ohm)
                  for c in conditions for s in decision_slices]
    if "threshold" in benches:
        found += [Job("threshold", net, str(folder / f"threshold_{c}_{s}_{seed or 'nominal'}"), c, s, seed,
                      variant.segment_ohm)
                  for c in threshold_conditions for s in threshold_slices for seed in seeds]
    if "kick" in benches:
        found += [Job("kick", net, str(folder / f"kick_{c}"), c, 1, None, variant.segment_ohm)
                  for c in KICK_CONDITIONS]
    return found


def _seeds(text):
    first, dash, last = text.partition("-")
    try:
        low, high = int(first), int(last if dash else first)
    except ValueError:
        raise argparse.ArgumentTypeError(f"seeds '{text}' are not N or N-M") from None
    if not 1 <= low <= high:
        raise argparse.ArgumentTypeError(f"seeds '{text}' must count up from 1")
    return range(low, high + 1)


def _slices(text):
    try:
        found = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"slices '{text}' are not numbers separated by commas") from None
    if not all(1 <= k <= 16 for k in found):
        raise argparse.ArgumentTypeError(f"slices '{text}' must lie from 1 to 16")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.benches.study")
    parser.add_argument("variants", nargs="+", choices=sorted(VARIANTS), metavar="variant")
    parser.add_argument("--dir", default="build/study")
    parser.add_argument("--benches", default="decision,threshold,kick")
    parser.add_argument("--seeds", type=_seeds, default=range(1, 41))
    parser.add_argument("--conditions", default=",".join(CONDITIONS))
    parser.add_argument("--slices", type=_slices, default=DECISION_SLICES, help="slices of the decision bench")
    parser.add_argument("--threshold-slices", type=_slices, default=THRESHOLD_SLICES)
    parser.add_argument("--threshold-conditions", default="tt")
    parser.add_argument("--nominal", action="store_true", help="threshold bench without mismatch")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    benches = set(args.benches.split(","))
    conditions = args.conditions.split(",")
    threshold_conditions = args.threshold_conditions.split(",")
    unknown = (benches - {"decision", "threshold", "kick"}) | (set(conditions + threshold_conditions) - set(CONDITIONS))
    if unknown:
        parser.error(f"unknown bench or condition: {', '.join(sorted(unknown))}")

    # every run of every variant goes into one pool
    work = {}
    try:
        for name in args.variants:
            work[name] = jobs(VARIANTS[name], args.dir, benches, [None] if args.nominal else args.seeds,
                              conditions, args.slices, args.threshold_slices, threshold_conditions)
    except (StudyError, slice_design.DesignError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    for name, found in work.items():
        print(f"study: {name}, {len(found)} runs, segment {VARIANTS[name].segment_ohm:g} ohm")
    print(f"study: {sum(len(found) for found in work.values())} runs on {args.jobs} jobs", flush=True)
    start = time.monotonic()
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(_run, [job for found in work.values() for job in found]))

    # summarise each variant
    failed = False
    for name, found in work.items():
        folders = {job.folder for job in found}
        lines, failures = summary([(job, value) for job, value in results if job.folder in folders])
        for line in lines:
            print(f"study: {name}: {line}")
        for failure in failures:
            print(f"study: {name}: failed: {failure}", file=sys.stderr)
        failed = failed or bool(failures)
    print(f"study: {time.monotonic() - start:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
