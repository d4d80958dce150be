"""gm/ID sweep, lookup and second-simulation tests."""

import math
import shutil
from pathlib import Path

import numpy
import pytest

from athwartflash.kit import kit_root
from athwartflash.tables import build, crosscheck, sweep
from athwartflash.tables.columns import TableError, read_named
from athwartflash.tables.lookup import OutsideTable, Table, junction_cap, junction_parts, load

CASES = Path(__file__).resolve().parent / "cases" / "tables"
NEEDS_NGSPICE = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture(scope="module")
def nmos():
    return load(CASES, "sg13_lv_nmos")


def saved_arrays():
    with numpy.load(CASES / "sg13_lv_nmos.npz") as data:
        return {key: data[key] for key in data.files}


# sweep deck and its output
def test_deck_covers_every_bias():
    text = sweep.deck("sg13_lv_pmos")
    print(text.splitlines()[0])
    assert text.count(" sg13_lv_pmos w=1u") == len(sweep.LENGTHS_UM) * len(sweep.VSB) * len(sweep.VDS)
    assert "vd2 d2 0 -1.2" in text and "vb2 b2 0 0.6" in text and "dc vg 0 -1.32 -0.01" in text


def test_deck_refuses_unknown_device():
    with pytest.raises(TableError, match="unknown device 'nokit_nmos'"):
        sweep.deck("nokit_nmos")


def fake_sweep(path, device, scale=None, change=None):
    names = [name for _, _, name in sweep.probes(device)]
    scale = sweep.VGS if scale is None else scale
    rows = [" v-sweep " + " ".join(names)]
    for vgs in scale:
        values = [1e-5 if "[ids]" in name else 0.5 for name in names]
        rows.append(" ".join(f"{value:.6e}" for value in [vgs, *values]))
    if change:
        rows = change(rows)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_fake_sweep(tmp_path):
    result = sweep.read("sg13_lv_nmos", fake_sweep(tmp_path / "s.txt", "sg13_lv_nmos"))
    assert result["ids"].shape == (6, 3, 3, len(sweep.VGS))
    assert numpy.all(result["vth"] == 0.5)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:1] + [rows[1].replace("1.000000e-05", "nan?", 1)] + rows[2:], "not a number"),
    (lambda rows: [rows[0].replace("[gds]", "[gdx]", 1)] + rows[1:], "no column"),
    (lambda rows: rows[:1] + [rows[1].rsplit(" ", 1)[0]] + rows[2:], "expected .* columns"),
    (lambda rows: rows[:-1], "sweep has 132 points"),
    (lambda rows: rows[:1] + [row.replace("1.000000e-05", "-1.000000e-05") for row in rows[1:]], "not positive"),
    (lambda rows: [], "empty run output"),
], ids=["not_a_number", "missing_column", "short_row", "short_sweep", "negative_current", "empty"])
def test_read_garbled_sweep_fails(tmp_path, change, message):
    path = fake_sweep(tmp_path / "s.txt", "sg13_lv_nmos", change=change)
    with pytest.raises(TableError, match=message):
        sweep.read("sg13_lv_nmos", path)


def test_read_missing_sweep_fails(tmp_path):
    with pytest.raises(TableError, match="no run output"):
        read_named(tmp_path / "absent.txt", ["x"])


# lookup
def test_grid_point_is_the_model_value(nmos):
    index = int(numpy.argmin(abs(nmos.axes["vgs"] - 0.6)))
    raw = nmos.raw["gm"][0, 0, 0, 0, 1, index] / nmos.raw["ids"][0, 0, 0, 0, 1, index]
    assert nmos.look("gm_id", vgs=0.6, l=0.13, vds=0.6) == pytest.approx(raw, rel=1e-12)


def test_between_gate_points_is_linear(nmos):
    below, above = nmos.look("gm", vgs=0.58), nmos.look("gm", vgs=0.60)
    assert nmos.look("gm", vgs=0.59) == pytest.approx((below + above) / 2, rel=1e-12)


def test_between_lengths_lies_between(nmos):
    short, long = nmos.look("vth", vgs=0.6, l=0.13), nmos.look("vth", vgs=0.6, l=0.3)
    middle = nmos.look("vth", vgs=0.6, l=0.2)
    print(short, middle, long)
    assert min(short, long) < middle < max(short, long)


