"""rppd and n-well table tests."""

import copy
import json
import math
from pathlib import Path

import numpy
import pytest

from athwartflash.compiler.netlist import rppd_leg
from athwartflash.kit import KitError
from athwartflash.tables import passive
from athwartflash.tables.columns import TableError
from athwartflash.tables.lookup import OutsideTable

CASES = Path(__file__).resolve().parent / "cases" / "tables"


@pytest.fixture(scope="module")
def rppd():
    return passive.load_rppd(CASES / passive.RPPD_TABLE)


@pytest.fixture(scope="module")
def well():
    return passive.load_well(CASES / passive.WELL_TABLE)


@pytest.fixture(scope="module")
def kit():
    return passive.kit_parameters()


def raw(name):
    return json.loads((CASES / name).read_text())


# fits on made-up sizes
def made_up_resistances(sheet=250.0, head=30.0, gain=0.02, sizes=passive.RESISTOR_SIZES):
    return [sheet * l / (w + gain) + 2 * head / w for w, l in sizes]


def test_resistance_fit_recovers_its_parameters():
    result = passive.fit_resistance(passive.RESISTOR_SIZES, made_up_resistances())
    print(result)
    assert result["sheet_ohm"] == pytest.approx(250.0, rel=1e-6)
    assert result["head_ohm_um"] == pytest.approx(30.0, rel=1e-5)
    assert result["width_gain_um"] == pytest.approx(0.02, abs=1e-7)
    assert result["resistance_residual_pct"] < 1e-5


def test_capacitance_fit_recovers_its_parameters():
    sizes = passive.RESISTOR_SIZES
    values = [80e-18 * w * (l + 1.2) / 2 + 30e-18 * (l + 1.2 + w) for w, l in sizes]
    result = passive.fit_capacitance(sizes, values)
    print(result)
    assert result["c_area_f_um2"] == pytest.approx(80e-18, rel=1e-6)
    assert result["c_edge_f_um"] == pytest.approx(30e-18, rel=1e-6)
    assert result["head_length_um"] == pytest.approx(1.2, abs=1e-6)


def test_well_fit_recovers_its_parts():
    values = [50e-18 * w * l + 400e-18 * 2 * (w + l) + 4e-15 for w, l in passive.WELL_SIZES]
    area, edge, corner, residual = passive.fit_well(passive.WELL_SIZES, values)
    assert (area, edge, corner) == pytest.approx((50e-18, 400e-18, 4e-15), rel=1e-9)
    assert residual < 1e-9


@pytest.mark.parametrize("gain", [0.11, -0.11], ids=["past_high", "past_low"])
def test_resistance_fit_refuses_a_gain_past_its_range(gain):
    with pytest.raises(TableError, match="at its bound"):
        passive.fit_resistance(passive.RESISTOR_SIZES, made_up_resistances(gain=gain))


@pytest.mark.parametrize("sizes, values, message", [
    (((0.5, 4.0), (1.0, 8.0)), [1.0, 2.0], "three sizes or more"),
    (((0.5, 4.0), (0.5, 8.0), (0.5, 16.0)), [1.0, 2.0, 4.0], "two widths or more"),
    (((0.5, 4.0), (1.0, 8.0), (2.0, 16.0)), [1.0, -2.0, 4.0], "not a positive number"),
    (((0.5, 4.0), (1.0, 8.0), (2.0, 16.0)), [1.0, float("nan"), 4.0], "not a positive number"),
], ids=["two_sizes", "one_width", "negative", "nan"])
def test_resistance_fit_refuses_bad_input(sizes, values, message):
    with pytest.raises(TableError, match=message):
        passive.fit_resistance(sizes, values)


@pytest.mark.parametrize("centre", [-0.03, 0.045], ids=["least_left", "least_right"])
def test_minimize_takes_the_least(centre):
    assert passive.minimize(lambda value: (value - centre) ** 2, -0.1, 0.1) == pytest.approx(centre, abs=1e-9)


# mismatch
def copies_file(path, values):
    names = [f"v(r{n})" for n in range(len(values))]
    row = " ".join(f"{value:.8e}" for value in [values[0], *values])
    path.write_text(" r0 " + " ".join(names) + "\n " + row + "\n")
    return path


