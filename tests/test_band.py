"""Sizer agreement band tests."""

import csv
import io
import json
import math
from pathlib import Path

import pytest

from athwartflash import spice
from athwartflash.benches import swapper
from athwartflash.benches.decision import NO_DECISION_NS, trials
from athwartflash.benches.dut import BIAS_A
from athwartflash.benches.ladder import VREFN, VREFP, thevenin
from athwartflash.benches.swapper import Residue
from athwartflash.sizer import band
from athwartflash.sizer.band import FIGURES, BandError, Comparison, cross_check, main, worst

CASES = Path(__file__).resolve().parent / "cases" / "band"
HAND_TOLERANCE = 0.15
NUDGE = 1e-4

PREDICTED = {
    "generator": "python3 -m athwartflash.sizer",
    "design": "designs/flash_slice.toml",
    "offset_sigma_mv": {"slice1": 8.0, "slice8": 8.0},
    "decision_ns": {"tt": 0.45, "ss_hot": 0.80, "ff_cold": 0.30, "ss_cold": 0.95},
    "residue_mv": {"ss_cold": 0.12},
    "static_ua": {"tt": 21.8, "ss_hot": 21.9, "ff_cold": 22.3},
}
SIGNED_OFF = {"tt": 0.45, "ss_hot": 0.8, "ff_cold": 0.3}
RUNS = {
    ("decision_time", "ss_cold"): (0.95, ""),
    ("residue", "ss_cold"): (0.12, "ga1 at 0.6235 V after 1 V"),
    ("static_current", "tt"): (21.8, ""),
    ("static_current", "ss_hot"): (21.9, ""),
    ("static_current", "ff_cold"): (22.3, ""),
}


