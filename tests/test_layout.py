"""Slice drawing checks."""

import hashlib

import klayout.db as db
import pytest

from athwartflash.compiler import layers
from athwartflash.compiler.design import load
from athwartflash.compiler.layout import ROWS, LayoutError, SliceDrawing, mirror_net, write_slice_gds
from athwartflash.compiler.topology import GATES, PORTS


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


@pytest.fixture(scope="module")
def drawing():
    return SliceDrawing(load()).build()


def distance(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return max(dx, dy)


def test_each_gate_node_has_wells_of_its_own_tied_by_a_tap(drawing):
    wells = drawing.wells()
    assert {net for net, _ in wells} == set(GATES) | {"vdd"}
    for node in GATES:
        taps = [a for row in drawing.rows if row.polarity == "p" for a in row.accesses
                if a.net == node and any(node in (row.well, mirror_net(row.well)) for _ in [0])]
        assert taps, f"no tap ties the well of {node}"


def test_wells_of_different_nets_keep_their_space(drawing):
    wells = drawing.wells()
    for index, (net, box) in enumerate(wells):
        for other, other_box in wells[index + 1:]:
            if other != net:
                assert distance(box, other_box) >= layers.NWELL_SPACE_OTHER, f"{net} and {other}"
        if net != "vdd":
            # the next slice's wells lie beyond each side
            assert box[0] >= layers.NWELL_SPACE_OTHER // 2 and drawing.width - box[2] >= layers.NWELL_SPACE_OTHER // 2


def test_wells_stay_below_the_buried_layer_size(drawing):
    for net, box in drawing.wells():
        assert min(box[2] - box[0], box[3] - box[1]) <= 2 * (layers.NBL_SHRINK), net


def test_well_row_on_a_net_without_mirror_fails():
    rows = tuple(spec if len(spec) < 4 else spec[:3] + ("vdd",) for spec in ROWS)
    with pytest.raises(LayoutError, match="well of its own"):
        SliceDrawing(load(), rows=rows).build()


def test_folded_loads_keep_clear_of_the_tap(drawing):
    row = next(row for row in drawing.rows if "load_n" in row.names)
    tap = min(a.x for a in row.accesses if a.net == "vss")
    heads = sorted(a.x for a in row.accesses if a.net in ("vdd", "pn") and a.x < drawing.axis)
    assert len(heads) == 2
    assert heads[0] - tap >= 1000 + 600


def test_clocked_wires_keep_below_the_crossovers(drawing):
    from athwartflash.compiler.layout import CLOCKED, CROSSOVER_GAP
    checked = 0
    for row in drawing.rows:
        crossovers = [track for key, track in row.tracks.items() if key[1] == "X"]
        if not crossovers:
            continue
        own = [(track, key[0]) for key, track in row.tracks.items() if key[1] != "X"]
        clocked = [track for track, net in own if net in CLOCKED]
        others = [track for track, net in own if net not in CLOCKED]
        if clocked and others:
            assert max(clocked) <= min(others), f"row of {row.names[0]}: a clocked wire above a quiet one"
        if own:
            assert min(crossovers) - max(track for track, _ in own) > CROSSOVER_GAP, row.names[0]
        checked += 1
    print(f"{checked} channels with crossovers")
    assert checked >= 2


def test_comparator_partners_take_quiet_channels_where_they_can(drawing):
    from athwartflash.compiler.layout import CLOCKED
    for row in drawing.rows:
        nets = {key[0] for key in row.tracks if key[1] == "X"}
        if nets & {"pn", "pp"}:
            assert not any(access.net in CLOCKED for access in row.accesses), row.names[0]


@pytest.mark.slow
def test_extracted_partners_see_the_same_clocked_wiring(tmp_path):
    """Magic's extraction of the drawing: each clocked net couples equally to both partners."""
    import shutil
    import subprocess
    from collections import defaultdict
    from athwartflash.compiler.layout import CLOCKED, MATCHED
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    for target in ("build/flash_slice.spice", "build/gds/flash_slice.gds"):
        result = subprocess.run(["make", target], capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run(["signoff", "extract", "signoff/flash17.toml", "flash_slice"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    caps = defaultdict(float)
    with open("build/extracted/flash_slice.spice") as netlist:
        for line in netlist:
            fields = line.split()
            if fields and fields[0].upper().startswith("C") and len(fields) >= 4:
                caps[frozenset(fields[1:3])] += float(fields[3])
    assert caps, "the extraction has no capacitors"
    # Hold the drawing's systematic offset within about 0.4 mV. Differences of 0.074 fF on pn and
    # 0.069 fF on outn gave +3.6 mV, and the drawing with 0.037 fF left on outn sits -0.37 mV off its
    # tap at tt. The gate nodes settle through the swapper before the release.
    for nets, limit in ((MATCHED - set(GATES), 0.045e-15), (set(GATES), 0.05e-15)):
        worst = (0.0, None)
        for net in sorted(nets):
            for aggressor in sorted(CLOCKED):
                difference = abs(caps[frozenset((net, aggressor))] - caps[frozenset((mirror_net(net), aggressor))])
                worst = max(worst, (difference, f"{aggressor} to {net} and {mirror_net(net)}"), key=lambda item: item[0])
        print(f"largest difference {worst[0] * 1e15:.4f} fF, {worst[1]}, limit {limit * 1e15:g} fF")
        assert worst[0] < limit, worst[1]


def test_partners_keep_their_spines_apart(drawing):
    from athwartflash.compiler.layout import PARTNER_SPINE_SPACE
    pairs = 0
    for spine in drawing.spines:
        if spine.side is None or mirror_net(spine.net) == spine.net or spine.net > mirror_net(spine.net):
            continue
        partner = next(other for other in drawing.spines
                       if other.net == mirror_net(spine.net) and other.side == spine.side)
        print(f"{spine.net} and {partner.net} on side {spine.side}: {abs(spine.x - partner.x)} nm apart")
        assert abs(spine.x - partner.x) >= PARTNER_SPINE_SPACE
        pairs += 1
    assert pairs >= 2

