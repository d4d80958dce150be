"""Sized-slice file checks."""

import re
from pathlib import Path

import pytest

from athwartflash.compiler.design import DesignError, load
from athwartflash.compiler.topology import slice_devices
from athwartflash.kit import KitError, kit_root

DESIGN = Path("designs/flash_slice.toml")
CASES = Path("tests/cases")


def edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text, f"{old!r} is not in {DESIGN}"
    path = tmp_path / "flash_slice.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_design_loads_every_device():
    design = load(DESIGN)
    assert set(design.sizes) == {device.name for device in slice_devices()}
    assert design.pitch > 0


def test_first_line_says_how_it_was_made():
    assert DESIGN.read_text().splitlines()[0].startswith("# Sized by hand")


def test_missing_file_names_the_file(tmp_path):
    with pytest.raises(DesignError, match=re.escape(str(tmp_path / "none.toml"))):
        load(tmp_path / "none.toml")


def test_garbled_file_names_the_file():
    with pytest.raises(DesignError) as error:
        load(CASES / "garbled.toml")
    assert "garbled.toml" in str(error.value) and "(syntax)" in str(error.value)


@pytest.mark.parametrize("old, new, key", [
    ("pitch_um = 17.0", "pitch = 17.0", "pitch_um"),
    ('[devices.pre_a1]\ntype = "sg13_lv_nmos"', '[devices.pre_a1]\ntype = "sg13_lv_pmos"', "devices.pre_a1.type"),
    ('[devices.pre_b2]\ntype = "sg13_lv_nmos"\nw_um = 6.0', '[devices.pre_b2]\ntype = "sg13_lv_nmos"\nw_um = "six"',
     "devices.pre_b2.w_um"),
    ('[devices.tail_a]\ntype = "sg13_lv_nmos"\nw_um = 8.0\nl_um = 1.0\nfingers = 4',
     '[devices.tail_a]\ntype = "sg13_lv_nmos"\nw_um = 8.0\nl_um = 1.0\nfingers = 0', "devices.tail_a.fingers"),
    ('[devices.tail_a]\ntype = "sg13_lv_nmos"\nw_um = 8.0\nl_um = 1.0',
     '[devices.tail_a]\ntype = "sg13_lv_nmos"\nw_um = 8.0\nl_um = 0.12', "devices.tail_a.l_um"),
    ('[devices.load_n]\ntype = "rppd"\nw_um = 0.5', '[devices.load_n]\ntype = "rppd"\nw_um = 0.4',
     "devices.load_n.w_um"),
    ("[devices.mux_q_n]", "[devices.mux_x_n]", "devices.mux_x_n"),
])
def test_bad_entry_names_file_and_key(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    with pytest.raises(DesignError) as error:
        load(path)
    assert str(path) in str(error.value)
    assert error.value.key == key, f"reported {error.value.key}"


def test_missing_device_is_named(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[devices.out_p]")
    end = text.index("[", start + 1)
    path = tmp_path / "flash_slice.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(DesignError, match="devices.out_p: missing"):
        load(path)


def test_narrow_finger_is_refused(tmp_path):
    old = '[devices.iso1_n]\ntype = "sg13_lv_nmos"\nw_um = 0.5\nl_um = 0.13\nfingers = 1'
    path = edited(tmp_path, old, old.replace("fingers = 1", "fingers = 2"))
    with pytest.raises(DesignError, match="finger width"):
        load(path)


def test_unknown_kit_fails_clearly(tmp_path):
    path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        load(path)
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")


def test_kit_missing_from_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        kit_root("ihp-sg13g2")
