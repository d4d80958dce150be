"""Equation sizer tests."""

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from athwartflash.compiler import design as slice_design
from athwartflash.sizer import __main__ as command
from athwartflash.sizer.devices import Kit
from athwartflash.sizer.inputs import SizerError, read_drawing, read_spec
from athwartflash.sizer.model import Equations, tap, tap_resistance
from athwartflash.sizer.size import OFFSET_SHARE, PREAMP_POWER_SHARE, SLICES, Sizer, fingers_for

REPOSITORY = Path(__file__).resolve().parents[1]
LIMITS = REPOSITORY / "signoff" / "flash17.limits.toml"
DRAWING = REPOSITORY / "designs" / "slice_drawing.toml"
# the wiring of sa as the drawing file holds it, which follows each new extraction
SA_LINE = re.search(r"^sa = [0-9.]+$", DRAWING.read_text(), re.MULTILINE).group(0)
DESIGN = REPOSITORY / "designs" / "flash_slice.toml"
PROPOSAL = REPOSITORY / "designs" / "flash_slice_sized.toml"
TABLES = REPOSITORY / "build" / "tables"

needs_tables = pytest.mark.skipif(not (TABLES / "summary.json").is_file(), reason="make tables has not run")


def limits_with(tmp_path, row, value):
    """The specification with one row's max changed."""
    text = LIMITS.read_text()
    pattern = rf'(name = "{row}"\n(?:[^\[]*?\n)?max = )[0-9.e+-]+'
    changed, count = re.subn(pattern, rf"\g<1>{value}", text)
    assert count == 1, f"no max of {row}"
    path = tmp_path / "limits.toml"
    path.write_text(changed)
    return path


def size(limits=LIMITS, drawing=DRAWING, tables=TABLES):
    return Sizer(Kit(tables), read_spec(limits), read_drawing(drawing)).size()


# inputs
def test_spec_gives_rows_and_the_cold_crossing():
    spec = read_spec(LIMITS)
    assert (spec.offset_mv, spec.decision_ns, spec.power_mw, spec.area_um2) == (10.0, 1.0, 2.5, 25000)
    cold = spec.conditions["ss_cold"]
    assert (cold.process, cold.resistors, cold.vdd, cold.temp) == ("ss", "wcs", 1.08, -40)


@pytest.mark.parametrize("row", ["offset_sigma", "decision_time", "power", "area"])
def test_spec_without_a_row_fails(tmp_path, row):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace(f'name = "{row}"', 'name = "other"'))
    with pytest.raises(SizerError, match=f"no \\[\\[spec\\]\\] row named {row}"):
        read_spec(path)


def test_garbled_spec_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(SizerError, match="limits.toml"):
        read_spec(path)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(SizerError, match="cannot read"):
        read_spec(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    (SA_LINE, "sa = -" + SA_LINE.split("= ")[1], "sa wiring is negative"),
    (SA_LINE, 'sa = "x"', "wiring_ff.sa is 'x'"),
    ("out_n = [1.0, 1]", "outer = [1.0, 1]", "logic.outer is not a device"),
    ("out_n = [1.0, 1]", "out_n = [1.0]", r"logic.out_n must be \[w_um, fingers\]"),
    ('even = ["latch_tail"', 'even = ["latch_tale"', "fingers.even must list devices"),
    ("[switch]", "[switches]", "unknown key switches"),
])
def test_garbled_drawing_fails(tmp_path, old, new, message):
    path = tmp_path / "drawing.toml"
    text = DRAWING.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizerError, match=message):
        read_drawing(path)


@pytest.mark.parametrize("width, largest, even, fingers", [
    (6.0, 3.0, False, 2), (6.6, 3.0, False, 3), (6.1, 3.0, False, 5), (9.3, 2.0, False, 5), (9.3, 2.0, True, 6),
    (2.0, 2.0, True, 2), (11.0, 2.0, False, 10), (1.0, 2.0, False, 1),
])
def test_fingers_stay_on_the_grid(width, largest, even, fingers):
    assert fingers_for(width, largest, even) == fingers
    assert abs(round(width / fingers * 100) - width / fingers * 100) < 1e-6


