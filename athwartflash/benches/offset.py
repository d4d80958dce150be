"""Offset sigma by hand, against the threshold bench."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from athwartflash.benches import runner
from athwartflash.benches.ladder import thevenin
from athwartflash.compiler.design import DesignError, load
from athwartflash.kit import KitError
from athwartflash.tables.columns import TableError
from athwartflash.tables.mismatch import load_fit

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
DRAIN_V = 0.8  # integration nodes part way down from vdd
LATCH_ON_A = 1e-6  # a regeneration nmos starts to conduct, source follower bias
BAND = (0.75, 1.33)  # measured over hand; a factor of 2 or of its root falls outside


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
    gm_a: float     # one device of pair A, S
    gm_b: float
    id_a: float     # one device of pair A, A
    id_b: float
    vth_latch: float  # regeneration nmos, V


def bias_deck(design, slice_index=1):
    """Operating point of both input pairs with their tails on and the integration nodes at DRAIN_V,
    and the threshold of a regeneration nmos with its source where the latch turns on."""
    gate_a, gate_b = thevenin("p", slice_index)[0], thevenin("n", slice_index)[0]

    def mos(name, d, g, s):
        size = design.sizes[name]
        return f"x{name} {d} {g} {s} 0 {size.kind} w={size.w:g}u l={size.l:g}u ng={size.fingers}"

    probes = " ".join(f"@n.x{name}.nsg13_lv_nmos[{value}]" for name in ("in_a1", "in_b1")
                      for value in ("gm", "ids"))
    return "\n".join([
        f"* input pair bias at the taps of slice {slice_index}",
        "vdd vdd 0 {vdd}",
        f"vd d 0 {DRAIN_V:g}",
        f"vga ga 0 {gate_a:.6f}",
        f"vgb gb 0 {gate_b:.6f}",
        mos("in_a1", "d", "ga", "tail_a"), mos("in_a2", "d", "ga", "tail_a"), mos("tail_a", "tail_a", "vdd", "0"),
        mos("in_b1", "d", "gb", "tail_b"), mos("in_b2", "d", "gb", "tail_b"), mos("tail_b", "tail_b", "vdd", "0"),
        mos("regen_n1", "vdd", "vdd", "xs"),
        f"ilatch xs 0 {LATCH_ON_A:g}",
        ".control",
        "set num_threads=1",
        "op",
        f"print {probes} @n.xregen_n1.nsg13_lv_nmos[vth]",
        ".endc",
        ".end",
    ]) + "\n"


def read_bias(log):
    names = {"@n.xin_a1.nsg13_lv_nmos[gm]": "gm_a", "@n.xin_a1.nsg13_lv_nmos[ids]": "id_a",
             "@n.xin_b1.nsg13_lv_nmos[gm]": "gm_b", "@n.xin_b1.nsg13_lv_nmos[ids]": "id_b",
             "@n.xregen_n1.nsg13_lv_nmos[vth]": "vth_latch"}
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(@\S+)\s*=\s*(\S+)\s*$", line.strip())
        if match and match.group(1) in names:
            try:
                values[names[match.group(1)]] = float(match.group(2))
            except ValueError:
                raise OffsetError(f"operating point: {match.group(1)} is '{match.group(2)}'") from None
    missing = sorted(set(names.values()) - set(values))
    if missing:
        raise OffsetError(f"operating point: no {', '.join(missing)} in the ngspice log")
    if min(values["gm_a"], values["gm_b"], values["id_a"], values["id_b"]) <= 0:
        raise OffsetError(f"operating point: a pair is off ({values})")
    return Bias(**values)


@dataclass(frozen=True)
class Estimate:
    pairs: float   # V, referred to vinp - vinn
    latch: float
    gain: float    # integration gain from the input to the integration nodes

    @property
    def total(self):
        return math.hypot(self.pairs, self.latch)


def estimate(design, bias, coefficients):
    """Offset sigma referred to vinp - vinn, from the input pairs and the latch."""
    sizes = design.sizes
    pair_a = math.hypot(device_sigma(sizes["in_a1"], coefficients), device_sigma(sizes["in_a2"], coefficients))
    pair_b = math.hypot(device_sigma(sizes["in_b1"], coefficients), device_sigma(sizes["in_b2"], coefficients))

    # each pair sees half of the input, so its own offset counts twice
    pairs = 2 * math.hypot(bias.gm_a * pair_a, bias.gm_b * pair_b) / (bias.gm_a + bias.gm_b)

    # the pairs integrate until the integration nodes fall by a threshold, then the latch takes over;
    # each node carries one device of each pair, and each pair sees half of the input
    gain = bias.vth_latch * (bias.gm_a + bias.gm_b) / (2 * (bias.id_a + bias.id_b))
    # both cross-coupled pairs of the latch, each at full weight
    latch = math.hypot(*(device_sigma(sizes[name], coefficients)
                         for name in ("regen_n1", "regen_n2", "regen_p1", "regen_p2"))) / gain
    return Estimate(pairs, latch, gain)


def hand_estimate(design_path, folder, pelgrom, slice_index=1):
    design = load(design_path)
    coefficients = fitted_mismatch(pelgrom)
    log = runner.run_deck(bias_deck(design, slice_index), folder, None)
    return estimate(design, read_bias(Path(log).read_text()), coefficients)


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
    parser.add_argument("--values", default="build/signoff/flash17/spec/values.csv")
    parser.add_argument("--pelgrom", default="build/tables/pelgrom.json", help="Pelgrom fit of make tables")
    parser.add_argument("--dir", default="build/offset", help="run folder of the operating point")
    args = parser.parse_args(argv)
    try:
        measured = signed_off_sigma(args.values)
        hand = hand_estimate(args.design, args.dir, args.pelgrom)
    except (OffsetError, TableError, runner.RunError, DesignError, KitError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    ratio, inside = compare(measured, hand)
    print(f"offset: pairs {hand.pairs * 1e3:.2f} mV, latch {hand.latch * 1e3:.2f} mV "
          f"(integration gain {hand.gain:.2f}), hand total {hand.total * 1e3:.2f} mV")
    print(f"offset: sign-off sigma {measured * 1e3:.2f} mV, {ratio:.2f} times the hand estimate, "
          f"band {BAND[0]} to {BAND[1]}")
    if not inside:
        print("offset: the sign-off sigma lies outside the band of the hand estimate", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