def test_gm_id_round_trip(nmos):
    gate = nmos.gate_for(15.0, l=0.3, vds=0.6)
    assert nmos.look("gm_id", vgs=gate, l=0.3, vds=0.6) == pytest.approx(15.0, rel=2e-3)
    assert nmos.look("id_w", gm_id=15.0, l=0.3) == pytest.approx(nmos.look("id_w", vgs=gate, l=0.3), rel=1e-9)


def test_transit_frequency_matches_model(nmos):
    ft, fug = nmos.look("ft", vgs=0.8, l=0.3), nmos.look("fug", vgs=0.8, l=0.3)
    assert ft == pytest.approx(fug, rel=1e-6)


@pytest.mark.parametrize("bias, message", [
    ({"vgs": 1.3201}, "vgs 1.3201 V is outside"),
    ({"vgs": -0.0001}, "vgs -0.0001 V is outside"),
    ({"vgs": 0.6, "vds": 1.2001}, "vds 1.2001 V is outside"),
    ({"vgs": 0.6, "vds": 0.0999}, "vds 0.0999 V is outside"),
    ({"vgs": 0.6, "vsb": 0.6001}, "vsb 0.6001 V is outside"),
    ({"vgs": 0.6, "l": 0.1299}, "length 0.1299 um is outside"),
    ({"vgs": 0.6, "l": 0.3001}, "length 0.3001 um is outside"),
    ({"vgs": 0.6, "corner": "ff"}, "corner 'ff' is not in the table"),
    ({"vgs": 0.6, "temp": 125}, "temperature 125 C is not in the table"),
    ({"gm_id": 40.0}, "gm/ID 40 /V is outside"),
    ({"gm_id": 1.0}, "gm/ID 1 /V is outside"),
], ids=["vgs_high", "vgs_low", "vds_high", "vds_low", "vsb_high", "short", "long", "corner", "temp",
        "gm_id_high", "gm_id_low"])
def test_lookup_just_outside_is_refused(nmos, bias, message):
    with pytest.raises(OutsideTable, match=message):
        nmos.look("id_w", **bias)


def test_lookup_needs_one_free_variable(nmos):
    with pytest.raises(TableError, match="exactly one"):
        nmos.look("id_w", vgs=0.6, gm_id=10)
    with pytest.raises(TableError, match="unknown quantity 'gain'"):
        nmos.look("gain", vgs=0.6)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(TableError, match="no table"):
        Table(tmp_path / "sg13_lv_nmos.npz")
    (tmp_path / "garbled.npz").write_text("not a table\n")
    with pytest.raises(TableError, match="not a table"):
        Table(tmp_path / "garbled.npz")
    arrays = saved_arrays()
    arrays["gm"] = arrays["gm"][..., :-1]
    numpy.savez(tmp_path / "short.npz", **arrays)
    with pytest.raises(TableError, match="gm has shape"):
        Table(tmp_path / "short.npz")
    del arrays["gm"]
    numpy.savez(tmp_path / "nogm.npz", **arrays)
    with pytest.raises(TableError, match="no gm"):
        Table(tmp_path / "nogm.npz")


# kit diffusion geometry
def test_geometry_from_the_kit():
    found = sweep.geometry("sg13_lv_pmos")
    print(found)
    assert found["spacing"] == {"z1": 0.34e-6, "z2": 0.38e-6, "wmin": 0.15e-6}

    # one finger has both diffusions z1 long; four fingers share two z2 drains between three sources
    one = sweep.diffusion(found, 1.0, 1)
    assert one["ad"] == pytest.approx(1e-6 * 0.34e-6) and one["pd"] == pytest.approx(2 * (1e-6 + 0.34e-6))
    four = sweep.diffusion(found, 8.0, 4)
    assert four["ad"] == pytest.approx(4 * 2e-6 * 0.38e-6 / 2) and four["pd"] == pytest.approx(4 * (2e-6 + 0.38e-6))
    assert four["as"] == pytest.approx(2e-6 * (2 * 0.34e-6 + 0.38e-6))
    assert four["ps"] == pytest.approx(2 * (3 * 2e-6 + 2 * 0.34e-6 + 0.38e-6))

    # a finger narrower than wmin is drawn wmin wide
    assert sweep.diffusion(found, 0.2, 2)["ad"] == pytest.approx(2 * 0.15e-6 * 0.38e-6 / 2)


