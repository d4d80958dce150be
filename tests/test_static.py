"""Static current bench tests."""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from athwartflash import spice

from athwartflash.benches.dut import BIAS_A
from athwartflash.benches.ladder import midpoint, thevenin
from athwartflash.benches.static import OVERDRIVE, SETTLE, StaticError, deck, main, read_current

CASES = Path(__file__).resolve().parent / "cases" / "static"
SUPPLY = 1.2
HAND_TOLERANCE = 0.15
RECOVERY = 10e-9
DELAY_LOW_V = 0.05


# read the log
def write_log(folder, *lines):
    log = folder / "run.txt"
    log.write_text("\n".join(["Circuit: * static current of flash_slice", "", *lines, ""]))
    return log


def measured(value):
    return f"slice_current       =  {value} from=  1.150000e-08 to=  1.200000e-08"


def test_current_read_from_an_ngspice_log(tmp_path):
    log = tmp_path / "run.txt"
    shutil.copy(CASES / "run.txt", log)
    print(f"read {read_current(log) * 1e6:.5f} uA from a log of ngspice")
    assert read_current(log) == pytest.approx(21.83701e-6, rel=1e-12)


def test_current_keeps_its_sign(tmp_path):
    assert read_current(write_log(tmp_path, "No. of Data Rows : 420", measured("2.181908e-05"))) \
        == pytest.approx(21.81908e-6, rel=1e-12)
    assert read_current(write_log(tmp_path, measured("-3.5e-06"))) == pytest.approx(-3.5e-6, rel=1e-12)


@pytest.mark.parametrize("lines, message", [
    (["Note: Simulation executed from .control section"], "expected one slice current, found 0"),
    ([measured("2.0e-05"), measured("2.1e-05")], "expected one slice current, found 2"),
    ([measured("2.0e-05x")], "slice current is '2.0e-05x'"),
    ([measured("failed")], "slice current is 'failed'"),
    ([measured("nan")], "slice current is nan"),
    ([measured("inf")], "slice current is inf"),
    (["i(vslice) = 2.0e-05"], "found 0"),
    (["  slice_current = 2.0e-05"], "found 0"),
], ids=["absent", "doubled", "word", "failed", "nan", "inf", "print", "indented"])
def test_bad_log_fails(tmp_path, lines, message):
    with pytest.raises(StaticError, match=re.escape(message)):
        read_current(write_log(tmp_path, *lines))


def test_missing_log_fails(tmp_path):
    with pytest.raises(StaticError, match="no log"):
        read_current(tmp_path / "run.txt")


# check the deck
def source_value(text, name):
    match = re.search(rf"^{name} \S+ 0 (\S+)$", text, re.MULTILINE)
    assert match, f"no {name} in the deck"
    return float(match.group(1))


