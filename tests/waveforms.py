"""Synthetic waveform helpers shared by the bench tests."""

from pathlib import Path

import pytest

from athwartflash import spice

from athwartflash.benches.decision import EDGE, PERIOD

SUPPLY = 1.2


def clock_points(stop, supply=SUPPLY):
    """PWL points of the bench clock, low first and rising at every nominal edge, up to stop."""
    points = [(0.0, 0.0)]
    rise = PERIOD / 2
    while rise < stop:
        points += [(rise, 0.0), (rise + EDGE, supply), (rise + PERIOD / 2, supply), (rise + PERIOD / 2 + EDGE, 0.0)]
        rise += PERIOD
    return points


def edit_line(path, number, change):
    lines = Path(path).read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    Path(path).write_text("".join(lines))


def replace_field(column, text):
    def change(line):
        fields = line.split()
        fields[column] = text
        return " ".join(fields) + "\n"
    return change


def run_or_fail(text, folder, netlist, **options):
    """Log text of one ngspice run; the test fails on an ngspice error."""
    try:
        return spice.run_deck(text, folder, netlist, **options).read_text()
    except spice.RunError as error:
        pytest.fail(str(error))


def printed_or_fail(log, pattern, label):
    """The one number of an ngspice meas or print line; the test fails without exactly one finite value."""
    try:
        return spice.printed_number(log, pattern, label)
    except ValueError as error:
        pytest.fail(f"{error}:\n{log[-2000:]}")