def test_copy_spread(tmp_path):
    mean, sigma = passive.copy_spread(copies_file(tmp_path / "c.txt", [0.99e-2, 1.01e-2]), 2)
    assert mean == pytest.approx(1e4)
    assert sigma == pytest.approx(100 * math.sqrt(2) * 1e-4 / 1e-2)


@pytest.mark.parametrize("values, message", [
    ([1e-2, 1e-2], "do not vary"),
    ([1e-2, -1e-2], "no positive resistance"),
], ids=["identical", "negative"])
def test_copy_spread_refuses_bad_copies(tmp_path, values, message):
    with pytest.raises(TableError, match=message):
        passive.copy_spread(copies_file(tmp_path / "c.txt", values), 2)


def test_copy_spread_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(TableError, match="no run output"):
        passive.copy_spread(tmp_path / "absent.txt", 2)
    path = copies_file(tmp_path / "c.txt", [1e-2, 1.1e-2])
    path.write_text(path.read_text().replace("1.10000000e-02", "1.1e-02x"))
    with pytest.raises(TableError, match="not a number"):
        passive.copy_spread(path, 2)
    with pytest.raises(TableError, match=r"no column v\(r2\)"):
        passive.copy_spread(copies_file(tmp_path / "d.txt", [1e-2, 1.1e-2]), 3)


def test_mismatch_seeds_are_fixed():
    assert [passive.seed_of(w, l) for w, l in passive.MISMATCH_SIZES] == [301, 302, 303]
    with pytest.raises(TableError, match="not one of the mismatch sizes"):
        passive.seed_of(0.5, 9.0)
    with pytest.raises(TableError, match="at least 2"):
        passive.run_mismatch(0.5, 8.0, 1, 301, "unused")


def mismatch_entry(sizes, a_r):
    return {"a_r_pct_um": a_r, "sizes": [{"w_um": w, "l_um": l, "sigma_pct": sigma} for w, l, sigma in sizes]}


@pytest.mark.parametrize("order", ["small_first", "small_last"])
def test_one_size_check_takes_the_smallest(order):
    small, large = (0.5, 8.0, 1.0), (1.0, 32.0, 0.25)
    sizes = [small, large] if order == "small_first" else [large, small]
    row = passive.one_size_check(mismatch_entry(sizes, 2.0))
    print(row)
    assert row["size"] == "w0.5 l8" and row["ratio"] == pytest.approx(1.0) and row["pass"]


@pytest.mark.parametrize("scale, passes", [
    (1.109, True), (1.111, False), (0.891, True), (0.889, False), (math.sqrt(2), False), (1 / math.sqrt(2), False),
], ids=["inside_high", "past_high", "inside_low", "past_low", "root_two", "root_half"])
def test_one_size_check_limit(scale, passes):
    assert passive.one_size_check(mismatch_entry([(1.0, 4.0, 1.0)], 2.0 * scale))["pass"] is passes


def test_one_size_check_needs_sizes():
    with pytest.raises(TableError, match="no sizes"):
        passive.one_size_check(mismatch_entry([], 2.0))


# lookups in the committed tables
def test_folded_load_model_length():
    length = passive.model_length(0.5, rppd_leg(0.5, 38.0))
    assert length == pytest.approx(4 * 8.95 + 3 * (2 * 0.506 / 1.85 + 0.18), rel=1e-12)
    assert abs(length - 38.0) < 0.05


@pytest.mark.parametrize("arguments, message", [
    (("typ", 27, 0.4999, 10), "width 0.4999 um is outside"),
    (("typ", 27, 2.0001, 10), "width 2.0001 um is outside"),
    (("typ", 27, 1.0, 3.9999), "length 3.9999 um is outside"),
    (("typ", 27, 1.0, 100.0001), "length 100.0001 um is outside"),
    (("tt", 27, 1.0, 10), "corner 'tt' is not in the table"),
    (("typ", 85, 1.0, 10), "temperature 85 C is not in the table"),
    (("typ", "27", 1.0, 10), "temperature '27' is not in the table"),
    (("typ", 27, None, 10), "width None is outside"),
], ids=["narrow", "wide", "short", "long", "corner", "temp", "temp_text", "no_width"])
def test_rppd_lookup_just_outside_is_refused(rppd, arguments, message):
    for function in (passive.resistance, passive.capacitance):
        with pytest.raises(OutsideTable, match=message):
            function(rppd, *arguments)