def clock_points(text):
    match = re.search(r"^vclk clk 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert match, "no pwl clock in the deck"
    fields = match.group(1).replace("{vdd}", str(SUPPLY)).split()
    return [(float(fields[i].rstrip("n")) * 1e-9, float(fields[i + 1])) for i in range(0, len(fields), 2)]


def level_at(points, t):
    # a pwl source holds its last value to the end of the run
    return float(np.interp(t, *zip(*points)))


def test_clock_pulses_once_then_stays_low():
    points = clock_points(deck())
    print(f"clock points {points}")
    assert points[0] == (0.0, 0.0)
    for t, level in ((0.5e-9, 0.0), (0.55e-9, SUPPLY), (1.0e-9, SUPPLY), (1.5e-9, SUPPLY), (1.55e-9, 0.0)):
        assert level_at(points, t) == pytest.approx(level, abs=1e-9), f"clock at {t * 1e9:g} ns"
    rises = [a for a, b in zip(points, points[1:]) if b[1] > a[1]]
    assert len(rises) == 1, f"the clock rises {len(rises)} times"
    # the bias node and the delay node need most of 10 ns to recover from the pulse
    fall = max(t for t, level in points if level > 0)
    assert points[-1][1] == 0.0 and fall + RECOVERY <= SETTLE - 0.5e-9 + 1e-15


@pytest.mark.parametrize("slice_index, shift", [(1, 0.0), (12, 0.05)])
def test_input_just_above_the_threshold(slice_index, shift):
    text = deck(slice_index, shift=shift)
    print(f"slice {slice_index}, shift {shift:g} V: {[line for line in text.splitlines() if line.startswith('v')]}")
    vinp, vinn = source_value(text, "vinp"), source_value(text, "vinn")
    refp, refn = source_value(text, "vrefp"), source_value(text, "vrefn")
    assert refp == pytest.approx(thevenin("p", slice_index, shift=shift)[0], abs=1e-6)
    assert refn == pytest.approx(thevenin("n", slice_index, shift=shift)[0], abs=1e-6)
    assert (vinp - vinn) - (refp - refn) == pytest.approx(OVERDRIVE, abs=2e-6)
    assert OVERDRIVE == pytest.approx(10e-3)
    assert (vinp + vinn) / 2 == pytest.approx(midpoint(shift), abs=1e-6)


def test_deck_meters_the_slice_alone():
    lines = deck().splitlines()

    # the bias diode hangs on vdd, outside the meter
    assert "vslice vdd vdd_slice 0" in lines
    assert "xdut vinp vinn refp refn clk ri bias rq y vdd_slice vss flash_slice" in lines
    assert any(line.startswith("ibias vdd bias dc ") for line in lines)
    control = lines[lines.index(".control"):]
    print("\n".join(control))
    stop = f"{SETTLE * 1e9:g}n"
    assert control == [".control", "set num_threads=1", f"tran 10p {stop}",
                       f"meas tran slice_current avg i(vslice) from={(SETTLE - 0.5e-9) * 1e9:g}n to={stop}",
                       ".endc", ".end"]


def test_deck_takes_the_bias():
    assert "ibias vdd bias dc 25u" in deck(bias=25e-6).splitlines()


def test_command_prints_no_figure_on_failure(tmp_path, capsys):
    status = main(["--dir", str(tmp_path / "run"), "--netlist", str(tmp_path / "none.spice")])
    output = capsys.readouterr()
    print(output.err)
    assert status == 1 and "no netlist" in output.err
    assert "static_ua" not in output.out


# run the bench
@pytest.mark.slow
def test_static_current_is_both_tails(tmp_path, schematic_netlist):
    text = deck().replace(".endc", f"meas tran delay_level find v(xdut.delay) at={SETTLE * 1e9:g}n\n.endc", 1)
    print(f"running the static bench at tt in {tmp_path}", flush=True)
    try:
        log = spice.run_deck(text, tmp_path, schematic_netlist)
    except spice.RunError as error:
        pytest.fail(str(error))
    current = read_current(log)
    found = re.findall(r"^delay_level\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
    assert len(found) == 1, f"no delay level in {log}"
    delay = float(found[0])

    # Each tail mirrors the bench's current 1:1. The delay source conducts only while its drain
    # discharges, so with the clock low and the delay node at ground it adds nothing. At slice 1 the
    # tail of pair b sits 0.3 V higher on its drain than the diode and draws nearly a fifth more.
    assert abs(delay) < DELAY_LOW_V, f"delay node at {delay} V with the clock low"
    tails, delay_source = 2 * BIAS_A, 0.0
    hand = tails + delay_source
    print(f"slice current {current * 1e6:.3f} uA, hand {hand * 1e6:.1f} uA (tails {tails * 1e6:.1f} uA, "
          f"delay source {delay_source * 1e6:.1f} uA, delay node {delay * 1e3:.3f} mV), ratio {current / hand:.4f}")
    assert current > 0, f"slice current {current} A flows into the supply"
    assert abs(current / hand - 1) < HAND_TOLERANCE, f"slice current {current * 1e6:.3f} uA, hand {hand * 1e6:.1f} uA"