def kit_copy(tmp_path, change):
    text = (kit_root("ihp-sg13g2") / sweep.MODELS).read_text()
    path = tmp_path / "models.lib"
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt sg13_lv_nmos", ".subckt nokit_nmos"), "no subcircuit sg13_lv_nmos"),
    (lambda text: text.replace("z2=0.38e-6", "z2=wide", 1), "gives no number for z2"),
    (lambda text: text.replace("wmin=0.15e-6", "", 1), "gives no number for wmin"),
    (lambda text: text.replace("        .else", "        .elsewhere", 1), "no finger-count test"),
    (lambda text: text.replace("        .endif", "", 1), "no finger-count test"),
    (lambda text: text.replace("+ pd='(max(w/ng,wmin)+z2)*ng'", "+ pd=0", 1), "gives no pd expression"),
    (lambda text: text.replace("ad='max(w/ng,wmin)*(z1", "ad='exp(w/ng,wmin)*(z1", 1), "cannot evaluate 'exp"),
    (lambda text: text.replace("ad='max(w/ng,wmin)*(z1", "ad='max(w/ng,wmin)*((z1", 1), "does not parse"),
    (lambda text: text.replace("ad='max(w/ng,wmin)*(z1", "ad='max(w/ng,wmin)*(-z1-z1", 1), "a diffusion of"),
], ids=["subcircuit", "spacing", "wmin", "else", "endif", "expression", "function", "syntax", "negative"])
def test_garbled_kit_geometry_fails(tmp_path, change, message):
    with pytest.raises(TableError, match=message):
        sweep.geometry("sg13_lv_nmos", kit_copy(tmp_path, change))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        sweep.geometry("sg13_lv_nmos", tmp_path / "models.lib")


@pytest.mark.parametrize("expression", ["__import__('os').getcwd()", "w.real", "[w]", "max(w, key=abs)",
                                        "w if ng else z1"])
def test_kit_expression_refuses_anything_else(expression):
    with pytest.raises(TableError, match="cannot evaluate"):
        sweep.evaluate(expression, {"w": 1e-6, "ng": 1, "z1": 0.34e-6})


# junction capacitance
def test_unit_device_is_the_model_value(nmos):
    # vsb 0 and vds 0.6 V put 0.6 V across the drain junction
    raw = sum(nmos.raw[f"cjd{part}"][0, 0, 0, 0, 1, 0] for part in ("bot", "sti", "gat"))
    assert junction_cap(nmos, "tt", 27, 1.0, 1, 0.6) == pytest.approx(raw, rel=1e-12)
    source = sum(nmos.raw[f"cjs{part}"][0, 0, 0, 0, 1, 0] for part in ("bot", "sti", "gat"))
    assert junction_cap(nmos, "tt", 27, 1.0, 1, 0.0, "source") == pytest.approx(source, rel=1e-12)


def test_four_fingers_by_hand(nmos):
    # unit parts at 0.6 V, scaled by the drain's area, STI edge and gate edge
    bottom, sti, gate = (nmos.raw[f"cjd{part}"][0, 0, 0, 0, 1, 0] for part in ("bot", "sti", "gat"))
    offset = nmos.raw["weff"][0, 0, 0, 0, 0, 0] * 1e6 - 1.0
    area = 4 * 2.0 * 0.38 / 2 / (1.0 * 0.34)
    edges = 8.0 + 4 * offset
    stis = (4 * (2.0 + 0.38) - edges) / (2 * (1.0 + 0.34) - (1.0 + offset))
    parts = junction_parts(nmos, "tt", 27, 8.0, 4, 0.6)
    print(parts, offset)
    assert parts["bot"] == pytest.approx(bottom * area, rel=1e-9)
    assert parts["gat"] == pytest.approx(gate * edges / (1.0 + offset), rel=1e-9)
    assert parts["sti"] == pytest.approx(sti * stis, rel=1e-9)


