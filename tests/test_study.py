"""Slice study driver tests."""

import argparse

import pytest

from athwartflash import spice
from athwartflash.benches import decision, probe, study, wells
from athwartflash.benches.dut import BIAS_A
from athwartflash.benches.ladder import thevenin
from athwartflash.benches.study import (
    Job,
    StudyError,
    VARIANTS,
    Variant,
    build,
    decision_line,
    drop,
    probe_line,
    resize,
    summary,
    threshold_line,
)
from athwartflash.compiler import design as slice_design
from athwartflash.compiler.design import Size
from athwartflash.compiler.topology import GATES, NMOS, RPPD, Device, slice_devices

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


# power, probe and static lines
def test_power_and_static_lines():
    results = [(Job("power", "n", "f1", "tt", pattern="random"), 1.2344),
               (Job("power", "n", "f2", "ff_cold", pattern="toggle"), 2.5),
               (Job("static", "n", "f3", "tt"), 20.504e-6)]
    lines, failures = summary(results)
    print("\n".join(lines))
    assert lines == ["power tt r random: 1.234 mW", "power ff_cold r toggle: 2.500 mW", "static tt: 20.50 uA"]
    assert failures == []


def probe_of(release, output, settle, source_v, gates=10e-3):
    return probe.Probe(decision.trials()[0], release, gates, output, "sa", settle, source_v)


# the first has the earlier release, the higher gain and the lower tail drain; the second recovers later
EARLY = probe_of(0.3e-9, 50e-3, 0.4e-9, 0.21)
LATE = probe_of(0.5e-9, 30e-3, 0.7e-9, 0.25)


@pytest.mark.parametrize("probes", [(EARLY, LATE), (LATE, EARLY)], ids=["early_first", "late_first"])
def test_probe_line_in_either_order(probes):
    lines, _ = summary([(Job("probe", "n", "f", "ss_cold", 16), list(probes))])
    print(lines[0])
    # the later probe recovers 0.7 ns after the fall, 1.25 - 0.5 - 0.7 = 0.05 ns before its release
    assert lines == ["probe ss_cold slice 16: release 0.300 to 0.500 ns before the edge, gain at the edge "
                     "3.00 to 5.00, sa recovered 0.700 ns after the fall, +0.050 ns before the release, "
                     "tail drain down to 0.210 V"]


def test_probe_line_without_a_gain():
    quiet = probe_of(0.3e-9, 1e-3, 0.4e-9, 0.21, gates=0.1e-3)
    line = probe_line("tt", 1, [quiet])
    assert "gain at the edge none" in line


def test_every_bench_has_its_own_line():
    jobs = [Job("decision", "n", "f", "tt", 1), Job("threshold", "n", "f", "tt", 1), Job("kick", "n", "f", "tt"),
            Job("power", "n", "f", "tt", pattern="toggle"), Job("probe", "n", "f", "tt", 1), Job("static", "n", "f", "tt")]
    values = [[0.4], (1.0, 0.5), 3.2, 1.5, [EARLY], 20e-6]
    lines, failures = summary(list(zip(jobs, values)) + [(jobs[4], StudyError("probe tt slice 8: ngspice failed"))])
    print("\n".join(lines))
    assert [line.split()[0] for line in lines] == ["decision", "threshold", "kick", "power", "probe", "static"]
    assert failures == ["probe tt slice 8: ngspice failed"]


# circuit edits
def built(*edits, **fields):
    return build(Variant("edited", edits, **fields))


def test_resize_a_group():
    design = build(VARIANTS["chosen"])[1]
    devices, sizes = built(resize("swapper", 2.0, 0.15, 1))
    swaps = [name for name in sizes if name.startswith("swap_")]
    assert len(swaps) == 16
    for name in swaps:
        assert (sizes[name].w, sizes[name].l, sizes[name].fingers) == (2.0, 0.15, 1), name
        assert sizes[name].kind == design[name].kind, name
    assert {name: size for name, size in sizes.items() if name not in swaps} == \
        {name: size for name, size in design.items() if name not in swaps}
    assert [device.name for device in devices] == [device.name for device in slice_devices()]


def test_resize_one_device_and_a_resistor(tmp_path):
    _, sizes = built(resize("latch_tail", 4.0, 0.13, 2), resize("loads", 0.5, 76.0))
    assert (sizes["latch_tail"].w, sizes["latch_tail"].fingers) == (4.0, 2)
    assert sizes["load_n"] == sizes["load_p"] == Size(RPPD, 0.5, 76.0, 1)
    text = study.netlist(Variant("edited", (resize("loads", 0.5, 76.0),)), tmp_path / "edited.spice").read_text()
    assert "xload_n vdd pn vss rppd w=0.5u l=18.45u b=3 ps=0.18u" in text.splitlines()


def test_resize_of_nothing_fails():
    with pytest.raises(StudyError, match="no device in group 'nokit'"):
        built(resize("nokit", 1.0, 0.13, 1))