def test_rppd_lookup_at_its_limits(rppd):
    for w, l in ((0.5, 4.0), (2.0, 100.0)):
        assert passive.resistance(rppd, "wcs", -40, w, l) > 0
        assert passive.capacitance(rppd, "bcs", 125, w, l) > 0


@pytest.mark.parametrize("w, l, message", [
    (0.4999, 32, "width 0.4999 um"), (1.0001, 32, "width 1.0001 um"),
    (0.5, 7.9999, "length 7.9999 um"), (0.5, 100.0001, "length 100.0001 um"),
], ids=["narrow", "wide", "short", "long"])
def test_sigma_just_outside_is_refused(rppd, w, l, message):
    with pytest.raises(OutsideTable, match=message):
        passive.sigma_relative(rppd, w, l)


def test_sigma_follows_the_area(rppd):
    assert passive.sigma_relative(rppd, 0.5, 8.0) == pytest.approx(2 * passive.sigma_relative(rppd, 1.0, 16.0))


@pytest.mark.parametrize("arguments, error, message", [
    (("tt", 27, 28, 22, 0.2999), OutsideTable, "reverse bias 0.2999 V is outside"),
    (("tt", 27, 28, 22, 1.2001), OutsideTable, "reverse bias 1.2001 V is outside"),
    (("sf", 27, 28, 22, 0.6), OutsideTable, "corner 'sf' is not in the table"),
    (("tt", 0, 28, 22, 0.6), OutsideTable, "temperature 0 C is not in the table"),
    (("tt", 27, 0, 22, 0.6), TableError, "area 0 is not a positive number"),
    (("tt", 27, 28, -1, 0.6), TableError, "perimeter -1 is not a positive number"),
], ids=["low", "high", "corner", "temp", "no_area", "negative_perimeter"])
def test_well_lookup_just_outside_is_refused(well, arguments, error, message):
    with pytest.raises(error, match=message):
        passive.well_capacitance(well, *arguments)


def test_well_lookup_between_biases_lies_between(well):
    low, high = (passive.well_capacitance(well, "ff", -40, 28, 22, v) for v in (0.6, 0.65))
    middle = passive.well_capacitance(well, "ff", -40, 28, 22, 0.625)
    assert high < middle < low and middle == pytest.approx((low + high) / 2, rel=1e-12)


# hand calculations from the kit's libraries
def test_rppd_table_against_the_kit(rppd, kit):
    for corner, sheet in kit["rsh_ohm"].items():
        for temp in passive.TEMPS:
            point = rppd["lookup"][corner, temp]
            rise = temp - 27
            print(corner, temp, point["sheet_ohm"], point["head_ohm_um"])
            by_hand = sheet * (1 + kit["tc1"] * rise + kit["tc2"] * rise ** 2)
            assert point["sheet_ohm"] == pytest.approx(by_hand, rel=1e-4)
            assert point["width_gain_um"] == pytest.approx(0.012, abs=1e-5)
            assert point["c_area_f_um2"] == pytest.approx(kit["cax"], rel=1e-4)
            assert point["c_edge_f_um"] == pytest.approx(kit["cpx"], rel=1e-4)
            assert point["head_length_um"] == pytest.approx(kit["lhead"] * 1e6, rel=1e-4)
        assert rppd["lookup"][corner, 27.0]["head_ohm_um"] == pytest.approx(kit["rzspec"] * 1e6, rel=1e-4)


def test_preamplifier_load_by_hand(rppd, kit):
    w, l = 0.5, 38.0
    by_hand = kit["rsh_ohm"]["typ"] * l / (w + 0.012) + 2 * kit["rzspec"] * 1e6 / w
    assert passive.resistance(rppd, "typ", 27, w, l) == pytest.approx(by_hand, rel=1e-4)
    length = l + kit["lhead"] * 1e6
    by_hand = kit["cax"] * w * length / 2 + kit["cpx"] * (length + w)
    assert passive.capacitance(rppd, "typ", 27, w, l) == pytest.approx(by_hand, rel=1e-4)


