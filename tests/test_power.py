"""Power bench tests."""

import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
import pytest

from athwartflash import spice
from athwartflash.benches import kick, power
from athwartflash.benches.decision import CLOCK_TO_Q, EDGE, PERIOD
from athwartflash.benches.ladder import BUFFER_OHM, NOMINAL, SEGMENTS, VREFN, VREFP, rppd_ohm
from athwartflash.benches.power import COLUMNS, SEED, WAVES, MeasureError, deck, lfsr_signs, main, measure, signs_of
from athwartflash.benches.kick import WARMUP, rising_edge, stop_time
from waveforms import clock_points, edit_line, printed_or_fail, replace_field

REPOSITORY = Path(__file__).resolve().parents[1]
SUPPLY = 1.1  # off the bench's 1.2 V, so a figure that assumes 1.2 V shows
GRID = 20e-12
RAMP = 20e-12
STATIC_A = 2.0e-3
REFERENCE_A = 450e-6
CYCLE_CHARGE = 1.0e-12  # of cycle 0, growing 10 % a cycle so a window a cycle off shows
REFERENCE_CHARGE = 20e-15
PULSE_START = 0.2e-9  # after the falling edge
PULSE_WIDTH = 0.4e-9
SPIKE_CHARGE = 0.5e-12
SPIKE_GAP = 2e-12  # between a spike and the clock crossing it must stay outside of
SPIKE_WIDTH = 10e-12


# build synthetic run folders
def crossing(index):
    return rising_edge(index) + EDGE / 2


def cycle_charge(index):
    """Charge of the pulse in the low phase before rising edge index."""
    return CYCLE_CHARGE * (1 + 0.1 * index)


def trapezoid(start, width, charge):
    height = charge / (width - RAMP)
    return [(start, 0.0), (start + RAMP, height), (start + width - RAMP, height), (start + width, 0.0)]


def triangle(start, width, charge):
    return [(start, 0.0), (start + width / 2, 2 * charge / width), (start + width, 0.0)]


def spikes(cycles, inside):
    """Narrow charges just outside the averaged window, or just inside it."""
    first, last = crossing(WARMUP), crossing(WARMUP + cycles - 1)
    if inside:
        return [triangle(first + SPIKE_GAP, SPIKE_WIDTH, SPIKE_CHARGE),
                triangle(last - SPIKE_GAP - SPIKE_WIDTH, SPIKE_WIDTH, SPIKE_CHARGE)]
    return [triangle(first - SPIKE_GAP - SPIKE_WIDTH, SPIKE_WIDTH, SPIKE_CHARGE),
            triangle(last + SPIKE_GAP, SPIKE_WIDTH, SPIKE_CHARGE)]


def hand_power(cycles, inside=False):
    """vdd times the mean current of vdd and vrefp over the whole cycles between the first and last read edge."""
    span = (cycles - 1) * PERIOD
    charge = sum(cycle_charge(index) for index in range(WARMUP + 1, WARMUP + cycles))
    supply = STATIC_A + (charge + (2 * SPIKE_CHARGE if inside else 0.0)) / span
    reference = REFERENCE_A + (cycles - 1) * REFERENCE_CHARGE / span
    return SUPPLY * (supply + reference) * 1e3, supply, reference


