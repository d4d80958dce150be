"""Decision bench tests."""

from pathlib import Path

import numpy as np
import pytest

from athwartflash.benches.decision import (
    EDGE,
    NO_DECISION_NS,
    PERIOD,
    WAVES,
    MeasureError,
    deck,
    decision_time,
    main,
    measure,
    read_waves,
    stop_time,
    trials,
)
from waveforms import clock_points, edit_line, printed_or_fail, replace_field, run_or_fail

REPOSITORY = Path(__file__).resolve().parents[1]
SUPPLY = 1.2
RAMP = 20e-12
GRID = 50e-12
TOLERANCE_NS = 1e-3


# build synthetic waveforms
def clock_crossing(trial):
    return trial.edge + EDGE / 2


def level(trial, right):
    return SUPPLY if (trial.expected == 1) == right else 0.0


def output_points(moves):
    points = [(0.0, 0.0)]
    for time, value in sorted(moves):
        assert time - RAMP / 2 > points[-1][0], f"y moves at {time * 1e9:.4f} ns overlap"
        points += [(time - RAMP / 2, points[-1][1]), (time + RAMP / 2, value)]
    return points


def write_waves(path, plan=None, stop=None):
    """Write a wrdata file. plan maps a trial index to (right before the edge, [(ns after the clock, right), ...]),
    where right is True, False or a level in volts. Every other trial has y right all along."""
    plan = plan or {}
    stop = stop_time() if stop is None else stop

    # y per trial, settled in the reset phase before its edge
    moves = []
    for index, trial in enumerate(trials()):
        before, steps = plan.get(index, (True, []))
        moves.append((trial.edge - PERIOD / 2, level(trial, before)))
        for delay_ns, right in steps:
            value = right if isinstance(right, float) else level(trial, right)
            moves.append((clock_crossing(trial) + delay_ns * 1e-9, value))

    # sample on a grid plus every corner
    clock, output = clock_points(stop), output_points(moves)
    corners = [t for t, _ in clock + output if t <= stop] + list(np.arange(0.0, stop, GRID)) + [stop]
    # Round to femtoseconds so that a grid point and a corner a rounding error apart do not
    # print as the same time, which the reader rightly rejects.
    times = np.array(sorted({round(t * 1e15) for t in corners})) * 1e-15
    clk = np.interp(times, *zip(*clock))
    y = np.interp(times, *zip(*output))

    with open(path, "w") as handle:
        for t, c, v in zip(times, clk, y):
            handle.write(f" {t:.10e}  {c:.10e}  {t:.10e}  {v:.10e}  {t:.10e}  {SUPPLY:.10e} \n")
    return path


def result_of(results, index):
    trial = trials()[index]
    matches = [value for candidate, value in results if candidate == trial]
    assert len(matches) == 1, f"trial {index} appears {len(matches)} times in the results"
    return matches[0]


def first_trial(expected):
    return next(i for i, trial in enumerate(trials()) if trial.expected == expected)


# check clean trials
@pytest.mark.parametrize("expected", [1, 0], ids=["rising", "falling"])
def test_clean_decision_is_exact(tmp_path, expected):
    index, built = first_trial(expected), 0.4321
    path = write_waves(tmp_path / WAVES, {index: (False, [(built, True)])})

    results, _ = measure(path)
    measured = result_of(results, index)
    print(f"trial {index}: built {built} ns, measured {measured:.6f} ns")
    assert abs(measured - built) < TOLERANCE_NS, f"trial {index} measured {measured} ns, built {built} ns"


# check either side of the limit
@pytest.mark.parametrize("built, slower", [(0.999, False), (1.001, True)], ids=["0.999ns", "1.001ns"])
def test_either_side_of_limit(tmp_path, built, slower):
    index = first_trial(1)
    path = write_waves(tmp_path / WAVES, {index: (False, [(built, True)])})

    measured = decision_time(*read_waves(path), trials()[index])
    print(f"built {built} ns, measured {measured:.6f} ns")
    assert (measured > 1.0) == slower, f"built {built} ns measured {measured} ns, wrong side of 1.0 ns"
    assert abs(measured - built) < TOLERANCE_NS, f"measured {measured} ns, built {built} ns"


# check the worst of all trials
@pytest.mark.parametrize("slow_r", [1, -1], ids=["r_now+1_slower", "r_now-1_slower"])
def test_worst_is_slowest(tmp_path, slow_r):
    slow, fast = 0.83, 0.37
    plan = {i: (False, [(slow if trial.r_now == slow_r else fast, True)]) for i, trial in enumerate(trials())}
    path = write_waves(tmp_path / WAVES, plan)

    results, worst = measure(path)
    print(f"worst {worst:.6f} ns with r_now {slow_r:+d} slower")
    assert len(results) == len(trials()), f"{len(results)} results for {len(trials())} trials"
    for trial, value in results:
        built = slow if trial.r_now == slow_r else fast
        assert abs(value - built) < TOLERANCE_NS, f"{trial.describe()}: measured {value} ns, built {built} ns"
    assert abs(worst - slow) < TOLERANCE_NS, f"worst {worst} ns, slowest built {slow} ns"


