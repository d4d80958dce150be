"""Threshold bench tests."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from athwartflash import spice
from athwartflash.benches import study
from athwartflash.benches.decision import EDGE, PERIOD, SOURCE_CAP, SOURCE_OHM
from athwartflash.benches.dut import bias_lines, instance
from athwartflash.benches.ladder import midpoint
from athwartflash.benches.threshold import (
    BISECTION_STEPS,
    CM_OFFSET,
    FIRST_STEP,
    MAX_STEP,
    NO_CROSSING_MV,
    RAMP_STEP,
    READ_LEAD,
    SEARCHES,
    WARMUP,
    WAVES,
    WINDOW,
    MeasureError,
    bracket,
    deck,
    decisions,
    main,
    measure,
    ramp_crossing,
    read_waves,
    schedule,
    stop_time,
    tap_lines,
)
from athwartflash.benches.waves import pwl, step
from waveforms import edit_line, replace_field

REPOSITORY = Path(__file__).resolve().parents[1]
SUPPLY = 1.2
TAP_DIFFERENCE = -0.3636
OUTPUT_DELAY = 0.8e-9
RAMP = 20e-12
GRID = 50e-12
STATIC_RESOLUTION = FIRST_STEP / 2 ** (BISECTION_STEPS - 1)
RAMP_RESOLUTION = RAMP_STEP / 2
DEM_LIMIT_MV = 2.0


# model the comparator
def comparator(thresholds, memory=None):
    """Decide high when the input less thr lies above the search's threshold. memory maps a search
    to a shift of its threshold that applies whenever r differs from the edge before."""
    memory = memory or {}

    def decide(slot, previous, applied):
        if slot.search is None:
            return False
        toggled = previous is not None and previous.r != slot.r
        shift = memory.get(slot.search.key, 0.0) if toggled else 0.0
        return applied > thresholds[slot.search.key] + shift
    return decide


def pairs(vos_mv, plus_mv, minus_mv):
    """Thresholds in V: r = +1 sees the offset, r = -1 its negative, and each common mode adds its DEM mean."""
    shift = {1: plus_mv, -1: minus_mv}
    return {search.key: (search.r * vos_mv + shift[search.cm]) * 1e-3 for search in SEARCHES}


def emulate(decide):
    """Walk the schedule with the four accumulators as the deck keeps them."""
    accumulators = {search.key: 0.0 for search in SEARCHES}
    record, previous = [], None
    for slot in schedule():
        applied = accumulators[slot.search.key] if slot.search else 0.0
        high = decide(slot, previous, applied)
        record.append((slot, applied, high))
        if slot.search:
            accumulators[slot.search.key] += (-slot.update if high else slot.update) + slot.offset
        previous = slot
    return record


# build synthetic waveforms
def clock_points(stop, missing=()):
    points = [(0.0, 0.0)]
    rise, edge = PERIOD / 2, 0
    while rise < stop:
        level = 0.0 if edge in missing else SUPPLY
        points += [(rise, 0.0), (rise + EDGE, level), (rise + PERIOD / 2, level), (rise + PERIOD / 2 + EDGE, 0.0)]
        rise += PERIOD
        edge += 1
    return points


def write_waves(path, decide, stop=None, missing=()):
    """Write a wrdata file for the comparator decide, with the clock edges in missing left out."""
    stop = stop_time() if stop is None else stop

    # apply each input at the falling edge before its slot, move y after the slot
    diff, output = [(0.0, TAP_DIFFERENCE)], [(0.0, 0.0)]
    for slot, applied, high in emulate(decide):
        step(diff, slot.time - PERIOD / 2, TAP_DIFFERENCE + applied, EDGE)
        move = slot.time + EDGE / 2 + OUTPUT_DELAY
        output += [(move - RAMP / 2, output[-1][1]), (move + RAMP / 2, SUPPLY if high else 0.0)]

    # sample on a grid plus every corner
    clock = clock_points(stop, missing)
    corners = [t for t, _ in clock + diff + output if t <= stop] + list(np.arange(0.0, stop, GRID)) + [stop]
    times = np.array(sorted({round(t * 1e15) for t in corners})) * 1e-15
    clk = np.interp(times, *zip(*clock))
    y = np.interp(times, *zip(*output))
    applied = np.interp(times, *zip(*diff))

    with open(path, "w") as handle:
        for t, c, v, d in zip(times, clk, y, applied):
            handle.write(f" {t:.10e}  {c:.10e}  {t:.10e}  {v:.10e}  {t:.10e}  {SUPPLY:.10e}"
                         f"  {t:.10e}  {d:.10e}  {t:.10e}  {TAP_DIFFERENCE:.10e} \n")
    return path


def post_output(folder, capsys):
    status = main(["post", "--dir", str(folder)])
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, output


# check clean thresholds
@pytest.mark.parametrize("built_mv", [
    {"pp": 1.37, "pm": -0.91, "np": 1.62, "nm": -1.13},
    {"pp": 23.41, "pm": 21.93, "np": -22.62, "nm": -24.08},
    {"pp": -47.3, "pm": 58.6, "np": -0.07, "nm": 0.11},
], ids=["small", "large", "mixed"])
def test_clean_thresholds(tmp_path, built_mv):
    decide = comparator({key: value * 1e-3 for key, value in built_mv.items()})
    path = write_waves(tmp_path / WAVES, decide)

    # read back the inputs and decisions the model made
    found = decisions(*read_waves(path))
    made = [entry for entry in emulate(decide) if entry[0].search]
    assert len(found) == len(made), f"{len(found)} decisions read, {len(made)} made"
    for (slot, applied, high), (_, built_applied, built_high) in zip(found, made):
        assert abs(applied - built_applied) < 1e-6, f"edge {slot.edge}: read {applied} V, applied {built_applied} V"
        assert high == built_high, f"edge {slot.edge}: read {high}, decided {built_high}"

    result = measure(path)
    for search in SEARCHES:
        built = built_mv[search.key] * 1e-3
        static, ramp = result.static[search.key], result.ramp[search.key]
        print(f"{search.describe()}: built {built * 1e3:.3f} mV, static {static * 1e3:.4f} mV, "
              f"ramp {ramp * 1e3:.4f} mV")
        assert abs(static - built) <= STATIC_RESOLUTION, f"{search.key}: static {static} V, built {built} V"
        assert abs(ramp - built) <= RAMP_RESOLUTION, f"{search.key}: ramp {ramp} V, built {built} V"


def test_ramp_apart_from_static(tmp_path):
    built_mv = {"pp": 1.37, "pm": -0.91, "np": 1.62, "nm": -1.13}
    memory_mv = {"pp": 0.6, "nm": -0.6}
    decide = comparator({key: value * 1e-3 for key, value in built_mv.items()},
                        {key: value * 1e-3 for key, value in memory_mv.items()})
    result = measure(write_waves(tmp_path / WAVES, decide))

    for search in SEARCHES:
        static, ramp = result.static[search.key], result.ramp[search.key]
        built_ramp = (built_mv[search.key] + memory_mv.get(search.key, 0.0)) * 1e-3
        print(f"{search.describe()}: static {static * 1e3:.4f} mV, ramp {ramp * 1e3:.4f} mV, "
              f"built ramp {built_ramp * 1e3:.3f} mV")
        assert abs(static - built_mv[search.key] * 1e-3) <= STATIC_RESOLUTION, f"{search.key}: static {static} V"
        assert abs(ramp - built_ramp) <= RAMP_RESOLUTION, f"{search.key}: ramp {ramp} V, built {built_ramp} V"


# check either side of the limits
@pytest.mark.parametrize("plus_mv, minus_mv, past", [
    (2.2, 0.3, True),
    (1.8, 0.3, False),
    (-0.3, -2.2, True),
    (-0.3, -1.8, False),
], ids=["past+2mV", "inside+2mV", "past-2mV", "inside-2mV"])
def test_dem_mean_either_side_of_limit(tmp_path, plus_mv, minus_mv, past):
    built = max(plus_mv, minus_mv, key=abs)
    path = write_waves(tmp_path / WAVES, comparator(pairs(5.0, plus_mv, minus_mv)))

    measured = measure(path).dem_mean_mv
    print(f"built {built} mV, measured dem_mean_mv {measured:.4f}")
    assert (abs(measured) > DEM_LIMIT_MV) == past, f"measured {measured} mV, wrong side of {DEM_LIMIT_MV} mV"
    assert abs(measured - built) <= RAMP_RESOLUTION * 1e3, f"measured {measured} mV, built {built} mV"


@pytest.mark.parametrize("built_mv", [3.3, -3.3, 0.3, -0.3])
def test_vos_either_side_of_zero(tmp_path, built_mv):
    thresholds = pairs(0.0, 0.4, -0.2)
    thresholds["pp"] = built_mv * 1e-3
    path = write_waves(tmp_path / WAVES, comparator(thresholds))

    measured = measure(path).vos_mv
    print(f"built {built_mv} mV, measured vos_mv {measured:.4f}")
    assert abs(measured - built_mv) <= STATIC_RESOLUTION * 1e3, f"measured {measured} mV, built {built_mv} mV"
    assert (measured > 0) == (built_mv > 0), f"measured {measured} mV for a threshold of {built_mv} mV"


# check the worst common mode
@pytest.mark.parametrize("plus_mv, minus_mv", [
    (1.3, 0.4), (0.4, 1.3), (-1.3, 0.4), (0.4, -1.3), (1.3, -0.4), (-0.4, 1.3),
], ids=["plus_worse", "minus_worse", "plus_worse_negative", "minus_worse_negative",
        "plus_worse_opposite", "minus_worse_opposite"])
def test_dem_mean_takes_larger_magnitude(tmp_path, plus_mv, minus_mv):
    built = max(plus_mv, minus_mv, key=abs)
    result = measure(write_waves(tmp_path / WAVES, comparator(pairs(4.0, plus_mv, minus_mv))))

    means = [result.mean(cm) * 1e3 for cm in (1, -1)]
    print(f"means {means[0]:.4f} and {means[1]:.4f} mV, dem_mean_mv {result.dem_mean_mv:.4f}, built {built} mV")
    assert abs(means[0] - plus_mv) <= RAMP_RESOLUTION * 1e3, f"mean at +1 mV is {means[0]} mV, built {plus_mv}"
    assert abs(means[1] - minus_mv) <= RAMP_RESOLUTION * 1e3, f"mean at -1 mV is {means[1]} mV, built {minus_mv}"
    assert abs(result.dem_mean_mv - built) <= RAMP_RESOLUTION * 1e3, f"dem_mean_mv {result.dem_mean_mv}, built {built}"


@pytest.mark.parametrize("points", [
    [(-0.5e-3, False), (0.2e-3, False), (1.6e-3, True), (0.9e-3, True)],
    [(0.9e-3, True), (1.6e-3, True), (0.2e-3, False), (-0.5e-3, False)],
    [(0.2e-3, False), (1.6e-3, True), (-0.5e-3, False), (0.9e-3, True)],
], ids=["lows_first", "highs_first", "interleaved"])
def test_bracket_takes_highest_low_and_lowest_high(points):
    measured = bracket(points)
    print(f"bracket {measured * 1e3:.4f} mV")
    assert abs(measured - 0.55e-3) < 1e-9, f"bracket {measured} V, expected 0.55 mV"
    assert bracket(points[::-1]) == measured, "bracket depends on the order of its points"


@pytest.mark.parametrize("points, expected", [
    ([(0.0, False), (0.25e-3, False), (0.5e-3, True), (0.25e-3, False), (0.5e-3, False), (0.75e-3, True),
      (0.5e-3, False)], 0.5e-3),
    ([(1.0e-3, True), (0.75e-3, True), (0.5e-3, False), (0.75e-3, True), (0.5e-3, True), (0.25e-3, False),
      (0.5e-3, True)], 0.5e-3),
    ([(0.0, False), (0.25e-3, False), (0.5e-3, False)], None),
], ids=["rising", "falling", "no_crossing"])
def test_ramp_crossing_averages_midpoints(points, expected):
    measured = ramp_crossing(points)
    print(f"ramp crossing {measured}")
    if expected is None:
        assert measured is None, f"ramp crossing {measured} V without a change of decision"
    else:
        assert abs(measured - expected) < 1e-9, f"ramp crossing {measured} V, expected {expected} V"


# check the window edge
@pytest.mark.parametrize("threshold, vos_mv", [(-1.0, -WINDOW * 1e3), (1.0, WINDOW * 1e3)],
                         ids=["always_high", "always_low"])
def test_window_edge(tmp_path, capsys, threshold, vos_mv):
    write_waves(tmp_path / WAVES, comparator({search.key: threshold for search in SEARCHES}))

    status, output = post_output(tmp_path, capsys)
    lines = output.out.splitlines()
    assert status == 0, f"post returned {status}: {output.err}"
    assert lines[-2:] == [f"vos_mv = {vos_mv:.4f}", f"dem_mean_mv = {NO_CROSSING_MV:.4f}"], f"post ended {lines[-2:]}"


def test_ramp_without_crossing(tmp_path, capsys):
    built_mv = {"pp": 1.37, "pm": -0.91, "np": 1.62, "nm": -1.13}

    # Shift np by 3 mV under r toggling, beyond the 2.75 mV its ramp can climb.
    decide = comparator({key: value * 1e-3 for key, value in built_mv.items()}, {"np": 3e-3})
    path = write_waves(tmp_path / WAVES, decide)

    result = measure(path)
    print(f"ramps {result.ramp}")
    assert result.ramp["np"] is None, f"np ramp found {result.ramp['np']} V"
    assert all(result.ramp[key] is not None for key in ("pp", "pm", "nm")), f"ramps {result.ramp}"
    assert result.dem_mean_mv == NO_CROSSING_MV, f"dem_mean_mv {result.dem_mean_mv}"

    status, output = post_output(tmp_path, capsys)
    assert status == 0, f"post returned {status}: {output.err}"
    assert output.out.splitlines()[-1] == f"dem_mean_mv = {NO_CROSSING_MV:.4f}", "post did not print 99"


# reject bad input
def swap_rows(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("".join(lines))


def good_waves(path, **options):
    return write_waves(path, comparator(pairs(1.4, 0.1, -0.1)), **options)


LAST_READ = schedule()[-1].time + PERIOD - READ_LEAD

BAD_INPUT = {
    "no_file": (lambda path: None, "no waveform file"),
    "word": (lambda path: edit_line(good_waves(path), 100, replace_field(7, "volts")), "not a number"),
    "short_line": (lambda path: edit_line(good_waves(path), 100, lambda line: " ".join(line.split()[:9]) + "\n"),
                   "expected 10 columns"),
    "nan": (lambda path: edit_line(good_waves(path), 100, replace_field(3, "nan")), "not a finite number"),
    "time_backwards": (lambda path: swap_rows(good_waves(path)), "time does not increase"),
    "ends_before_last_read": (lambda path: good_waves(path, stop=LAST_READ - EDGE), "waveform ends"),
    "missing_clock_edge": (lambda path: good_waves(path, missing={schedule()[40].edge}), "no rising clock edge"),
}


@pytest.mark.parametrize("case", BAD_INPUT)
def test_bad_input_fails(tmp_path, capsys, case):
    damage, message = BAD_INPUT[case]
    damage(tmp_path / WAVES)

    with pytest.raises(MeasureError, match=message):
        measure(tmp_path / WAVES)

    status, output = post_output(tmp_path, capsys)
    assert status == 1, f"post returned {status} on {case}"
    assert message in output.err, f"stderr was '{output.err}'"
    assert "vos_mv" not in output.out and "dem_mean_mv" not in output.out, f"post printed '{output.out}'"


# compare the committed deck
def test_committed_deck_is_current():
    committed = REPOSITORY / "benches" / "threshold.sp"
    assert committed.is_file(), f"{committed} is missing"
    assert committed.read_text() == deck(), "benches/threshold.sp differs from deck(); run make benches"


# cross-check against an open-loop ramp
OPEN_LOOP_START = -0.6e-3
OPEN_LOOP_STEP = 0.1e-3
OPEN_LOOP_EDGES = 41
CROSSCHECK_TOLERANCE = 0.25e-3
# The slice as designed has a threshold of tens of microvolts, too small to show a scale error, so
# the second device of pair a is drawn 3 % wider to move it by more than a millivolt.
OFFSET_VARIANT = study.Variant("offset", (study.resize("pre_a2", 6.2, 0.5, 2),), wells=False)


def open_loop_deck():
    """Slice 1 with r held at +1 and common mode +1 mV, the input rising one step at each falling edge."""
    ramp = [(0.0, OPEN_LOOP_START)]
    for index in range(OPEN_LOOP_EDGES):
        step(ramp, (WARMUP + index) * PERIOD, OPEN_LOOP_START + index * OPEN_LOOP_STEP, EDGE)
    first = PERIOD / 2 + WARMUP * PERIOD
    stop = first + OPEN_LOOP_EDGES * PERIOD
    return "\n".join([
        "* open-loop threshold of flash_slice at the taps of slice 1",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        *tap_lines(1),
        f"vclk clk 0 pulse(0 {{vdd}} {PERIOD / 2 * 1e9:g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
        f"{(PERIOD / 2 - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)",
        "vri ri 0 {vdd}",
        "vrq rq 0 {vdd}",
        "vthr thr 0 dc 0",
        f"vramp ramp 0 pwl({pwl(ramp)})",
        "bdiff diff 0 v=v(thr)+v(ramp)",
        f"binp vinp_src 0 v={midpoint():g}+{CM_OFFSET:g}+v(diff)/2",
        f"binn vinn_src 0 v={midpoint():g}+{CM_OFFSET:g}-v(diff)/2",
        f"rsrcp vinp_src vinp {SOURCE_OHM:g}",
        f"rsrcn vinn_src vinn {SOURCE_OHM:g}",
        f"cinp vinp 0 {SOURCE_CAP * 1e15:g}f",
        f"cinn vinn 0 {SOURCE_CAP * 1e15:g}f",
        *bias_lines(),
        instance("dut", refp="tapp", refn="tapn"),
        "cy y 0 5f",
        ".control",
        "set num_threads=1",
        "op",
        "let threshold = v(tapp) - v(tapn)",
        "alter vthr dc = threshold",
        f"tran 10p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p",
        f"meas tran output_rise when v(y)={SUPPLY / 2:g} rise=1 from={first * 1e9:.4f}n",
        f"let edge = {PERIOD / 2:g} + {PERIOD:g} * floor((output_rise - {PERIOD / 2:g}) / {PERIOD:g})",
        "meas tran crossed find v(ramp) at=$&edge",
        "echo crosscheck $&edge $&crossed",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.slow
def test_bench_matches_open_loop_ramp(tmp_path):
    netlist = study.netlist(OFFSET_VARIANT, tmp_path / "offset.spice")

    # run the bench and the open-loop ramp
    print(f"running the threshold bench in {tmp_path / 'bench'}")
    try:
        spice.run_deck(deck(), tmp_path / "bench", netlist, vdd=SUPPLY)
        measured = measure(tmp_path / "bench" / WAVES).static["pp"]
        print(f"running the open-loop ramp in {tmp_path / 'open_loop'}")
        log = spice.run_deck(open_loop_deck(), tmp_path / "open_loop", netlist, vdd=SUPPLY).read_text()
    except spice.RunError as error:
        pytest.fail(str(error))

    # read the first edge with y high
    found = re.findall(r"^crosscheck\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    assert len(found) == 1, f"expected one crosscheck line, found {found}:\n{log[-2000:]}"
    try:
        edge, crossed = (float(value) for value in found[0])
    except ValueError:
        pytest.fail(f"crosscheck is not a pair of numbers: {found[0]}")
    assert math.isfinite(edge) and math.isfinite(crossed), f"crosscheck {found[0]}"
    first, last = PERIOD / 2 + WARMUP * PERIOD, PERIOD / 2 + (WARMUP + OPEN_LOOP_EDGES - 1) * PERIOD
    assert first < edge < last, f"y first high after the edge at {edge * 1e9:.3f} ns, outside the ramp"

    # the threshold lies between the last low input and the first high one
    reference = crossed - OPEN_LOOP_STEP / 2
    print(f"r +1, common mode +1 mV: bench {measured * 1e3:.4f} mV, open-loop ramp {reference * 1e3:.4f} mV")
    assert abs(reference) > 2 * CROSSCHECK_TOLERANCE, f"threshold {reference} V is too small to show a scale error"
    assert abs(measured - reference) < CROSSCHECK_TOLERANCE, f"bench {measured} V, open-loop ramp {reference} V"
