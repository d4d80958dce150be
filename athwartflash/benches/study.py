"""Slice circuit study: variants of the slice on the decision, threshold and kick benches."""

import argparse
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from athwartflash import spice
from athwartflash.benches import decision, kick, power, probe, static, threshold, wells
from athwartflash.benches.ladder import Segment
from athwartflash.benches.dut import BIAS_A
from athwartflash.benches.waves import MeasureError
from athwartflash.compiler import design as slice_design
from athwartflash.compiler.netlist import device_line
from athwartflash.compiler.topology import NMOS, PORTS, RPPD, Device, slice_devices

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
POWER_CONDITIONS = ("tt", "ff_cold")
PROBE_CONDITIONS = ("tt", "ss_cold")
PROBE_SLICES = (1, 16)
BENCHES = ("decision", "threshold", "kick", "power", "probe", "static")
DEM_ROW = "dem_mean"


class StudyError(Exception):
    pass


# circuit edits
GROUPS = {
    "swapper": lambda name: name.startswith("swap_"),
    "inputs": lambda name: name.startswith("pre_"),
    "tails": lambda name: name in ("tail_a", "tail_b"),
    "loads": lambda name: name in ("load_n", "load_p"),
    "latch_inputs": lambda name: name in ("latch_in1", "latch_in2"),
}


def resize(group, w, l, fingers=None):
    """Every device of a group, or one device by name, at the given size."""
    def edit(devices, sizes):
        chosen = GROUPS.get(group, lambda name: name == group)
        sizes = dict(sizes)
        found = [name for name in sizes if chosen(name)]
        if not found:
            raise StudyError(f"no device in group '{group}'")
        for name in found:
            kind = sizes[name].kind
            sizes[name] = slice_design.Size(kind, w, l, fingers if kind != RPPD else 1)
        return devices, sizes
    return edit


def drop(name):
    """The slice without one device, whose nets stay."""
    def edit(devices, sizes):
        if name not in sizes:
            raise StudyError(f"no device '{name}' to drop")
        return [d for d in devices if d.name != name], {n: size for n, size in sizes.items() if n != name}
    return edit


@dataclass(frozen=True)
class Variant:
    name: str
    edits: tuple
    segment_ohm: float = 50.0
    shift: float = 0.0  # both ladder references and the input common mode, V
    wells: bool = True  # the swapper's wells as the kit's diode to the substrate
    bias: float = BIAS_A  # the bench's current into the tail mirror, A
    about: str = ""


def add(device, size):
    """The slice with one more device."""
    def edit(devices, sizes):
        if device.name in sizes:
            raise StudyError(f"device '{device.name}' is already in the slice")
        return devices + [device], dict(sizes, **{device.name: size})
    return edit


def _both(prefix, w, l, fingers):
    return tuple(resize(f"{prefix}{side}", w, l, fingers) for side in ("1", "2"))


SWAP_P = "swap_p"
SWAP_N = "swap_n"
GROUPS[SWAP_P] = lambda name: name.startswith("swap_") and name.endswith("_p")
GROUPS[SWAP_N] = lambda name: name.startswith("swap_") and name.endswith("_n")
SHORT_REGENERATION = _both("regen_n", 4.0, 0.13, 2) + _both("regen_p", 3.0, 0.13, 2)
PMOS_EQUALIZER = (drop("equalizer_nn"), drop("equalizer_np"), drop("eq_inv_n"), drop("eq_inv_p"))
DELAY_CAP = (add(Device("delay_cap", NMOS, ("vss", "delay", "vss", "vss")), slice_design.Size(NMOS, 1.0, 0.5, 1)),
             resize("delay_source", 8.0, 1.0, 4))
LEAN = (resize(SWAP_P, 6.0, 0.13, 3), resize("latch_tail", 4.0, 0.13, 2), resize("latch_inputs", 4.0, 0.2, 2),
        resize("loads", 0.5, 76.0))