def test_post_prints_every_trial(tmp_path, capsys):
    write_waves(tmp_path / WAVES, {5: (False, [(0.61, True)])})

    assert main(["post", "--dir", str(tmp_path)]) == 0, "post failed on a good waveform"
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(trials()) + 1, f"post printed {len(lines)} lines"
    assert lines[-1] == "tdec_ns = 0.6100", f"last line is '{lines[-1]}'"


# check wrong, right and glitching outputs
@pytest.mark.parametrize("plan, expected", [
    ((False, []), NO_DECISION_NS),
    ((False, [(0.3, None)]), NO_DECISION_NS),
    ((True, [(0.3, False)]), NO_DECISION_NS),
    ((True, []), 0.0),
    ((True, [(0.2, False), (0.55, True)]), 0.55),
], ids=["wrong_throughout", "stalls_short", "turns_wrong", "right_throughout", "glitch"])
def test_output_cases(tmp_path, plan, expected):
    index = first_trial(0)
    trial = trials()[index]
    before, steps = plan

    # Stall at 40 % of the swing, short of the 50 % point.
    steps = [(delay, 0.6 * level(trial, False) + 0.4 * level(trial, True)) if right is None else (delay, right)
             for delay, right in steps]
    path = write_waves(tmp_path / WAVES, {index: (before, steps)})

    measured = decision_time(*read_waves(path), trial)
    print(f"{trial.describe()}: measured {measured} ns, expected {expected} ns")
    assert abs(measured - expected) < TOLERANCE_NS, f"measured {measured} ns, expected {expected} ns"


# reject bad input
def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure(tmp_path / WAVES)


@pytest.mark.parametrize("change, message", [
    (replace_field(3, "volts"), "not a number"),
    (lambda line: " ".join(line.split()[:5]) + "\n", "expected 6 columns"),
    (replace_field(3, "nan"), "not a finite number"),
], ids=["word", "five_columns", "nan"])
def test_garbled_line(tmp_path, change, message):
    path = write_waves(tmp_path / WAVES)
    edit_line(path, 100, change)

    with pytest.raises(MeasureError, match=message):
        measure(path)


def test_time_backwards(tmp_path):
    path = write_waves(tmp_path / WAVES)

    # swap two neighbouring rows
    lines = path.read_text().splitlines(keepends=True)
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("".join(lines))

    with pytest.raises(MeasureError, match="time does not increase"):
        measure(path)


@pytest.mark.parametrize("margin", [-PERIOD, PERIOD / 2], ids=["before_last_edge", "inside_last_window"])
def test_waveform_ends_early(tmp_path, margin):
    path = write_waves(tmp_path / WAVES, stop=trials()[-1].edge + margin)

    with pytest.raises(MeasureError, match="waveform ends"):
        measure(path)


def test_post_missing_file(tmp_path, capsys):
    status = main(["post", "--dir", str(tmp_path)])

    output = capsys.readouterr()
    assert status == 1, f"post returned {status} on a missing file"
    assert "no waveform file" in output.err, f"stderr was '{output.err}'"
    assert "tdec_ns" not in output.out, "post printed a result without a waveform"


# compare the committed deck
def test_committed_deck_is_current():
    committed = REPOSITORY / "benches" / "decision.sp"
    assert committed.is_file(), f"{committed} is missing"
    assert committed.read_text() == deck(), "benches/decision.sp differs from deck(); regenerate it"


# cross-check against ngspice
# Trial 2 swaps r, so y flips on the rq change before the latch settles and the last crossing counts.
CROSSCHECK_TRIAL = 2


@pytest.mark.slow
def test_schematic_matches_ngspice_meas(tmp_path, timed_netlist):
    # run ngspice
    print(f"running ngspice in {tmp_path}")
    text = deck(slice_index=1, measure_trial=CROSSCHECK_TRIAL)
    log = run_or_fail(text, tmp_path, timed_netlist)

    # compare with ngspice's own meas
    reference = printed_or_fail(log, r"^crosscheck\s+(\S+)\s*$", "crosscheck line")

    measured = decision_time(*read_waves(tmp_path / WAVES), trials()[CROSSCHECK_TRIAL])
    print(f"trial {CROSSCHECK_TRIAL}: module {measured:.4f} ns, ngspice meas {reference:.4f} ns")
    assert 0.0 < measured < NO_DECISION_NS, f"trial {CROSSCHECK_TRIAL} measured {measured} ns, pick another trial"
    assert abs(measured - reference) < 5e-3, f"module {measured} ns, ngspice meas {reference} ns"


@pytest.mark.xfail(strict=False, reason=(
    "decision_time reads y alone, so in the four trials where y is already right before the edge a latch "
    "that never resolves reads 0.000 ns (Design review, V3)"))
def test_latch_that_never_resolves_is_not_a_decision():
    from athwartflash.benches.decision import EDGE, PERIOD, decision_time, trials
    trial = next(t for t in trials() if t.r_before == t.r_now and t.previous == t.overdrive)
    time = np.linspace(trial.edge - PERIOD, trial.edge + 1.5 * PERIOD, 2001)
    clk = np.interp(time, [trial.edge - EDGE, trial.edge + EDGE], [0.0, 1.2]) * (time < trial.edge + PERIOD / 2)
    y = np.full_like(time, 1.2 if trial.expected == 1 else 0.0)
    vdd = np.full_like(time, 1.2)
    found = decision_time(time, clk, y, vdd, trial)
    print(f"{trial.describe()}: y never moves, read as {found} ns")
    assert found != 0.0
