"""Offset hand calculation tests."""

import json
import math
import re
from pathlib import Path

import pytest

from dataclasses import replace

from athwartflash import spice
from athwartflash.benches import offset
from athwartflash.benches.offset import BAND, Bias, Estimate, OffsetError
from athwartflash.compiler.design import load
from athwartflash.tables.columns import TableError

REPOSITORY = Path(__file__).resolve().parents[1]
DESIGN = REPOSITORY / "designs" / "flash_slice.toml"
COEFFICIENTS = {"sg13_lv_nmos": 4.0e-9, "sg13_lv_pmos": 2.5e-9}
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
@n.xpre_a1.nsg13_lv_nmos[gm] = 1.123293e-04
@n.xpre_a1.nsg13_lv_nmos[ids] = 4.987363e-06
@n.xpre_b1.nsg13_lv_nmos[gm] = 1.251830e-04
@n.xpre_b1.nsg13_lv_nmos[ids] = 5.920905e-06
@n.xlatch_in1.nsg13_lv_nmos[gm] = 2.907609e-03
@n.xlatch_in1.nsg13_lv_nmos[ids] = 7.324128e-04
@n.xregen_n1.nsg13_lv_nmos[vth] = 5.225434e-01
"""
LOAD_LOG = "Doing analysis at TEMP = 27.000000\nspread = 4.837329e-03\n"


# read the Pelgrom fit
def fit_file(tmp_path, nmos=5.6, pmos=3.2):
    size = {"w_um": 1.0, "l_um": 1.0, "pairs": 200, "seed": 1, "sigma_dvt_mv": 1.0, "sigma_dvt_model_mv": 1.0,
            "sigma_dbeta_pct": 1.0, "residual_vt_mv": 0.0, "residual_beta_pct": 0.0}
    entry = {"a_beta_pct_um": 1.0, "vds": 0.1, "temp": 27, "corner": "tt", "sizes": [size, size]}
    path = tmp_path / "pelgrom.json"
    path.write_text(json.dumps({"sg13_lv_nmos": {**entry, "a_vt_mv_um": nmos},
                                "sg13_lv_pmos": {**entry, "a_vt_mv_um": pmos}}))
    return path


def test_device_coefficient_is_pair_over_root_two(tmp_path):
    found = offset.fitted_mismatch(fit_file(tmp_path, nmos=5.6, pmos=3.2))
    print(found)
    assert found == pytest.approx({"sg13_lv_nmos": 5.6e-9 / math.sqrt(2), "sg13_lv_pmos": 3.2e-9 / math.sqrt(2)})


def test_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(TableError, match="no Pelgrom fit"):
        offset.fitted_mismatch(tmp_path / "absent.json")
    path = fit_file(tmp_path)
    path.write_text(path.read_text().replace("5.6", '"5.6 mV um"'))
    with pytest.raises(TableError, match="not a number"):
        offset.fitted_mismatch(path)


def test_check_fails_without_tables(tmp_path, capsys):
    path = values_file(tmp_path, ['offset_sigma,"tt, sigma of 40 samples",7.2,mV,layout'])
    status = offset.main(["--values", str(path), "--pelgrom", str(tmp_path / "absent.json"),
                          "--dir", str(tmp_path / "run")])
    assert status == 1
    assert "no Pelgrom fit" in capsys.readouterr().err


# hand figures
def sigma(design, name, coefficients=COEFFICIENTS):
    size = design.sizes[name]
    return coefficients[size.kind] / math.sqrt(size.w * 1e-6 * size.l * 1e-6)


def bias_of(gm_a=2e-4, gm_b=2e-4, current=1e-5):
    return Bias(gm_a=gm_a, gm_b=gm_b, id_a=current / 2, id_b=current / 2, gm_latch=2e-3, id_latch=5e-4,
                vth_latch=0.5)


def test_equal_pairs_count_twice():
    design = load(DESIGN)
    device = sigma(design, "pre_a1")

    # two devices per pair, each pair's offset twice, equal weights
    result = offset.estimate(design, bias_of(), COEFFICIENTS, 0.0, 2.0)
    print(f"device {device * 1e3:.4f} mV, pairs {result.pairs * 1e3:.4f} mV")
    assert result.pairs == pytest.approx(2 * device, rel=1e-9)


@pytest.mark.parametrize("weaker", ["a", "b"])
def test_weaker_pair_counts_less(weaker):
    design = load(DESIGN)
    strong, weak = 3e-4, 1e-4
    bias = bias_of(gm_a=weak if weaker == "a" else strong, gm_b=strong if weaker == "a" else weak)
    device = sigma(design, "pre_a1")

    result = offset.estimate(design, bias, COEFFICIENTS, 0.0, 2.0)
    expected = 2 * math.hypot(weak, strong) * math.sqrt(2) * device / (weak + strong)
    print(f"pair {weaker} weaker: {result.pairs * 1e3:.4f} mV")
    assert result.pairs == pytest.approx(expected, rel=1e-9)


def test_loads_by_hand():
    # 10 uA in each load, 0.5 % per load, 200 uS of both pairs: 2 * 10 uA * root 2 * 0.005 / 400 uS
    result = offset.estimate(load(DESIGN), bias_of(current=1e-5), COEFFICIENTS, 0.005, 2.0)
    print(f"loads {result.loads * 1e3:.4f} mV")
    assert result.loads == pytest.approx(2 * 1e-5 * math.sqrt(2) * 0.005 / 4e-4, rel=1e-9)


def test_latch_over_the_preamplifier_gain():
    design = load(DESIGN)
    result = offset.estimate(design, bias_of(), COEFFICIENTS, 0.0, 2.0)

    # integration gain vth gm / id = 0.5 * 2e-3 / 5e-4 = 2
    regeneration = math.sqrt(sum(sigma(design, name) ** 2 for name in offset.REGENERATION)) / 2.0
    latch = math.sqrt(sigma(design, "latch_in1") ** 2 + sigma(design, "latch_in2") ** 2 + regeneration ** 2)
    print(f"latch {result.latch * 1e3:.4f} mV, by hand {latch * 1e3:.4f} mV")
    assert result.latch == pytest.approx(latch, rel=1e-9)
    assert result.total == pytest.approx(math.hypot(result.pairs, result.loads, latch / 2.0), rel=1e-9)

    # twice the gain halves the latch's share
    higher = offset.estimate(design, bias_of(), COEFFICIENTS, 0.0, 4.0)
    assert higher.total == pytest.approx(math.hypot(result.pairs, latch / 4.0), rel=1e-9)


@pytest.mark.parametrize("gain", [0.0, -1.5])
def test_no_gain_fails(gain):
    with pytest.raises(OffsetError, match="preamplifier gain"):
        offset.estimate(load(DESIGN), bias_of(), COEFFICIENTS, 0.0, gain)


def test_read_bias():
    bias = offset.read_bias(LOG)
    assert bias == Bias(1.123293e-04, 1.251830e-04, 4.987363e-06, 5.920905e-06, 2.907609e-03, 7.324128e-04,
                        5.225434e-01)


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("@n.xpre_b1.nsg13_lv_nmos[ids] = 5.920905e-06\n", ""), "no id_b"),
    (lambda log: log.replace("5.225434e-01", "nan-ish"), "is 'nan-ish'"),
    (lambda log: log.replace("4.987363e-06", "-1.0e-12"), "a pair is off"),
    (lambda log: log.replace("7.324128e-04", "0"), "a pair is off"),
    (lambda log: "", "no gm_a, id_a, gm_b, id_b, gm_latch, id_latch, vth_latch"),
], ids=["missing", "garbled", "off", "latch_off", "empty"])
def test_read_bias_bad_log(change, message):
    with pytest.raises(OffsetError, match=re.escape(message)):
        offset.read_bias(change(LOG))


def test_read_load():
    assert offset.read_load(LOAD_LOG) == pytest.approx(4.837329e-03)


@pytest.mark.parametrize("log, message", [
    ("", "found 0"),
    (LOAD_LOG + LOAD_LOG, "found 2"),
    (LOAD_LOG.replace("4.837329e-03", "0.000000e+00,4.3e-08"), "spread is '0.000000e+00,4.3e-08'"),
    (LOAD_LOG.replace("4.837329e-03", "0.000000e+00"), "did not vary the load"),
], ids=["missing", "twice", "garbled", "zero"])
def test_read_load_bad_log(log, message):
    with pytest.raises(OffsetError, match=re.escape(message)):
        offset.read_load(log)


# read the sign-off figure
def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(row + "\n" for row in rows))
    return path


def test_signed_off_sigma(tmp_path):
    path = values_file(tmp_path, ['dem_mean,tt sample 1,3.6,mV,layout',
                                  'offset_sigma,"tt, sigma of 40 samples",7.193791839193085,mV,layout'])
    assert offset.signed_off_sigma(path) == pytest.approx(7.193791839193085e-3)


@pytest.mark.parametrize("rows, message", [
    (None, "no sign-off values"),
    (['dem_mean,tt sample 1,3.6,mV,layout'], "found 0"),
    (['offset_sigma,"tt, sigma of 40 samples",7.1,mV,layout'] * 2, "found 2"),
    (['offset_sigma,"tt, sigma of 40 samples",seven,mV,layout'], "value is 'seven'"),
    (['offset_sigma,"tt, sigma of 40 samples",7.1,V,layout'], "not a sigma in mV"),
    (['offset_sigma,tt sample 3,7.1,mV,layout'], "not a sigma in mV"),
    (['offset_sigma,"tt, sigma of 40 samples",0,mV,layout'], "value is 0"),
], ids=["missing", "no_row", "two_rows", "garbled", "unit", "not_sigma", "zero"])
def test_signed_off_sigma_bad(tmp_path, rows, message):
    path = tmp_path / "values.csv" if rows is None else values_file(tmp_path, rows)
    with pytest.raises(OffsetError, match=message):
        offset.signed_off_sigma(path)


# compare within the band
HAND = Estimate(pairs=4.8e-3, loads=0.0, latch=5.76e-3, gain=1.6)  # total 6.0 mV


@pytest.mark.parametrize("ratio, inside", [
    (BAND[0] - 0.01, False), (BAND[0] + 0.01, True), (1.0, True),
    (BAND[1] - 0.01, True), (BAND[1] + 0.01, False),
    (2.0, False), (0.5, False), (math.sqrt(2), False), (1 / math.sqrt(2), False),
], ids=["below", "above_low", "equal", "below_high", "above", "twice", "half", "root_two", "root_half"])
def test_band(ratio, inside):
    measured = ratio * HAND.total
    found, accepted = offset.compare(measured, HAND)
    print(f"ratio {ratio:.3f}: measured {measured * 1e3:.3f} mV, inside {accepted}")
    assert found == pytest.approx(ratio)
    assert accepted == inside


def test_check_fails_without_sign_off(tmp_path, capsys):
    status = offset.main(["--values", str(tmp_path / "values.csv"), "--dir", str(tmp_path / "run")])
    assert status == 1
    assert "no sign-off values" in capsys.readouterr().err


def test_check_fails_outside_band(tmp_path, monkeypatch, capsys):
    path = values_file(tmp_path, [f'offset_sigma,"tt, sigma of 40 samples",{2 * HAND.total * 1e3},mV,layout'])
    monkeypatch.setattr(offset, "hand_estimate", lambda *args, **kwargs: HAND)
    status = offset.main(["--values", str(path), "--dir", str(tmp_path / "run")])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 1
    assert "outside the band" in output.err


# cross-check the operating point against the kit's models
@pytest.mark.slow
def test_hand_estimate_runs_ngspice(tmp_path, schematic_netlist):
    pelgrom = fit_file(tmp_path, nmos=5.6, pmos=3.2)
    result = offset.hand_estimate(DESIGN, tmp_path / "run", pelgrom, schematic_netlist)
    print(f"pairs {result.pairs * 1e3:.3f} mV, loads {result.loads * 1e3:.3f} mV, latch {result.latch * 1e3:.3f} mV, "
          f"gain {result.gain:.3f}")

    # pair A on the lowest taps is the weaker, so the pairs give more than at equal gm
    bias = offset.read_bias((tmp_path / "run" / "bias" / "run.txt").read_text())
    assert bias.gm_a < bias.gm_b
    design = load(DESIGN)
    device = offset.fitted_mismatch(pelgrom)["sg13_lv_nmos"] / math.sqrt(
        design.sizes["pre_a1"].w * 1e-6 * design.sizes["pre_a1"].l * 1e-6)
    assert 2 * device < result.pairs < 2 * math.sqrt(2) * device

    # the tails mirror the bench's 10 uA, so each pair carries it and each load the sum of halves
    assert bias.id_a + bias.id_b == pytest.approx(10e-6, rel=0.15)
    assert 1.0 < result.gain < 4.0
    assert 0 < result.loads < result.pairs / 3


@pytest.mark.slow
def test_load_spread_follows_area(tmp_path):
    """The kit's rppd mismatch falls with area: a load twice as wide and as long spreads about half as much."""
    design = load(DESIGN)
    size = design.sizes["load_n"]
    wider = replace(design, sizes=dict(design.sizes, load_n=replace(size, w=2 * size.w, l=2 * size.l)))
    spreads = []
    for index, case in enumerate((design, wider)):
        log = spice.run_deck(offset.load_deck(case, samples=200), tmp_path / f"load{index}", None, seed=1)
        spreads.append(offset.read_load(log.read_text()))
    print(f"spread {spreads[0] * 100:.3f} % and {spreads[1] * 100:.3f} % at four times the area")
    assert 0.35 < spreads[1] / spreads[0] < 0.7