def write_case(folder, cycles=power.CYCLES, inside=False, run_cycles=None):
    """A run folder of a bench of run_cycles read edges, with currents drawn as negative source currents."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = stop_time(cycles if run_cycles is None else run_cycles)
    clock_wave = clock_points(stop, SUPPLY)
    supply_pulses, reference_pulses = [], []
    for index in range(1, WARMUP + (cycles if run_cycles is None else run_cycles)):
        start = rising_edge(index) - PERIOD / 2 + PULSE_START
        supply_pulses.append(trapezoid(start, PULSE_WIDTH, cycle_charge(index)))
        reference_pulses.append(trapezoid(start, PULSE_WIDTH, REFERENCE_CHARGE))
    supply_pulses += spikes(cycles, inside)

    # sample on a grid and at every corner
    corners = [t for t, _ in clock_wave] + [t for pulse in supply_pulses + reference_pulses for t, _ in pulse]
    corners += list(np.arange(0.0, stop, GRID)) + [stop]
    times = np.array(sorted({round(t * 1e15) for t in corners if 0 <= t <= stop})) * 1e-15

    def drawn(pulses, base):
        total = np.full_like(times, base)
        for pulse in pulses:
            total += np.interp(times, *zip(*pulse), left=0.0, right=0.0)
        return -total

    waves = [np.interp(times, *zip(*clock_wave)), np.full_like(times, SUPPLY),
             drawn(supply_pulses, STATIC_A), drawn(reference_pulses, REFERENCE_A)]
    with open(folder / WAVES, "w") as handle:
        for row, t in enumerate(times):
            handle.write(" ".join(f"{t:.12e} {wave[row]:.12e}" for wave in waves) + "\n")
    return folder


# the pseudorandom r
# r at rising edges -1 to 14 from 0xACE1, worked by hand on the register
SEED_SIGNS = [-1, 1, -1, -1, -1, 1, -1, -1, 1, 1, 1, -1, -1, -1, 1, -1]


def test_lfsr_gives_a_fixed_sequence():
    sign = lfsr_signs(SEED)
    first = [sign(index) for index in range(-1, 15)]
    print(f"r from seed {SEED:#06x}: {first}")
    assert first == SEED_SIGNS
    again = lfsr_signs(SEED)
    assert [again(index) for index in (10, 3, -1, 14)] == [SEED_SIGNS[index + 1] for index in (10, 3, -1, 14)]
    other = lfsr_signs(1)
    assert [other(index) for index in range(-1, 15)] != first


def test_lfsr_is_maximal():
    # a maximal 16-bit register visits every nonzero state once, so a period holds one more 1 than 0
    sign = lfsr_signs(SEED)
    signs = [sign(index) for index in range(-1, (1 << 16) - 2)]
    ones = signs.count(1)
    print(f"{ones} ones and {len(signs) - ones} zeros in {len(signs)} steps")
    assert ones == 1 << 15 and len(signs) - ones == (1 << 15) - 1
    assert sign((1 << 16) - 2) == signs[0], "the sequence does not repeat after 65535 steps"


@pytest.mark.parametrize("seed", [0, 1 << 16, -1, 1.5, True])
def test_bad_seed_refused(seed):
    with pytest.raises(ValueError, match="must be"):
        lfsr_signs(seed)


def test_seed_limits_accepted():
    for seed in (1, (1 << 16) - 1):
        sign = lfsr_signs(seed)
        assert {sign(index) for index in range(-1, 40)} == {1, -1}


def test_toggle_alternates():
    sign = signs_of("toggle")
    signs = [sign(index) for index in range(-1, 12)]
    print(f"toggle: {signs}")
    assert all(a == -b for a, b in zip(signs, signs[1:]))
    assert sign(0) == 1
    with pytest.raises(ValueError, match="unknown r pattern 'burst'"):
        signs_of("burst")


# check the deck
def pwl_points(text, source):
    match = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert match, f"no {source} in the deck"
    values = [float(field.rstrip("n")) for field in match.group(1).split()]
    return [(values[i] * 1e-9, values[i + 1]) for i in range(0, len(values), 2)]


def level_at(points, t):
    return float(np.interp(t, *zip(*points)))


@pytest.mark.parametrize("pattern", ["random", "toggle"])
def test_deck_reads_r_from_the_pattern(pattern):
    cycles = 6
    text = deck(cycles=cycles, pattern=pattern)
    sign = lfsr_signs(SEED) if pattern == "random" else kick.r_sign
    r_in, r_out = pwl_points(text, "vrin"), pwl_points(text, "vrout")

    # ri is set for each edge before it, rq follows it after the edge
    seen = []
    for index in range(WARMUP + cycles):
        expected = 1.0 if sign(index) > 0 else 0.0
        seen.append(level_at(r_in, rising_edge(index)))
        assert level_at(r_in, rising_edge(index)) == pytest.approx(expected, abs=1e-9), f"ri at edge {index}"
        assert level_at(r_out, rising_edge(index) + CLOCK_TO_Q + 2 * EDGE) == pytest.approx(expected, abs=1e-9), \
            f"rq after edge {index}"
        assert level_at(r_out, rising_edge(index)) == pytest.approx(1.0 if sign(index - 1) > 0 else 0.0, abs=1e-9), \
            f"rq before edge {index}"
    print(f"{pattern}: ri at each edge {seen}")

    lines = text.splitlines()
    assert f"wrdata {WAVES} {' '.join(COLUMNS)}" in lines
    assert len([line for line in lines if line.startswith("xs")]) == SEGMENTS // 2
    assert f"tran 5p {stop_time(cycles) * 1e9:.4f}n" in text


def test_deck_takes_the_seed():
    assert pwl_points(deck(cycles=4, seed=1), "vrin") != pwl_points(deck(cycles=4), "vrin")
    with pytest.raises(ValueError, match="seed 0 must be"):
        deck(seed=0)


# measure
@pytest.mark.parametrize("cycles", [power.CYCLES, 2])
def test_power_matches_hand_figure(tmp_path, cycles):
    result = measure(write_case(tmp_path, cycles), cycles)
    expected, supply, reference = hand_power(cycles)
    print(f"{cycles} cycles: {result.supply * 1e6:.3f} uA from vdd, {result.reference * 1e6:.3f} uA from vrefp, "
          f"{result.power_mw:.6f} mW; by hand {supply * 1e6:.3f} uA, {reference * 1e6:.3f} uA, {expected:.6f} mW")
    assert result.start == pytest.approx(crossing(WARMUP), abs=1e-15)
    assert result.end == pytest.approx(crossing(WARMUP + cycles - 1), abs=1e-15)
    assert result.vdd == pytest.approx(SUPPLY, rel=1e-9)
    assert result.supply == pytest.approx(supply, rel=1e-7)
    assert result.reference == pytest.approx(reference, rel=1e-7)
    assert result.power_mw == pytest.approx(expected, rel=1e-7)


def test_charge_just_inside_the_window_counts(tmp_path):
    outside = measure(write_case(tmp_path / "outside"))
    inside = measure(write_case(tmp_path / "inside", inside=True))
    expected = hand_power(power.CYCLES, inside=True)[0]
    print(f"spikes outside {outside.power_mw:.6f} mW, inside {inside.power_mw:.6f} mW, by hand {expected:.6f} mW")
    assert inside.power_mw == pytest.approx(expected, rel=1e-7)
    assert inside.power_mw > outside.power_mw


def test_fewer_than_two_cycles_fail(tmp_path):
    folder = write_case(tmp_path, cycles=2)
    with pytest.raises(MeasureError):
        measure(folder, 1)


def test_run_of_another_length_fails(tmp_path):
    folder = write_case(tmp_path, cycles=4, run_cycles=6)
    with pytest.raises(MeasureError, match="9 rising clock edges, expected 7"):
        measure(folder, 4)
    short = write_case(tmp_path / "short", cycles=4)
    with pytest.raises(MeasureError):
        measure(short, 6)


@pytest.mark.parametrize("shift, message", [
    (None, "rising clock edges"),
    (PERIOD / 3, "no single rising clock edge near"),
], ids=["stopped", "early"])
def test_clock_off_its_edges(tmp_path, shift, message):
    folder = write_case(tmp_path, cycles=4)
    time, vectors = power.read_columns(folder / WAVES, len(COLUMNS))
    if shift is None:
        vectors[0] = [0.0] * len(time)
    else:
        vectors[0] = list(np.interp(np.array(time) + shift, time, vectors[0]))
    with open(folder / WAVES, "w") as handle:
        for row, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {vector[row]:.12e}" for vector in vectors) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure(folder, 4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure(tmp_path)


@pytest.mark.parametrize("change, message", [
    (replace_field(5, "garbage"), "not a number"),
    (lambda line: " ".join(line.split()[:-2]) + "\n", "expected 8 columns, found 6"),
    (replace_field(7, "nan"), "not a finite number"),
], ids=["word", "short_line", "nan"])
def test_garbled_file_fails(tmp_path, change, message):
    folder = write_case(tmp_path, cycles=4)
    edit_line(folder / WAVES, 100, change)
    with pytest.raises(MeasureError, match=message):
        measure(folder, 4)


def test_post_prints_the_figure(tmp_path, capsys):
    folder = write_case(tmp_path, cycles=4)
    assert main(["post", "--dir", str(folder), "--cycles", "4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[-1] == f"power_mw = {hand_power(4)[0]:.4f}"


def test_post_prints_no_figure_on_failure(tmp_path, capsys):
    status = main(["post", "--dir", str(tmp_path)])
    output = capsys.readouterr()
    print(output.err)
    assert status == 1 and "no waveform file" in output.err
    assert output.out == ""


def test_run_without_a_netlist_prints_no_figure(tmp_path, capsys):
    status = main(["run", "--dir", str(tmp_path / "run"), "--netlist", str(tmp_path / "none.spice"), "--cycles", "2"])
    output = capsys.readouterr()
    print(output.err)
    assert status == 1 and "no netlist" in output.err
    assert "power_mw" not in output.out


# run the bench once for both checks
SLOW_CYCLES = 2
SLOW_VDD = 1.2
REFERENCE_TOLERANCE = 0.03
# ngspice's avg runs on to the first time point past its end, so its means differ by a few tenths of a percent
SECOND_READING_TOLERANCE = 0.01
EDGE_TOLERANCE = 1e-12


def second_reading_lines(cycles):
    """ngspice's own edges and mean source currents over the read cycles."""
    return [
        f"meas tran edge_first when v(clk)={SLOW_VDD / 2:g} rise={WARMUP + 1}",
        f"meas tran edge_last when v(clk)={SLOW_VDD / 2:g} rise={WARMUP + cycles}",
        "meas tran supply_mean avg i(vdd) from=$&edge_first to=$&edge_last",
        "meas tran reference_mean avg i(vrefp) from=$&edge_first to=$&edge_last",
    ]


