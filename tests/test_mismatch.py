"""Mismatch table tests."""

import json
import math
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

import numpy
import pytest

from athwartflash.tables import mismatch
from athwartflash.tables.columns import TableError, grid

# 200 pairs give a sigma with about 5 % standard error, so 15 % is three of them. A band of 15 % also
# keeps a factor of the root of 2 out from either side, because (1 + 0.15) / sqrt(2) < 1 - 0.15.
TOLERANCE = 0.15
CHECK_SIZES = ((1.0, 1.0), (10.0, 1.0))
CHECK_PAIRS = 200
AGREEMENT = 0.02  # current and model sigma of dVth at l = 1 um
DISAGREEMENT = 0.05  # rms of the pair by pair difference, over the sigma


# write synthetic run outputs
def write_run(folder, device, pairs, values, scale=None):
    sign = -1 if device.endswith("pmos") else 1
    if scale is None:
        scale = grid(*(sign * value for value in mismatch.SWEEP))
    folder.mkdir(parents=True, exist_ok=True)
    for quantity in mismatch.QUANTITIES:
        names = [mismatch.probe(device, instance, quantity) for instance in range(2 * pairs + 1)]
        lines = [" ".join(["v-sweep", *names])]
        for row, gate in enumerate(scale):
            lines.append(" ".join([f"{gate:.8e}", *(f"{value:.8e}" for value in values[quantity][row])]))
        (folder / f"{quantity}.txt").write_text("\n".join(lines) + "\n")


# square law in the linear region, with a known shift of every device
def square_law(device, dvt, dbeta, vth=0.35, beta=2e-3):
    sign = -1 if device.endswith("pmos") else 1
    gate = numpy.abs(grid(*(sign * value for value in mismatch.SWEEP)))[:, None]
    thresholds = vth + numpy.concatenate([[0.0], dvt])[None, :]
    factors = beta * (1 + numpy.concatenate([[0.0], dbeta]))[None, :]
    overdrive = numpy.maximum(gate - thresholds - mismatch.VDS / 2, 1e-3)
    return {"ids": factors * overdrive * mismatch.VDS,
            "gm": factors * mismatch.VDS * numpy.ones_like(overdrive),
            "vth": thresholds * numpy.ones_like(overdrive)}


def pair_values():
    """Device shifts that give each pair a known difference."""
    dvt_pairs = numpy.array([2e-3, -1e-3, 0.5e-3])
    dbeta_pairs = numpy.array([-0.004, 0.006, 0.001])
    dvt = numpy.ravel(numpy.column_stack([dvt_pairs / 2, -dvt_pairs / 2]))
    dbeta = numpy.ravel(numpy.column_stack([dbeta_pairs / 2, -dbeta_pairs / 2]))
    return dvt_pairs, dbeta_pairs, dvt, dbeta


# least-squares fit
def test_exact_pelgrom_data_gives_coefficient():
    sizes = [(1.5, 0.13), (1.0, 1.0), (10.0, 1.0)]
    result = mismatch.fit([(w, l, 5.5 / math.sqrt(w * l)) for w, l in sizes])
    print(result)
    assert result["a"] == pytest.approx(5.5, rel=1e-12)
    assert result["residuals"] == pytest.approx([0, 0, 0], abs=1e-12)
    assert result["intercept"]["a"] == pytest.approx(5.5, rel=1e-9)
    assert result["intercept"]["b"] == pytest.approx(0, abs=1e-9)


def test_intercept_fit_finds_offset():
    sizes = [(1.5, 0.13), (4.0, 0.5), (10.0, 1.0)]
    result = mismatch.fit([(w, l, 4.0 / math.sqrt(w * l) + 0.3) for w, l in sizes])
    print(result["intercept"])
    assert result["intercept"]["a"] == pytest.approx(4.0, rel=1e-9)
    assert result["intercept"]["b"] == pytest.approx(0.3, rel=1e-9)
    assert result["residuals"][0] != pytest.approx(0, abs=1e-6)


def test_two_sizes_fit_without_intercept():
    result = mismatch.fit([(1.0, 1.0, 5.0), (4.0, 1.0, 2.6)])
    print(result)
    assert result["a"] == pytest.approx((5.0 + 0.5 * 2.6) / 1.25)
    assert result["intercept"] is None


