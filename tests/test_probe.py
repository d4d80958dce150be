"""Node probe bench tests."""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from athwartflash import spice
from athwartflash.benches import decision, probe
from athwartflash.benches.decision import EDGE, PERIOD, stop_time, trials
from athwartflash.benches.dut import BIAS_A
from athwartflash.benches.ladder import rppd_ohm
from athwartflash.benches.probe import MIN_GATES_V, NODES, SETTLE_V, WAVES, MeasureError, deck, measure, report
from athwartflash.compiler import design as slice_design
from athwartflash.tables import lookup
from waveforms import clock_points, edit_line, printed_or_fail, replace_field, run_or_fail

SUPPLY = 1.2
GRID = 20e-12
RAMP = 20e-12
DRIFT_V = 0.2e-3  # on ga1 and pp across the edge, so a reading 25 ps off is wrong by several percent
DRIFT_SPAN = 0.2e-9
EXCURSION_V = 60e-3
TIME_TOLERANCE = 0.5e-12


@dataclass(frozen=True)
class Built:
    release: float | None  # s before the clock crossing; None leaves eqb low until after the edge
    gates: float
    gain: float
    settle_a: float  # after the falling clock crossing, s
    settle_b: float
    source_v: float

    @property
    def output(self):
        return self.gain * self.gates


def plan(index):
    """Distinct figures for each trial, of alternating sign where they have one."""
    return Built(release=0.640e-9 + index * 1.37e-12,
                 gates=(1.0e-3 + index * 7e-6) * (-1) ** index,
                 gain=1.60 + index * 0.005,
                 settle_a=0.3137e-9 + index * 3.1e-12,
                 settle_b=0.4521e-9 + index * 2.3e-12,
                 source_v=0.330 - index * 0.4e-3)


def rise_of(trial):
    return trial.edge + EDGE / 2


def fall_of(trial):
    return trial.edge - PERIOD / 2 + EDGE / 2


def step_points(points, t, value):
    points += [(t - RAMP / 2, points[-1][1]), (t + RAMP / 2, value)]


def equalizer_points(built):
    """eqb falls after the falling edge, rises and falls once, then releases before the rising edge."""
    points = [(0.0, SUPPLY)]
    for trial, figures in zip(trials(), built):
        fall, rise = fall_of(trial), rise_of(trial)
        step_points(points, fall + 0.1e-9, 0.0)
        if figures.release is None:
            step_points(points, rise + 0.2e-9, SUPPLY)
            continue
        step_points(points, fall + 0.25e-9, SUPPLY)
        step_points(points, fall + 0.40e-9, 0.0)
        step_points(points, rise - figures.release, SUPPLY)
    return points


def pulse(points, times):
    """A piecewise-linear excursion that is zero outside its points."""
    return np.interp(times, *zip(*points), left=0.0, right=0.0)