def read_measure(log, name):
    return printed_or_fail(log, rf"^{name}\s*=\s*(\S+)", name)


@pytest.fixture(scope="module")
def power_run(tmp_path_factory):
    """One ngspice run of the bench at tt with ngspice's own measurements added, and its power."""
    folder = tmp_path_factory.mktemp("power")
    netlist = folder / "flash_slice.spice"
    built = subprocess.run([sys.executable, "-m", "athwartflash.cli", "netlist", "--out", str(netlist)],
                           cwd=REPOSITORY, capture_output=True, text=True)
    assert built.returncode == 0, f"netlist failed: {built.stderr}"

    started = clock.time()
    text = deck(cycles=SLOW_CYCLES).replace(".endc", "\n".join(second_reading_lines(SLOW_CYCLES)) + "\n.endc", 1)
    print(f"\nrunning the power bench for {SLOW_CYCLES} read edges at tt in {folder}", flush=True)
    try:
        log = spice.run_deck(text, folder, netlist, vdd=SLOW_VDD)
    except spice.RunError as error:
        pytest.fail(str(error))
    result = measure(folder, SLOW_CYCLES)
    print(f"ngspice and measurement took {clock.time() - started:.0f} s: vdd {result.supply * 1e6:.1f} uA, "
          f"vrefp {result.reference * 1e6:.2f} uA, {result.power_mw:.4f} mW")
    return result, log.read_text(errors="replace")


