"""Swapper settling bench tests."""

import math
import re
import time as clock
from pathlib import Path

import numpy as np
import pytest

from athwartflash import spice
from athwartflash.benches import study, swapper
from athwartflash.benches.decision import CLOCK_TO_Q, EDGE, PERIOD
from athwartflash.benches.dut import bias_lines
from athwartflash.benches.dut import instance as dut_instance
from athwartflash.benches.ladder import VREFN, VREFP, midpoint
from athwartflash.benches.waves import crossings, read_columns, value_at
from athwartflash.benches.swapper import (
    BUDGET,
    PROBES,
    RESET_END,
    SWAPPING,
    WAVES,
    MeasureError,
    Residue,
    columns,
    deck,
    lowest_gate,
    main,
    measure,
    read_edges,
    stop_time,
    swap_time,
    variant,
    within_budget,
    worst,
    worst_at_release,
)
from waveforms import clock_points, edit_line

SUPPLY = 1.2
TAP = 0.65
LEVEL = VREFP
TAU = 0.5e-9
GRID = 5e-12
RELEASE = 0.5e-9  # eqb starts to rise this long after each falling clock edge


# build synthetic waveforms
def sampling_times():
    """Where a clock with straight edges leaves the low rail on each read edge."""
    return [nominal + RESET_END * EDGE for nominal in read_edges()]


def eqb_points(stop, moves=None):
    """PWL points of one slice's eqb: low just after each falling clock edge, high again RELEASE after it.
    moves replaces the reset phase of the swap with its own (time after the falling edge, level) steps."""
    points = [(0.0, SUPPLY)]
    fall = PERIOD
    while fall < stop:
        steps = moves if moves is not None and abs(fall - swap_time(0.0)) < 1e-15 else ((EDGE, 0.0), (RELEASE, SUPPLY))
        for delay, level in steps:
            points += [(fall + delay, points[-1][1]), (fall + delay + EDGE, level)]
        fall += PERIOD
    return points


def release_times(moves=None):
    """Where a straight eqb crosses half of the supply on its first rise in the reset phase of the swap."""
    steps = moves or ((EDGE, 0.0), (RELEASE, SUPPLY))
    delay = next(delay for delay, level in steps if level > SUPPLY / 2)
    return swap_time(0.0) + delay + EDGE / 2


def write_waves(path, targets, stop=None, clock_runs=True, eqb=None, inverted=()):
    """Write a wrdata file in which each swapped gate decays towards its twin exponentially and
    lies exactly targets[gate] volts from it at the sampling edge. eqb maps a swapping slice to its own
    moves in the reset phase of the swap, and a slice in inverted writes eq in place of eqb."""
    stop = stop_time() if stop is None else stop
    eqb = eqb or {}
    releases = {name: eqb_points(stop, eqb.get(name)) for name in SWAPPING}
    times = np.array(sorted({round(t * 1e15) for t in np.arange(0.0, stop, GRID)}
                            | {round(t * 1e15) for t, _ in clock_points(stop) if t <= stop}
                            | {round(t * 1e15) for points in releases.values() for t, _ in points if t <= stop}
                            | {round(stop * 1e15)})) * 1e-15
    clk = np.interp(times, *zip(*clock_points(stop))) if clock_runs else np.zeros_like(times)
    swap, sample = swap_time(), sampling_times()[0]

    waves = {"v(clk)": clk, "v(vdd)": np.full_like(times, SUPPLY)}
    for name, points in releases.items():
        wave = np.interp(times, *zip(*points))
        waves[f"v(x{name}.eqb)"] = SUPPLY - wave if name in inverted else wave
    for probe in PROBES:
        settled = np.full_like(times, TAP)
        amplitude = targets.get(probe.gate, 0.0) * math.exp((sample - swap) / TAU)
        difference = np.where(times < swap, LEVEL - TAP, amplitude * np.exp(-(times - swap) / TAU))
        waves[f"v(x{probe.swapped}.{probe.gate})"] = settled + difference
        waves[f"v(x{probe.twin}.{probe.gate})"] = settled
    names = columns()
    with open(path, "w") as handle:
        for index, t in enumerate(times):
            values = [waves.get(name, np.zeros_like(times))[index] for name in names]
            handle.write(" ".join(f"{t:.12e} {value:.12e}" for value in values) + "\n")
    return path