@pytest.mark.parametrize("fingers", [1, 3])
def test_odd_fingers_give_equal_terminals(nmos, fingers):
    drain, source = (junction_cap(nmos, "tt", 27, 3.0, fingers, 0.5, side) for side in ("drain", "source"))
    assert drain == pytest.approx(source, rel=1e-12)


def test_even_fingers_give_the_source_the_outer_diffusions(nmos):
    drain, source = (junction_cap(nmos, "tt", 27, 8.0, 4, 0.6, side) for side in ("drain", "source"))
    assert source > 1.3 * drain


def test_junction_between_bias_points_is_linear(nmos):
    low, high = (junction_cap(nmos, "tt", 27, 2.0, 2, v) for v in (0.7, 0.9))
    assert junction_cap(nmos, "tt", 27, 2.0, 2, 0.8) == pytest.approx((low + high) / 2, rel=1e-12)
    assert low > high


@pytest.mark.parametrize("change, error, message", [
    (dict(v_reverse=-0.0001), OutsideTable, "reverse bias -0.0001 V is outside the table \\(0 to 1.8 V\\)"),
    (dict(v_reverse=1.8001), OutsideTable, "reverse bias 1.8001 V is outside"),
    (dict(corner="ff"), OutsideTable, "corner 'ff' is not in the table"),
    (dict(temp=125), OutsideTable, "temperature 125 C is not in the table"),
    (dict(w_um=0.0), TableError, "width 0.0 um is not a width"),
    (dict(w_um=-1.0), TableError, "width -1.0 um is not a width"),
    (dict(w_um=math.inf), TableError, "width inf um is not a width"),
    (dict(ng=0), TableError, "0 is not a number of fingers"),
    (dict(ng=2.5), TableError, "2.5 is not a number of fingers"),
    (dict(ng=True), TableError, "True is not a number of fingers"),
    (dict(terminal="gate"), TableError, "unknown terminal 'gate'"),
], ids=["below", "above", "corner", "temp", "zero_width", "negative_width", "infinite_width", "no_fingers",
        "half_finger", "bool_fingers", "terminal"])
def test_junction_outside_is_refused(nmos, change, error, message):
    arguments = {"corner": "tt", "temp": 27, "w_um": 8.0, "ng": 4, "v_reverse": 0.6, "terminal": "drain", **change}
    with pytest.raises(error, match=message):
        junction_cap(nmos, **arguments)


def test_junction_ends_are_inside(nmos):
    assert junction_cap(nmos, "tt", 27, 8.0, 4, 0.0) > junction_cap(nmos, "tt", 27, 8.0, 4, 1.8) > 0


def test_table_without_or_with_garbled_geometry_fails(tmp_path):
    arrays = saved_arrays()
    arrays["geometry"] = numpy.array("{not json")
    numpy.savez(tmp_path / "garbled.npz", **arrays)
    with pytest.raises(TableError, match="geometry is not the kit's diffusion expressions"):
        Table(tmp_path / "garbled.npz")
    del arrays["geometry"]
    numpy.savez(tmp_path / "none.npz", **arrays)
    with pytest.raises(TableError, match="no geometry"):
        Table(tmp_path / "none.npz")


def test_table_with_an_unreadable_expression_fails(tmp_path):
    arrays = saved_arrays()
    arrays["geometry"] = numpy.array(str(arrays["geometry"]).replace("max(w/ng,wmin)", "max(w/ng,wide)"))
    numpy.savez(tmp_path / "unknown.npz", **arrays)
    with pytest.raises(TableError, match="cannot evaluate 'wide'"):
        Table(tmp_path / "unknown.npz")


@pytest.mark.parametrize("change, message", [
    (lambda arrays: arrays["cjsbot"][:, :, :, 2].__imul__(1.001), "junctions at 0.6 V reverse bias disagree"),
    (lambda arrays: arrays["cjdsti"][:, :, 1].__imul__(1.001), "cjdsti changes with length or gate voltage"),
    (lambda arrays: arrays["cjdgat"][..., -1].__imul__(1.001), "cjdgat changes with length or gate voltage"),
], ids=["source_and_drain", "length", "gate"])
def test_inconsistent_junctions_fail(tmp_path, change, message):
    arrays = saved_arrays()
    change(arrays)
    numpy.savez(tmp_path / "sg13_lv_nmos.npz", **arrays)
    table = Table(tmp_path / "sg13_lv_nmos.npz")
    with pytest.raises(TableError, match=message):
        junction_cap(table, "tt", 27, 8.0, 4, 0.6)