@pytest.mark.slow
def test_reference_current_matches_the_ladders(power_run):
    result, _ = power_run

    # both ladders of 32 segments hang in parallel between the two 50 ohm buffers
    segment = rppd_ohm(NOMINAL.w_um, NOMINAL.l_um)
    hand = (VREFP - VREFN) / (2 * BUFFER_OHM + SEGMENTS * segment / 2)
    print(f"hand: {VREFP - VREFN:.2f} V over 2 x {BUFFER_OHM:g} ohm and two ladders of {SEGMENTS} x "
          f"{segment:.3f} ohm in parallel, {hand * 1e6:.2f} uA; measured over hand {result.reference / hand:.4f}")
    assert abs(result.reference / hand - 1) < REFERENCE_TOLERANCE, \
        f"vrefp {result.reference * 1e6:.2f} uA, hand {hand * 1e6:.2f} uA"
    assert result.supply > 0, f"vdd current {result.supply} A flows back into the supply"


@pytest.mark.slow
def test_power_matches_ngspice_own_means(power_run):
    result, log = power_run
    first, last = read_measure(log, "edge_first"), read_measure(log, "edge_last")
    supply, reference = -read_measure(log, "supply_mean"), -read_measure(log, "reference_mean")
    second = SLOW_VDD * (supply + reference) * 1e3
    print(f"ngspice: edges {first * 1e9:.4f} and {last * 1e9:.4f} ns, vdd {supply * 1e6:.2f} uA, "
          f"vrefp {reference * 1e6:.2f} uA, {second:.4f} mW; module: edges {result.start * 1e9:.4f} and "
          f"{result.end * 1e9:.4f} ns, {result.power_mw:.4f} mW, ratio {result.power_mw / second:.5f}")

    # the same whole cycles, each source on its own, then vdd times their sum
    assert abs(result.start - first) < EDGE_TOLERANCE and abs(result.end - last) < EDGE_TOLERANCE
    assert result.vdd == pytest.approx(SLOW_VDD, rel=1e-6)
    assert result.supply == pytest.approx(supply, rel=SECOND_READING_TOLERANCE)
    assert result.reference == pytest.approx(reference, rel=SECOND_READING_TOLERANCE)
    assert result.power_mw == pytest.approx(second, rel=SECOND_READING_TOLERANCE)
