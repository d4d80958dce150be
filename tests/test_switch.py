"""Switch table checks."""

import math
from pathlib import Path

import numpy
import pytest

from athwartflash.tables import switch
from athwartflash.tables.columns import TableError, grid

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "flash17.limits.toml"
HEADER = "v-sweep " + " ".join(name for circuit in switch.CIRCUITS for name in switch.currents(circuit))

# currents into and out of each circuit, A; ngspice prints them with the other sign
FLOWS = {"gate": (1e-7, 1e-7), "nmos": (0.6e-7, 0.6e-7), "pmos_vdd_well": (0.4e-7, 0.4e-7),
         "pmos_own_well": (0.5e-7, 0.5e-7)}


def run_output(path, lines=None, header=HEADER, flows=None):
    flows = {**FLOWS, **(flows or {})}
    if lines is None:
        values = " ".join(f"{-current:.8e}" for circuit in switch.CIRCUITS for current in flows[circuit])
        lines = [f"{vsig:.8e} {values}" for vsig in grid(switch.START, switch.STOP, switch.STEP)]
    path.write_text("\n".join([header, *lines]) + "\n")
    return path


def table_file(path, rows):
    lines = [",".join(switch.FIELDS)]
    lines += [f"{corner},ss,1.08,-40,{vsig},{resistance},2e3,3e3,2.5e3" for corner, vsig, resistance in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def small_table(resistances, halves=None):
    vsig = numpy.linspace(switch.START, switch.STOP, len(resistances))
    if halves is None:
        halves = {half: numpy.full(len(resistances), 1e9) for half in switch.HALVES}
    halves = {half: numpy.array(values, dtype=float) for half, values in halves.items()}
    corner = switch.Corner("ss_cold", "ss", 1.08, -40.0)
    return {"ss_cold": switch.Curve(corner, vsig, numpy.array(resistances, dtype=float), halves)}


# halves at 0.3, 0.65 and 1.0 V, and the gate they make
NMOS = [1e3, 1e4, 1e6]
PMOS = [1e6, 2e4, 2e3]
OWN_WELL = [5e5, 8e3, 1.8e3]


def halves_table(nmos=NMOS, pmos=PMOS, own_well=OWN_WELL, gate_scale=1.0):
    gate = [gate_scale / (1 / n + 1 / p) for n, p in zip(NMOS, PMOS)]
    return small_table(gate, {"nmos": nmos, "pmos_vdd_well": pmos, "pmos_own_well": own_well})


# run output
def test_run_output_gives_resistance(tmp_path):
    vsig, resistances = switch.read_sweep(run_output(tmp_path / "sweep.txt"))
    assert len(vsig) == 701
    assert resistances["gate"] == pytest.approx(1e4)
    assert resistances["nmos"] == pytest.approx(1e-3 / 0.6e-7)
    assert resistances["pmos_vdd_well"] == pytest.approx(1e-3 / 0.4e-7)
    assert resistances["pmos_own_well"] == pytest.approx(1e-3 / 0.5e-7)


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(TableError, match="no run output"):
        switch.read_sweep(tmp_path / "sweep.txt")


def test_sweep_deck_ties_the_own_well_to_the_node_side():
    deck = switch.sweep_deck(switch.corners(LIMITS)["tt"])
    print(deck)
    assert "xp_pmos_own_well a_pmos_own_well 0 b_pmos_own_well b_pmos_own_well sg13_lv_pmos" in deck
    assert "xp_pmos_vdd_well a_pmos_vdd_well 0 b_pmos_vdd_well vdd sg13_lv_pmos" in deck
    assert deck.count("sg13_lv_nmos") == 2 and deck.count("sg13_lv_pmos") == 3


@pytest.mark.parametrize("change, message", [
    (dict(header=HEADER.replace("i(vhigh_gate)", "i(vhi_gate)")), "no column i\\(vhigh_gate\\)"),
    (dict(header=HEADER.replace("i(vlow_pmos_own_well)", "i(vlow_own)")), "no column i\\(vlow_pmos_own_well\\)"),
    (dict(lines=["3.0e-01 " + " ".join(["-1e-7"] * 7) + " garbled"]), "not a number"),
    (dict(lines=["3.0e-01 " + " ".join(["-1e-7"] * 8), "3.1e-01 " + " ".join(["-1e-7"] * 8)]), "sweep has 2 points"),
    (dict(flows={"gate": (-1e-7, -1e-7)}), "the gate carries no forward current"),
    (dict(flows={"nmos": (-1e-12, -1e-12)}), "the nmos half carries no forward current"),
], ids=["column", "half column", "number", "points", "sign", "half sign"])
def test_garbled_run_output_fails(tmp_path, change, message):
    with pytest.raises(TableError, match=message):
        switch.read_sweep(run_output(tmp_path / "sweep.txt", **change))


def test_leaking_terminal_fails(tmp_path):
    with pytest.raises(TableError, match="differ by 1.5%"):
        switch.read_sweep(run_output(tmp_path / "sweep.txt", flows={"gate": (1e-7, 0.985e-7)}))


@pytest.mark.parametrize("leak, passes", [(0.99e-9, True), (1.01e-9, False)])
def test_half_leak_is_held_against_the_gate(tmp_path, leak, passes):
    path = run_output(tmp_path / "sweep.txt", flows={"nmos": (0.5e-7 + leak / 2, 0.5e-7 - leak / 2)})
    if passes:
        switch.read_sweep(path)
    else:
        with pytest.raises(TableError, match="nmos half differ by 1.0% of the gate's current"):
            switch.read_sweep(path)


def test_off_half_may_leak_more_than_it_conducts(tmp_path):
    path = run_output(tmp_path / "sweep.txt", flows={"pmos_vdd_well": (1e-12 + 0.25e-9, 1e-12 - 0.25e-9)})
    _, resistances = switch.read_sweep(path)
    assert resistances["pmos_vdd_well"] == pytest.approx(1e9)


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
    table = halves_table()
    switch.write(table, tmp_path / "switch.csv")
    loaded = switch.load(tmp_path / "switch.csv")
    assert switch.r_on(loaded, "ss_cold", 0.65) == pytest.approx(table["ss_cold"].r_on[1])
    assert switch.r_half(loaded, "ss_cold", 0.65, "pmos_own_well") == pytest.approx(8e3)
    assert loaded["ss_cold"].corner == table["ss_cold"].corner


@pytest.mark.parametrize("rows, message", [
    (None, "no switch table"),
    ([("ss_cold", 0.3, "")], "not a number"),
    ([("ss_cold", 0.3, "fast")], "not a number"),
    ([("ss_cold", 0.3, 2e3), ("ss_cold", 1.0, 0)], "r_on_ohm 0 ohm is not positive"),
    ([("ss_cold", 0.3, 2e3), ("ss_cold", 1.0, -5)], "r_on_ohm -5 ohm is not positive"),
    ([("ss_cold", 0.3, 2e3), ("ss_cold", 0.9, 3e3)], "runs from 0.3 to 0.9 V"),
    ([("ss_cold", 0.299, 2e3), ("ss_cold", 1.0, 3e3)], "runs from 0.299 to 1 V"),
    ([("ss_cold", 0.3, 2e3), ("ss_cold", 1.001, 3e3)], "runs from 0.3 to 1.001 V"),
    ([("ss_cold", 0.3, 2e3), ("ss_cold", 0.6, 3e3), ("ss_cold", 0.6, 3e3), ("ss_cold", 1.0, 2e3)], "do not rise"),
    ([("ss_cold", 0.3, 2e3), ("ss_cold", 0.7, 3e3), ("ss_cold", 0.6, 3e3), ("ss_cold", 1.0, 2e3)], "do not rise"),
], ids=["missing", "empty", "word", "zero", "negative", "short", "low start", "high stop", "repeated", "falling"])
def test_bad_table_fails(tmp_path, rows, message):
    path = tmp_path / "switch.csv"
    if rows is not None:
        table_file(path, rows)
    with pytest.raises(TableError, match=message):
        switch.load(path)


@pytest.mark.parametrize("column", switch.COLUMNS.values())
def test_table_without_column_fails(tmp_path, column):
    path = table_file(tmp_path / "switch.csv", [("ss_cold", 0.3, 2e3), ("ss_cold", 1.0, 3e3)])
    lines = [line.split(",") for line in path.read_text().splitlines()]
    index = lines[0].index(column)
    path.write_text("\n".join(",".join(fields[:index] + fields[index + 1:]) for fields in lines) + "\n")
    with pytest.raises(TableError, match=f"no column {column}"):
        switch.load(path)


@pytest.mark.parametrize("column", list(switch.COLUMNS.values())[1:])
def test_table_with_a_bad_half_fails(tmp_path, column):
    path = table_file(tmp_path / "switch.csv", [("ss_cold", 0.3, 2e3), ("ss_cold", 1.0, 3e3)])
    lines = [line.split(",") for line in path.read_text().splitlines()]
    lines[2][lines[0].index(column)] = "-1"
    path.write_text("\n".join(",".join(fields) for fields in lines) + "\n")
    with pytest.raises(TableError, match=f"{column} -1 ohm is not positive"):
        switch.load(path)


# look-ups
def test_r_on_at_the_ends():
    table = small_table([3e3, 9e4, 2e3])
    assert switch.r_on(table, "ss_cold", 0.3) == pytest.approx(3e3)
    assert switch.r_on(table, "ss_cold", 1.0) == pytest.approx(2e3)


@pytest.mark.parametrize("vsig", [0.299, 1.001])
def test_r_on_outside_the_range_fails(vsig):
    table = halves_table()
    with pytest.raises(TableError, match="outside the table"):
        switch.r_on(table, "ss_cold", vsig)
    with pytest.raises(TableError, match="outside the table"):
        switch.r_half(table, "ss_cold", vsig, "nmos")
    with pytest.raises(TableError, match="outside the table"):
        switch.conductance(table, "ss_cold", vsig, 1.0, 8.0, own_well=True)


def test_r_half_at_the_ends():
    table = halves_table()
    assert switch.r_half(table, "ss_cold", 0.3, "nmos") == pytest.approx(1e3)
    assert switch.r_half(table, "ss_cold", 1.0, "pmos_vdd_well") == pytest.approx(2e3)
    with pytest.raises(TableError, match="unknown switch half 'pmos'"):
        switch.r_half(table, "ss_cold", 0.6, "pmos")


@pytest.mark.parametrize("own_well, pmos", [(False, 2e4), (True, 8e3)])
def test_conductance_adds_the_halves(own_well, pmos):
    table = halves_table()
    expected = 1 / 1e4 + 8 / pmos
    assert switch.conductance(table, "ss_cold", 0.65, 1.0, 8.0, own_well=own_well) == pytest.approx(expected)
    assert switch.conductance(table, "ss_cold", 0.65, 2, 0, own_well=own_well) == pytest.approx(2 / 1e4)
    assert switch.conductance(table, "ss_cold", 0.65, 0.0, 8.0, own_well=own_well) == pytest.approx(8 / pmos)


@pytest.mark.parametrize("nmos_um, pmos_um, message", [
    (-0.001, 8.0, "nmos width -0.001 um is not a width"),
    (1.0, math.nan, "pmos width nan um is not a width"),
    (True, 8.0, "nmos width True um is not a width"),
    (1.0, "8", "pmos width '8' um is not a width"),
    (0.0, 0.0, "needs a nmos or a pmos"),
])
def test_conductance_refuses_bad_widths(nmos_um, pmos_um, message):
    with pytest.raises(TableError, match=message):
        switch.conductance(halves_table(), "ss_cold", 0.65, nmos_um, pmos_um)


@pytest.mark.parametrize("resistances, expected", [
    ([9e4, 3e3, 2e3], (9e4, 0.3)),
    ([2e3, 3e3, 9e4], (9e4, 1.0)),
], ids=["peak first", "peak last"])
def test_worst_picks_the_largest(resistances, expected):
    assert switch.worst(small_table(resistances), "ss_cold") == pytest.approx(expected)


def test_unknown_corner_fails():
    table = halves_table()
    with pytest.raises(TableError, match="no corner ss_hot"):
        switch.r_on(table, "ss_hot", 0.6)
    with pytest.raises(TableError, match="no corner ss_hot"):
        switch.worst(table, "ss_hot")
    with pytest.raises(TableError, match="no corner ss_hot"):
        switch.conductance(table, "ss_hot", 0.6, 1.0, 8.0)


# halves against the gate
def test_halves_add_up_to_the_gate():
    assert switch.check_halves(halves_table(), "ss_cold", 0.65) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("gate_scale, passes", [
    (1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False),
], ids=["inside high", "inside low", "past high", "past low"])
def test_halves_limit(gate_scale, passes):
    table = halves_table(gate_scale=gate_scale)
    if passes:
        switch.check_halves(table, "ss_cold", 0.65)
    else:
        with pytest.raises(TableError, match="more than 1% apart"):
            switch.check_halves(table, "ss_cold", 0.65)


@pytest.mark.parametrize("change, message", [
    (dict(nmos=[2 * value for value in NMOS], pmos=[2 * value for value in PMOS]), "more than 1% apart"),
    (dict(nmos=[value / 2 for value in NMOS], pmos=[value / 2 for value in PMOS]), "more than 1% apart"),
    (dict(pmos=OWN_WELL, own_well=PMOS), "more than 1% apart"),
    (dict(nmos=PMOS, pmos=NMOS), "the wrong way round"),
], ids=["halves doubled", "halves halved", "wells swapped", "nmos and pmos swapped"])
def test_wrong_halves_fail(change, message):
    with pytest.raises(TableError, match=message):
        switch.check_halves(halves_table(**change), "ss_cold", 0.65)


@pytest.mark.parametrize("own_well, passes", [(1.99e4, True), (2.01e4, False)], ids=["own better", "vdd better"])
def test_own_well_must_conduct_better(own_well, passes):
    table = halves_table(own_well=[5e5, own_well, 1.8e3])
    if passes:
        switch.check_halves(table, "ss_cold", 0.65)
    else:
        with pytest.raises(TableError, match="not less than 20000 ohm with its bulk at vdd"):
            switch.check_halves(table, "ss_cold", 0.65)


# cross-check decks and limit
def test_check_deck_of_the_own_well_half():
    deck = switch.check_deck(switch.corners(LIMITS)["ss_cold"], 0.552, 2e-8, "pmos_own_well")
    print(deck)
    assert deck.splitlines()[0].startswith("* pmos half in its own well forced-current check at ss_cold")
    assert "xp b 0 a b sg13_lv_pmos" in deck and "sg13_lv_nmos" not in deck
    with pytest.raises(TableError, match="unknown switch circuit 'pmos'"):
        switch.check_deck(switch.corners(LIMITS)["ss_cold"], 0.552, 2e-8, "pmos")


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
@pytest.fixture(scope="module")
def tt_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    corner = switch.corners(LIMITS)["tt"]
    print(f"switch: sweeping {corner.describe()} in {folder}", flush=True)
    return {"tt": switch.run_sweep(corner, folder / "tt")}, folder


@pytest.mark.slow
def test_tt_against_forced_current(tt_table):
    table, folder = tt_table
    for circuit, vsig in (("gate", 0.6), ("pmos_own_well", switch.worst(table, "tt")[1])):
        expected, forced = switch.cross_check(table, "tt", vsig, folder / f"{circuit}_check", circuit)
        print(f"switch: {circuit} at {vsig:.3f} V, table {expected:.1f} ohm, forced current {forced:.1f} ohm",
              flush=True)
        assert forced == pytest.approx(expected, rel=switch.TOLERANCE)


@pytest.mark.slow
def test_tt_halves_add_up_to_the_gate(tt_table):
    table, _ = tt_table
    difference = switch.check_halves(table, "tt", 0.6)
    print(f"switch: halves at 0.600 V differ from the gate by {difference:.1e}", flush=True)
    assert abs(difference) <= switch.TOLERANCE


@pytest.mark.slow
@pytest.mark.parametrize("vsig", [0.4, 0.5])
def test_tt_own_well_conducts_better_where_both_are_weak(tt_table, vsig):
    table, _ = tt_table
    own, shared = (switch.r_half(table, "tt", vsig, half) for half in ("pmos_own_well", "pmos_vdd_well"))
    gate = switch.r_on(table, "tt", vsig)
    print(f"switch: at {vsig:.3f} V own well {own:.0f} ohm, vdd well {shared:.0f} ohm, gate {gate:.0f} ohm", flush=True)
    assert own < shared and own > 4 * gate
