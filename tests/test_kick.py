"""Kickback bench tests."""

import dataclasses
import re
import time as clock
from pathlib import Path

import numpy as np
import pytest

from athwartflash import spice
from athwartflash.benches import kick, study, wells
from athwartflash.benches.decision import CLOCK_TO_Q, EDGE, PERIOD
from athwartflash.benches.kick import (
    CYCLES,
    SETTLED,
    SLICES,
    WARMUP,
    WAVES,
    MeasureError,
    check,
    columns,
    deck,
    gate_capacitance,
    hand_charge,
    kick_limit,
    main,
    measure,
    read_settled,
    rising_edge,
    stop_time,
    taps,
)
from athwartflash.benches.ladder import (
    NOMINAL,
    VREFN,
    VREFP,
    Segment,
    ladder_lines,
    midpoint,
    rppd_length,
    rppd_ohm,
    tap_node,
    thevenin,
)
from athwartflash.compiler.design import load as load_design
from waveforms import clock_points, edit_line, replace_field

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "kick"
DESIGN = REPOSITORY / "designs" / "flash_slice.toml"
SUPPLY = 1.2
GRID = 20e-12
RAMP = 10e-12
PULSE_START = 0.2e-9  # after the falling edge
PULSE_WIDTH = 0.4e-9
READ_LEAD = 10e-12
DRIFT = 10e-3 / 1e-9  # of the input after each step, V/s


# build synthetic run folders
def settled_taps():
    return read_settled(CASES / SETTLED)


def pulse(start, width, height):
    return [(start, 0.0), (start + RAMP, height), (start + width, height), (start + width + RAMP, 0.0)]


def wave(points, times, base=0.0):
    points = [(0.0, 0.0), *points, (times[-1] + 1e-9, 0.0)]
    return base + np.interp(times, *zip(*points))


def input_level(sign, t):
    """vinp (sign +1) or vinn: 0.2 V from the common mode with the sign of the input, stepped just after
    each rising edge and drifting after the step."""
    index = max((i for i in range(WARMUP + CYCLES) if rising_edge(i) + EDGE + RAMP <= t), default=-1)
    if index < 0:
        return midpoint() - sign * 0.2
    return midpoint() + kick.input_sign(index) * sign * 0.2 + DRIFT * (t - rising_edge(index) - EDGE - RAMP)


def input_points(sign):
    points = [(0.0, input_level(sign, 0.0))]
    for index in range(WARMUP + CYCLES):
        start = rising_edge(index) + EDGE
        points += [(start, input_level(sign, start)), (start + RAMP, input_level(sign, start + RAMP))]
    return points


def read_time(read):
    return rising_edge(WARMUP + read) + EDGE / 2 - READ_LEAD


def ramp(read, error):
    """A tap error that grows from the falling edge and is exactly error at the read time, so a
    reading 10 ps off is wrong by about 1 %."""
    start, end = rising_edge(WARMUP + read) - PERIOD / 2 + PULSE_START, rising_edge(WARMUP + read) + EDGE
    last = error * (end - start) / (read_time(read) - start)
    return [(start, 0.0), (end, last), (end + RAMP, 0.0)]