# build the inputs
def values_text(decision=None, change=None):
    """The sign-off values of the case, with its decision rows set from decision and each row passed
    through change, which may drop it by returning None."""
    decision = SIGNED_OFF if decision is None else decision
    with (CASES / "values.csv").open(newline="") as handle:
        reader = csv.DictReader(handle)
        fields, rows = reader.fieldnames, list(reader)
    out = io.StringIO()
    writer = csv.DictWriter(out, fields, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        if row["row"] == "decision_time":
            row["value"] = str(decision[row["where"]])
        row = change(row) if change else row
        if row is not None:
            writer.writerow(row)
    return out.getvalue()


def pending_text(*figures, reason="the sizer's model misses these figures"):
    rows = ["flash17:spec:area                      the 17-level array is not drawn yet"]
    if figures:
        rows.append("build:step:sizer".ljust(39) + f"{reason}; band misses: {', '.join(figures)}; see the band")
    return "\n".join(rows) + "\n"


def inputs(tmp_path, predictions=None, values=None, pending=None):
    """Write the command's inputs and return its arguments."""
    predictions = PREDICTED if predictions is None else predictions
    tmp_path.mkdir(parents=True, exist_ok=True)
    paths = {name: tmp_path / name for name in ("predictions.json", "values.csv", "pending", "slice.spice",
                                                 "slice_wells.spice")}
    paths["predictions.json"].write_text(predictions if isinstance(predictions, str) else json.dumps(predictions))
    paths["values.csv"].write_text(values_text() if values is None else values)
    paths["pending"].write_text(pending_text() if pending is None else pending)
    paths["slice.spice"].write_text("* extracted slice\n")
    paths["slice_wells.spice"].write_text("* extracted slice with wells\n")
    return ["--predictions", str(paths["predictions.json"]), "--values", str(paths["values.csv"]),
            "--pending", str(paths["pending"]), "--netlist", str(paths["slice.spice"]),
            "--wells-netlist", str(paths["slice_wells.spice"]), "--dir", str(tmp_path / "band")]


def changed(base, key, condition, value):
    data = json.loads(json.dumps(base))
    data[key][condition] = value
    return data


@pytest.fixture
def fake_runs(monkeypatch):
    """Stand in for ngspice: each run returns its entry of the returned table and records its folder."""
    results, folders = dict(RUNS), []

    def decision(netlist, folder):
        folders.append(Path(folder))
        return results["decision_time", "ss_cold"]

    def residue(netlist, folder):
        folders.append(Path(folder))
        return results["residue", "ss_cold"]

    def current(netlist, folder, condition):
        folders.append(Path(folder))
        return results["static_current", condition]

    monkeypatch.setattr(band, "decision_run", decision)
    monkeypatch.setattr(band, "residue_run", residue)
    monkeypatch.setattr(band, "static_run", current)
    return results, folders


def run_band(tmp_path, capsys, **files):
    status = main(inputs(tmp_path, **files))
    output = capsys.readouterr()
    print(output.out + output.err)
    written = tmp_path / "band" / band.RESULTS
    return status, output, json.loads(written.read_text()) if written.is_file() else None


# run the command on fake runs
def test_every_figure_in_its_band(tmp_path, capsys, fake_runs):
    status, output, written = run_band(tmp_path, capsys)

    assert status == 0, f"status {status}: {output.err}"
    assert len(written["comparisons"]) == sum(len(figure.conditions) for figure in FIGURES.values())
    assert all(item["verdict"] == "in" for item in written["comparisons"])
    assert set(written["figures"]) == set(FIGURES)
    assert "band: figure" in output.out and "| verdict" in output.out

    # every run in a folder of its own under --dir
    folders = fake_runs[1]
    assert len(folders) == len(set(folders)) == len(RUNS)
    assert all(folder.parent == tmp_path / "band" for folder in folders)


def test_signed_off_figures_reach_the_table(tmp_path, capsys, fake_runs):
    status, _, written = run_band(tmp_path, capsys)

    found = {(item["figure"], item["condition"]): item for item in written["comparisons"]}
    assert found["offset_sigma", "slice1"]["measured"] == pytest.approx(8.056188305411562)
    assert found["offset_sigma", "slice8"]["measured"] == pytest.approx(8.028602839990361)
    assert found["decision_time", "ff_cold"]["measured"] == pytest.approx(0.3)
    assert found["residue", "ss_cold"]["note"] == "ga1 at 0.6235 V after 1 V"
    assert status == 0


# check either side of each band
def edge_cases():
    cases = []
    for figure in FIGURES.values():
        condition = figure.conditions[-1]
        for edge, outward in ((figure.low, -1), (figure.high, 1)):
            for inside in (True, False):
                ratio = edge * (1 - outward * NUDGE) if inside else edge * (1 + outward * NUDGE)
                side = "low" if outward < 0 else "high"
                cases.append(pytest.param(figure.name, condition, ratio, inside,
                                          id=f"{figure.name}-{side}-{'inside' if inside else 'outside'}"))
    return cases


@pytest.mark.parametrize("figure, condition, ratio, inside", edge_cases())
def test_either_side_of_band(figure, condition, ratio, inside):
    predicted = 0.37
    comparison = Comparison(figure, condition, predicted, predicted * ratio)
    print(f"{figure} at {condition}: ratio {comparison.ratio:.6f}, band {FIGURES[figure].low} to "
          f"{FIGURES[figure].high}, {'in' if comparison.inside else 'miss'}")
    assert comparison.inside == inside
    assert (comparison.excess <= 1) == inside
    assert (comparison.reason == "") == inside


def test_bands_as_issued():
    bands = {name: (figure.low, figure.high) for name, figure in FIGURES.items()}
    assert bands == {"offset_sigma": (0.75, 1.25), "decision_time": (0.8, 1.2), "residue": (0.5, 2.0),
                     "static_current": (0.9, 1.1)}


def test_residue_of_opposite_sign_misses():
    comparison = Comparison("residue", "ss_cold", 0.12, -0.12)
    print(comparison.reason)
    assert not comparison.inside and comparison.excess > 1


@pytest.mark.parametrize("key, condition, ratio", [
    ("offset_sigma_mv", "slice8", 1.25 + NUDGE), ("static_ua", "ff_cold", 0.9 - NUDGE),
    ("decision_ns", "ss_cold", 1.2 + NUDGE), ("residue_mv", "ss_cold", 0.5 - NUDGE),
], ids=["offset", "static", "decision", "residue"])
def test_command_misses_just_outside(tmp_path, capsys, fake_runs, key, condition, ratio):
    figure = next(figure for figure in FIGURES.values() if figure.key == key)
    if key == "offset_sigma_mv":
        predictions = changed(PREDICTED, key, condition, 8.028602839990361 / ratio)
    else:
        predictions = changed(PREDICTED, key, condition, fake_runs[0][figure.name, condition][0] / ratio)

    # without its pending row the miss fails the command, with it the command passes
    status, output, written = run_band(tmp_path / "bare", capsys, predictions=predictions)
    assert status == 1 and f"{figure.name} is missed" in output.err
    assert written["figures"][figure.name]["verdict"] == "miss"
    status, output, written = run_band(tmp_path / "pending", capsys, predictions=predictions,
                                       pending=pending_text(figure.name))
    assert status == 0, output.err
    assert written["figures"][figure.name]["worst"] == condition
    assert written["figures"][figure.name]["verdict"] == "miss"
    assert f"band: miss: {figure.name} at {condition}" in output.out


# report the worst condition
def current(condition, ratio):
    return Comparison("static_current", condition, 20.0, 20.0 * ratio)


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")], ids=["mild_first", "far_first"])
def test_worst_in_either_order(order):
    # 15 % high lies nearer the band than 20 % low
    ratios = {"ss_hot": 1.15, "ff_cold": 0.8}
    picked = worst([current(condition, ratios[condition]) for condition in order])["static_current"]
    print(f"order {order}: worst {picked.condition}, ratio {picked.ratio}")
    assert picked.condition == "ff_cold"


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")], ids=["ratio_first", "wrong_first"])
def test_wrong_decision_is_worst_in_either_order(order):
    built = {"tt": Comparison("decision_time", "tt", 0.45, 0.9),
             "ss_cold": Comparison("decision_time", "ss_cold", 0.95, None, "3 of 16 cases decided wrong")}
    picked = worst([built[condition] for condition in order])["decision_time"]
    print(f"order {order}: worst {picked.condition}, {picked.reason}")
    assert picked.condition == "ss_cold" and picked.reason == "3 of 16 cases decided wrong"


@pytest.mark.parametrize("far", ["ss_hot", "ff_cold"])
def test_command_reports_worst_in_either_order(tmp_path, capsys, fake_runs, far):
    results = fake_runs[0]
    near = "ff_cold" if far == "ss_hot" else "ss_hot"
    results["static_current", far] = (PREDICTED["static_ua"][far] * 1.3, "")
    results["static_current", near] = (PREDICTED["static_ua"][near] * 1.15, "")

    status, output, written = run_band(tmp_path, capsys, pending=pending_text("static_current"))
    assert status == 0, output.err
    assert written["figures"]["static_current"]["worst"] == far
    assert f"band: static_current worst at {far}, miss" in output.out
    assert output.out.count("band: miss: static_current") == 2


def test_wrong_decision_is_a_miss_with_its_reason(tmp_path, capsys, fake_runs):
    fake_runs[0]["decision_time", "ss_cold"] = (None, "2 of 16 cases decided wrong")

    status, output, written = run_band(tmp_path, capsys, pending=pending_text("decision_time"))
    assert status == 0, output.err
    assert written["figures"]["decision_time"] == {"worst": "ss_cold", "ratio": None, "verdict": "miss",
                                                   "reason": "2 of 16 cases decided wrong"}
    assert "band: miss: decision_time at ss_cold, 2 of 16 cases decided wrong" in output.out


def test_signed_off_wrong_decision_is_a_miss(tmp_path, capsys, fake_runs):
    values = values_text({"tt": 0.45, "ss_hot": NO_DECISION_NS, "ff_cold": 0.3})

    status, output, written = run_band(tmp_path, capsys, values=values, pending=pending_text("decision_time"))
    assert status == 0, output.err
    assert written["figures"]["decision_time"]["worst"] == "ss_hot"
    assert written["figures"]["decision_time"]["reason"] == "a case decided wrong in sign-off"


# hold the misses against pending
def decision_miss():
    return [Comparison("decision_time", "tt", 0.45, 0.9), Comparison("static_current", "tt", 21.8, 21.8)]


def test_pending_row_for_every_miss():
    assert cross_check(decision_miss(), {"decision_time": "the model's latch term is low"}) == []
    problems = cross_check(decision_miss(), {})
    print(problems)
    assert problems == ["decision_time is missed but the build:step:sizer row does not name it"]


@pytest.mark.parametrize("pending, message", [
    ({"decision_time": "reason", "static_current": "reason"},
     "static_current is named in the build:step:sizer row but nothing under it fails"),
    ({"decision_time": "reason", "power": "reason"}, "power is named in the build:step:sizer row"),
    ({"decision_time": "reason", "decision": "reason"}, "decision is named in the build:step:sizer row"),
    ({"decision_time": ""}, "without a reason"),
], ids=["figure_in_band", "unknown_figure", "partial_name", "no_reason"])
def test_pending_row_without_miss(pending, message):
    problems = cross_check(decision_miss(), pending)
    print(problems)
    assert len(problems) == 1 and message in problems[0]


def test_command_fails_on_a_stale_pending_row(tmp_path, capsys, fake_runs):
    status, output, written = run_band(tmp_path, capsys, pending=pending_text("residue"))
    assert status == 1
    assert "residue is named in the build:step:sizer row but nothing under it fails; remove it" in output.err
    assert written["pending_problems"] and written["figures"]["residue"]["verdict"] == "in"


def test_pending_reader_keeps_band_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text(pending_text("residue", "offset_sigma") + "build:step:sizers    not the sizer's row\n\n")
    reason = "the sizer's model misses these figures; see the band"
    assert band.read_pending(path) == {"residue": reason, "offset_sigma": reason}
    path.write_text(pending_text("residue") + pending_text("residue"))
    with pytest.raises(BandError, match="stands twice"):
        band.read_pending(path)
    path.write_text(pending_text("residue", ""))
    with pytest.raises(BandError, match="empty name"):
        band.read_pending(path)
    path.write_text("build:step:sizer    the sizer is not built yet\n")
    assert band.read_pending(path) == {}


# reject bad input
@pytest.mark.parametrize("predictions, message", [
    ("{offset_sigma_mv: 7}", "not a JSON file"),
    ("[]", "not a JSON object"),
    ({key: value for key, value in PREDICTED.items() if key != "residue_mv"}, "no residue_mv table"),
    (PREDICTED | {"static_ua": {"tt": 21.8, "ss_hot": 21.9}}, "missing ['ff_cold']"),
    (changed(PREDICTED, "decision_ns", "ss_warm", 0.5), "unknown ['ss_warm']"),
    (PREDICTED | {"power_mw": {"tt": 1.0}}, "no band for power_mw"),
    (changed(PREDICTED, "offset_sigma_mv", "slice1", "7.1"), "offset_sigma_mv.slice1 is '7.1', not a number"),
    (changed(PREDICTED, "offset_sigma_mv", "slice1", None), "offset_sigma_mv.slice1 is None, not a number"),
    (changed(PREDICTED, "static_ua", "tt", math.nan), "static_ua.tt is nan, not a number"),
    (changed(PREDICTED, "static_ua", "tt", True), "static_ua.tt is True, not a number"),
    (changed(PREDICTED, "residue_mv", "ss_cold", 0), "residue_mv.ss_cold is 0, which no ratio"),
    (changed(PREDICTED, "decision_ns", "ss_hot", -0.8), "decision_ns.ss_hot is -0.8, which no ratio"),
], ids=["not_json", "list", "no_figure", "no_condition", "unknown_condition", "unknown_figure", "word", "null",
        "nan", "bool", "zero_residue", "negative_time"])
def test_bad_predictions_fail(tmp_path, capsys, fake_runs, predictions, message):
    status, output, written = run_band(tmp_path, capsys, predictions=predictions)
    assert status == 1 and message in output.err
    assert written is None and not fake_runs[1], "the command ran or wrote results on bad predictions"


def test_decision_predicted_wrong_is_a_miss():
    # a null decision time is the sizer's prediction of a case decided wrong, so no ratio is taken
    wrong = Comparison("decision_time", "tt", None, 0.45)
    both = Comparison("decision_time", "ss_hot", None, None, "4 of 16 cases decided wrong")
    assert wrong.ratio is None and not wrong.inside and "predicts a case decided wrong" in wrong.reason
    assert "0.45 ns" in wrong.reason
    assert not both.inside and "4 of 16" in both.reason


def test_null_decision_reads_as_predicted_wrong(tmp_path):
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps(changed(PREDICTED, "decision_ns", "tt", None)))
    assert band.read_predictions(path)["decision_time", "tt"] is None