def write_waves(path, built=None, stop=None):
    """A wrdata file of the probe bench with the figures of built, one Built for each trial."""
    built = built or [plan(index) for index in range(len(trials()))]
    stop = stop_time() if stop is None else stop
    clock, equalizer = clock_points(stop), equalizer_points(built)

    # every excursion as its own points
    ga1, ga2, gb1, gb2, output, sa, sb = ([] for _ in range(7))
    base_a, base_b = [(0.0, 0.3)], [(0.0, 0.3)]
    for trial, figures in zip(trials(), built):
        fall, rise = fall_of(trial), rise_of(trial)
        hold = (fall + 0.2e-9, rise + PERIOD / 2)
        g = figures.gates

        # the gates step to the trial's difference, half on each pair, after the fall
        for points, share in ((ga1, 0.75), (ga2, 0.25), (gb1, 0.2), (gb2, -0.3)):
            points.append([(hold[0], 0.0), (hold[0] + RAMP, share * g), (hold[1], share * g), (hold[1] + RAMP, 0.0)])
        ga1.append([(rise - 1.5 * DRIFT_SPAN, 0.0), (rise - DRIFT_SPAN, -DRIFT_V), (rise + DRIFT_SPAN, DRIFT_V),
                    (rise + 1.5 * DRIFT_SPAN, 0.0)])

        # pp - pn grows from the release and passes the trial's output at the crossing
        start = rise - (figures.release or 0.5e-9)
        slope = figures.output / (rise - start)
        output.append([(start, 0.0), (rise + 0.1e-9, slope * (rise + 0.1e-9 - start)),
                       (rise + PERIOD / 2, slope * (rise + 0.1e-9 - start)), (rise + PERIOD / 2 + RAMP, 0.0)])
        output.append([(rise - 1.5 * DRIFT_SPAN, 0.0), (rise - DRIFT_SPAN, DRIFT_V), (rise + DRIFT_SPAN, -DRIFT_V),
                       (rise + 1.5 * DRIFT_SPAN, 0.0)])

        # each common source leaves its band after the fall and crosses back into it at its settle time
        for points, base, settle, level in ((sa, base_a, figures.settle_a, figures.source_v),
                                            (sb, base_b, figures.settle_b, figures.source_v + 0.05)):
            step_points(base, trial.edge - PERIOD, level)
            sign = (-1) ** len(points)
            points.append([(fall, 0.0), (fall + RAMP, sign * EXCURSION_V), (fall + settle, sign * SETTLE_V),
                           (fall + settle + 0.1e-9, 0.0)])

    # sample on a grid and at every corner
    groups = [ga1, ga2, gb1, gb2, output, sa, sb]
    corners = [t for t, _ in clock + equalizer + base_a + base_b]
    corners += [t for group in groups for points in group for t, _ in points]
    corners += list(np.arange(0.0, stop, GRID)) + [stop]
    times = np.array(sorted({round(t * 1e15) for t in corners if 0 <= t <= stop})) * 1e-15

    def total(group, base):
        return base + sum(pulse(points, times) for points in group)

    difference = total(output, 0.0)
    waves = {
        "clk": np.interp(times, *zip(*clock)),
        "vdd": np.full_like(times, SUPPLY),
        "xdut.ga1": total(ga1, 0.8), "xdut.ga2": total(ga2, 0.8),
        "xdut.gb1": total(gb1, 0.7), "xdut.gb2": total(gb2, 0.7),
        "xdut.pn": 0.9 - difference / 2, "xdut.pp": 0.9 + difference / 2,
        "xdut.eqb": np.interp(times, *zip(*equalizer)),
        "xdut.sa": total(sa, np.interp(times, *zip(*base_a))),
        "xdut.sb": total(sb, np.interp(times, *zip(*base_b))),
    }
    with open(path, "w") as handle:
        for row, t in enumerate(times):
            handle.write(" ".join(f"{t:.12e} {waves[node][row]:.12e}" for node in NODES) + "\n")
    return path


# read each trial
@pytest.mark.parametrize("slice_index, source", [(1, "sa"), (8, "sa"), (9, "sb"), (16, "sb")])
def test_each_trial_read_at_its_edges(tmp_path, slice_index, source):
    built = [plan(index) for index in range(len(trials()))]
    found = measure(write_waves(tmp_path / WAVES, built), slice_index)

    assert len(found) == len(trials())
    for index, (result, figures) in enumerate(zip(found, built)):
        settle = figures.settle_a if source == "sa" else figures.settle_b
        level = figures.source_v if source == "sa" else figures.source_v + 0.05
        if index in (0, 15):
            print(f"slice {slice_index} trial {index}: release {result.release * 1e9:.5f} ns (built "
                  f"{figures.release * 1e9:.5f}), gain {result.gain:.5f} (built {figures.gain:.5f}), "
                  f"{result.source} settles {result.settle * 1e9:.5f} ns (built {settle * 1e9:.5f})")
        assert result.trial == trials()[index]
        assert abs(result.release - figures.release) < TIME_TOLERANCE, f"trial {index}: release {result.release}"
        assert result.gates == pytest.approx(figures.gates, rel=1e-6), f"trial {index}: gates {result.gates}"
        assert result.output == pytest.approx(figures.output, rel=1e-6), f"trial {index}: output {result.output}"
        assert result.gain == pytest.approx(figures.gain, rel=1e-6), f"trial {index}: gain {result.gain}"
        assert result.source == source
        assert abs(result.settle - settle) < TIME_TOLERANCE, f"trial {index}: settle {result.settle}, built {settle}"
        assert result.source_v == pytest.approx(level, abs=1e-9)
        assert result.margin == pytest.approx(PERIOD / 2 - figures.release - settle, abs=2 * TIME_TOLERANCE)


