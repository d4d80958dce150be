"""Switch table checks."""

from pathlib import Path

import numpy
import pytest

from athwartflash.tables import switch
from athwartflash.tables.columns import TableError, grid

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "flash17.limits.toml"


def run_output(path, lines=None, header="v-sweep i(vhigh) i(vlow)", current=-1e-7):
    if lines is None:
        lines = [f"{vsig:.8e} {current:.8e} {current:.8e}" for vsig in grid(switch.START, switch.STOP, switch.STEP)]
    path.write_text("\n".join([header, *lines]) + "\n")
    return path


def table_file(path, rows):
    lines = ["corner,process,vdd,temp,vsig_v,r_on_ohm"]
    lines += [f"{corner},ss,1.08,-40,{vsig},{resistance}" for corner, vsig, resistance in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def small_table(resistances):
    vsig = numpy.linspace(switch.START, switch.STOP, len(resistances))
    return {"ss_cold": switch.Curve(switch.Corner("ss_cold", "ss", 1.08, -40.0), vsig, numpy.array(resistances))}


# run output
def test_run_output_gives_resistance(tmp_path):
    vsig, resistance = switch.read_sweep(run_output(tmp_path / "sweep.txt"))
    assert len(vsig) == 701
    assert resistance == pytest.approx(1e4)


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(TableError, match="no run output"):
        switch.read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("change, message", [
    (dict(header="v-sweep i(vhi) i(vlow)"), "no column i\\(vhigh\\)"),
    (dict(lines=["3.0e-01 -1e-7 garbled"]), "not a number"),
    (dict(lines=["3.0e-01 -1e-7 -1e-7", "3.1e-01 -1e-7 -1e-7"]), "sweep has 2 points"),
    (dict(current=1e-7), "no forward current"),
], ids=["column", "number", "points", "sign"])
def test_garbled_run_output_fails(tmp_path, change, message):
    with pytest.raises(TableError, match=message):
        switch.read_sweep(run_output(tmp_path / "sweep.txt", **change))


def test_leaking_terminal_fails(tmp_path):
    lines = [f"{vsig:.8e} -1.000e-07 -0.985e-07" for vsig in grid(switch.START, switch.STOP, switch.STEP)]
    with pytest.raises(TableError, match="differ by 1.5%"):
        switch.read_sweep(run_output(tmp_path / "sweep.txt", lines))


# corners
def test_corners_from_limits():
    found = switch.corners(LIMITS)
    assert list(found) == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
    assert found["ss_cold"] == switch.Corner("ss_cold", "ss", 1.08, -40.0)
    assert found["ff_hot"] == switch.Corner("ff_hot", "ff", 1.32, 125.0)


def test_limits_without_a_corner_fails(tmp_path):
    text = LIMITS.read_text().replace('name = "ff_cold"', 'name = "ff_cool"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(TableError, match="no \\[\\[corner\\]\\] named ff_cold"):
        switch.corners(tmp_path / "limits.toml")


def test_missing_limits_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        switch.corners(tmp_path / "limits.toml")


# table file
def test_table_round_trip(tmp_path):
    table = small_table([3e3, 9e4, 2e3])
    switch.write(table, tmp_path / "switch.csv")
    loaded = switch.load(tmp_path / "switch.csv")
    assert switch.r_on(loaded, "ss_cold", 0.65) == pytest.approx(9e4)
    assert loaded["ss_cold"].corner == table["ss_cold"].corner


@pytest.mark.parametrize("rows, message", [
    (None, "no switch table"),
    ([("ss_cold", 0.3, "")], "not a number"),
    ([("ss_cold", 0.3, "fast")], "not a number"),
    ([("ss_cold", 0.3, 2e3), ("ss_cold", 1.0, 0)], "not positive"),
    ([("ss_cold", 0.3, 2e3), ("ss_cold", 1.0, -5)], "not positive"),
    ([("ss_cold", 0.3, 2e3), ("ss_cold", 0.9, 3e3)], "runs from 0.3 to 0.9 V"),
], ids=["missing", "empty", "word", "zero", "negative", "short"])
def test_bad_table_fails(tmp_path, rows, message):
    path = tmp_path / "switch.csv"
    if rows is not None:
        table_file(path, rows)
    with pytest.raises(TableError, match=message):
        switch.load(path)


def test_table_without_column_fails(tmp_path):
    path = tmp_path / "switch.csv"
    path.write_text("corner,process,vdd,temp,vsig_v\nss_cold,ss,1.08,-40,0.3\n")
    with pytest.raises(TableError, match="no column r_on_ohm"):
        switch.load(path)


# look-ups
def test_r_on_at_the_ends():
    table = small_table([3e3, 9e4, 2e3])
    assert switch.r_on(table, "ss_cold", 0.3) == pytest.approx(3e3)
    assert switch.r_on(table, "ss_cold", 1.0) == pytest.approx(2e3)


@pytest.mark.parametrize("vsig", [0.299, 1.001])
def test_r_on_outside_the_range_fails(vsig):
    with pytest.raises(TableError, match="outside the table"):
        switch.r_on(small_table([3e3, 9e4, 2e3]), "ss_cold", vsig)


@pytest.mark.parametrize("resistances, expected", [
    ([9e4, 3e3, 2e3], (9e4, 0.3)),
    ([2e3, 3e3, 9e4], (9e4, 1.0)),
], ids=["peak first", "peak last"])
def test_worst_picks_the_largest(resistances, expected):
    assert switch.worst(small_table(resistances), "ss_cold") == pytest.approx(expected)


def test_unknown_corner_fails():
    table = small_table([3e3, 9e4, 2e3])
    with pytest.raises(TableError, match="no corner ss_hot"):
        switch.r_on(table, "ss_hot", 0.6)
    with pytest.raises(TableError, match="no corner ss_hot"):
        switch.worst(table, "ss_hot")


# cross-check limit
@pytest.mark.parametrize("forced, passes", [
    (1.0099e4, True), (0.9901e4, True), (1.0101e4, False), (0.9899e4, False), (2e4, False), (0.5e4, False),
])
def test_cross_check_limit(forced, passes):
    if passes:
        switch.compare(1e4, forced, "tt at 0.600 V")
    else:
        with pytest.raises(TableError, match="more than 1% apart"):
            switch.compare(1e4, forced, "tt at 0.600 V")


# simulation
@pytest.mark.slow
def test_tt_against_forced_current(tmp_path):
    corner = switch.corners(LIMITS)["tt"]
    print(f"switch: sweeping {corner.describe()} in {tmp_path}", flush=True)
    table = {"tt": switch.run_sweep(corner, tmp_path / "tt")}
    expected, forced = switch.cross_check(table, "tt", 0.6, tmp_path / "tt_check")
    print(f"switch: table {expected:.1f} ohm, forced current {forced:.1f} ohm", flush=True)
    assert forced == pytest.approx(expected, rel=switch.TOLERANCE)