def drop(name, where=None):
    return lambda row: None if row["row"] == name and where in (None, row["where"]) else row


def edit(name, column, value):
    return lambda row: {**row, column: value} if row["row"] == name else row


def doubled(text, name):
    lines = text.splitlines(keepends=True)
    return text + next(line for line in lines if line.startswith(name + ","))


@pytest.mark.parametrize("values, message", [
    (lambda: "", "the header is not"),
    (lambda: "ngspice stopped\n" + values_text(), "the header is not"),
    (lambda: values_text(change=drop("offset_sigma_slice8")), "expected one offset_sigma_slice8 row, found 0"),
    (lambda: values_text(change=drop("decision_time", "ff_cold")), "expected one decision_time at ff_cold row"),
    (lambda: doubled(values_text(), "offset_sigma"), "expected one offset_sigma row, found 2"),
    (lambda: values_text(change=edit("offset_sigma", "value", "n/a")), "has the value 'n/a'"),
    (lambda: values_text(change=edit("offset_sigma", "value", "nan")), "is nan"),
    (lambda: values_text(change=edit("offset_sigma", "unit", "uV")), "not mV"),
    (lambda: values_text(change=edit("offset_sigma", "where", "tt, sigma of 20 samples")), "sigma of 40 samples"),
    (lambda: values_text(change=edit("offset_sigma_slice8", "netlist", "schematic")), "not the extracted slice"),
    (lambda: values_text(change=edit("decision_time", "unit", "ps")), "not ns"),
    (lambda: values_text() + "decision_time,tt\n", "short of columns"),
], ids=["empty", "garbled_header", "no_slice8", "no_ff_cold", "doubled", "word", "nan", "unit", "samples",
        "schematic", "decision_unit", "short_row"])