def write_case(folder, errors=None, charges=None, cycles=CYCLES, stop=None, settled=True, pulse_start=PULSE_START):
    """A run folder. errors maps (read edge, tap) to its error in V at the read time. charges maps
    (read edge, ladder) to the charge pushed into the ladder, pulse_start after the falling edge
    before that edge, shared among the slices in proportion to k."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    errors, charges = errors or {}, charges or {}
    stop = stop_time(cycles) if stop is None else stop
    if settled:
        (folder / SETTLED).write_text((CASES / SETTLED).read_text())
    reference = settled_taps()

    # every corner of every waveform on the grid
    tap_points = {tap: [] for tap in taps()}
    for (read, tap), error in errors.items():
        tap_points[tap] += ramp(read, error)
    pin_points = {name: [] for name in kick.pins()}
    weight = sum(range(1, SLICES + 1))
    for (read, ladder), charge in charges.items():
        start = rising_edge(WARMUP + read) - PERIOD / 2 + pulse_start
        for k in range(1, SLICES + 1):
            pin_points[f"vk{ladder}{k}"] += pulse(start, PULSE_WIDTH, -charge * k / weight / PULSE_WIDTH)
    corners = [t for t, _ in clock_points(stop)] + [t for points in (*tap_points.values(), *pin_points.values())
                                                    for t, _ in points] + list(np.arange(0.0, stop, GRID)) + [stop]
    corners += [t for sign in (1, -1) for t, _ in input_points(sign)]
    times = np.array(sorted({round(t * 1e15) for t in corners if 0 <= t <= stop})) * 1e-15

    waves = {"v(clk)": np.interp(times, *zip(*clock_points(stop))), "v(vdd)": np.full_like(times, SUPPLY),
             "v(vinp)": np.interp(times, *zip(*input_points(1))), "v(vinn)": np.interp(times, *zip(*input_points(-1)))}
    for tap in taps():
        waves[f"v({tap})"] = wave(sorted(tap_points[tap]), times, reference[tap])
    for name in kick.pins():
        waves[f"i({name})"] = wave(sorted(pin_points[name]), times)
    with open(folder / WAVES, "w") as handle:
        for index, t in enumerate(times):
            handle.write(" ".join(f"{t:.12e} {waves[name][index]:.12e}" for name in columns()) + "\n")
    return folder


# read the taps at each edge
def test_errors_read_before_each_edge(tmp_path):
    built = {(0, "lp9"): 2.5e-3, (1, "ln3"): -4.1e-3, (2, "lp31"): 1.3e-3, (3, "ln17"): -0.7e-3}
    result = measure(write_case(tmp_path, errors=built))

    assert len(result.edges) == CYCLES, f"{len(result.edges)} edges read, expected {CYCLES}"
    for (read, tap), error in built.items():
        edge = result.edges[read]
        crossing = rising_edge(WARMUP + read) + EDGE / 2
        print(f"edge {edge.time * 1e9:.4f} ns: built {tap} {error * 1e3:+.4f} mV, "
              f"measured {edge.tap} {edge.error * 1e3:+.6f} mV")
        assert abs(edge.time - crossing) < 1e-14, f"edge at {edge.time}, clock crosses at {crossing}"
        assert edge.tap == tap, f"edge {read}: worst tap {edge.tap}, built {tap}"
        assert abs(edge.error - error) < 1e-9, f"edge {read}: measured {edge.error} V, built {error} V"
    assert abs(result.kick_mv - 4.1) < 1e-6, f"kick_mv {result.kick_mv}, built 4.1"


# pick the worst tap
@pytest.mark.parametrize("worst", ["lp1", "ln31"], ids=["worst_first", "worst_last"])
def test_worst_of_unequal_taps(tmp_path, worst):
    errors = {(1, tap): (index + 1) * 0.1e-3 * (-1) ** index for index, tap in enumerate(taps())}
    errors[(1, worst)] = -5.43e-3
    result = measure(write_case(tmp_path, errors=errors))

    print(f"worst built on {worst}: measured {result.worst.tap} {result.worst.error * 1e3:+.4f} mV")
    assert result.worst.tap == worst, f"picked {result.worst.tap}, built the worst on {worst}"
    assert abs(result.kick_mv - 5.43) < 1e-6, f"kick_mv {result.kick_mv}, built 5.43"


@pytest.mark.parametrize("order", [(0, 3), (3, 0)], ids=["worst_edge_first", "worst_edge_last"])
def test_worst_of_all_edges(tmp_path, order):
    large, small = order
    result = measure(write_case(tmp_path, errors={(large, "ln9"): 2.2e-3, (small, "lp9"): -1.9e-3}))

    print(f"worst edge {result.worst.time * 1e9:.4f} ns, {result.kick_mv:.4f} mV")
    assert result.worst.time == result.edges[large].time, f"picked the edge at {result.worst.time}"
    assert abs(result.kick_mv - 2.2) < 1e-6


# hold against the limit
@pytest.mark.parametrize("built, passes", [(6.24e-3, True), (6.26e-3, False), (-6.26e-3, False)],
                         ids=["6.24mV", "6.26mV", "minus_6.26mV"])
def test_either_side_of_limit(tmp_path, capsys, built, passes):
    folder = write_case(tmp_path, errors={(2, "lp17"): built})

    result = measure(folder)
    verdict, limit = check(result.kick_mv)
    print(f"built {built * 1e3:+.2f} mV, measured {result.kick_mv:.4f} mV against {limit} mV: {verdict}")
    assert limit == kick_limit(), "the limit is not the kickback row's"
    assert verdict == passes, f"{result.kick_mv} mV against {limit} mV gave {verdict}"

    # the command says the same
    assert main(["post", "--dir", str(folder)]) == (0 if passes else 1)
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"kick_mv = {abs(built) * 1e3:.4f}", f"last line '{lines[-1]}'"
    assert (" pass against " in lines[-2]) == passes, f"verdict line '{lines[-2]}'"


def test_limit_comes_from_the_limits_file(tmp_path):
    text = Path(kick.LIMITS).read_text()
    row = re.search(r'\[\[spec\]\]\nname = "kickback"\n(.*?)\n\n', text, re.DOTALL)
    assert row and "max = " in row.group(1), "no kickback row with a maximum in the limits file"
    expected = float(re.search(r"max = (\S+)", row.group(1)).group(1))
    print(f"kickback row: {expected} mV")
    assert kick_limit() == expected

    # without the row, nothing passes
    changed = tmp_path / "limits.toml"
    changed.write_text(text.replace('name = "kickback"', 'name = "kick"'))
    with pytest.raises(MeasureError, match="expected one 'kickback' row, found 0"):
        check(1.0, changed)
    with pytest.raises(MeasureError, match="no limits file"):
        check(1.0, tmp_path / "none.toml")


def test_row_bounds_read_both_sides(tmp_path):
    assert kick.row_bounds("dem_mean") == (-2.0, 2.0)
    assert kick.row_bounds("kickback") == (None, kick_limit())
    changed = tmp_path / "limits.toml"
    changed.write_text(Path(kick.LIMITS).read_text().replace('max = 6.25\nunit = "mV"', 'unit = "mV"'))
    with pytest.raises(MeasureError, match="no limit in mV"):
        kick.row_bounds("kickback", changed)
    changed.write_text(Path(kick.LIMITS).read_text().replace('name = "kickback"\nfigure = "array.kick_mv"\n'
                                                             'cell = "flash17"\nmax = 6.25',
                                                             'name = "kickback"\nfigure = "array.kick_mv"\n'
                                                             'cell = "flash17"\nmin = 1.0'))
    with pytest.raises(MeasureError, match="no maximum in mV"):
        kick_limit(changed)


# integrate the charge
def test_charge_per_toggle(tmp_path):
    charges = {(0, "p"): 211e-15, (0, "n"): 103e-15, (1, "p"): 85e-15, (1, "n"): 222e-15,
               (2, "p"): 211e-15, (2, "n"): 103e-15, (3, "p"): 85e-15, (3, "n"): 222e-15}
    result = measure(write_case(tmp_path, charges=charges))

    for read, toggle in enumerate(result.toggles):
        fall = rising_edge(WARMUP + read) - PERIOD / 2 + EDGE / 2
        print(f"toggle {toggle.start * 1e9:.4f} ns, input {toggle.sign:+d}, vinp {toggle.inputs['p']:.4f} V: "
              f"p {toggle.charge['p'] * 1e15:+.4f} fC, n {toggle.charge['n'] * 1e15:+.4f} fC")
        assert abs(toggle.start - fall) < 1e-14, f"window starts at {toggle.start}, clock falls at {fall}"
        assert toggle.sign == kick.input_sign(WARMUP + read - 1)
        swap = fall + CLOCK_TO_Q
        assert abs(toggle.inputs["p"] - input_level(1, swap)) < 1e-9, f"vinp {toggle.inputs['p']} V"
        assert abs(toggle.inputs["n"] - input_level(-1, swap)) < 1e-9, f"vinn {toggle.inputs['n']} V"
        for ladder in "pn":
            assert abs(toggle.charge[ladder] - charges[(read, ladder)]) < 1e-20, \
                f"toggle {read} ladder {ladder}: {toggle.charge[ladder]} C, built {charges[(read, ladder)]} C"

    # the first read toggle follows a positive input
    signed, common = result.split("p")
    print(f"ladder p: {signed * 1e15:+.4f} fC with the input, {common * 1e15:+.4f} fC common")
    assert abs(signed - 63e-15) < 1e-20 and abs(common - 148e-15) < 1e-20


@pytest.mark.parametrize("offset", [-0.9e-9, PERIOD / 2 + 0.1e-9], ids=["evaluation_before", "after_the_edge"])
def test_charge_outside_the_window_is_ignored(tmp_path, offset):
    inside = measure(write_case(tmp_path / "inside", charges={(1, "p"): 50e-15})).toggles[1]
    outside = measure(write_case(tmp_path / "outside", charges={(1, "p"): 50e-15}, pulse_start=offset)).toggles[1]

    print(f"inside {inside.charge['p'] * 1e15:.4f} fC, {offset * 1e9:+.2f} ns from the falling edge "
          f"{outside.charge['p'] * 1e15:.4f} fC")
    assert abs(inside.charge["p"] - 50e-15) < 1e-20
    assert abs(outside.charge["p"]) < 1e-20


# reject bad input
def test_missing_waveform(tmp_path):
    folder = write_case(tmp_path)
    (folder / WAVES).unlink()
    with pytest.raises(MeasureError, match="no waveform file"):
        measure(folder)


@pytest.mark.parametrize("change, message", [
    (replace_field(7, "volts"), "not a number"),
    (lambda line: " ".join(line.split()[:-1]) + "\n", f"expected {2 * len(columns())} columns"),
    (replace_field(9, "nan"), "not a finite number"),
    (lambda line: line[:len(line) // 2] + "\n", "columns"),
], ids=["word", "one_short", "nan", "cut_in_half"])
def test_garbled_line(tmp_path, change, message):
    folder = write_case(tmp_path)
    edit_line(folder / WAVES, 200, change)
    with pytest.raises(MeasureError, match=message):
        measure(folder)


def test_missing_settled_file(tmp_path):
    folder = write_case(tmp_path, settled=False)
    with pytest.raises(MeasureError, match="no settled taps"):
        measure(folder)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("v(ln31) = ", "v(ln33) = "), "no settled voltage of ln31"),
    (lambda text: "\n".join(line for line in text.splitlines() if "lp17" not in line), "no settled voltage of lp17"),
    (lambda text: text.replace("v(lp9) = ", "v(lp9) is "), "not a tap voltage"),
    (lambda text: text.replace("v(lp9) = 6", "v(lp9) = x6"), "not a number"),
    (lambda text: text.replace("v(lp9) = 6.176554460225e-01", "v(lp9) = inf"), "not a finite number"),
    (lambda text: "", "no settled voltage of lp1"),
], ids=["renamed", "dropped", "garbled", "word", "infinite", "empty"])
def test_bad_settled_file(tmp_path, change, message):
    folder = write_case(tmp_path)
    path = folder / SETTLED
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=re.escape(message)):
        measure(folder)


def test_waveform_ends_before_last_edge(tmp_path):
    folder = write_case(tmp_path, stop=rising_edge(WARMUP + CYCLES - 1) - PERIOD / 4)
    with pytest.raises(MeasureError, match=f"{WARMUP + CYCLES - 1} rising clock edges, expected {WARMUP + CYCLES}"):
        measure(folder)


def test_edge_count_must_match(tmp_path, capsys):
    folder = write_case(tmp_path)
    with pytest.raises(MeasureError, match="at least 2 edges"):
        measure(folder, 1)
    with pytest.raises(MeasureError, match=f"{WARMUP + CYCLES} rising clock edges, expected {WARMUP + 2}"):
        measure(folder, 2)
    assert main(["post", "--dir", str(folder), "--cycles", str(CYCLES + 1)]) == 2
    output = capsys.readouterr()
    print(output.err)
    assert "rising clock edges" in output.err and output.out == ""
    short = write_case(tmp_path / "short", cycles=2)
    assert len(measure(short, 2).edges) == 2


@pytest.mark.parametrize("shift, message", [
    (None, "0 rising clock edges"),
    (PERIOD / 3, "no single rising clock edge near"),
], ids=["stopped", "early"])
def test_clock_off_its_edges(tmp_path, shift, message):
    folder = write_case(tmp_path)
    index = columns().index("v(clk)")
    time, vectors = kick.read_columns(folder / WAVES, len(columns()))
    if shift is None:
        vectors[index] = [0.0] * len(time)
    else:
        vectors[index] = list(np.interp(np.array(time) + shift, time, vectors[index]))
    with open(folder / WAVES, "w") as handle:
        for row, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {vector[row]:.12e}" for vector in vectors) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure(folder)


def test_post_prints_no_figure_on_failure(tmp_path, capsys):
    folder = write_case(tmp_path, settled=False)

    status = main(["post", "--dir", str(folder)])
    output = capsys.readouterr()
    print(output.err)
    assert status == 2, f"post returned {status} without settled taps"
    assert "no settled taps" in output.err
    assert output.out == "", f"post printed '{output.out}'"


def test_post_prints_every_edge_and_toggle(tmp_path, capsys):
    folder = write_case(tmp_path, errors={(3, "ln5"): -1.5e-3}, charges={(0, "p"): 10e-15})

    assert main(["post", "--dir", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len([line for line in lines if line.startswith("kick: edge ")]) == CYCLES
    assert len([line for line in lines if line.startswith("kick: toggle ")]) == CYCLES
    assert "worst tap ln5 -1.5000 mV" in lines[CYCLES - 1]
    assert "+10.00 fC into ladder p" in lines[CYCLES]
    assert lines[-1] == "kick_mv = 1.5000"


# check the deck
def pwl_points(text, source):
    match = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert match, f"no {source} in the deck"
    values = [float(field.rstrip("n")) for field in match.group(1).split()]
    return [(values[i] * 1e-9, values[i + 1]) for i in range(0, len(values), 2)]


def moves(points):
    """Start time and new value of every change of a pwl source."""
    return [(a[0], b[1]) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def test_deck_places_sixteen_slices():
    text = deck()
    lines = text.splitlines()
    print(lines[0])
    assert lines[0].startswith("* ") and lines[1] == "* written by athwartflash bench kick; edit the generator, not this file"
    for k in range(1, SLICES + 1):
        assert f"vkp{k} lp{2 * k - 1} kp{k} 0" in lines
        assert f"vkn{k} ln{2 * k - 1} kn{k} 0" in lines
        assert f"xs{k} vinp vinn kp{k} kn{k} clk ri bias rq y{k} vdd vss flash_slice" in lines
        assert f"cy{k} y{k} 0 5f" in lines
    assert len([line for line in lines if line.startswith("xs")]) == SLICES
    assert "rsrcp vinp_src vinp 300" in lines and "cinp vinp 0 200f" in lines
    assert "rsrcn vinn_src vinn 300" in lines and "cinn vinn 0 200f" in lines
    assert "binp vinp_src 0 v=0.8+v(pattern)/2" in lines and "binn vinn_src 0 v=0.8-v(pattern)/2" in lines

    # one bias for every slice, the bench's current into a diode of the tails' size
    assert "ibias vdd bias dc 10u" in lines
    assert "xbias bias bias vss vss sg13_lv_nmos w=8u l=1u ng=4" in lines

    # operating point first, then the transient
    control = lines[lines.index(".control"):]
    assert control[1] == "set num_threads=1"
    op, tran = control.index("op"), next(i for i, line in enumerate(control) if line.startswith("tran "))
    assert op < tran
    assert any(line.startswith("print v(lp1) ") and line.endswith(f"> {SETTLED}") for line in control[op:tran])
    assert control[tran + 1] == f"wrdata {WAVES} {' '.join(columns())}"
    assert len(columns()) == 4 + 4 * SLICES


def test_deck_timing():
    text = deck()

    # the input alternates at full scale, just after each rising edge
    changes = moves(pwl_points(text, "vpattern"))
    print(f"input changes at {[round(t * 1e9, 4) for t, _ in changes]} ns")
    assert len(changes) == WARMUP + CYCLES - 1
    for index, (t, value) in enumerate(changes):
        assert rising_edge(index) < t <= rising_edge(index) + 2 * EDGE, f"input moves at {t}"
        assert value == pytest.approx(0.4 * kick.input_sign(index))
    assert pwl_points(text, "vpattern")[0][1] == pytest.approx(-0.4)

    # ri toggles CLOCK_TO_Q after each falling edge, rq after each rising edge
    ri = moves(pwl_points(text, "vrin"))
    rq = moves(pwl_points(text, "vrout"))
    assert [round(t * 1e12) for t, _ in ri] == [round((index * PERIOD + CLOCK_TO_Q) * 1e12)
                                                for index in range(1, WARMUP + CYCLES)]
    assert [round(t * 1e12) for t, _ in rq] == [round((rising_edge(index) + CLOCK_TO_Q) * 1e12)
                                                for index in range(WARMUP + CYCLES)]
    assert [value for _, value in ri] == [1 if kick.r_sign(index) > 0 else 0 for index in range(1, WARMUP + CYCLES)]
    assert f"tran 5p {stop_time() * 1e9:.4f}n" in text


def test_deck_ladder_and_cycles():
    committed = (REPOSITORY / "benches" / "decision.sp").read_text()
    assert [line for line in deck().splitlines() if line.startswith("xr")] == \
        [line for line in committed.splitlines() if line.startswith("xr")]
    wide = deck(Segment.of(50, 4), 6)
    rows = [line for line in wide.splitlines() if line.startswith("xr")]
    print(rows[0])
    assert len(rows) == 64 and all(line.endswith("rppd w=4u l=0.5u") for line in rows)
    assert f"tran 5p {stop_time(6) * 1e9:.4f}n" in wide
    with pytest.raises(ValueError, match="at least 2 edges"):
        deck(NOMINAL, 1)


@pytest.mark.parametrize("shift", [-0.05, 0.1])
def test_shift_moves_references_and_input_together(shift):
    lines = deck(shift=shift).splitlines()
    print(shift, [line for line in lines if line.startswith(("vref", "binp"))])
    assert f"vrefp refp_src 0 {VREFP + shift:g}" in lines and f"vrefn refn_src 0 {VREFN + shift:g}" in lines
    assert f"binp vinp_src 0 v={0.8 + shift:g}+v(pattern)/2" in lines
    assert f"binn vinn_src 0 v={0.8 + shift:g}-v(pattern)/2" in lines


def test_bias_current_reaches_the_deck():
    lines = deck(bias=5e-6).splitlines()
    assert "ibias vdd bias dc 5u" in lines and "ibias vdd bias dc 10u" not in lines


def test_deck_command(tmp_path, capsys):
    out = tmp_path / "kick.sp"
    assert main(["deck", "--out", str(out), "--segment-ohm", "200", "--cycles", "3"]) == 0
    assert out.read_text() == deck(Segment.of(200, NOMINAL.w_um), 3)
    assert main(["deck", "--out", str(out), "--segment-ohm", "20"]) == 2
    assert "below the kit's 0.5 um" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        main(["post", "--dir", str(tmp_path), "--cycles", "1"])


# check the ladder's segment
def test_nominal_segment():
    ohm = rppd_ohm(NOMINAL.w_um, NOMINAL.l_um)
    print(f"{NOMINAL.w_um} um by {NOMINAL.l_um} um of rppd: {ohm:.3f} ohm")
    assert abs(ohm / NOMINAL.ohm - 1) < 0.01
    assert rppd_length(50, 8) == NOMINAL.l_um
    assert Segment.of(50, 8) == NOMINAL
    assert ladder_lines(NOMINAL) == ladder_lines()


@pytest.mark.parametrize("ohm, width", [(100, 4), (50, 4), (200, 2), (73, 3.3), (400, 1)])
def test_segment_on_grid(ohm, width):
    length = rppd_length(ohm, width)
    print(f"{ohm} ohm at {width} um: {length} um, {rppd_ohm(width, length):.3f} ohm")
    assert abs(length * 200 - round(length * 200)) < 1e-9, f"{length} um is off the 0.005 um grid"
    assert length >= 0.5
    assert abs(rppd_ohm(width, length) - ohm) <= 260 * 0.0025 / width + 1e-9


@pytest.mark.parametrize("ohm, width, message", [
    (30, 4, "needs 0.192 um of rppd, below the kit's 0.5 um"),
    (100, 0.3, "width 0.3 um is below"),
    (-5, 4, "segment of -5 ohm"),
], ids=["short", "narrow", "negative"])
def test_segment_refused(ohm, width, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        rppd_length(ohm, width)


def test_thevenin_follows_the_segment():
    half = Segment(50.0, 4.0, 0.5)
    voltage, resistance = thevenin("p", 1, half)
    assert voltage == pytest.approx(0.6 + 0.4 * 100 / 1700, abs=1e-12)
    assert resistance == pytest.approx(100 * 1600 / 1700, abs=1e-9)
    assert thevenin("n", 3) == thevenin("n", 3, NOMINAL)
    assert thevenin("n", 1, half)[0] == pytest.approx(1.0 - 0.4 * 100 / 1700, abs=1e-12)


# hand estimate
def test_hand_charge_by_hand():
    levels = [settled_taps()[tap_node("p", k)] for k in range(1, SLICES + 1)]
    plus, minus = hand_charge(20e-15, 1.0, levels), hand_charge(20e-15, 0.6, levels)
    print(f"20 fF: {plus * 1e15:+.3f} fC at 1.0 V, {minus * 1e15:+.3f} fC at 0.6 V")
    assert plus == pytest.approx(20e-15 * (16 * 1.0 - sum(levels)), rel=1e-12)
    assert plus > 0 > minus
    assert (plus - minus) / 2 == pytest.approx(16 * 20e-15 * 0.2, rel=1e-9)
    assert hand_charge([20e-15] * SLICES, 1.0, levels) == pytest.approx(plus, rel=1e-12)
    with pytest.raises(ValueError, match="15 gate capacitances for 16 taps"):
        hand_charge([20e-15] * 15, 1.0, levels)


def curve(nodes=(0.0,) * 3, injections=(0.0,) * 3, inputs=(0.0,) * 3):
    return kick.GateLoad((0.6, 0.8, 1.0), nodes, injections, (0.0, 0.2, 0.4), inputs)


def test_gate_load_curve_integrates_by_hand():
    flat = curve(nodes=(20e-15,) * 3)
    assert flat.charge(0.65, 0.95) == pytest.approx(20e-15 * 0.3, rel=1e-12)
    assert flat.charge(0.95, 0.65) == pytest.approx(-20e-15 * 0.3, rel=1e-12)
    # 10 fF at 0.6 V rising to 30 fF at 1.0 V, plus 2 fF injected: 22 fF mean over 0.6 V to 1.0 V
    ramp = curve(nodes=(10e-15, 20e-15, 30e-15), injections=(2e-15,) * 3)
    assert ramp.charge(0.6, 1.0) == pytest.approx(22e-15 * 0.4, rel=1e-12)
    assert hand_charge(ramp, 1.0, [0.6, 0.8]) == pytest.approx(22e-15 * 0.4 + 27e-15 * 0.2, rel=1e-12)
    assert ramp.total == pytest.approx(22e-15, rel=1e-12)
    with pytest.raises(kick.KickError, match="outside the load curve"):
        ramp.charge(0.55, 0.9)


def test_input_device_counts_its_swing_below_the_conducting_gate():
    # 10 fF conducting, 6 fF from 0.2 V below: 0.2 V x 8 fF + 0.1 V x 6 fF for a 0.3 V swing
    load = curve(inputs=(10e-15, 6e-15, 6e-15))
    for low, high in ((0.6, 0.9), (0.7, 1.0)):
        assert load.charge(low, high) == pytest.approx(2.2e-15, rel=1e-12)
        assert load.charge(high, low) == pytest.approx(-2.2e-15, rel=1e-12)

    # the pair conducts on the higher gate after either input sign, so the charge follows the sign alone
    taps = [0.7, 0.75, 0.85]
    plus, minus = hand_charge(load, 1.0, [1.6 - tap for tap in taps]), hand_charge(load, 0.6, taps)
    print(f"input device alone: {plus * 1e15:+.4f} fC after +FS, {minus * 1e15:+.4f} fC after -FS")
    assert plus == pytest.approx(-minus, rel=1e-12) and plus > 0
    assert load.input == pytest.approx(7e-15, rel=1e-12)
    with pytest.raises(kick.KickError, match="swing of 0.450 V"):
        kick.GateLoad((0.5, 0.8, 1.1), (0.0,) * 3, (0.0,) * 3, (0.0, 0.2, 0.4), (0.0,) * 3).charge(0.55, 1.0)


def test_load_deck_describes_the_new_gate_node():
    design = load_design(DESIGN)
    text = kick.load_deck(design, [0.6, 1.0], [0.0, 0.4], 0.8)
    lines = text.splitlines()
    print("\n".join(line for line in lines if not line.startswith(("let", "print"))))

    # the input device held where one tail's mirrored current puts it
    assert "ibias vdd bias dc 10u" in lines
    assert "xbias bias bias 0 0 sg13_lv_nmos w=8u l=1u ng=4" in lines
    assert "xtail top_source bias 0 0 sg13_lv_nmos w=8u l=1u ng=4" in lines
    assert "xconducting top_drain top top_source 0 sg13_lv_nmos w=6u l=0.5u ng=2" in lines
    assert "xload vdd top_drain 0 rppd w=0.5u l=38u" in lines
    assert "vin1 in1 0 dc 0.400000 ac 1" in lines
    assert "xinput1 held_drain in1 held_source 0 sg13_lv_nmos w=6u l=0.5u ng=2" in lines

    # the four switches off, each pmos with its bulk on the node, and the node's well
    assert "xswap_a1_direct_p_0 s0 vdd g0 g0 sg13_lv_pmos w=8u l=0.13u ng=4" in lines
    assert "xswap_a1_cross_p_0 s0 vdd g0 g0 sg13_lv_pmos w=8u l=0.13u ng=4" in lines
    assert "xswap_a1_cross_n_1 s1 lo g1 0 sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    well = next(well for well in wells.estimate(design.sizes) if well.node == "ga1")
    assert f"xwell1 g1 0 ddnwpsub w={well.w_um:g}u l={well.l_um:g}u" in lines
    assert len([line for line in lines if line.startswith("xwell")]) == 2


@pytest.mark.parametrize("name", [
    "pre_a1", "swap_a1_cross_p", "tail_a", "load_n",
    "swap_b2_cross_p",
])
def test_gate_load_refuses_a_missing_device(name):
    design = load_design(DESIGN)
    sizes = {key: size for key, size in design.sizes.items() if key != name}
    with pytest.raises(kick.KickError, match=f"no device '{name}'"):
        kick.load_deck(dataclasses.replace(design, sizes=sizes),
                       [0.6, 1.0], [0.0, 0.4], 0.8)


def test_gate_load_refuses_an_empty_range(tmp_path):
    with pytest.raises(kick.KickError, match="not 0.900 V to 0.700 V"):
        gate_capacitance(DESIGN, tmp_path / "ac", 0.9, 0.7)


@pytest.mark.slow
def test_gate_load_from_the_kit_models(tmp_path):
    load = gate_capacitance(DESIGN, tmp_path / "ac", VREFN, VREFP)
    print(f"switches and well {load.node * 1e15:.2f} fF, injection {load.injection * 1e15:.2f} fF, "
          f"input device {load.inputs[0] * 1e15:.2f} fF conducting, {load.inputs[-1] * 1e15:.2f} fF "
          f"0.4 V below, mean {load.input * 1e15:.2f} fF")
    # Oxide of 2.24 nm (nmos) and 1.97 nm (pmos): pre_a1 holds 46 fF over 6 um by 0.5 um, each 8 um
    # swapper pmos 18 fF. The input device conducts in moderate inversion, between a quarter and
    # two thirds of its oxide, and falls to its overlaps and depletion as it turns off. The two off
    # pmos sit in accumulation on the node's well, each at most its oxide, and the well adds a few fF.
    assert 11e-15 < load.inputs[0] < 31e-15
    assert 2e-15 < load.inputs[-1] < 0.75 * load.inputs[0]
    assert 10e-15 < load.node < 45e-15
    # half the channels of the two direct switches, at most half of 18 fF and 2 fF of oxide
    assert 0 < load.injection < 10e-15


def test_garbled_load_log_fails(tmp_path):
    log = tmp_path / "run.txt"
    log.write_text("node0 = 3.1e-14\nnode1 = nan\n")
    with pytest.raises(kick.KickError, match="node1 is nan F"):
        kick._values(log, ["node0", "node1"])
    with pytest.raises(kick.KickError, match="no value of node2"):
        kick._values(log, ["node2"])


# run the bench
SLOW_CYCLES = 2
# measured over hand; a factor of 2 or a swapped sign falls outside
BAND = (0.75, 1.33)


@pytest.mark.slow
def test_toggle_charge_matches_hand_estimate(tmp_path):
    started = clock.time()

    # The hand load holds each gate node's well, which the schematic netlist leaves out, so the bench
    # runs on the schematic with the well diodes added.
    netlist = study.netlist(study.Variant("wells", ()), tmp_path / "flash_slice_wells.spice")
    folder = tmp_path / "bench"
    print(f"running the kickback bench for {SLOW_CYCLES} read edges in {folder}")
    try:
        spice.run_deck(deck(NOMINAL, SLOW_CYCLES), folder, netlist)
    except spice.RunError as error:
        pytest.fail(str(error))
    result = measure(folder, SLOW_CYCLES)
    print(f"ngspice and measurement took {clock.time() - started:.0f} s, kick_mv {result.kick_mv:.4f}")

    # hand estimate at the input each toggle saw
    settled = read_settled(folder / SETTLED)
    levels = [settled[tap_node("p", k)] for k in range(1, SLICES + 1)]
    inputs = [toggle.inputs["p"] for toggle in result.toggles]
    load = gate_capacitance(DESIGN, tmp_path / "ac", min(levels + inputs), max(levels + inputs))
    print(f"gate node {load.total * 1e15:.2f} fF: input device {load.input * 1e15:.2f} fF, switches and well "
          f"{load.node * 1e15:.2f} fF, channel injection {load.injection * 1e15:.2f} fF")
    hand = [hand_charge(load, toggle.inputs["p"], levels) for toggle in result.toggles]
    for toggle, estimate in zip(result.toggles, hand):
        print(f"toggle after {toggle.sign:+d} FS, vinp {toggle.inputs['p']:.4f} V: "
              f"{toggle.charge['p'] * 1e15:+.2f} fC into ladder p, hand {estimate * 1e15:+.2f} fC")

    # The window also holds charge that does not depend on the input, such as the swapper controls' own
    # edges coupling through every gate on a tap, so only the part that follows the input is compared.
    measured, common = result.split("p")
    estimate = sum(toggle.sign * value for toggle, value in zip(result.toggles, hand)) / len(hand)
    ratio = measured / estimate
    print(f"ladder p per toggle: {measured * 1e15:+.2f} fC with the input against {estimate * 1e15:+.2f} fC "
          f"by hand, ratio {ratio:.3f}; {common * 1e15:+.2f} fC common to both signs")
    assert {toggle.sign for toggle in result.toggles} == {1, -1}
    assert BAND[0] <= ratio <= BAND[1], f"measured {measured} C, hand {estimate} C, ratio {ratio:.3f}"