@pytest.mark.xfail(strict=True, reason="study.resize of a mos group without fingers stores fingers=None, "
                                       "and the study netlist then writes ng=None")
def test_resize_without_fingers_writes_no_empty_finger_count(tmp_path):
    try:
        text = study.netlist(Variant("edited", (resize("tails", 4.0, 1.0),)), tmp_path / "edited.spice").read_text()
    except StudyError:
        return
    assert "ng=None" not in text


def test_drop_keeps_the_nets():
    devices, sizes = built(drop("equalizer_nn"), drop("equalizer_np"))
    names = [device.name for device in devices]
    assert "equalizer_nn" not in names and "equalizer_np" not in sizes
    assert len(devices) == len(slice_devices()) - 2
    nets = {net for device in devices for net in device.nets}
    assert {"pn", "pp", "eq"} <= nets


def test_drop_of_an_unknown_device_fails():
    with pytest.raises(StudyError, match="no device 'in_a1' to drop"):
        built(drop("in_a1"))


def test_add_a_device():
    extra = Device("delay_cap", NMOS, ("vss", "delay", "vss", "vss"))
    devices, sizes = built(study.add(extra, Size(NMOS, 1.0, 0.5, 1)))
    assert devices[-1] == extra and sizes["delay_cap"] == Size(NMOS, 1.0, 0.5, 1)
    with pytest.raises(StudyError, match="already in the slice"):
        built(study.add(Device("pre_a1", NMOS, ("pn", "ga1", "sa", "vss")), Size(NMOS, 1.0, 0.5, 1)))


def test_unsized_device_fails():
    with pytest.raises(StudyError, match="no size for extra"):
        built(lambda devices, sizes: (devices + [Device("extra", NMOS, ("a", "b", "c", "vss"))], sizes))


# variants
@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_every_variant_builds(name):
    devices, sizes = build(VARIANTS[name])
    assert set(sizes) == {device.name for device in devices}
    assert len({device.name for device in devices}) == len(devices)


def test_chosen_variant_is_the_design_file():
    chosen = VARIANTS["chosen"]
    devices, sizes = build(chosen)
    assert [device.name for device in devices] == [device.name for device in slice_devices()]
    assert sizes == slice_design.load().sizes
    assert (chosen.segment_ohm, chosen.shift, chosen.wells, chosen.bias) == (50.0, 0.0, True, BIAS_A)


def test_netlist_with_and_without_wells(tmp_path):
    with_wells = study.netlist(Variant("wells", ()), tmp_path / "wells.spice").read_text().splitlines()
    without = study.netlist(Variant("bare", (), wells=False), tmp_path / "bare.spice").read_text().splitlines()
    print("\n".join(line for line in with_wells if line.startswith("xwell")))

    # one diode from each gate node to vss, inside the subcircuit
    assert with_wells[1] == without[1] == ".subckt flash_slice vinp vinn refp refn clk ri bias rq y vdd vss"
    found = [line.split() for line in with_wells if line.startswith("xwell")]
    assert [fields[1:4] for fields in found] == [[gate, "vss", "ddnwpsub"] for gate in GATES]
    assert with_wells[-1] == ".ends flash_slice" and with_wells.index(" ".join(found[-1])) == len(with_wells) - 2
    assert [line for line in with_wells[1:] if not line.startswith("xwell")] == without[1:]
    assert not any(line.startswith("xwell") for line in without)

    # each well follows its swapper, and with wells=True it is the estimate of the sizes
    expected = wells.well_lines(wells.estimate(build(VARIANTS["chosen"])[1]))
    assert [" ".join(fields) for fields in found] == expected
    wide = study.netlist(Variant("wide", (resize("swapper", 16.0, 0.13, 8),)), tmp_path / "wide.spice").read_text()
    area = {line.split()[1]: line for line in wide.splitlines() if line.startswith("xwell")}
    assert area["ga1"] != " ".join(found[0])


def test_variant_fields_reach_every_job(tmp_path):
    variant = Variant("moved", (), segment_ohm=35.0, shift=-0.05, bias=5e-6)
    found = study.jobs(variant, tmp_path, set(study.BENCHES), [None, 1], ["tt"], (1,), (8,), ("tt",))
    counts = {bench: sum(1 for job in found if job.bench == bench) for bench in study.BENCHES}
    print(counts)
    assert counts == {"decision": 1, "threshold": 2, "kick": len(study.KICK_CONDITIONS),
                      "power": len(study.POWER_CONDITIONS) * 2, "probe": len(study.PROBE_CONDITIONS) * 2,
                      "static": len(study.CONDITIONS)}
    assert all((job.segment_ohm, job.shift, job.bias) == (35.0, -0.05, 5e-6) for job in found)
    assert len({job.folder for job in found}) == len(found)
    assert {job.netlist for job in found} == {str(tmp_path / "moved" / "flash_slice.spice")}
    assert (tmp_path / "moved" / "flash_slice.spice").is_file()
    assert {job.pattern for job in found if job.bench == "power"} == {"random", "toggle"}