def test_bad_values_fail(tmp_path, capsys, fake_runs, values, message):
    status, output, written = run_band(tmp_path, capsys, values=values())
    assert status == 1 and message in output.err
    assert written is None and not fake_runs[1]


@pytest.mark.parametrize("name, message", [
    ("predictions.json", "no predictions"), ("values.csv", "no sign-off values"), ("pending", "no pending file"),
    ("slice.spice", "no netlist"), ("slice_wells.spice", "no netlist"),
])
def test_missing_input_fails(tmp_path, capsys, fake_runs, name, message):
    arguments = inputs(tmp_path)
    (tmp_path / name).unlink()
    status = main(arguments)
    output = capsys.readouterr()
    print(output.err)
    assert status == 1 and message in output.err and not fake_runs[1]


def test_failed_run_fails_and_leaves_no_results(tmp_path, capsys, fake_runs, monkeypatch):
    run_band(tmp_path, capsys)
    assert (tmp_path / "band" / band.RESULTS).is_file()

    def broken(netlist, folder, condition):
        raise spice.RunError(f"ngspice failed with code 1; see {folder}/run.txt")
    monkeypatch.setattr(band, "static_run", broken)
    status, output, written = run_band(tmp_path, capsys)
    assert status == 1 and "ngspice failed" in output.err
    assert written is None, "results of an earlier run were left behind"