def residue(gate, value, release=0.0, tap=TAP):
    return Residue(gate, "A", tap, LEVEL, (value, 0.0), release)


def by_gate(residues):
    return {item.gate: item for item in residues}


# read the sampling edge
def test_each_gate_read_at_its_edge(tmp_path):
    targets = {"ga1": 1.5e-3, "gb2": -0.7e-3, "ga2": 0.25e-3, "gb1": 4e-6}
    path = write_waves(tmp_path / WAVES, targets)

    found = by_gate(measure(path, TAP, LEVEL)[0])
    for gate, target in targets.items():
        later = target * math.exp(-(sampling_times()[1] - sampling_times()[0]) / TAU)
        print(f"{gate}: built {target * 1e3:+.6f} mV, measured {found[gate].value * 1e3:+.6f} mV")
        assert abs(found[gate].value - target) < 1e-8, f"{gate} measured {found[gate].value}, built {target}"
        assert abs(found[gate].edges[1] - later) < 1e-8, f"{gate} second edge {found[gate].edges[1]}, built {later}"


def test_pair_b_reports_its_own_tap(tmp_path):
    path = write_waves(tmp_path / WAVES, {})

    # pair B sits mirrored about the 0.80 V common mode
    found = by_gate(measure(path, 0.7, VREFP)[0])
    print({gate: (item.tap, item.level) for gate, item in found.items()})
    assert midpoint() == pytest.approx(0.8)
    assert (found["ga1"].tap, found["ga1"].level) == (0.7, VREFP)
    assert (found["gb2"].tap, found["gb2"].level) == (pytest.approx(0.9), pytest.approx(VREFN))


# pick the worst residue
@pytest.mark.parametrize("order", [("ga1", "gb1"), ("gb1", "ga1")], ids=["small_first", "large_first"])
def test_worst_in_either_order(order):
    values = {"ga1": 0.15e-3, "gb1": -0.31e-3}
    picked = worst([residue(gate, values[gate]) for gate in order])
    print(f"order {order}: worst {picked.gate} {picked.value * 1e3:+.3f} mV")
    assert picked.gate == "gb1", f"picked {picked.gate} from {order}"


@pytest.mark.parametrize("order", [("ga2", "gb2"), ("gb2", "ga2")], ids=["small_first", "large_first"])
def test_worst_from_waveform_in_either_order(tmp_path, order):
    targets = dict(zip(order, (0.12e-3, -0.43e-3)))
    path = write_waves(tmp_path / WAVES, targets)

    picked = worst(measure(path, TAP, LEVEL)[0])
    print(f"built {targets}, worst {picked.gate} {picked.value * 1e3:+.6f} mV")
    assert picked.gate == order[1], f"picked {picked.gate}, built the larger residue on {order[1]}"
    assert abs(picked.value + 0.43e-3) < 1e-8


def test_no_residues_fails():
    with pytest.raises(MeasureError, match="no residues"):
        worst([])


# check either side of the budget
@pytest.mark.parametrize("built, inside", [(0.1999e-3, True), (0.2001e-3, False), (-0.2001e-3, False)],
                         ids=["inside", "past", "past_negative"])
def test_either_side_of_budget(tmp_path, built, inside):
    path = write_waves(tmp_path / WAVES, {"ga1": built})

    largest = worst(measure(path, TAP, LEVEL)[0])
    print(f"built {built * 1e3:+.4f} mV, measured {largest.value * 1e3:+.6f} mV, budget {BUDGET * 1e3} mV")
    assert largest.gate == "ga1"
    assert within_budget(largest) == inside, f"{largest.value} V on the wrong side of {BUDGET} V"