def test_size_order_does_not_change_fit():
    entries = [(1.5, 0.13, 14.7), (10.0, 1.0, 1.7)]
    forward = mismatch.fit(entries)
    backward = mismatch.fit(entries[::-1])
    print(forward, backward)
    assert forward["a"] == pytest.approx(backward["a"], rel=1e-12)
    assert forward["residuals"] == pytest.approx(backward["residuals"][::-1], rel=1e-12)
    entries.append((4.0, 0.5, 4.0))
    forward = mismatch.fit(entries)
    backward = mismatch.fit(entries[::-1])
    assert forward["intercept"]["b"] == pytest.approx(backward["intercept"]["b"], rel=1e-9)


@pytest.mark.parametrize("entries, message", [
    ([(1.0, 1.0, 5.0)], "two sizes or more"),
    ([], "two sizes or more"),
    ([(1.0, 1.0, 5.0), (2.0, 1.0, 0.0)], "sigma that is not positive"),
    ([(1.0, 1.0, 5.0), (2.0, 1.0, -1.0)], "sigma that is not positive"),
    ([(1.0, 1.0, 5.0), (0.0, 1.0, 1.0)], "area that is not positive"),
    ([(1.0, 1.0, 5.0), (2.0, -0.13, 1.0)], "area that is not positive"),
    ([(1.0, 1.0, 5.0), (2.0, 1.0, "3 mV")], "not three numbers"),
    ([(1.0, 1.0, 5.0), (2.0, 1.0)], "not three numbers"),
    ([(1.0, 1.0, 5.0), (2.0, 1.0, float("nan"))], "not finite"),
], ids=["one size", "no size", "zero sigma", "negative sigma", "zero width", "negative length",
        "text sigma", "two values", "nan sigma"])
def test_fit_refuses(entries, message):
    with pytest.raises(TableError, match=message):
        mismatch.fit(entries)


def test_smallest_positive_sigma_is_taken():
    result = mismatch.fit([(1.0, 1.0, 1e-9), (2.0, 1.0, 1e-9)])
    assert result["a"] > 0


# deck and seeds
def test_deck_layout():
    text = mismatch.deck("sg13_lv_pmos", 1.5, 0.13, 3)
    lines = text.splitlines()
    print(lines[:5])
    assert lines[0].startswith("* 3 mismatch pairs of sg13_lv_pmos")
    assert "vd d 0 -0.1" in lines
    assert "x0 d g 0 0 sg13_lv_pmos w=1.5u l=0.13u ng=1 mm_ok=0" in lines
    assert sum(line.startswith("x") for line in lines) == 7
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "dc vg -0.2 -1 -0.01" in lines


def test_seeds_are_fixed_and_distinct():
    seeds = [mismatch.seed_of(device, w, l) for device in mismatch.DEVICES for w, l in mismatch.SIZES]
    print(seeds)
    assert len(set(seeds)) == len(seeds)
    assert mismatch.seed_of("sg13_lv_nmos", 1.5, 0.13) == 101
    assert mismatch.seed_of("sg13_lv_pmos", 10.0, 1.0) == 206


def test_table_sizes_span_the_areas():
    areas = [w * l for w, l in mismatch.SIZES]
    lengths = {l for _, l in mismatch.SIZES}
    assert len(areas) >= 5 and min(areas) <= 0.25 and max(areas) >= 10
    assert {0.13, 1.0} <= lengths
    assert mismatch.PAIRS == 200


@pytest.mark.parametrize("device, w, l, message", [
    ("nokit", 1.0, 1.0, "unknown device"),
    ("sg13_lv_nmos", 1.0, 0.7, "not one of the table sizes"),
])
def test_seed_refuses_unknown(device, w, l, message):
    with pytest.raises(TableError, match=message):
        mismatch.seed_of(device, w, l)


@pytest.mark.parametrize("device, pairs, message", [
    ("sg13_lv_nmos", 1, "at least 2"),
    ("sg13_lv_nmos", True, "at least 2"),
    ("sg13_lv_nmos", 2.0, "at least 2"),
    ("nokit", 2, "unknown device"),
])
def test_measure_refuses_before_running(tmp_path, device, pairs, message):
    with pytest.raises(TableError, match=message):
        mismatch.measure(device, 1.0, 1.0, pairs, 103, tmp_path / "run")
    assert not (tmp_path / "run" / "deck.sp").exists()


# extraction from currents
def write_square_law_run(folder, **options):
    """Three nmos pairs of known shifts, written as a run would write them."""
    _, _, dvt, dbeta = pair_values()
    write_run(folder, "sg13_lv_nmos", 3, square_law("sg13_lv_nmos", dvt, dbeta, **options))