# The drawn delay node carries about 9 fF of wiring on 4 fF of devices, so the delay source of the
# design file releases the equalizer about 0.2 ns after the falling edge in a schematic. The attempts on
# the swapper, the latch and the ladder run on the 4 um source that times the schematic's own node.
SCHEMATIC_TIMING = (resize("delay_source", 4.0, 1.0, 1),)
SWAP16 = (resize(SWAP_P, 16.0, 0.13, 8), resize(SWAP_N, 2.0, 0.13, 1))

# attempts of the study, each relative to the slice as designed now
VARIANTS = {v.name: v for v in (
    Variant("chosen", (), about="designs/flash_slice.toml as it stands"),
    Variant("schematic_timing", SCHEMATIC_TIMING, about="4 um by 1 um delay source, timed for the schematic"),
    Variant("delay8", (resize("delay_source", 8.0, 1.0, 2),), about="8 um by 1 um delay source"),
    Variant("delay12", (resize("delay_source", 12.0, 1.0, 3),), about="12 um by 1 um delay source"),
    Variant("cm70", SCHEMATIC_TIMING, shift=-0.10, about="input common mode 0.70 V"),
    Variant("cm75", SCHEMATIC_TIMING, shift=-0.05, about="input common mode 0.75 V"),
    Variant("cm70_swap16", SCHEMATIC_TIMING + SWAP16, shift=-0.10, about="0.70 V with a swapper twice as strong"),
    Variant("cm75_swap16", SCHEMATIC_TIMING + SWAP16, shift=-0.05, about="0.75 V with a swapper twice as strong"),
    Variant("swap_equal4", SCHEMATIC_TIMING + (resize(SWAP_P, 4.0, 0.13, 2), resize(SWAP_N, 4.0, 0.13, 2)),
            about="the first build's gates, 4 um nmos and pmos"),
    Variant("swap6", SCHEMATIC_TIMING + (resize(SWAP_P, 6.0, 0.13, 3),), about="6 um pmos"),
    Variant("swap12", SCHEMATIC_TIMING + (resize(SWAP_P, 12.0, 0.13, 6), resize(SWAP_N, 2.0, 0.13, 1)),
            about="12 um pmos, 2 um nmos"),
    Variant("no_wells", SCHEMATIC_TIMING, wells=False, about="the swapper's wells left out of the schematic"),
    Variant("pmos_equalizer", SCHEMATIC_TIMING + PMOS_EQUALIZER, about="equalizer of pmos halves alone"),
    Variant("delay_cap", DELAY_CAP, about="equalizer timing on a 1 um by 0.5 um capacitor and an 8 um source"),
    Variant("short_regeneration", SCHEMATIC_TIMING + SHORT_REGENERATION, about="regeneration devices at 0.13 um"),
    Variant("bias5", SCHEMATIC_TIMING + (resize("loads", 0.5, 76.0),), bias=5e-6,
            about="5 uA a pair, loads twice as long"),
    Variant("lean", SCHEMATIC_TIMING + LEAN, bias=5e-6, about="6 um swapper, half latch, 5 uA a pair"),
    Variant("segment35", SCHEMATIC_TIMING, segment_ohm=35.0, about="35 ohm segments"),
    Variant("segment25", SCHEMATIC_TIMING, segment_ohm=25.0, about="25 ohm segments"),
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
    if variant.wells:
        lines += wells.well_lines(wells.estimate(sizes))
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
    segment_ohm: float = 50.0
    shift: float = 0.0
    bias: float = BIAS_A
    pattern: str = ""  # r of the power bench


def _run(job):
    process, resistors, vdd, temp = CONDITIONS[job.condition]
    segment = segment_of(job.segment_ohm)
    try:
        if job.bench == "decision":
            text = decision.deck(job.slice_index, segment=segment, shift=job.shift, bias=job.bias)
            spice.run_deck(text, job.folder, job.netlist, process, resistors, vdd, temp)
            results, _ = decision.measure(Path(job.folder) / decision.WAVES)
            return job, [value for _, value in results]
        if job.bench == "threshold":
            text = threshold.deck(job.slice_index, segment=segment, shift=job.shift, bias=job.bias)
            spice.run_deck(text, job.folder, job.netlist, process, resistors, vdd, temp, job.seed)
            result = threshold.measure(Path(job.folder) / threshold.WAVES)
            return job, (result.vos_mv, result.dem_mean_mv)
        if job.bench == "kick":
            text = kick.deck(segment, KICK_CYCLES, job.shift, job.bias)
            spice.run_deck(text, job.folder, job.netlist, process, resistors, vdd, temp)
            return job, kick.measure(job.folder, KICK_CYCLES).kick_mv
        if job.bench == "power":
            text = power.deck(segment, pattern=job.pattern, shift=job.shift, bias=job.bias)
            spice.run_deck(text, job.folder, job.netlist, process, resistors, vdd, temp)
            return job, power.measure(job.folder).power_mw
        if job.bench == "probe":
            text = probe.deck(job.slice_index, segment=segment, shift=job.shift, bias=job.bias)
            spice.run_deck(text, job.folder, job.netlist, process, resistors, vdd, temp)
            return job, probe.measure(Path(job.folder) / probe.WAVES, job.slice_index)
        log = spice.run_deck(static.deck(segment=segment, shift=job.shift, bias=job.bias), job.folder, job.netlist,
                             process, resistors, vdd, temp)
        return job, static.read_current(log)
    except (spice.RunError, MeasureError, kick.KickError, static.StaticError) as error:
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


def probe_line(condition, slice_index, probes):
    gains = [found.gain for found in probes if found.gain is not None]
    slowest = max(probes, key=lambda found: found.settle)
    gain = f"{min(gains):.2f} to {max(gains):.2f}" if gains else "none"
    return (f"probe {condition} slice {slice_index}: release {min(p.release for p in probes) * 1e9:.3f} to "
            f"{max(p.release for p in probes) * 1e9:.3f} ns before the edge, gain at the edge {gain}, "
            f"{slowest.source} recovered {slowest.settle * 1e9:.3f} ns after the fall, "
            f"{min(p.margin for p in probes) * 1e9:+.3f} ns before the release, "
            f"tail drain down to {min(p.source_v for p in probes):.3f} V")


def summary(results):
    """Summary lines of a study run, each failed run named."""
    lines, failures = [], []
    decisions, thresholds, nominal, kicks, powers, probes, statics = {}, {}, {}, {}, {}, {}, {}
    for job, value in results:
        if isinstance(value, Exception):
            failures.append(str(value))
        elif job.bench == "decision":
            decisions[(job.condition, job.slice_index)] = value
        elif job.bench == "threshold" and job.seed is None:
            nominal[(job.condition, job.slice_index)] = value
        elif job.bench == "threshold":
            thresholds.setdefault((job.condition, job.slice_index), []).append(value)
        elif job.bench == "kick":
            kicks[job.condition] = value
        elif job.bench == "power":
            powers[(job.condition, job.pattern)] = value
        elif job.bench == "probe":
            probes[(job.condition, job.slice_index)] = value
        else:
            statics[job.condition] = value
    for (condition, slice_index), times in decisions.items():
        lines.append(decision_line(condition, slice_index, times))
    for (condition, slice_index), pair in nominal.items():
        lines.append(nominal_line(condition, slice_index, pair))
    for (condition, slice_index), pairs in thresholds.items():
        lines.append(threshold_line(condition, slice_index, pairs))
    for condition, value in kicks.items():
        lines.append(f"kick {condition}: {value:.2f} mV")
    for (condition, pattern), value in powers.items():
        lines.append(f"power {condition} r {pattern}: {value:.3f} mW")
    for (condition, slice_index), found in probes.items():
        lines.append(probe_line(condition, slice_index, found))
    for condition, value in statics.items():
        lines.append(f"static {condition}: {value * 1e6:.2f} uA")
    return lines, failures


def jobs(variant, root, benches, seeds, conditions, decision_slices=DECISION_SLICES,
         threshold_slices=THRESHOLD_SLICES, threshold_conditions=("tt",), given=None):
    """Runs of a variant, on its own netlist or on a given one such as an extraction."""
    folder = Path(root) / variant.name
    if given is None:
        net = str(netlist(variant, folder / "flash_slice.spice"))
    elif variant.edits or not variant.wells:
        raise StudyError(f"{variant.name}: a given netlist holds no edits of a variant")
    elif not Path(given).is_file():
        raise StudyError(f"netlist {given} is missing")
    else:
        net = str(Path(given).resolve())
    found = []
    if "decision" in benches:
        found += [Job("decision", net, str(folder / f"decision_{c}_{s}"), c, s, None, variant.segment_ohm, variant.shift, variant.bias)
                  for c in conditions for s in decision_slices]
    if "threshold" in benches:
        found += [Job("threshold", net, str(folder / f"threshold_{c}_{s}_{seed or 'nominal'}"), c, s, seed,
                      variant.segment_ohm, variant.shift, variant.bias)
                  for c in threshold_conditions for s in threshold_slices for seed in seeds]
    if "kick" in benches:
        found += [Job("kick", net, str(folder / f"kick_{c}"), c, 1, None, variant.segment_ohm, variant.shift, variant.bias)
                  for c in KICK_CONDITIONS]
    if "power" in benches:
        found += [Job("power", net, str(folder / f"power_{c}_{p}"), c, 1, None, variant.segment_ohm, variant.shift,
                      variant.bias, p) for c in POWER_CONDITIONS for p in power.PATTERNS]
    if "probe" in benches:
        found += [Job("probe", net, str(folder / f"probe_{c}_{s}"), c, s, None, variant.segment_ohm, variant.shift,
                      variant.bias) for c in PROBE_CONDITIONS for s in PROBE_SLICES]
    if "static" in benches:
        found += [Job("static", net, str(folder / f"static_{c}"), c, 1, None, variant.segment_ohm, variant.shift,
                      variant.bias) for c in CONDITIONS]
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
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--seeds", type=_seeds, default=range(1, 41))
    parser.add_argument("--conditions", default=",".join(CONDITIONS))
    parser.add_argument("--slices", type=_slices, default=DECISION_SLICES, help="slices of the decision bench")
    parser.add_argument("--threshold-slices", type=_slices, default=THRESHOLD_SLICES)
    parser.add_argument("--threshold-conditions", default="tt")
    parser.add_argument("--nominal", action="store_true", help="threshold bench without mismatch")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--netlist", help="run the variant on this netlist, an extraction for example")
    args = parser.parse_args(argv)
    benches = set(args.benches.split(","))
    conditions = args.conditions.split(",")
    threshold_conditions = args.threshold_conditions.split(",")
    unknown = (benches - set(BENCHES)) | (set(conditions + threshold_conditions) - set(CONDITIONS))
    if unknown:
        parser.error(f"unknown bench or condition: {', '.join(sorted(unknown))}")

    # every run of every variant goes into one pool
    work = {}
    try:
        for name in args.variants:
            work[name] = jobs(VARIANTS[name], args.dir, benches, [None] if args.nominal else args.seeds,
                              conditions, args.slices, args.threshold_slices, threshold_conditions, args.netlist)
    except (StudyError, slice_design.DesignError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    for name, found in work.items():
        print(f"study: {name}, {len(found)} runs, segment {VARIANTS[name].segment_ohm:g} ohm, "
              f"netlist {found[0].netlist if found else 'none'}")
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