# read the equalizer's release
def at_release(target, release):
    """Residue at the release of a gate built to lie target from its twin at the sampling edge."""
    return target * math.exp((sampling_times()[0] - release) / TAU)


def test_release_and_edge_read_apart(tmp_path):
    # The slices release at different times, so a read swapped between the edge and the release,
    # or between the two slices' eqb, lands on another value.
    eqb = {"fall": ((EDGE, 0.0), (0.35e-9, SUPPLY)), "rise": ((EDGE, 0.0), (0.8e-9, SUPPLY))}
    targets = {"ga1": 0.4e-3, "gb2": -0.2e-3, "ga2": 0.3e-3, "gb1": -0.1e-3}
    path = write_waves(tmp_path / WAVES, targets, eqb=eqb)

    found = by_gate(measure(path, TAP, LEVEL)[0])
    for probe in PROBES:
        built = at_release(targets[probe.gate], release_times(eqb[probe.swapped]))
        item = found[probe.gate]
        print(f"{probe.gate}: built {targets[probe.gate] * 1e3:+.5f} mV at the edge and {built * 1e3:+.5f} mV "
              f"at the release, measured {item.value * 1e3:+.5f} and {item.release * 1e3:+.5f} mV")
        assert abs(item.release - built) < 1e-8, f"{probe.gate} read {item.release} V at the release, built {built}"
        assert abs(item.value - targets[probe.gate]) < 1e-8
        assert abs(built) > 2 * abs(targets[probe.gate])


@pytest.mark.parametrize("slice_name, moves, inverted, message", [
    ("fall", ((EDGE, 0.0), (PERIOD / 2 + EDGE, SUPPLY)), (), "eqb rises 0 times"),
    ("rise", ((EDGE, 0.0), (PERIOD / 2 + EDGE, SUPPLY)), (), "eqb rises 0 times"),
    ("fall", ((EDGE, 0.0), (RELEASE, SUPPLY), (RELEASE + 0.2e-9, 0.0), (RELEASE + 0.4e-9, SUPPLY)), (),
     "eqb rises 2 times"),
    ("rise", ((EDGE, 0.0), (RELEASE, SUPPLY), (RELEASE + 0.3e-9, 0.0)), (), "eqb falls again"),
    ("fall", None, ("fall",), "eqb falls again"),
], ids=["missing_fall", "missing_rise", "doubled", "falls_again", "eq_in_place_of_eqb"])
def test_bad_release_fails(tmp_path, slice_name, moves, inverted, message):
    path = write_waves(tmp_path / WAVES, {"ga1": 1e-3}, eqb={slice_name: moves}, inverted=inverted)

    with pytest.raises(MeasureError, match=message) as error:
        measure(path, TAP, LEVEL)
    print(error.value)


@pytest.mark.parametrize("order", [("ga1", "gb1"), ("gb1", "ga1")], ids=["small_first", "large_first"])
def test_worst_at_release_in_either_order(order):
    values = {"ga1": 0.15e-3, "gb1": -0.31e-3}
    picked = worst_at_release([residue(gate, 0.0, values[gate]) for gate in order])
    print(f"order {order}: worst at the release {picked.gate} {picked.release * 1e3:+.3f} mV")
    assert picked.gate == "gb1", f"picked {picked.gate} from {order}"


@pytest.mark.parametrize("order", [("ga1", "ga2", "gb1"), ("gb1", "ga2", "ga1")], ids=["low_first", "high_first"])
def test_lowest_gate_in_either_order(order):
    # the largest residue sits on the high tap, so the lowest gate is not the worst of all
    built = {"ga1": residue("ga1", 0.0, 0.2e-3, tap=0.6235), "ga2": residue("ga2", 0.0, -0.5e-3, tap=0.6235),
             "gb1": residue("gb1", 0.0, 3e-3, tap=0.9765)}
    picked = lowest_gate([built[gate] for gate in order])
    print(f"order {order}: lowest gate {picked.gate} at {picked.tap} V, {picked.release * 1e3:+.3f} mV")
    assert picked.gate == "ga2", f"picked {picked.gate} from {order}"
    with pytest.raises(MeasureError, match="no residues"):
        lowest_gate([])