@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_extraction_finds_known_shifts(tmp_path, device):
    dvt_pairs, dbeta_pairs, dvt, dbeta = pair_values()
    write_run(tmp_path, device, 3, square_law(device, dvt, dbeta))
    scale, columns = mismatch.read_run(tmp_path, device, 3)
    nominal, gate, found_dvt, found_dvt_model, found_dbeta = mismatch.extract(scale, columns, 3)
    print(device, gate, found_dvt, found_dbeta)
    assert nominal == pytest.approx(0.35)
    assert [abs(value) for value in gate] == pytest.approx([0.35 + value for value in mismatch.OVERDRIVES])
    assert found_dvt == pytest.approx(dvt_pairs, rel=0.03)
    assert found_dvt_model == pytest.approx(dvt_pairs, rel=1e-6)
    assert found_dbeta == pytest.approx(dbeta_pairs, rel=0.03, abs=1e-4)


def test_device_off_fails(tmp_path):
    _, _, dvt, dbeta = pair_values()
    values = square_law("sg13_lv_nmos", dvt, dbeta)
    values["ids"][:, 3] = 0.0
    write_run(tmp_path, "sg13_lv_nmos", 3, values)
    scale, columns = mismatch.read_run(tmp_path, "sg13_lv_nmos", 3)
    with pytest.raises(TableError, match="off or reversed"):
        mismatch.extract(scale, columns, 3)


@pytest.mark.parametrize("vth, inside", [(0.64, True), (0.66, False), (0.05, True), (0.04, False)],
                         ids=["0.64V", "0.66V", "0.05V", "0.04V"])
def test_gate_points_inside_sweep(tmp_path, vth, inside):
    write_square_law_run(tmp_path, vth=vth)
    scale, columns = mismatch.read_run(tmp_path, "sg13_lv_nmos", 3)
    if inside:
        mismatch.extract(scale, columns, 3)
    else:
        with pytest.raises(TableError, match="outside the sweep"):
            mismatch.extract(scale, columns, 3)


# missing and garbled run output
def test_missing_output_fails(tmp_path):
    with pytest.raises(TableError, match="no run output"):
        mismatch.read_run(tmp_path, "sg13_lv_nmos", 3)


def test_garbled_number_fails(tmp_path):
    write_square_law_run(tmp_path)
    path = tmp_path / "gm.txt"
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[4] = "nan-ish"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="not a number"):
        mismatch.read_run(tmp_path, "sg13_lv_nmos", 3)


def test_missing_column_fails(tmp_path):
    write_square_law_run(tmp_path)
    path = tmp_path / "vth.txt"
    path.write_text(path.read_text().replace("@n.x6.nsg13_lv_nmos[vth]", "@n.x6.nsg13_lv_nmos[vgs]"))
    with pytest.raises(TableError, match="no column @n.x6"):
        mismatch.read_run(tmp_path, "sg13_lv_nmos", 3)


def test_wrong_sweep_fails(tmp_path):
    _, _, dvt, dbeta = pair_values()
    values = square_law("sg13_lv_nmos", dvt, dbeta)
    scale = grid(*mismatch.SWEEP) + 0.005
    write_run(tmp_path, "sg13_lv_nmos", 3, values, scale=scale)
    with pytest.raises(TableError, match="sweep has"):
        mismatch.read_run(tmp_path, "sg13_lv_nmos", 3)


def test_garbled_samples_fail(tmp_path):
    with pytest.raises(TableError, match="no pair samples"):
        mismatch.read_samples(tmp_path / mismatch.SAMPLES)
    path = tmp_path / mismatch.SAMPLES
    path.write_text("pair,dvt_mv,dvt_model_mv,dbeta_pct\n1,0.5,0.5,x\n")
    with pytest.raises(TableError, match="not a number"):
        mismatch.read_samples(path)
    path.write_text("pair,dvt_mv,dbeta_pct\n1,0.5,0.1\n")
    with pytest.raises(TableError, match="no column dvt_model_mv"):
        mismatch.read_samples(path)


# build with a stand-in for the ngspice run
def fake_measure(device, w, l, pairs, seed, folder):
    if (w, l) == (10.0, 1.0) and device == "sg13_lv_pmos":
        raise TableError(f"{folder}/ids.txt: no run output")
    return {"device": device, "w_um": w, "l_um": l, "pairs": pairs, "seed": seed, "vth_nominal_v": 0.3,
            "gate_v": [0.5], "sigma_dvt_mv": 5.0 / math.sqrt(w * l), "sigma_dvt_model_mv": 5.0 / math.sqrt(w * l),
            "sigma_dbeta_pct": 0.8 / math.sqrt(w * l), "mean_dvt_mv": 0.0, "mean_dbeta_pct": 0.0,
            "rms_dvt_disagreement_mv": 0.0}