# second simulation
GOOD_LOG = "id_dc = 1.8e-05\ngm_fd = 1.9e-04\ngds_fd = 1.1e-05\ncgg_ac = 1.6e-15\ncgd_ac = 6.1e-16\n"


def second_log(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_second_simulation_log(tmp_path):
    log = second_log(tmp_path, GOOD_LOG)
    assert crosscheck.read(log) == {"ids": 1.8e-5, "gm": 1.9e-4, "gds": 1.1e-5, "cgg_total": 1.6e-15,
                                    "cgd_total": 6.1e-16}


@pytest.mark.parametrize("text, message", [
    (GOOD_LOG.replace("cgd_ac = 6.1e-16\n", ""), "no cgd_ac"),
    (GOOD_LOG.replace("gds_fd = 1.1e-05", "gds_fd = oops"), "gds_fd is 'oops'"),
    (GOOD_LOG.replace("gm_fd = 1.9e-04", "gm_fd = nan"), "not a finite number"),
    ("", "no id_dc, gm_fd, gds_fd, cgg_ac, cgd_ac"),
], ids=["missing", "garbled", "nan", "empty"])
def test_second_simulation_bad_log(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        crosscheck.read(second_log(tmp_path, text))


@pytest.mark.parametrize("table, second, passes", [
    (1.0199, 1.0, True), (1.0201, 1.0, False), (1.0, 1.0205, False), (0.9801, 1.0, True), (0.9799, 1.0, False),
], ids=["inside_high", "past_high", "past_low_other_order", "inside_low", "past_low"])
def test_compare_limit(table, second, passes):
    values = {name: 1.0 for name in crosscheck.CHECKED}
    rows = crosscheck.compare({**values, "gm": table}, {**values, "gm": second})
    row = next(row for row in rows if row["figure"] == "gm")
    assert row["pass"] is passes
    assert all(other["pass"] for other in rows if other is not row)


def test_compare_refuses_missing_or_negative():
    values = {name: 1.0 for name in crosscheck.CHECKED}
    with pytest.raises(TableError, match="no gds"):
        crosscheck.compare(values, {name: 1.0 for name in crosscheck.CHECKED if name != "gds"})
    with pytest.raises(TableError, match="must both be positive"):
        crosscheck.compare(values, {**values, "cgg_total": -1.0})


JUNCTION_LOG = "cjd_ac = 1.48e-15\ncjs_ac = 2.07e-15\n"


def test_junction_deck_holds_the_device_off():
    text = crosscheck.junction_deck("sg13_lv_pmos")
    print(text)
    assert "x1 d g s b sg13_lv_pmos w=8u l=0.13u ng=4" in text
    assert "vd d 0 dc -0.6" in text and "vs s 0 dc -0.6" in text and "vb b 0 dc 0 ac 1" in text
    with pytest.raises(TableError, match="unknown device 'nokit_pmos'"):
        crosscheck.junction_deck("nokit_pmos")


def test_junction_log(tmp_path):
    values = crosscheck.read(second_log(tmp_path, JUNCTION_LOG), crosscheck.JUNCTION_PRINTED)
    assert values == {"cjd_w8_ng4": 1.48e-15, "cjs_w8_ng4": 2.07e-15}


@pytest.mark.parametrize("text, message", [
    (JUNCTION_LOG.replace("cjs_ac = 2.07e-15\n", ""), "no cjs_ac"),
    (JUNCTION_LOG.replace("1.48e-15", "1.48e-15f"), "cjd_ac is '1.48e-15f'"),
    ("", "no cjd_ac, cjs_ac"),
], ids=["missing", "garbled", "empty"])
def test_junction_bad_log(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        crosscheck.read(second_log(tmp_path, text), crosscheck.JUNCTION_PRINTED)


@pytest.mark.parametrize("table, passes", [
    ((1.48e-15, 2.07e-15), (True, True)),
    ((2 * 1.48e-15, 2.07e-15), (False, True)),
    ((1.48e-15, 2.07e-15 / 2), (True, False)),
    ((2.07e-15, 1.48e-15), (False, False)),
    ((1.0201 * 1.48e-15, 0.9799 * 2.07e-15), (False, False)),
    ((1.0199 * 1.48e-15, 0.9801 * 2.07e-15), (True, True)),
], ids=["equal", "drain_doubled", "source_halved", "swapped", "just_past", "just_inside"])
def test_junction_compare(table, passes):
    second = {"cjd_w8_ng4": 1.48e-15, "cjs_w8_ng4": 2.07e-15}
    rows = crosscheck.compare(dict(zip(crosscheck.JUNCTION_CHECKED, table)), second, names=crosscheck.JUNCTION_CHECKED)
    assert tuple(row["pass"] for row in rows) == passes


@pytest.mark.slow
@NEEDS_NGSPICE
@pytest.mark.parametrize("device", list(sweep.DEVICES))
def test_second_simulation_agrees(device, tmp_path):
    rows = crosscheck.check(load(CASES, device), tmp_path)
    for row in rows:
        print(device, row)
    assert all(row["pass"] for row in rows)


@pytest.mark.slow
@NEEDS_NGSPICE
@pytest.mark.parametrize("v_reverse", [0.2, 1.05])
def test_junction_between_bias_points_agrees(v_reverse, tmp_path):
    junction = {**crosscheck.JUNCTION, "v_reverse": v_reverse}
    rows = crosscheck.check(load(CASES, "sg13_lv_pmos"), tmp_path, junction=junction)[-2:]
    for row in rows:
        print(v_reverse, row)
    assert all(row["pass"] for row in rows)


@pytest.mark.slow
@NEEDS_NGSPICE
def test_committed_subset_matches_a_fresh_sweep(tmp_path):
    fresh = sweep.run("sg13_lv_nmos", "tt", 27, tmp_path)
    table = load(CASES, "sg13_lv_nmos")
    lengths = [sweep.LENGTHS_UM.index(value) for value in table.axes["lengths_um"]]
    gates = [int(round(value / sweep.VGS_STEP)) for value in table.axes["vgs"]]
    for output in ("ids", "gm", "cgg", "vth", "cjdbot", "cjssti", "cjsgat", "weff"):
        expected = fresh[output][numpy.ix_(lengths, range(3), range(3), gates)]
        assert numpy.allclose(table.raw[output][0, 0], expected, rtol=1e-6, atol=0), output


# fitted coefficient against one size alone
def fit_entry(sizes, a_vt=6.0, a_beta=1.0):
    return {"a_vt_mv_um": a_vt, "a_beta_pct_um": a_beta,
            "sizes": [{"w_um": w, "l_um": l, "sigma_dvt_mv": vt, "sigma_dbeta_pct": beta} for w, l, vt, beta in sizes]}


@pytest.mark.parametrize("order", ["small_first", "small_last"])
def test_one_size_check_takes_the_smallest(order):
    small, large = (1.0, 0.25, 12.0, 2.0), (10.0, 1.0, 6.0 / math.sqrt(10) * 1.5, 1.0 / math.sqrt(10))
    sizes = [small, large] if order == "small_first" else [large, small]
    rows = build.one_size_check({"sg13_lv_nmos": fit_entry(sizes)})
    print(rows)
    assert [row["size"] for row in rows] == ["w1 l0.25", "w1 l0.25"]
    assert rows[0]["ratio"] == pytest.approx(1.0) and rows[0]["pass"]


@pytest.mark.parametrize("scale, passes", [
    (1.149, True), (1.151, False), (0.851, True), (0.849, False), (math.sqrt(2), False), (1 / math.sqrt(2), False),
], ids=["inside_high", "past_high", "inside_low", "past_low", "root_two", "root_half"])
def test_one_size_check_limit(scale, passes):
    rows = build.one_size_check({"sg13_lv_pmos": fit_entry([(1.0, 1.0, 3.0, 1.0)], a_vt=3.0 * scale)})
    assert rows[0]["pass"] is passes and rows[1]["pass"]


def test_one_size_check_needs_sizes():
    with pytest.raises(TableError, match="no sizes"):
        build.one_size_check({"sg13_lv_nmos": fit_entry([])})