# read each run
def test_decision_run_counts_wrong_cases(tmp_path, monkeypatch):
    times = [0.5] * len(trials())
    calls = []

    def fake(netlist, folder, *corner, slice_index):
        calls.append((corner, slice_index))
        return list(zip(trials(), times)), max(times)
    monkeypatch.setattr(band, "run_decision", fake)

    times[3] = 0.93
    assert band.decision_run("slice.spice", tmp_path) == (0.93, "")
    times[5] = times[9] = NO_DECISION_NS
    assert band.decision_run("slice.spice", tmp_path) == (None, f"2 of {len(trials())} cases decided wrong")
    assert calls[0] == (("ss", "wcs", 1.08, -40.0), 1)


def residues():
    tap = thevenin("p", 1)[0]
    mirrored = thevenin("n", 1)[0]
    return [Residue("ga1", "A", tap, VREFP, (1e-3, 0.0), 0.2e-3),
            Residue("gb2", "B", mirrored, VREFN, (1e-3, 0.0), 5e-3),
            Residue("ga2", "A", tap, VREFP, (1e-3, 0.0), -0.3e-3),
            Residue("gb1", "B", mirrored, VREFN, (1e-3, 0.0), 4e-3)]


@pytest.mark.parametrize("order", [1, -1], ids=["as_run", "reversed"])
def test_residue_run_reads_lowest_gate_at_release(tmp_path, monkeypatch, order):
    calls = []

    def fake(netlist, folder, corner, tap, level):
        calls.append((corner, tap, level))
        return residues()[::order], None
    monkeypatch.setattr(band.swapper, "run_one", fake)

    value, note = band.residue_run("wells.spice", tmp_path)
    print(f"{value} mV on {note}")
    assert value == pytest.approx(-0.3) and note.startswith("ga2 at 0.6235 V after 1 V")
    assert calls == [("cold", thevenin("p", 1)[0], VREFP)]
    assert swapper.CORNERS["cold"] == ("ss", "wcs", 1.08, -40.0)