def test_well_area_by_hand(well, kit):
    index = list(well["v_reverse"]).index(0.6)
    by_hand = kit["cj"] / (1 + 0.6 / kit["vj"]) ** kit["mj"]
    assert well["lookup"]["tt", 27.0]["c_area_f_um2"][index] == pytest.approx(by_hand, rel=1e-3)


def test_mismatch_by_hand(rppd, kit):
    """Each size's sigma against the kit's sheet, width and length spreads, within 15 %."""
    for size in rppd["mismatch"]["sizes"]:
        by_hand = passive.hand_sigma(kit, size["w_um"], size["l_um"])
        print(size["w_um"], size["l_um"], size["sigma_pct"], by_hand)
        assert size["sigma_pct"] == pytest.approx(by_hand, rel=0.15)


def test_kit_parameters_need_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        passive.kit_parameters()
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        passive.kit_parameters("nokit")


def test_kit_section_refuses_a_garbled_library(tmp_path):
    path = tmp_path / "cornerRES.lib"
    path.write_text(".LIB res_typ\n.param rsh_rppd = oops\n.ENDL res_typ\n")
    section = passive.kit_section(path, r"\.lib\s+res_typ", r"\.endl")
    with pytest.raises(TableError, match="no rsh_rppd"):
        passive.kit_value(section, "rsh_rppd", "res_typ")
    with pytest.raises(TableError, match="no section"):
        passive.kit_section(path, r"\.lib\s+res_wcs", r"\.endl")
    with pytest.raises(TableError, match="cannot read"):
        passive.kit_section(tmp_path / "absent.lib", "a", "b")


# reading the tables
def written(tmp_path, data):
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    return path


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(TableError, match="no rppd table"):
        passive.load_rppd(tmp_path / "rppd.json")
    with pytest.raises(TableError, match="no n-well table"):
        passive.load_well(tmp_path / "nwell.json")
    (tmp_path / "garbled.json").write_text('{"points": [\n')
    with pytest.raises(TableError, match="not JSON"):
        passive.load_rppd(tmp_path / "garbled.json")
    with pytest.raises(TableError, match="expected an object"):
        passive.load_well(written(tmp_path, [1, 2]))


def changed_rppd(change):
    data = copy.deepcopy(raw(passive.RPPD_TABLE))
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda data: data["points"][4].update(sheet_ohm=float("nan")), "wcs 27 C sheet_ohm is nan"),
    (lambda data: data["points"][0].update(head_ohm_um="35"), "head_ohm_um is '35'"),
    (lambda data: data["points"][8].update(c_edge_f_um=0.0), "c_edge_f_um is 0.0, not positive"),
    (lambda data: data["points"][2].pop("width_gain_um"), "has no width_gain_um"),
    (lambda data: data["points"].pop(3), "no point for wcs -40 C"),
    (lambda data: data["points"].append(data["points"][0]), "typ at -40 C twice"),
    (lambda data: data["mismatch"].update(a_r_pct_um=-1.0), "a_r_pct_um is -1.0"),
    (lambda data: data["mismatch"]["sizes"][1].update(sigma_pct=float("inf")), "sigma_pct is inf"),
    (lambda data: data.pop("mismatch"), "has no mismatch"),
    (lambda data: data.update(sizes=data["sizes"][:2]), "3 sizes or more"),
], ids=["nan", "string", "zero", "missing_key", "missing_point", "twice", "negative_a_r", "infinite_sigma",
        "no_mismatch", "two_sizes"])
def test_garbled_rppd_table_fails(tmp_path, change, message):
    with pytest.raises(TableError, match=message):
        passive.load_rppd(written(tmp_path, changed_rppd(change)))


def changed_well(change):
    data = copy.deepcopy(raw(passive.WELL_TABLE))
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda data: data["points"][0]["c_area_f_um2"].pop(), "needs 19 values"),
    (lambda data: data["points"][1]["c_corner_f"].__setitem__(3, float("nan")), "not a positive finite number"),
    (lambda data: data["points"][5]["c_edge_f_um"].__setitem__(0, -1e-16), "not a positive finite number"),
    (lambda data: data["v_reverse"].reverse(), "two rising numbers"),
    (lambda data: data["points"].pop(), "no point for ff 125 C"),
    (lambda data: data["points"][0].pop("residual_pct"), "has no residual_pct"),
], ids=["short", "nan", "negative", "falling", "missing_point", "missing_key"])
def test_garbled_well_table_fails(tmp_path, change, message):
    with pytest.raises(TableError, match=message):
        passive.load_well(written(tmp_path, changed_well(change)))


