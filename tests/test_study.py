"""Slice study driver tests."""

import argparse

import pytest

from athwartflash.benches import study
from athwartflash.benches.study import Job, StudyError, VARIANTS, build, decision_line, summary, threshold_line
from athwartflash.compiler.topology import slice_devices

NO_DECISION = 99.0


# count the decision cases
def test_decision_line_counts_wrong_and_slowest_right():
    line = decision_line("ss_cold", 1, [0.2, NO_DECISION, 1.05, 0.0, NO_DECISION])
    print(line)
    assert line == "decision ss_cold slice 1: 2 of 5 wrong, slowest right 1.050 ns"


def test_decision_line_with_every_case_wrong():
    assert decision_line("tt", 8, [NO_DECISION] * 3).endswith("3 of 3 wrong, slowest right none")


# threshold figures
@pytest.mark.parametrize("pairs", [
    [(1.0, -2.5), (3.0, 0.5), (-1.0, 1.9)],
    [(-1.0, 1.9), (3.0, 0.5), (1.0, -2.5)],
])
def test_threshold_line_takes_the_worst_mean_in_either_order(pairs):
    line = threshold_line("tt", 1, pairs)
    print(line)
    assert "DEM mean worst -2.50 mV, 1 outside -2 to 2 mV" in line
    # population sigma of 1, 3 and -1 is 1.633 mV
    assert "offset sigma 1.63 mV" in line


def test_threshold_line_counts_just_past_the_row():
    line = threshold_line("tt", 8, [(0.0, 2.01), (0.0, -1.99), (0.0, 2.0), (0.0, -2.01)])
    assert "2 outside -2 to 2 mV" in line


def test_threshold_line_needs_two_samples():
    with pytest.raises(StudyError, match="1 threshold samples"):
        threshold_line("tt", 1, [(1.0, 1.0)])


def test_nominal_runs_print_their_own_figures():
    job = Job("threshold", "n", "f", "ss_cold", 3, None)
    lines, failures = summary([(job, (3.4, 5.25))])
    assert lines == ["threshold ss_cold slice 3: no mismatch, offset +3.40 mV, DEM mean +5.25 mV"]
    assert failures == []


def test_failed_runs_are_named_and_not_counted():
    jobs = [Job("decision", "n", "f", "tt", 1), Job("decision", "n", "f", "tt", 8)]
    results = [(jobs[0], [0.4, 0.5]), (jobs[1], StudyError("decision tt slice 8: ngspice failed"))]
    lines, failures = summary(results)
    assert lines == ["decision tt slice 1: 0 of 2 wrong, slowest right 0.500 ns"]
    assert failures == ["decision tt slice 8: ngspice failed"]


# variants
@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_every_variant_builds(name):
    devices, sizes = build(VARIANTS[name])
    assert set(sizes) == {device.name for device in devices}
    assert len({device.name for device in devices}) == len(devices)


def test_landed_variant_is_the_slice_before_the_study():
    devices, sizes = build(VARIANTS["landed"])
    assert not any(device.name.startswith("precharge_") for device in devices)
    assert sizes["swap_a1_direct_n"].w == 2.0 and sizes["filter_vinp_c"].w == 4.0
    assert len(devices) == len(slice_devices()) - 2


def test_chosen_variant_is_the_design_file():
    devices, _ = build(VARIANTS["chosen"])
    assert [device.name for device in devices] == [device.name for device in slice_devices()]


def test_missing_design_fails(tmp_path):
    with pytest.raises(Exception, match="cannot read"):
        build(VARIANTS["chosen"], tmp_path / "none.toml")


@pytest.mark.parametrize("text", ["x", "5-2", "0-3", "1-"])
def test_garbled_seed_range_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        study._seeds(text)


def test_seed_range():
    assert list(study._seeds("3-5")) == [3, 4, 5]
    assert list(study._seeds("7")) == [7]


@pytest.mark.parametrize("text", ["0", "17", "1,x"])
def test_garbled_slices_fail(text):
    with pytest.raises(argparse.ArgumentTypeError):
        study._slices(text)


def test_unknown_condition_fails(capsys):
    with pytest.raises(SystemExit):
        study.main(["chosen", "--conditions", "tt,nokit"])
    assert "unknown bench or condition: nokit" in capsys.readouterr().err