def test_ladder_taps_and_resistance_by_hand():
    # node 1 of 32 between 0.60 V and 1.00 V, and 100 ohm below against 1600 above at slice 1
    assert tap("p", 1) == pytest.approx(0.6125)
    assert tap("n", 1) == pytest.approx(0.9875)
    assert tap("p", 8) + tap("n", 8) == pytest.approx(1.6)
    assert tap_resistance(1) == pytest.approx(100 * 1600 / 1700)


# tables
def test_missing_tables_fail(tmp_path):
    with pytest.raises(SizerError, match="no table"):
        Kit(tmp_path)


def copied_tables(tmp_path):
    """The built tables without their runs."""
    root = tmp_path / "tables"
    shutil.copytree(TABLES, root, ignore=shutil.ignore_patterns("sweeps", "mismatch", "switch", "crosscheck",
                                                                  "passive"))
    return root


@needs_tables
def test_garbled_table_fails(tmp_path):
    root = copied_tables(tmp_path)
    (root / "sg13_lv_pmos.npz").write_bytes(b"not a table")
    with pytest.raises(SizerError, match="not a table"):
        Kit(root)


@needs_tables
def test_garbled_switch_table_fails(tmp_path):
    root = copied_tables(tmp_path)
    text = (root / "switch.csv").read_text().splitlines()
    text[5] = text[5].rsplit(",", 1)[0] + ",x"
    (root / "switch.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(SizerError, match="switch.csv"):
        Kit(root)


# equations against a hand calculation
@needs_tables
def test_offset_of_the_pairs_by_hand():
    kit = Kit(TABLES)
    sizer = Sizer(kit, read_spec(LIMITS), read_drawing(DRAWING))
    result = sizer.size()
    equations = Equations(kit, result.slice)
    tt = sizer.tt
    parts = equations.offset(tt, 8, result.window)

    # both pairs alike at slice 8: each counts twice, so the pairs give root 2 times one pair's sigma
    bias = equations.preamp(tt, 8)
    device = result.slice["pre_a1"]
    a_vt, a_beta = kit.pelgrom["sg13_lv_nmos"]
    root = math.sqrt(device.w * device.l) * 1e-6
    beta = a_beta / root * (bias.a[1] / 2) / bias.a[2]
    assert parts.pairs == pytest.approx(math.sqrt(2) * math.hypot(a_vt / root, beta), rel=0.02)


@needs_tables
def test_gain_reaches_gm_r_over_a_long_window():
    kit = Kit(TABLES)
    sizer = Sizer(kit, read_spec(LIMITS), read_drawing(DRAWING))
    equations = Equations(kit, sizer.size().slice)
    bias = equations.preamp(sizer.tt, 1)
    settled = (bias.a[2] + bias.b[2]) / 2 * bias.resistance
    assert equations.gain(sizer.tt, bias, 1e-9) < equations.gain(sizer.tt, bias, 1.0) <= settled
    assert equations.gain(sizer.tt, bias, 0.0) == 0.0


@needs_tables
def test_release_comes_sooner_with_a_wider_delay_source():
    kit = Kit(TABLES)
    sizer = Sizer(kit, read_spec(LIMITS), read_drawing(DRAWING))
    result = sizer.size()
    narrow, wide = (Equations(kit, sizer.assemble(dict(result.choice, source=width))).release(sizer.tt)
                    for width in (4.0, 16.0))
    assert wide < narrow


# sizing
@needs_tables
def test_committed_proposal_is_what_the_sizer_writes(tmp_path):
    out, predictions = tmp_path / "flash_slice_sized.toml", tmp_path / "predictions.json"
    assert command.main(["--limits", "signoff/flash17.limits.toml", "--tables", "build/tables",
                         "--drawing", "designs/slice_drawing.toml", "--out", str(out),
                         "--predictions", str(predictions)]) == 0
    assert out.read_text() == PROPOSAL.read_text()
    slice_design.load(out)
    found = json.loads(predictions.read_text())
    assert set(found["offset_sigma_mv"]) == {"slice1", "slice8"}
    assert set(found["decision_ns"]) == {"tt", "ss_hot", "ff_cold", "ss_cold"}


@needs_tables
def test_predictions_of_the_design_file(tmp_path, capsys):
    out = tmp_path / "predictions.json"
    assert command.main(["--tables", str(TABLES), "--design", str(DESIGN), "--predictions", str(out)]) == 0
    found = json.loads(out.read_text())
    assert found["design"] == str(DESIGN)
    assert found["static_ua"]["tt"] == pytest.approx(2 * 10 * 1.09, rel=0.1)
    assert "predictions for" in capsys.readouterr().out


@needs_tables
def test_design_with_unequal_loads_is_refused(tmp_path):
    path = tmp_path / "unequal.toml"
    text = DESIGN.read_text()
    head, _, tail = text.partition("[devices.load_p]")
    path.write_text(head + "[devices.load_p]" + tail.replace("l_um = 38.0", "l_um = 39.0", 1))
    sizer = Sizer(Kit(TABLES), read_spec(LIMITS), read_drawing(DRAWING))
    with pytest.raises(SizerError, match="the two loads differ"):
        sizer.from_design(slice_design.load(path))


@needs_tables
def test_sized_slice_meets_its_design_figures():
    spec = read_spec(LIMITS)
    result = size()
    assert max(result.predictions["offset_sigma_mv"].values()) <= spec.offset_mv * OFFSET_SHARE
    static = result.predictions["static_ua"]["tt"] * 1e-6
    assert SLICES * static * spec.conditions["tt"].vdd <= spec.power_mw * 1e-3 * PREAMP_POWER_SHARE
    for name, value in result.predictions["decision_settled_ns"].items():
        assert value <= spec.decision_ns


@needs_tables
def test_offset_row_just_past_the_sized_figure_takes_a_larger_design(tmp_path):
    result = size()
    worst = max(result.predictions["offset_sigma_mv"].values())
    tighter = size(limits_with(tmp_path, "offset_sigma", round(worst / OFFSET_SHARE * 0.99, 4)))
    assert max(tighter.predictions["offset_sigma_mv"].values()) <= worst * 0.99
    assert tighter.choice != result.choice
    same = size(limits_with(tmp_path, "offset_sigma", round(worst / OFFSET_SHARE * 1.001, 4)))
    assert same.choice == result.choice


@needs_tables
@pytest.mark.parametrize("row, value, message", [
    ("offset_sigma", 1.0, "offset_sigma: no tail current and pair meet"),
    ("power", 0.1, "power: sixteen preamplifiers draw"),
    ("decision_time", 0.1, "decision_time: no latch"),
    ("area", 500, "area row"),
])
def test_infeasible_row_names_itself_and_writes_nothing(tmp_path, capsys, row, value, message):
    out, predictions = tmp_path / "flash_slice.toml", tmp_path / "predictions.json"
    limits = limits_with(tmp_path, row, value)
    assert command.main(["--limits", str(limits), "--tables", str(TABLES), "--drawing", str(DRAWING),
                         "--out", str(out), "--predictions", str(predictions)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists() and not predictions.exists()


@needs_tables
def test_power_row_just_below_the_sized_current_takes_another_design(tmp_path):
    result = size()
    spec = read_spec(LIMITS)
    power = SLICES * result.predictions["static_ua"]["tt"] * 1e-6 * spec.conditions["tt"].vdd
    below = power / PREAMP_POWER_SHARE * 1e3
    row = round(below * 0.999, 5)
    lower = size(limits_with(tmp_path, "power", row))
    assert lower.choice != result.choice
    assert SLICES * lower.predictions["static_ua"]["tt"] * 1e-6 * spec.conditions["tt"].vdd <= \
        row * 1e-3 * PREAMP_POWER_SHARE