# ngspice logs and comparisons
def log_file(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_printed_values(tmp_path):
    log = log_file(tmp_path, "res0 = 1.5e+04\ncap0 = 1.8e-15\n")
    assert passive.printed(log, ["res0", "cap0"]) == {"res0": 1.5e4, "cap0": 1.8e-15}


@pytest.mark.parametrize("text, message", [
    ("res0 = 1.5e+04\n", "expected one cap0, found 0"),
    ("res0 = 1.5e+04\ncap0 = 1e-15\ncap0 = 2e-15\n", "expected one cap0, found 2"),
    ("res0 = oops\ncap0 = 1e-15\n", "res0 is 'oops'"),
    ("res0 = nan\ncap0 = 1e-15\n", "res0 is nan"),
], ids=["missing", "twice", "garbled", "nan"])
def test_printed_values_refuse_bad_logs(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        passive.printed(log_file(tmp_path, text), ["res0", "cap0"])


@pytest.mark.parametrize("table, second, passes", [
    (1.0099, 1.0, True), (1.0101, 1.0, False), (1.0, 1.0102, False), (0.9901, 1.0, True), (0.9899, 1.0, False),
    (2.0, 1.0, False), (1.0, 2.0, False),
], ids=["inside_high", "past_high", "past_low_other_order", "inside_low", "past_low", "double", "half"])
def test_compare_limit(table, second, passes):
    assert passive.compare("figure", table, second)["pass"] is passes


def test_compare_refuses_missing_or_negative():
    with pytest.raises(TableError, match="must both be positive"):
        passive.compare("figure", 1.0, -1.0)
    with pytest.raises(TableError, match="must both be positive"):
        passive.compare("figure", None, 1.0)


def test_decks_hold_every_size():
    text = passive.resistor_deck()
    assert text.count(" rppd w=") == 2 * len(passive.RESISTOR_SIZES)
    assert passive.mismatch_deck(0.5, 8.0, 3).count(" rppd w=0.5u l=8u") == 3
    text = passive.well_deck()
    assert text.count(f" {passive.WELL_DIODE} w=") == len(passive.WELL_SIZES)
    assert text.count("ac lin") == len(passive.V_REVERSE)
    assert "xload r 0 0 rppd w=0.5u l=8.95u b=3 ps=0.18u" in passive.load_check_deck()


# second simulations and fresh runs
@pytest.mark.slow
def test_second_simulations_agree(rppd, well, tmp_path):
    rows = passive.check_load(rppd, tmp_path / "load") + passive.check_well_point(well, tmp_path / "well")
    for row in rows:
        print(row)
    assert len(rows) == 3 and all(row["pass"] for row in rows)


@pytest.mark.slow
def test_second_simulation_catches_a_doubled_table(tmp_path):
    def double(data):
        for point in data["points"]:
            for key in ("sheet_ohm", "c_area_f_um2", "c_edge_f_um"):
                point[key] *= 2

    data = changed_rppd(double)
    rows = passive.check_load(passive.check_rppd(data, "doubled"), tmp_path)
    print(rows)
    assert [row["pass"] for row in rows] == [False, False]


@pytest.mark.slow
def test_committed_tables_match_fresh_runs(rppd, well, tmp_path):
    point = passive.run_resistors("wcs", 125.0, tmp_path / "rppd")
    for key in ("resistance_ohm", "capacitance_f"):
        assert numpy.allclose(point[key], rppd["lookup"]["wcs", 125.0][key], rtol=1e-9, atol=0), key
    fresh = passive.run_well("tt", 27.0, tmp_path / "well")
    for key in ("c_area_f_um2", "c_edge_f_um", "c_corner_f"):
        assert numpy.allclose(fresh[key], well["lookup"]["tt", 27.0][key], rtol=1e-9, atol=0), key
    w, l = passive.MISMATCH_SIZES[0]
    run = passive.run_mismatch(w, l, passive.COPIES, passive.seed_of(w, l), tmp_path / "mismatch")
    assert run["sigma_pct"] == pytest.approx(rppd["mismatch"]["sizes"][0]["sigma_pct"], rel=1e-9)