@pytest.mark.parametrize("bench", study.BENCHES)
def test_runs_take_the_shift_bias_and_segment(tmp_path, monkeypatch, bench):
    decks = []

    def stopped(text, *arguments, **options):
        decks.append(text)
        raise spice.RunError("stopped before ngspice")

    monkeypatch.setattr(spice, "run_deck", stopped)
    job = Job(bench, str(tmp_path / "n.spice"), str(tmp_path / "run"), "tt", 1, None, 35.0, -0.05, 5e-6, "toggle")
    returned, value = study._run(job)
    assert returned == job and isinstance(value, StudyError)
    assert str(value) == f"{bench} tt slice 1: stopped before ngspice"
    lines = decks[0].splitlines()
    assert "ibias vdd bias dc 5u" in lines and "ibias vdd bias dc 10u" not in lines
    segment = study.segment_of(35.0)
    if bench == "static":
        tap = thevenin("p", 1, segment, -0.05)[0]
        assert f"vrefp refp 0 {tap:.6f}" in lines
    elif bench == "threshold":
        # the threshold bench draws each tap through its Thevenin resistance instead of both ladders
        (tap_p, ohm_p), (tap_n, ohm_n) = thevenin("p", 1, segment, -0.05), thevenin("n", 1, segment, -0.05)
        assert f"vtapp tapp_src 0 {tap_p:.6f}" in lines and f"vtapn tapn_src 0 {tap_n:.6f}" in lines
        assert f"rtapp tapp_src tapp {ohm_p:.3f}" in lines and f"rtapn tapn_src tapn {ohm_n:.3f}" in lines
        assert ohm_p != pytest.approx(thevenin("p", 1)[1], rel=1e-3), "the segment does not reach the taps"
    else:
        assert "vrefp refp_src 0 0.95" in lines and "vrefn refn_src 0 0.55" in lines
        assert f"xrp0 vrefn lp1 0 rppd w={segment.w_um:g}u l={segment.l_um:g}u" in lines


@pytest.mark.slow
def test_static_current_follows_the_bias(tmp_path):
    # Each tail mirrors the bench's current 1:1 from a diode of its own size. With the clock low the
    # delay node sits at 0 V, so its current source carries nothing and the slice draws two tails' worth.
    # At slice 1 the tail of pair b sits 0.3 V higher on its drain than the diode and draws a fifth more
    # at 10 uA and more still at 5 uA, so each figure is held to 20 % and their ratio to 10 %.
    figures = {}
    for variant in (Variant("wells", ()), Variant("bare", (), wells=False), Variant("half", (), bias=5e-6)):
        folder = tmp_path / variant.name
        net = study.netlist(variant, folder / "flash_slice.spice")
        print(f"static bench of {variant.name} at tt, {variant.bias * 1e6:g} uA into the mirror", flush=True)
        _, value = study._run(Job("static", str(net), str(folder / "static"), "tt", bias=variant.bias))
        assert not isinstance(value, Exception), str(value)
        figures[variant.name] = value
        print(f"{variant.name}: {value * 1e6:.3f} uA against {2 * variant.bias * 1e6:g} uA by hand")
        assert abs(value / (2 * variant.bias) - 1) < 0.2
    print(f"half over full bias {figures['half'] / figures['wells']:.4f}")
    assert abs(figures["half"] / figures["wells"] - 0.5) < 0.05

    # the wells add only their leakage
    assert abs(figures["wells"] / figures["bare"] - 1) < 1e-3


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


def test_given_netlist_replaces_the_variants_own(tmp_path):
    given = tmp_path / "extracted.spice"
    given.write_text(".subckt flash_slice vinp vinn refp refn clk ri bias rq y vdd vss\n.ends flash_slice\n")
    found = study.jobs(VARIANTS["chosen"], tmp_path / "runs", {"decision"}, [None], ["tt"], (1,), given=str(given))
    print(f"{len(found)} runs on {found[0].netlist}")
    assert {job.netlist for job in found} == {str(given.resolve())}
    assert not (tmp_path / "runs" / "chosen" / "flash_slice.spice").exists()


def test_given_netlist_that_is_missing_fails(tmp_path):
    with pytest.raises(StudyError, match="is missing"):
        study.jobs(VARIANTS["chosen"], tmp_path, {"decision"}, [None], ["tt"], (1,), given=str(tmp_path / "none.spice"))


@pytest.mark.parametrize("name", ["swap6", "no_wells"])
def test_given_netlist_refuses_a_variant_with_edits(tmp_path, name):
    given = tmp_path / "extracted.spice"
    given.write_text("* extracted\n")
    with pytest.raises(StudyError, match="holds no edits"):
        study.jobs(VARIANTS[name], tmp_path, {"decision"}, [None], ["tt"], (1,), given=str(given))
