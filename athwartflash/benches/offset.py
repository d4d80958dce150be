"""Offset sigma by hand, against the threshold bench."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from athwartflash import spice
from athwartflash.benches import probe
from athwartflash.benches.dut import bias_lines
from athwartflash.benches.ladder import thevenin
from athwartflash.benches.waves import MeasureError
from athwartflash.compiler.design import DesignError, load
from athwartflash.kit import KitError
from athwartflash.tables.columns import TableError
from athwartflash.tables.mismatch import load_fit

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LATCH_ON_A = 1e-6  # a regeneration nmos starts to conduct, source follower bias
LOAD_SAMPLES = 100
BAND = (0.75, 1.33)  # measured over hand; a factor of 2 or of its root falls outside
PAIRS = {"a": ("pre_a1", "pre_a2"), "b": ("pre_b1", "pre_b2")}
LATCH_INPUTS = ("latch_in1", "latch_in2")
REGENERATION = ("regen_n1", "regen_n2", "regen_p1", "regen_p2")


class OffsetError(Exception):
    pass


def fitted_mismatch(path):
    """Threshold mismatch coefficient of one device in V m, from the Pelgrom fit of the tables.
    The fit gives the sigma of a pair's difference, which is the root of 2 times one device's."""
    fit = load_fit(path)
    found = {}
    for device in DEVICES:
        if device not in fit:
            raise OffsetError(f"{path}: no Pelgrom fit of {device}")
        found[device] = fit[device]["a_vt_mv_um"] * 1e-9 / math.sqrt(2)
    return found


def device_sigma(size, coefficients):
    """Threshold sigma of one device in V."""
    return coefficients[size.kind] / math.sqrt(size.w * 1e-6 * size.l * 1e-6)


@dataclass(frozen=True)
class Bias:
    gm_a: float       # one device of pair A, S
    gm_b: float
    id_a: float       # one device of pair A, A
    id_b: float
    gm_latch: float   # one latch input device as the latch starts to integrate, S
    id_latch: float
    vth_latch: float  # regeneration nmos, V


PROBES = {"@n.xpre_a1.nsg13_lv_nmos[gm]": "gm_a", "@n.xpre_a1.nsg13_lv_nmos[ids]": "id_a",
          "@n.xpre_b1.nsg13_lv_nmos[gm]": "gm_b", "@n.xpre_b1.nsg13_lv_nmos[ids]": "id_b",
          "@n.xlatch_in1.nsg13_lv_nmos[gm]": "gm_latch", "@n.xlatch_in1.nsg13_lv_nmos[ids]": "id_latch",
          "@n.xregen_n1.nsg13_lv_nmos[vth]": "vth_latch"}


def bias_deck(design, slice_index=1, shift=0.0):
    """Operating point of both preamplifier pairs on their mirrored tails with their gates at the taps
    of slice_index and their loads, the latch input pair on its tail with its gates at the preamplifier's
    outputs, and a regeneration nmos with its source where the latch turns on."""
    gate_a, gate_b = thevenin("p", slice_index, shift=shift)[0], thevenin("n", slice_index, shift=shift)[0]

    def mos(name, d, g, s):
        size = design.sizes[name]
        return f"x{name} {d} {g} {s} 0 {size.kind} w={size.w:g}u l={size.l:g}u ng={size.fingers}"

    def rppd(name, plus, minus):
        size = design.sizes[name]
        return f"x{name} {plus} {minus} 0 rppd w={size.w:g}u l={size.l:g}u"

    return "\n".join([
        f"* preamplifier and latch bias at the taps of slice {slice_index}",
        "vdd vdd 0 {vdd}",
        *bias_lines(net="bias"),
        "vss vss 0 0",
        f"vga ga 0 {gate_a:.6f}",
        f"vgb gb 0 {gate_b:.6f}",
        rppd("load_n", "vdd", "pn"), rppd("load_p", "vdd", "pp"),
        mos("pre_a1", "pn", "ga", "sa"), mos("pre_a2", "pp", "ga", "sa"), mos("tail_a", "sa", "bias", "0"),
        mos("pre_b1", "pn", "gb", "sb"), mos("pre_b2", "pp", "gb", "sb"), mos("tail_b", "sb", "bias", "0"),
        "vx x 0 {vdd / 2}",
        mos("latch_in1", "x", "pn", "tail"), mos("latch_in2", "x", "pp", "tail"), mos("latch_tail", "tail", "vdd", "0"),
        mos("regen_n1", "vdd", "vdd", "xs"),
        f"ilatch xs 0 {LATCH_ON_A:g}",
        ".control",
        "set num_threads=1",
        "op",
        f"print {' '.join(PROBES)}",
        ".endc",
        ".end",
    ]) + "\n"


def read_bias(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(@\S+)\s*=\s*(\S+)\s*$", line.strip())
        if match and match.group(1) in PROBES:
            try:
                values[PROBES[match.group(1)]] = float(match.group(2))
            except ValueError:
                raise OffsetError(f"operating point: {match.group(1)} is '{match.group(2)}'") from None
    missing = [name for name in PROBES.values() if name not in values]
    if missing:
        raise OffsetError(f"operating point: no {', '.join(missing)} in the ngspice log")
    if not all(math.isfinite(value) for value in values.values()):
        raise OffsetError(f"operating point: a value is not finite ({values})")
    if min(values[name] for name in ("gm_a", "gm_b", "id_a", "id_b", "gm_latch", "id_latch")) <= 0:
        raise OffsetError(f"operating point: a pair is off ({values})")
    return Bias(**values)


def load_deck(design, samples=LOAD_SAMPLES):
    """Copies of one preamplifier load under the kit's mismatch library, each on its own 1 uA, so that one
    operating point gives every sample; prints their relative sigma."""
    size = design.sizes["load_n"]
    lines = ["* preamplifier load mismatch"]
    for index in range(samples):
        lines += [f"i{index} 0 r{index} 1u", f"xload{index} r{index} 0 0 rppd w={size.w:g}u l={size.l:g}u"]
    values = " + ".join(f"v(r{index})" for index in range(samples))
    squares = " + ".join(f"v(r{index}) * v(r{index})" for index in range(samples))
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        f"let mean = ({values}) / {samples}",
        f"let spread = sqrt(abs(({squares}) / {samples} - mean * mean)) / mean",
        "print spread",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_load(log):
    try:
        value = spice.printed_number(log, r"^spread\s*=\s*(\S+)\s*$", "spread")
    except ValueError as error:
        raise OffsetError(f"load Monte Carlo: {error}") from None
    if value <= 0:
        raise OffsetError(f"load Monte Carlo: spread is {value}; the mismatch library did not vary the load")
    return value


@dataclass(frozen=True)
class Estimate:
    pairs: float   # V, referred to vinp - vinn
    loads: float
    latch: float   # at the latch's input
    gain: float    # the preamplifier's gain reached at the rising edge

    @property
    def total(self):
        return math.hypot(self.pairs, self.loads, self.latch / self.gain)


def estimate(design, bias, coefficients, load_spread, gain):
    """Offset sigma referred to vinp - vinn: both pairs weighted by their transconductance, each
    counted twice because it sees half of the input, the loads over the preamplifier's transconductance,
    and the latch over the gain that the preamplifier reaches by the rising edge."""
    if not gain > 0:
        raise OffsetError(f"preamplifier gain {gain}")
    sizes = design.sizes
    pair = {side: math.hypot(*(device_sigma(sizes[name], coefficients) for name in names))
            for side, names in PAIRS.items()}
    pairs = 2 * math.hypot(bias.gm_a * pair["a"], bias.gm_b * pair["b"]) / (bias.gm_a + bias.gm_b)

    # each load carries half of both tails; one load high by dR/R shows as I dR at the output
    current = bias.id_a + bias.id_b
    loads = 2 * current * math.sqrt(2) * load_spread / (bias.gm_a + bias.gm_b)

    # the latch pair integrates until its drains fall by a threshold, then regeneration takes over; each
    # drain carries one input device, so the regeneration devices count over vth gm / id
    integration = bias.vth_latch * bias.gm_latch / bias.id_latch
    regeneration = math.hypot(*(device_sigma(sizes[name], coefficients) for name in REGENERATION)) / integration
    latch = math.hypot(*(device_sigma(sizes[name], coefficients) for name in LATCH_INPUTS), regeneration)
    return Estimate(pairs, loads, latch, gain)


def preamplifier_gain(netlist, folder):
    """Median of the preamplifier's gain at the rising edge over the decision bench's cases at tt,
    from its node probes."""
    spice.run_deck(probe.deck(1), folder, netlist)
    gains = sorted(found.gain for found in probe.measure(Path(folder) / probe.WAVES, 1) if found.gain is not None)
    if not gains:
        raise OffsetError("the probe found no case to read the preamplifier's gain from")
    return gains[len(gains) // 2]


def hand_estimate(design_path, folder, pelgrom, netlist, slice_index=1):
    design = load(design_path)
    coefficients = fitted_mismatch(pelgrom)
    folder = Path(folder)
    log = spice.run_deck(bias_deck(design, slice_index), folder / "bias", None)
    bias = read_bias(Path(log).read_text())
    log = spice.run_deck(load_deck(design), folder / "load", None, seed=1)
    spread = read_load(Path(log).read_text())
    gain = preamplifier_gain(netlist, folder / "gain")
    return estimate(design, bias, coefficients, spread, gain)


def signed_off_sigma(values):
    """The offset_sigma figure of a sign-off run, from its spec/values.csv."""
    path = Path(values)
    if not path.is_file():
        raise OffsetError(f"{path}: no sign-off values")
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "offset_sigma"]
    if len(rows) != 1:
        raise OffsetError(f"{path}: expected one offset_sigma row, found {len(rows)}")
    row = rows[0]
    if row.get("unit") != "mV" or "sigma of" not in (row.get("where") or ""):
        raise OffsetError(f"{path}: offset_sigma is not a sigma in mV: {row}")
    try:
        value = float(row["value"]) * 1e-3
    except (TypeError, ValueError):
        raise OffsetError(f"{path}: offset_sigma value is '{row.get('value')}'") from None
    if not math.isfinite(value) or value <= 0:
        raise OffsetError(f"{path}: offset_sigma value is {value}")
    return value


def compare(measured, hand):
    """Ratio of the measured sigma to the hand estimate, and whether it lies in the band."""
    ratio = measured / hand.total
    return ratio, BAND[0] <= ratio <= BAND[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.benches.offset")
    parser.add_argument("--design", default="designs/flash_slice.toml")
    parser.add_argument("--netlist", default="build/flash_slice.spice", help="slice whose preamplifier gain is probed")
    parser.add_argument("--values", default="build/signoff/flash17/spec/values.csv")
    parser.add_argument("--pelgrom", default="build/tables/pelgrom.json", help="Pelgrom fit of make tables")
    parser.add_argument("--dir", default="build/offset", help="run folder of the operating point")
    args = parser.parse_args(argv)
    try:
        measured = signed_off_sigma(args.values)
        hand = hand_estimate(args.design, args.dir, args.pelgrom, args.netlist)
    except (OffsetError, TableError, spice.RunError, MeasureError, DesignError, KitError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    ratio, inside = compare(measured, hand)
    print(f"offset: pairs {hand.pairs * 1e3:.2f} mV, loads {hand.loads * 1e3:.2f} mV, latch {hand.latch * 1e3:.2f} mV "
          f"over a preamplifier gain of {hand.gain:.2f}, hand total {hand.total * 1e3:.2f} mV")
    print(f"offset: sign-off sigma {measured * 1e3:.2f} mV, {ratio:.2f} times the hand estimate, "
          f"band {BAND[0]} to {BAND[1]}")
    if not inside:
        print("offset: the sign-off sigma lies outside the band of the hand estimate", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