def test_gain_is_output_over_both_pairs():
    # a gain read from one pair, or from the two pairs' difference, is off by a factor of 2 or more
    trial = trials()[0]
    result = probe.Probe(trial, 0.6e-9, 1.0e-3, 1.6e-3, "sa", 0.3e-9, 0.33)
    assert result.gain == pytest.approx(1.6, rel=1e-12)
    assert result.margin == pytest.approx(PERIOD / 2 - 0.9e-9, abs=1e-18)


@pytest.mark.parametrize("gates, read", [
    (MIN_GATES_V * 1.004, True), (MIN_GATES_V * 0.996, False), (-MIN_GATES_V * 1.004, True), (-MIN_GATES_V * 0.996, False),
], ids=["above", "below", "negative_above", "negative_below"])
def test_gain_left_out_below_the_least_gate_difference(tmp_path, gates, read):
    built = [plan(index) for index in range(len(trials()))]
    built[5] = replace(built[5], gates=gates)
    result = measure(write_waves(tmp_path / WAVES, built))[5]
    print(f"gates {result.gates * 1e3:+.5f} mV: gain {result.gain}")
    if read:
        assert result.gain == pytest.approx(built[5].gain, rel=1e-5)
    else:
        assert result.gain is None


def test_no_gain_at_all_fails(tmp_path, capsys):
    built = [replace(plan(index), gates=0.1e-3) for index in range(len(trials()))]
    found = measure(write_waves(tmp_path / WAVES, built))
    with pytest.raises(MeasureError, match="no trial has a gate difference"):
        report(found)
    assert "gain_min" not in capsys.readouterr().out


# read the recovery at the band's edge
@pytest.mark.parametrize("peak, recovers", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)],
                         ids=["inside", "past", "inside_below", "past_below"])
def test_recovery_counts_only_past_the_band(peak, recovers):
    fall, rise, final = 1.0e-9, 2.25e-9, 0.32
    time = np.array([0.9, 1.0, 1.1, 1.2, 1.3, 2.0, 2.25, 2.4]) * 1e-9
    values = np.full_like(time, final)
    values[3] = final + peak * SETTLE_V
    settle = probe._settle(list(time), list(values), fall, rise, final)
    print(f"peak {peak * SETTLE_V * 1e3:+.2f} mV at 0.2 ns: recovered {settle * 1e9:.5f} ns after the fall")
    if recovers:
        # the band's edge lies a hundredth of the way back from the peak
        expected = 0.2e-9 + 0.1e-9 * (abs(peak) - 1) / abs(peak)
        assert settle == pytest.approx(expected, abs=1e-15)
    else:
        assert settle == 0.0


# pick the extremes
def with_worst(position):
    """Trials whose worst release, gain, settle and tail drain all sit at position."""
    built = [plan(index) for index in range(len(trials()))]
    worst = replace(built[position], release=0.5e-9, gain=1.20, settle_a=0.6e-9, source_v=0.280)
    best = replace(built[15 - position], release=0.7e-9, gain=2.10, settle_a=0.2e-9, source_v=0.360)
    built[position], built[15 - position] = worst, best
    return built


@pytest.mark.parametrize("position", [0, 15], ids=["worst_first", "worst_last"])
def test_report_picks_the_extremes(tmp_path, capsys, position):
    built = with_worst(position)
    report(measure(write_waves(tmp_path / WAVES, built)))
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines[-5:]))
    slowest = trials()[position].describe()
    margin = PERIOD / 2 - 0.5e-9 - 0.6e-9
    assert len([line for line in lines if line.startswith("probe: overdrive")]) == len(trials())
    assert "release 0.500 to 0.700 ns before the edge, gain at the edge 1.20 to 2.10" in lines[-4]
    assert f"sa recovers at most 0.600 ns after the fall ({slowest})" in lines[-3]
    assert f"{margin * 1e9:+.3f} ns before the release; lowest tail drain 0.280 V" in lines[-3]
    assert lines[-2] == "gain_min = 1.2000"
    assert lines[-1] == f"recovery_margin_ns = {margin * 1e9:.4f}"