def test_static_run_in_microamps(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(band.static, "run", lambda netlist, folder, *corner: calls.append(corner) or 21.84e-6)
    assert band.static_run("slice.spice", tmp_path, "ff_cold") == (pytest.approx(21.84), "")
    assert calls == [("ff", "bcs", 1.32, -40.0)]


# run the static bench
@pytest.mark.slow
def test_command_with_static_runs(tmp_path, capsys, monkeypatch, schematic_netlist):
    # Only the static bench runs, a few seconds a corner; the decision and swapper runs stand in.
    monkeypatch.setattr(band, "decision_run", lambda netlist, folder: RUNS["decision_time", "ss_cold"])
    monkeypatch.setattr(band, "residue_run", lambda netlist, folder: RUNS["residue", "ss_cold"])
    arguments = inputs(tmp_path)
    arguments[arguments.index("--netlist") + 1] = str(schematic_netlist)
    print(f"running the static bench at three corners in {tmp_path / 'band'}", flush=True)

    status = main(arguments)
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 0, output.err
    written = json.loads((tmp_path / "band" / band.RESULTS).read_text())

    # each tail mirrors the bench's current 1:1, and the stopped delay source adds nothing
    hand = 2 * BIAS_A * 1e6
    for item in written["comparisons"]:
        if item["figure"] == "static_current":
            print(f"{item['condition']}: {item['measured']:.3f} uA, hand {hand:.1f} uA")
            assert abs(item["measured"] / hand - 1) < HAND_TOLERANCE
            assert (tmp_path / "band" / f"static_current_{item['condition']}" / "run.txt").is_file()
    assert all(seconds > 0 for seconds in written["run_seconds"].values())
