"""Slice drawing checks."""

import hashlib

import klayout.db as db
import pytest

from athwartflash.compiler import layers
from athwartflash.compiler.design import load
from athwartflash.compiler.layout import LayoutError, write_slice_gds
from athwartflash.compiler.topology import PORTS


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    first = write_slice_gds(load(), folder / "first.gds")
    second = write_slice_gds(load(), folder / "second.gds")
    layout = db.Layout()
    layout.read(str(first))
    return first, second, layout


def test_same_source_gives_same_gds(built):
    first, second, _ = built
    assert hashlib.sha256(first.read_bytes()).hexdigest() == hashlib.sha256(second.read_bytes()).hexdigest()


def test_top_cell_is_one_pitch_wide(built):
    _, _, layout = built
    top = layout.top_cell()
    assert top.name == "flash_slice"
    assert top.bbox().left == 0 and top.bbox().right == round(load().pitch * 1000)


def labels(layout):
    top = layout.top_cell()
    found = {}
    for level, (layer, datatype) in layers.TEXT.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(*layers.METAL[level])))
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text_pos
                on_metal = not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
                found.setdefault(shape.text_string, []).append((level, on_metal))
    return found


def test_every_port_is_labelled_once_on_metal(built):
    _, _, layout = built
    found = labels(layout)
    assert set(found) == set(PORTS), f"labels {sorted(found)}"
    for port, places in found.items():
        assert len(places) == 1, f"{port} labelled {len(places)} times"
        assert places[0][1], f"{port} label is not on its metal"


def test_taps_are_inside_the_cell(built):
    _, _, layout = built
    names = {layout.cell(inst.cell_index).name for inst in layout.top_cell().each_inst()}
    assert any(name.startswith("ptap1") for name in names)
    assert any(name.startswith("ntap1") for name in names)


def test_narrow_pitch_fails_with_the_row(tmp_path):
    text = open("designs/flash_slice.toml").read().replace("pitch_um = 17.0", "pitch_um = 12.0")
    path = tmp_path / "flash_slice.toml"
    path.write_text(text)
    with pytest.raises(LayoutError, match="row of .* needs"):
        write_slice_gds(load(path), tmp_path / "slice.gds")


def test_command_line_reports_a_row_that_does_not_fit(tmp_path, capsys):
    from athwartflash.cli import main
    text = open("designs/flash_slice.toml").read().replace("pitch_um = 17.0", "pitch_um = 12.0")
    path = tmp_path / "flash_slice.toml"
    path.write_text(text)
    assert main(["draw", "--design", str(path), "--out", str(tmp_path / "slice.gds")]) == 2
    assert "needs" in capsys.readouterr().err