# failures
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure(tmp_path / WAVES)


@pytest.mark.parametrize("change, message", [
    (replace_field(9, "garbage"), "not a number"),
    (lambda line: " ".join(line.split()[:-2]) + "\n", "expected 22 columns, found 20"),
    (replace_field(17, "inf"), "not a finite number"),
], ids=["word", "short_line", "inf"])
def test_garbled_file_fails(tmp_path, change, message):
    path = write_waves(tmp_path / WAVES)
    edit_line(path, 200, change)
    with pytest.raises(MeasureError, match=message):
        measure(path)


@pytest.mark.parametrize("index", [0, 15])
def test_missing_release_fails(tmp_path, index):
    built = [plan(number) for number in range(len(trials()))]
    built[index] = replace(built[index], release=None)
    with pytest.raises(MeasureError, match=f"never releases before {rise_of(trials()[index]) * 1e9:.3f} ns"):
        measure(write_waves(tmp_path / WAVES, built))


def path_end(path):
    return float(path.read_text().splitlines()[-1].split()[0])


@pytest.mark.parametrize("shift, message", [
    (None, "no single rising clock edge"),
    (PERIOD / 2, "no single"),
], ids=["stopped", "inverted"])
def test_clock_off_its_edges_fails(tmp_path, shift, message):
    path = write_waves(tmp_path / WAVES)
    rows = [line.split() for line in path.read_text().splitlines()]
    time = np.array([float(row[0]) for row in rows])
    clock_wave = np.array([float(row[1]) for row in rows])
    moved = np.zeros_like(time) if shift is None else np.interp(time + shift, time, clock_wave)
    with open(path, "w") as handle:
        for row, level in zip(rows, moved):
            row[1] = f"{level:.12e}"
            handle.write(" ".join(row) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure(path)


def test_waveform_ending_early_fails(tmp_path):
    path = write_waves(tmp_path / WAVES, stop=trials()[-1].edge - PERIOD / 4)
    with pytest.raises(MeasureError, match=f"the waveform ends at {path_end(path) * 1e9:.3f} ns"):
        measure(path)


def test_command_prints_no_figure_on_failure(tmp_path, capsys):
    status = probe.main(["--dir", str(tmp_path / "run"), "--netlist", str(tmp_path / "none.spice")])
    output = capsys.readouterr()
    print(output.err)
    assert status == 1 and "no netlist" in output.err
    assert "gain_min" not in output.out
    with pytest.raises(SystemExit):
        probe.main(["--dir", str(tmp_path), "--slice", "17"])


# check the deck
def test_deck_writes_the_inner_nodes():
    text = deck(9)
    lines = text.splitlines()
    assert text.replace(f"wrdata {WAVES} {' '.join(probe.columns())}\n", "") == decision.deck(9)
    assert lines.index(f"wrdata {WAVES} {' '.join(probe.columns())}") == lines.index(".endc") - 1
    assert probe.columns()[0] == "v(clk)" and len(probe.columns()) == len(NODES)


# cross-check against ngspice
CROSSCHECK_TRIAL = 2


def crosscheck_lines(trial):
    """ngspice's own time from the last rise of eqb to the rising clock crossing, in ns."""
    fall = trial.edge - PERIOD / 2
    return [
        f"meas tran clock_rise when v(clk)={SUPPLY / 2:g} rise=1 from={(trial.edge - PERIOD / 4) * 1e9:.4f}n "
        f"to={(trial.edge + PERIOD / 4) * 1e9:.4f}n",
        f"meas tran eqb_rise when v(xdut.eqb)={SUPPLY / 2:g} rise=last from={(fall + EDGE) * 1e9:.4f}n "
        f"to={(trial.edge + EDGE / 2) * 1e9:.4f}n",
        "let release_ns = (clock_rise - eqb_rise) * 1e9",
        "echo crosscheck $&release_ns",
    ]


@pytest.mark.slow
def test_release_matches_ngspice_meas(tmp_path, schematic_netlist):
    trial = trials()[CROSSCHECK_TRIAL]
    text = deck(1).replace(".endc", "\n".join(crosscheck_lines(trial)) + "\n.endc", 1)
    print(f"running the probe bench at tt, slice 1, in {tmp_path}")
    log = run_or_fail(text, tmp_path, schematic_netlist, vdd=SUPPLY)
    reference = printed_or_fail(log, r"^crosscheck\s+(\S+)\s*$", "crosscheck line")

    probes = measure(tmp_path / WAVES, 1)
    measured = probes[CROSSCHECK_TRIAL].release * 1e9
    report(probes)
    print(f"trial {CROSSCHECK_TRIAL} ({trial.describe()}): release {measured:.4f} ns before the edge, "
          f"ngspice meas {reference:.4f} ns")
    assert 0.05 < reference < PERIOD / 2 * 1e9, f"eqb rises {reference} ns before the edge, outside the reset phase"
    assert abs(measured - reference) < 2e-3, f"module {measured} ns, ngspice meas {reference} ns"


# compare the gain with gm times the load
TABLES = Path(__file__).resolve().parents[1] / "build" / "tables"
DESIGN = Path(__file__).resolve().parents[1] / "designs" / "flash_slice.toml"
# The output settles for only about 0.65 ns between the release and the edge, about one time
# constant of a load and its node, so the gain there is near 0.7 of gm times the load.
GAIN_BAND = (0.55, 1.05)


def hand_gain(source_v, corner="tt", temp=27.0):
    """gm of one input device at half a tail's current from the gm/ID table, times one load."""
    sizes = slice_design.load(DESIGN).sizes
    device, resistor = sizes["pre_a1"], sizes["load_n"]
    load_ohm = rppd_ohm(resistor.w, resistor.l)
    current = BIAS_A / 2

    # each load carries one device of each pair, a whole tail current in balance
    drain_v = SUPPLY - load_ohm * BIAS_A
    table = lookup.load(TABLES, device.kind)
    bias = dict(corner=corner, temp=temp, l=device.l, vds=drain_v - source_v, vsb=source_v)
    per_width, ratio = table.curve("id_w", **bias), table.curve("gm_id", **bias)
    gates = table.axes["vgs"]
    if not np.all(np.diff(per_width) > 0):
        pytest.fail(f"drain current of {device.kind} does not rise steadily with the gate voltage")
    gate_v = float(np.interp(current / device.w, per_width, gates))
    gm = float(np.interp(gate_v, gates, ratio)) * current
    print(f"{device.kind} {device.w:g}/{device.l:g} um at {current * 1e6:g} uA, vds {bias['vds']:.3f} V, vsb "
          f"{source_v:.3f} V: vgs {gate_v:.3f} V, gm {gm * 1e6:.1f} uS; load {load_ohm / 1e3:.2f} kohm")
    return gm * load_ohm


@pytest.mark.slow
def test_gain_against_gm_times_the_load(tmp_path, timed_netlist):
    print(f"running the probe bench at tt, slice 1, in {tmp_path}", flush=True)
    try:
        spice.run_deck(deck(1), tmp_path, timed_netlist, vdd=SUPPLY)
    except spice.RunError as error:
        pytest.fail(str(error))
    probes = measure(tmp_path / WAVES, 1)
    gains = [found.gain for found in probes if found.gain is not None]
    assert len(gains) == len(trials()), f"only {len(gains)} of {len(trials())} trials have a gain"

    hand = hand_gain(float(np.mean([found.source_v for found in probes])))
    low, high = min(gains) / hand, max(gains) / hand
    print(f"gain at the edge {min(gains):.3f} to {max(gains):.3f}, gm times the load {hand:.3f}, "
          f"ratio {low:.3f} to {high:.3f}")
    assert GAIN_BAND[0] < low and high < GAIN_BAND[1], \
        f"gain {min(gains):.3f} to {max(gains):.3f} against {hand:.3f} from the tables"