def test_build_writes_fit(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mismatch, "measure", fake_measure)
    with ThreadPoolExecutor(max_workers=2) as pool:
        result = mismatch.build(tmp_path, pool, sizes=((1.0, 1.0), (5.0, 1.0)))
    output = capsys.readouterr().out
    print(output)
    assert output.count("mismatch: sg13_lv_") == 4
    assert result["sg13_lv_nmos"]["a_vt_mv_um"] == pytest.approx(5.0)
    loaded = mismatch.load_fit(tmp_path / "pelgrom.json")
    assert loaded["sg13_lv_pmos"]["sizes"][1]["seed"] == 205
    assert loaded["sg13_lv_nmos"]["a_beta_pct_um"] == pytest.approx(0.8)


def test_build_fails_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "measure", fake_measure)
    with ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(TableError, match="1 mismatch run.*sg13_lv_pmos_w10_l1.*no run output"):
            mismatch.build(tmp_path, pool, sizes=((1.0, 1.0), (10.0, 1.0)))
    assert not (tmp_path / "pelgrom.json").exists()


def test_jobs_below_one_fail(capsys):
    assert mismatch.main(["--root", "unused", "--jobs", "0"]) == 1
    assert "at least 1" in capsys.readouterr().err


# read the fit back
def good_fit(tmp_path):
    runs = [fake_measure("sg13_lv_nmos", w, l, 200, 1, tmp_path) for w, l in CHECK_SIZES]
    entry = mismatch.device_fit(runs)
    path = tmp_path / "pelgrom.json"
    path.write_text(json.dumps({"sg13_lv_nmos": entry, "sg13_lv_pmos": entry}))
    return path


def edit_fit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


def test_load_fit_accepts_a_good_file(tmp_path):
    data = mismatch.load_fit(good_fit(tmp_path))
    assert data["sg13_lv_pmos"]["a_vt_mv_um"] == pytest.approx(5.0)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("sg13_lv_pmos"), "no entry for sg13_lv_pmos"),
    (lambda data: data["sg13_lv_nmos"].pop("a_beta_pct_um"), "has no a_beta_pct_um"),
    (lambda data: data["sg13_lv_nmos"].update(a_vt_mv_um="5.6 mV um"), "not a number"),
    (lambda data: data["sg13_lv_nmos"].update(a_vt_mv_um=True), "not a number"),
    (lambda data: data["sg13_lv_nmos"].update(a_vt_mv_um=0), "not positive"),
    (lambda data: data["sg13_lv_pmos"].update(a_beta_pct_um=-0.7), "not positive"),
    (lambda data: data["sg13_lv_nmos"]["sizes"][0].pop("seed"), "size 1 has no seed"),
    (lambda data: data["sg13_lv_nmos"]["sizes"][1].update(sigma_dvt_mv=None), "size 2 sigma_dvt_mv is None"),
    (lambda data: data["sg13_lv_nmos"].update(sizes=data["sg13_lv_nmos"]["sizes"][:1]), "two sizes or more"),
    (lambda data: data["sg13_lv_nmos"].update(corner="nokit"), "corner is 'nokit'"),
], ids=["no device", "no key", "text", "bool", "zero", "negative", "no seed", "null sigma", "one size",
        "corner"])
def test_load_fit_refuses(tmp_path, change, message):
    path = edit_fit(good_fit(tmp_path), change)
    with pytest.raises(TableError, match=message):
        mismatch.load_fit(path)


def test_load_fit_missing_or_not_json(tmp_path):
    with pytest.raises(TableError, match="no Pelgrom fit"):
        mismatch.load_fit(tmp_path / "absent.json")
    path = tmp_path / "pelgrom.json"
    path.write_text("{\"sg13_lv_nmos\": ")
    with pytest.raises(TableError, match="not JSON"):
        mismatch.load_fit(path)


# kit parameters for the hand checks
def test_kit_parameters_are_read():
    kit = mismatch.kit_coefficients()
    print(kit)
    for device in mismatch.DEVICES:
        assert set(kit[device]) == set(mismatch.KIT_PARAMETERS)
        assert all(value > 0 for value in kit[device].values())


def test_hand_sigma_is_pair_of_devices():
    parameters = {"delvto_mm": 0.004, "factuo_mm": 0.005, "dw_mm": 0.0, "dl_mm": 0.0}
    vt, beta = mismatch.hand_sigmas(parameters, 4.0, 1.0)
    assert vt == pytest.approx(math.sqrt(2) * 4.0 / 2)
    assert beta == pytest.approx(math.sqrt(2) * 0.5 / 2)