def test_post_prints_release(tmp_path, capsys):
    write_waves(tmp_path / WAVES, {"ga1": 0.05e-3, "gb2": -0.3e-3})

    assert main(["post", "--dir", str(tmp_path), "--tap", str(TAP), "--level", str(LEVEL)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    built = at_release(-0.3e-3, release_times())
    assert f"release_mv = {built * 1e3:.4f}" in lines
    assert any(line.startswith("swapper: worst at the release gb2 ") for line in lines)


# reject bad input
def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure(tmp_path / WAVES, TAP, LEVEL)


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace(line.split()[5], "volts", 1), "not a number"),
    (lambda line: " ".join(line.split()[:-1]) + "\n", "expected .* columns"),
    (lambda line: line[:len(line) // 2] + "\n", "expected .* columns"),
], ids=["word", "short_row", "cut_row"])
def test_garbled_line(tmp_path, change, message):
    path = write_waves(tmp_path / WAVES, {"ga1": 1e-3})
    edit_line(path, 1000, change)

    with pytest.raises(MeasureError, match=message):
        measure(path, TAP, LEVEL)


def test_stopped_clock_is_undecided(tmp_path):
    path = write_waves(tmp_path / WAVES, {"ga1": 1e-3}, clock_runs=False)

    with pytest.raises(MeasureError, match="no single rising clock edge"):
        measure(path, TAP, LEVEL)


def test_waveform_ends_before_edge(tmp_path):
    path = write_waves(tmp_path / WAVES, {"ga1": 1e-3}, stop=read_edges()[0] - EDGE)

    with pytest.raises(MeasureError):
        measure(path, TAP, LEVEL)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_post_reports_failure(tmp_path, capsys, damage):
    if damage == "garbled":
        path = write_waves(tmp_path / WAVES, {"ga1": 1e-3})
        edit_line(path, 10, lambda line: "ngspice stopped\n")

    status = main(["post", "--dir", str(tmp_path), "--tap", str(TAP), "--level", str(LEVEL)])

    output = capsys.readouterr()
    print(f"status {status}, stderr '{output.err.strip()}'")
    assert status == 1, f"post returned {status} on a {damage} waveform"
    assert "residue_mv" not in output.out, "post printed a residue without a good waveform"


def test_post_prints_worst(tmp_path, capsys):
    write_waves(tmp_path / WAVES, {"ga1": 0.05e-3, "gb2": -0.3e-3})

    assert main(["post", "--dir", str(tmp_path), "--tap", str(TAP), "--level", str(LEVEL)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[-1] == "residue_mv = -0.3000", f"last line is '{lines[-1]}'"
    assert any("over the 0.2 mV budget" in line for line in lines)


# check the deck
def pwl_of(text, source):
    match = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert match, f"no pwl source {source}"
    values = match.group(1).split()
    return [(float(t.rstrip("n")) * 1e-9, float(v)) for t, v in zip(values[::2], values[1::2])]


def moves(points):
    """Start time and new value of each change."""
    return [(t, b) for (t, a), (_, b) in zip(points, points[1:]) if a != b]


@pytest.mark.parametrize("delay", [CLOCK_TO_Q, 0.6e-9], ids=["flip_flop", "late"])
def test_ri_changes_after_falling_edge(delay):
    text = deck(TAP, LEVEL, delay)
    fall = pwl_of(text, "vrin_fall")
    rise = pwl_of(text, "vrin_rise")
    print(f"ri of the falling swap {fall}, rq {pwl_of(text, 'vrout_fall')}")

    # falling edges lie on whole periods, and the next rising edge half a period later
    falling_edge = swap_time(0.0)
    assert falling_edge % PERIOD == pytest.approx(0.0, abs=1e-15)
    assert read_edges()[0] == pytest.approx(falling_edge + PERIOD / 2, abs=1e-15)
    assert fall[0][1] == 1 and fall[-1][1] == 0 and rise[0][1] == 0 and rise[-1][1] == 1
    assert moves(fall)[0][0] == pytest.approx(falling_edge + delay, abs=1e-13)
    assert moves(pwl_of(text, "vrout_fall"))[0][0] == pytest.approx(read_edges()[0] + CLOCK_TO_Q, abs=1e-13)
    assert pwl_of(text, "vrin_low")[-1][1] == 0 and pwl_of(text, "vrin_high")[-1][1] == 1
    assert not moves(pwl_of(text, "vrin_low")) and not moves(pwl_of(text, "vrin_high"))


def test_ri_outside_reset_phase_refused():
    with pytest.raises(ValueError, match="reset phase"):
        deck(TAP, LEVEL, 1.2e-9)


def test_deck_saves_every_probe():
    text = deck(TAP, LEVEL)
    saved = next(line for line in text.splitlines() if line.startswith("wrdata"))
    for probe in PROBES:
        for slice_name in (probe.swapped, probe.twin):
            assert f"v(x{slice_name}.{probe.gate})" in saved
    assert "vtapp_fall tapp_fall 0 0.65" in text and "vtapn_fall tapn_fall 0 0.95" in text
    assert "vinp_src inp_src 0 1" in text and "vinn_src inn_src 0 0.6" in text


# edit the schematic netlist
NETLIST = """* flash_slice
.subckt flash_slice vinp vinn refp refn clk ri rq y vdd vss
""" + "".join(
    f"xswap_{gate}_{kind}_n {side} ri g{gate} vss sg13_lv_nmos w=2u l=0.13u ng=2\n"
    f"xswap_{gate}_{kind}_p {side} rib g{gate} vdd sg13_lv_pmos w=2u l=0.13u ng=2\n"
    for gate in ("a1", "a2", "b1", "b2") for kind, side in (("direct", "vinp_f"), ("cross", "refp_f"))
) + "xin_a1 xn ga1 tail_a vss sg13_lv_nmos w=10u l=0.3u ng=4\n.ends flash_slice\n"


def test_wells_follow_signal_side():
    edited = variant(NETLIST, "wells")
    for line in edited.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xswap_") and fields[0].endswith("_p"):
            assert fields[4] == fields[1], f"well of {fields[0]} is {fields[4]}"
        if fields and fields[0].startswith("xswap_") and fields[0].endswith("_n"):
            assert fields[4] == "vss"
    assert "xin_a1 xn ga1 tail_a vss sg13_lv_nmos w=10u l=0.3u ng=4" in edited


def test_wider_swapper_keeps_finger_width():
    edited = variant(NETLIST, "wide4+wells")
    swaps = [line for line in edited.splitlines() if line.startswith("xswap_")]
    print(swaps[:2])
    assert all("w=8u" in line and "ng=8" in line for line in swaps)
    assert "w=10u l=0.3u ng=4" in edited


@pytest.mark.parametrize("name, text, message", [
    ("narrow", NETLIST, "unknown swapper variant"),
    ("wells", "* extracted\nX0 ga1 rib vinp_f vdd sg13_lv_pmos w=1u l=0.13u\n", "schematic netlist only"),
])
def test_variant_refused(name, text, message):
    with pytest.raises(ValueError, match=message):
        variant(text, name)


def test_sweep_refuses_missing_netlist(tmp_path):
    with pytest.raises(spice.RunError, match="no netlist"):
        swapper.sweep(tmp_path / "none.spice", tmp_path / "sweep", "cold")


# run a sweep without ngspice
def fake_run(text, folder, netlist, *corner):
    """Stand in for ngspice: write a waveform whose residue on ga1 is the tap in mV."""
    tap = float(re.search(r"^vtapp_fall \S+ 0 (\S+)$", text, re.MULTILINE).group(1))
    Path(folder).mkdir(parents=True, exist_ok=True)
    write_waves(Path(folder) / WAVES, {"ga1": tap * 1e-3})
    return Path(folder) / "run.txt"


def test_sweep_collects_every_case(tmp_path, monkeypatch):
    netlist = tmp_path / "flash_slice.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setattr(swapper, "run_deck", fake_run)

    residues, charges = swapper.sweep(netlist, tmp_path / "sweep", "cold", "wells", taps=(0.5, 0.6), jobs=2)
    print(f"{len(residues)} residues, worst {worst(residues).value * 1e3:.4f} mV")
    assert len(residues) == 2 * len(swapper.LEVELS) * len(PROBES) and len(charges) == 4
    assert abs(worst(residues).value - 0.6e-3) < 1e-8
    assert (tmp_path / "sweep" / swapper.RESULTS).is_file()
    assert "xswap_a1_direct_p vinp_f rib ga1 vinp_f" in (tmp_path / "sweep" / "flash_slice_wells.spice").read_text()


def test_sweep_with_a_missing_run_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "flash_slice.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setattr(swapper, "run_deck", fake_run)
    swapper.sweep(netlist, tmp_path / "sweep", "cold", taps=(0.5, 0.6), jobs=2)

    # lose one run and measure the folder again
    (swapper.case_folder(tmp_path / "sweep", 0.6, VREFN) / WAVES).unlink()
    with pytest.raises(MeasureError, match="no waveform file"):
        swapper.collect(tmp_path / "sweep")


def test_sweep_refuses_unknown_corner(tmp_path):
    netlist = tmp_path / "flash_slice.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(spice.RunError, match="unknown corner"):
        swapper.sweep(netlist, tmp_path / "sweep", "nokit")

# compare with an RC estimate
# At tt a gate that swaps to a 0.75 V tap settles through its transmission gate and the ladder as
# one RC ladder. Its residue follows from its value shortly before the edge and the ladder's Elmore
# time constant, built from the gate's resistance in a DC run and the capacitances of an AC run. A
# factor of 2 or a reading at another edge falls far outside the tolerance.
RC_TAP = 0.75
RC_LEVEL = VREFP
RC_GATE = "ga2"
RC_ANCHOR = 0.2e-9
# Capacitances are read near the settling's own frequency, where the pair's drain still follows its
# gate. The drain settles more slowly than the gate and stretches the last part of the decay, so the
# estimate reads about a fifth low at the edge.
RC_FREQUENCY = 1e9
RC_TOLERANCE = 0.3
# The chosen slice's 8 um swapper leaves microvolts at tt, below what the comparison can resolve, and
# even 1 um gates leave less than 0.1 mV, so the bench is checked on a slice whose swapper devices are
# all 0.5 um wide.
RC_SWAP_W_UM = 0.5
RC_NARROW = (study.resize("swapper", RC_SWAP_W_UM, 0.13, 1),)
RC_SWAPPERS = {
    "design": study.Variant("swap_narrow", RC_NARROW),
    "schematic_timing": study.Variant("swap_narrow_timed", study.SCHEMATIC_TIMING + RC_NARROW),
}


def dc_resistance(folder, voltage, corner):
    """On-resistance of one narrow swapper gate near voltage, its pmos in a well tied to the gate node."""
    process, resistors, vdd, temp = swapper.CORNERS[corner]
    text = "\n".join([
        "* swapper gate resistance",
        f"vdd vdd 0 {vdd:g}",
        f"va a 0 {voltage + 0.5e-3:.6f}",
        f"vb b 0 {voltage - 0.5e-3:.6f}",
        f"xn a vdd b 0 sg13_lv_nmos w={RC_SWAP_W_UM:g}u l=0.13u ng=1",
        f"xp a 0 b b sg13_lv_pmos w={RC_SWAP_W_UM:g}u l=0.13u ng=1",
        ".control",
        "op",
        "let gate_current = -i(va)",
        "print gate_current",
        ".endc",
        ".end",
    ]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "empty.spice"
    netlist.write_text("* no subcircuit\n")
    log = spice.run_deck(text, folder, netlist, process, resistors, vdd, temp).read_text()
    found = re.findall(r"^gate_current\s*=\s*(\S+)", log, re.MULTILINE)
    assert len(found) == 1, f"no current in the DC run:\n{log[-1500:]}"
    return 1e-3 / float(found[0])


def ac_capacitances(folder, netlist, corner):
    """Capacitance at the slice's ga2 and at its refp pin with the tap capacitor, in the reset phase with
    ri = 1, from the admittances of one AC run with a probe at each node in turn."""
    process, resistors, vdd, temp = swapper.CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    probed = folder / "flash_slice_probed.spice"
    probed.write_text(netlist.read_text().replace(
        ".ends flash_slice", f"iprobe_gate 0 {RC_GATE} dc 0 ac 0\n.ends flash_slice"))
    vmid = midpoint()
    text = "\n".join([
        f"* capacitance at {RC_GATE} and refp in the reset phase",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vclk clk 0 0",
        "vri ri 0 {vdd}",
        "vrq rq 0 {vdd}",
        f"vinp vinp 0 {RC_LEVEL:g}",
        f"vinn vinn 0 {2 * vmid - RC_LEVEL:g}",
        f"vtapp tapp 0 {RC_TAP:g}",
        f"rtapp tapp refp {swapper.tap_resistance(RC_TAP):.3f}",
        f"ctapp refp 0 {swapper.TAP_CAP_F * 1e15:g}f",
        "iprobe_pin 0 refp dc 0 ac 0",
        f"vtapn refn 0 {2 * vmid - RC_TAP:g}",
        *bias_lines(),
        dut_instance("dut"),
        ".control",
        "alter @iprobe_pin[acmag] = 1",
        f"ac lin 1 {RC_FREQUENCY:g} {RC_FREQUENCY:g}",
        f"let pin_load = imag(1 / v(refp)) / (2 * pi * {RC_FREQUENCY:g})",
        "print pin_load",
        "alter @iprobe_pin[acmag] = 0",
        "alter @i.xdut.iprobe_gate[acmag] = 1",
        f"ac lin 1 {RC_FREQUENCY:g} {RC_FREQUENCY:g}",
        f"let gate_load = imag(1 / v(xdut.{RC_GATE})) / (2 * pi * {RC_FREQUENCY:g})",
        "print gate_load",
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run_deck(text, folder, probed, process, resistors, vdd, temp).read_text()
    found = [re.findall(rf"^{name}_load\s*=\s*(\S+)", log, re.MULTILINE) for name in ("gate", "pin")]
    assert all(len(values) == 1 for values in found), f"no capacitances in the AC run:\n{log[-1500:]}"
    return tuple(float(values[0]) for values in found)


def run_rc_bench(tmp_path, netlist):
    """The swapper bench at tt on netlist: its residues, the waveforms, RC_GATE's probe and when ri moves."""
    print(f"running the swapper bench in {tmp_path / 'bench'}", flush=True)
    try:
        spice.run_deck(deck(RC_TAP, RC_LEVEL), tmp_path / "bench", netlist, *swapper.CORNERS["tt"])
    except spice.RunError as error:
        pytest.fail(str(error))
    path = tmp_path / "bench" / WAVES
    residues = by_gate(measure(path, RC_TAP, RC_LEVEL)[0])
    time, vectors = read_columns(path, len(columns()))
    probe = next(probe for probe in PROBES if probe.gate == RC_GATE)
    ri_moves = moves(pwl_of(deck(RC_TAP, RC_LEVEL), f"vrin_{probe.swapped}"))[0][0]
    return residues[RC_GATE], time, dict(zip(columns(), vectors)), probe, ri_moves


def check_rc_estimate(tmp_path, netlist, time, waves, probe, anchor, measured, read, started):
    """Hold a residue read RC_ANCHOR after anchor against the Elmore estimate from the gate's value there."""
    swapped, settled = waves[f"v(x{probe.swapped}.{RC_GATE})"], waves[f"v(x{probe.twin}.{RC_GATE})"]
    before = value_at(time, swapped, anchor) - value_at(time, settled, anchor)
    voltage = value_at(time, settled, anchor)

    # build the Elmore time constant from the tap source to the gate
    print("running the DC and AC runs for the RC estimate", flush=True)
    gate_ohm = dc_resistance(tmp_path / "dc", voltage, "tt")
    gate_farad, pin_farad = ac_capacitances(tmp_path / "ac", netlist, "tt")
    tap_ohm = swapper.tap_resistance(RC_TAP)
    tau = tap_ohm * (pin_farad + gate_farad) + gate_ohm * gate_farad
    predicted = before * math.exp(-RC_ANCHOR / tau)
    print(f"gate {gate_ohm / 1e3:.2f} kohm at {voltage:.4f} V and {gate_farad * 1e15:.1f} fF, "
          f"pin {pin_farad * 1e15:.1f} fF with the tap capacitor, tap {tap_ohm:.0f} ohm, tau {tau * 1e9:.3f} ns")
    print(f"{RC_GATE}: {before * 1e3:.4f} mV {RC_ANCHOR * 1e9:g} ns before the {read}, predicted "
          f"{predicted * 1e3:.4f} mV, measured {measured * 1e3:.4f} mV, in {clock.time() - started:.1f} s")
    assert measured > 0.1e-3, f"residue {measured} V is too small to compare"
    assert abs(measured / predicted - 1) < RC_TOLERANCE, f"measured {measured} V, RC estimate {predicted} V"


@pytest.mark.slow
@pytest.mark.parametrize("timing", [
    "design",
    "schematic_timing",
])
def test_residue_matches_rc_estimate(tmp_path, timing):
    started = clock.time()
    netlist = study.netlist(RC_SWAPPERS[timing], tmp_path / "swap_narrow.spice")
    residue, time, waves, probe, ri_moves = run_rc_bench(tmp_path, netlist)

    # find the first rising edge after ri moves from the deck and the clock alone
    clk, supply = waves["v(clk)"], waves["v(vdd)"][0]
    edge = next(t for t in crossings(time, clk, 0.1 * supply, ri_moves, ri_moves + PERIOD)
                if value_at(time, clk, t + EDGE) > supply / 2)
    print(f"ri moves at {ri_moves * 1e9:.3f} ns, the clock rises at {edge * 1e9:.4f} ns")
    check_rc_estimate(tmp_path, netlist, time, waves, probe, edge - RC_ANCHOR, residue.value, "edge", started)


@pytest.mark.slow
def test_release_residue_matches_rc_estimate(tmp_path):
    started = clock.time()
    netlist = study.netlist(RC_SWAPPERS["schematic_timing"], tmp_path / "swap_narrow.spice")
    residue, time, waves, probe, ri_moves = run_rc_bench(tmp_path, netlist)

    # find the release after ri moves straight from the swapping slice's eqb
    eqb, supply = waves[f"v(x{probe.swapped}.eqb)"], waves["v(vdd)"][0]
    release = next(t for t in crossings(time, eqb, supply / 2, ri_moves, ri_moves + PERIOD / 2)
                   if value_at(time, eqb, t + EDGE) > supply / 2)
    print(f"ri moves at {ri_moves * 1e9:.3f} ns, the equalizer releases at {release * 1e9:.4f} ns")
    anchor = release - RC_ANCHOR
    assert anchor > ri_moves + EDGE, f"the release at {release * 1e9:.3f} ns leaves no room for the anchor"
    check_rc_estimate(tmp_path, netlist, time, waves, probe, anchor, residue.release, "release", started)