# full chain with ngspice on two sizes of l = 1 um
@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    root = tmp_path_factory.mktemp("tables")
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=1) as pool:
        result = mismatch.build(root, pool, pairs=CHECK_PAIRS, sizes=CHECK_SIZES)
    print(f"reduced build: {len(CHECK_SIZES)} sizes of {CHECK_PAIRS} pairs a device, "
          f"{time.monotonic() - start:.1f} s on one core")
    return root, result, mismatch.kit_coefficients()


def own_sigmas(root, device, w, l):
    samples = mismatch.read_samples(root / "mismatch" / f"{device}_{mismatch.size_name(w, l)}" / mismatch.SAMPLES)
    assert len(samples["dvt_mv"]) == CHECK_PAIRS
    return {key: float(numpy.std(values, ddof=1)) for key, values in samples.items()}


def test_tolerance_shuts_out_root_two():
    assert (1 + TOLERANCE) / math.sqrt(2) < 1 - TOLERANCE


@pytest.mark.slow
def test_chain_writes_checked_fit(checked):
    root, result, _ = checked
    loaded = mismatch.load_fit(root / "pelgrom.json")
    for device in mismatch.DEVICES:
        entry = loaded[device]
        print(device, entry["a_vt_mv_um"], entry["a_beta_pct_um"])
        assert [size["seed"] for size in entry["sizes"]] == [mismatch.seed_of(device, w, l) for w, l in CHECK_SIZES]
        assert all(size["pairs"] == CHECK_PAIRS for size in entry["sizes"])
        assert entry["a_vt_mv_um"] == pytest.approx(result[device]["a_vt_mv_um"])
        for w, l in CHECK_SIZES:
            folder = root / "mismatch" / f"{device}_{mismatch.size_name(w, l)}"
            assert (folder / "deck.sp").read_text().splitlines()[1] == ".lib cornerMOSlv.lib mos_tt_mismatch"


@pytest.mark.slow
@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_fit_matches_own_samples(checked, device):
    root, result, _ = checked
    w, l = CHECK_SIZES[0]
    own = own_sigmas(root, device, w, l)
    vt_ratio = result[device]["a_vt_mv_um"] / (own["dvt_mv"] * math.sqrt(w * l))
    beta_ratio = result[device]["a_beta_pct_um"] / (own["dbeta_pct"] * math.sqrt(w * l))
    print(f"{device}: fit over own samples of w{w:g} l{l:g}: A_VT {vt_ratio:.3f}, A_beta {beta_ratio:.3f}")
    assert abs(vt_ratio - 1) < TOLERANCE
    assert abs(beta_ratio - 1) < TOLERANCE


@pytest.mark.slow
@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_fit_matches_kit_by_hand(checked, device):
    root, result, kit = checked
    parameters = kit[device]
    hand_vt = math.sqrt(2) * parameters["delvto_mm"] * 1e3
    # the current factor also takes the absolute w and l variations, which do not scale with area
    hand_beta = mismatch.fit([(w, l, mismatch.hand_sigmas(parameters, w, l)[1]) for w, l in CHECK_SIZES])["a"]
    vt_ratio = result[device]["a_vt_mv_um"] / hand_vt
    beta_ratio = result[device]["a_beta_pct_um"] / hand_beta
    print(f"{device}: A_VT {result[device]['a_vt_mv_um']:.3f} against {hand_vt:.3f} mV um ({vt_ratio:.3f}), "
          f"A_beta {result[device]['a_beta_pct_um']:.3f} against {hand_beta:.3f} % um ({beta_ratio:.3f})")
    assert abs(vt_ratio - 1) < TOLERANCE
    assert abs(beta_ratio - 1) < TOLERANCE


@pytest.mark.slow
@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_current_and_model_thresholds_agree(checked, device):
    root, result, _ = checked
    for w, l in CHECK_SIZES:
        own = own_sigmas(root, device, w, l)
        ratio = own["dvt_mv"] / own["dvt_model_mv"]
        size = next(size for size in result[device]["sizes"] if size["name"] == mismatch.size_name(w, l))
        print(f"{device} w{w:g} l{l:g}: current over model sigma {ratio:.4f}, "
              f"rms disagreement {size['rms_dvt_disagreement_mv']:.4f} mV")
        assert abs(ratio - 1) < AGREEMENT
        assert size["rms_dvt_disagreement_mv"] < DISAGREEMENT * own["dvt_model_mv"]
