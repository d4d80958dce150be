"""Compact slice drawing checks."""

import hashlib
import json
import re
import shutil
import subprocess
import tomllib
from collections import Counter, defaultdict
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from athwartflash.cli import main
from athwartflash.compiler import layers
from athwartflash.compiler.compact import (CLOCKED, MATCHED, LayoutError, build, mirror_net,
                                           write_slice_gds)
from athwartflash.compiler.design import load
from athwartflash.compiler.topology import GATES, PORTS, RPPD, slice_devices

DESIGN = "designs/flash_slice.toml"
FLOORPLAN = "designs/flash_slice_floorplan.toml"
GARBLED_DESIGN = "tests/cases/garbled.toml"
GARBLED_FLOORPLAN = "tests/cases/floorplan_garbled.toml"

# Self-mirror nets that the core routes as a left half and its mirror image
CORE_SELF_MIRROR = ("clk", "eq", "eqb", "dp", "dn", "cp", "cn", "tail", "sa", "sb")

# Extracted wiring per net in fF, the sum of every capacitor on the net after `signoff extract` of the
# compact drawing as it landed (Comparator slice, Extracted wiring), and the growth that each net may
# take before the test fails
EXTRACTED_WIRING_FF = {"ga1": 7.22, "gb1": 7.07, "pn": 10.87, "xn": 4.73, "outn": 11.33, "sa": 5.44,
                       "tail": 8.31, "delay": 3.99}
WIRING_GROWTH = 1.5

# tail, xn and xp swing at the decision edge, so they count as aggressors on the latch outputs
LATCH_AGGRESSORS = {"tail", "xn", "xp"}
PARTNER_LIMIT = 0.045e-15
GATE_LIMIT = 0.05e-15


@pytest.fixture(scope="module")
def drawing():
    return build(load(DESIGN), FLOORPLAN)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    first = write_slice_gds(load(DESIGN), folder / "first.gds", FLOORPLAN)
    second = write_slice_gds(load(DESIGN), folder / "second.gds", FLOORPLAN)
    layout = db.Layout()
    layout.read(str(first))
    return first, second, layout


# TOML copies of the floorplan
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


def toml_text(data):
    def is_tables(value):
        return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)

    lines = [f"{key} = {toml_value(value)}" for key, value in data.items()
             if not isinstance(value, dict) and not is_tables(value)]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {toml_value(item)}" for name, item in value.items()]
        elif is_tables(value):
            for entry in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {toml_value(item)}" for name, item in entry.items()]
    return "\n".join(lines) + "\n"


def floorplan_copy(tmp_path, change):
    data = tomllib.loads(Path(FLOORPLAN).read_text())
    change(data)
    path = tmp_path / "floorplan.toml"
    path.write_text(toml_text(data))
    return path


def narrow_design(tmp_path):
    text = re.sub(r"^pitch_um\s*=.*$", "pitch_um = 12.0", Path(DESIGN).read_text(), count=1, flags=re.MULTILINE)
    path = tmp_path / "flash_slice.toml"
    path.write_text(text)
    return path


def first_row(data, kind, mirror):
    return next(row for row in data["row"] if row["kind"] == kind and bool(row.get("mirror")) == mirror)


def test_floorplan_copies_read_back_unchanged(tmp_path):
    data = tomllib.loads(Path(FLOORPLAN).read_text())
    path = floorplan_copy(tmp_path, lambda _: None)
    assert tomllib.loads(path.read_text()) == data


# GDS
def test_same_design_gives_the_same_gds(gds):
    first, second, _ = gds
    digest = [hashlib.sha256(path.read_bytes()).hexdigest() for path in (first, second)]
    print(f"sha256 {digest[0]}")
    assert digest[0] == digest[1]


def test_top_cell_is_one_pitch_wide(gds):
    _, _, layout = gds
    top = layout.top_cell()
    box = top.bbox()
    print(f"{top.name}: {box.left} to {box.right} nm")
    assert top.name == "flash_slice"
    assert (box.left, box.right) == (0, round(load(DESIGN).pitch * 1000))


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


def test_every_port_is_labelled_once_on_its_metal(gds):
    _, _, layout = gds
    found = labels(layout)
    print(", ".join(f"{port} on Metal{places[0][0]}" for port, places in sorted(found.items())))
    assert set(found) == set(PORTS), f"labels {sorted(found)}"
    for port, places in found.items():
        assert len(places) == 1, f"{port} labelled {len(places)} times"
        assert places[0][1], f"{port} label is not on its metal"


def test_each_used_landing_carries_exactly_one_via1(drawing, gds):
    _, _, layout = gds
    top = layout.top_cell()
    vias = Counter()
    for shape in top.shapes(layout.find_layer(*layers.VIA[1])).each():
        box = shape.bbox()
        vias[box.center().x, box.center().y] += 1

    # collect the landings that each net's wiring uses
    used = defaultdict(set)
    for part in drawing.parts:
        for pin in part.pins:
            for row in pin.rows:
                if (2, pin.column, row) in drawing.routes.get(pin.net, set()):
                    used[drawing.x(pin.column), drawing.y(row)].add(pin.net)
    print(f"{len(used)} landings used, {sum(vias.values())} Via1")
    assert used, "no pin landing is used"
    for place, nets in sorted(used.items()):
        assert len(nets) == 1, f"landing at {place} is used by {sorted(nets)}"
        assert vias[place] == 1, f"landing of {nets.pop()} at {place} carries {vias[place]} Via1"
    stray = sorted(place for place in vias if place not in used)
    assert not stray, f"Via1 off every used landing at {stray[:5]}"


def test_every_shared_pin_is_reached(drawing):
    counts = Counter(pin.net for part in drawing.parts for pin in part.pins)
    for part in drawing.parts:
        for pin in part.pins:
            if counts[pin.net] > 1 or pin.net in PORTS:
                reached = [row for row in pin.rows if (2, pin.column, row) in drawing.routes.get(pin.net, set())]
                assert reached, f"pin of {pin.net} at column {pin.column} of {part.text} is not reached"


def test_bias_runs_beside_no_switching_net(drawing):
    # a switching wire on the next track kicks the tails' current with the sense of the r toggle
    from athwartflash.compiler.compact import NOISY, QUIET
    checked = 0
    for net in sorted(QUIET):
        for node in sorted(drawing.routes.get(net, ())):
            for beside in drawing._beside(node):
                owner = drawing.occupied.get(beside)
                assert owner not in NOISY, f"{net} at {node} runs beside {owner} at {beside}"
            checked += 1
    print(f"{checked} grid nodes of {', '.join(sorted(QUIET))} checked")
    assert checked > 50


def test_quiet_rule_refuses_a_switching_neighbour(drawing):
    from athwartflash.compiler.compact import Job
    node = (3, 0, drawing.rows // 2)
    beside = drawing._beside(node)[0]
    saved = drawing.occupied.get(beside)
    try:
        drawing.occupied[beside] = "ri"
        assert not drawing._quiet(node, "bias")
        assert drawing._quiet(node, "pn")
        drawing.occupied[beside] = "bias"
        assert not drawing._quiet(node, "clk")
        assert drawing._usable(node, Job("clk", [], [])) is False
    finally:
        if saved is None:
            drawing.occupied.pop(beside, None)
        else:
            drawing.occupied[beside] = saved


def test_no_two_nets_share_a_grid_node(drawing):
    owner = {}
    for net, nodes in sorted(drawing.routes.items()):
        for node in nodes:
            assert node not in owner, f"{node} is routed for {owner[node]} and {net}"
            owner[node] = net
            assert drawing.occupied.get(node) == net, f"{node} of {net} is held for {drawing.occupied.get(node)}"
    print(f"{len(owner)} grid nodes on {len(drawing.routes)} nets")


# mirror symmetry
def crossover_band(drawing, net):
    return {node for node, nets in drawing.keepout.items() if net in nets}


def test_matched_wiring_is_mirrored_outside_the_crossovers(drawing):
    for net in sorted(MATCHED):
        nodes = drawing.routes.get(net, set())
        assert nodes, f"{net} is not routed"
        partner = drawing.routes.get(mirror_net(net), set())
        band = crossover_band(drawing, net)
        lone = sorted(node for node in nodes - band if (node[0], -node[1], node[2]) not in partner)
        print(f"{net}: {len(nodes)} nodes, {len(nodes & band)} in crossovers")
        assert not lone, f"{net} at {lone[:4]} has no {mirror_net(net)} at the mirror"


def test_core_wiring_of_self_mirror_nets_is_mirrored(drawing):
    low = drawing.core_rows[0]
    for net in CORE_SELF_MIRROR:
        nodes = {node for node in drawing.routes.get(net, set()) if node[2] >= low}
        assert nodes, f"{net} is not routed in the core"
        lone = sorted(node for node in nodes if (node[0], -node[1], node[2]) not in nodes)
        print(f"{net}: {len(nodes)} nodes in the core")
        assert not lone, f"{net} at {lone[:4]} has no mirror"


def crossing_pairs(drawing):
    pairs = {frozenset(nets) for nets in drawing.keepout.values()}
    assert pairs == {frozenset(entry["nets"]) for entry in drawing.plan.crossovers}
    return pairs


def test_partners_take_the_same_metal_in_the_crossovers(drawing):
    pairs = crossing_pairs(drawing)
    print(f"crossovers of {sorted(sorted(pair) for pair in pairs)}")
    for pair in pairs:
        first, second = sorted(pair)
        assert mirror_net(first) == second
        band = crossover_band(drawing, first)
        metal = {net: Counter(node[0] for node in drawing.routes[net] & band) for net in pair}
        assert metal[first] == metal[second], f"{first} {dict(metal[first])}, {second} {dict(metal[second])}"


@pytest.mark.xfail(strict=False, reason="both crossovers list outp first, so outp takes the lower track in "
                                        "each and outn crosses one row higher on average")
def test_partners_cross_the_axis_at_the_same_height(drawing):
    for pair in crossing_pairs(drawing):
        # a partner's metal on the axis is a crossover, because mirrored wiring keeps off it
        rows = {net: sorted(node[2] for node in drawing.routes[net] if node[1] == 0 and node[0] in (3, 5))
                for net in sorted(pair)}
        print(", ".join(f"{net} crosses on rows {crossing}" for net, crossing in rows.items()))
        first, second = rows.values()
        assert len(first) == len(second) and first
        assert sum(first) == sum(second), f"rows {rows}"


# wells
def distance(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return max(dx, dy)


def test_each_gate_node_has_a_well_of_its_own(drawing):
    wells = drawing.wells()
    print(", ".join(f"{net} {box}" for net, box, _ in wells))
    assert {net for net, _, _ in wells} == set(GATES) | {"vdd"}
    devices = {device.name: device for device in slice_devices()}
    for part in drawing.parts:
        if part.kind == "p":
            for name, _ in part.devices:
                bulk = devices[name].terminals["b"]
                assert bulk == part.well_net, f"{name} sits in the well of {part.well_net}, its bulk is {bulk}"


def test_every_well_is_tied_by_a_tap_on_its_net(drawing):
    taps = [part for part in drawing.parts if part.kind == "tap" and part.well]
    for net, box, _ in drawing.wells():
        inside = [tap for tap in taps if tap.pins[0].net == net and box[0] <= tap.activ[0] and box[1] <= tap.activ[1]
                  and tap.activ[2] <= box[2] and tap.activ[3] <= box[3]]
        assert inside, f"no tap on {net} ties its well at {box}"


def test_wells_of_different_nets_keep_their_space(drawing):
    wells = drawing.wells()
    closest = None
    for index, (net, box, _) in enumerate(wells):
        for other, other_box, _ in wells[index + 1:]:
            if other != net:
                gap = distance(box, other_box)
                closest = gap if closest is None else min(closest, gap)
                assert gap >= layers.NWELL_SPACE_OTHER, f"wells of {net} and {other} are {gap} nm apart"
    print(f"closest wells of two nets {closest} nm apart")


def test_wells_keep_their_space_to_the_next_slice(drawing):
    wells = drawing.wells()
    for shift in (-drawing.width, drawing.width):
        for net, box, _ in wells:
            for other, other_box, _ in wells:
                # only vdd is one node across slices
                if net == other == "vdd":
                    continue
                moved = (other_box[0] + shift, other_box[1], other_box[2] + shift, other_box[3])
                gap = distance(box, moved)
                assert gap >= layers.NWELL_SPACE_OTHER, \
                    f"well of {net} and the {other} well of the slice at {shift} nm are {gap} nm apart"


def test_no_well_grows_a_buried_layer(gds, drawing):
    _, _, layout = gds
    top = layout.top_cell()
    wells = db.Region(top.begin_shapes_rec(layout.find_layer(*layers.NWELL))).merged()
    assert not wells.is_empty(), "the drawing has no n-well"
    across = max(min(well.bbox().width(), well.bbox().height()) for well in wells.each())
    print(f"{wells.count()} wells, the widest {across} nm across")

    # the slices on either side merge their vdd wells with these
    row = (wells + wells.moved(drawing.width, 0) + wells.moved(-drawing.width, 0)).merged()
    core = row.sized(-layers.NBL_SHRINK)
    places = [str(polygon.bbox()) for polygon in core.each()]
    assert core.is_empty(), f"wells wider than {2 * layers.NBL_SHRINK} nm both ways at {places}"


# floorplan and design faults
def unknown_device(data):
    first_row(data, "n", False)["chains"].append("0: vss ghost_n vss")


def nets_off_the_device(data):
    first_row(data, "n", False)["chains"].append("0: vss latch_tail xn")


def right_half_in_a_mirrored_row(data):
    first_row(data, "n", True)["chains"].append("2: tail latch_tail vss")


def lopsided_chain_across_the_axis(data):
    first_row(data, "n", True)["chains"].append("-1: tail latch_tail vss")


def crossover_of_strangers(data):
    data.setdefault("crossover", []).append({"nets": ["pn", "outn"], "row": 0, "columns": [1, 2]})


def misspelt_row_key(data):
    first_row(data, "n", True)["mirrored"] = True


@pytest.mark.parametrize("change, cause", [
    (unknown_device, r"no device ghost_n"),
    (nets_off_the_device, r"latch_tail joins tail and vss, not vss and xn"),
    (right_half_in_a_mirrored_row, r"'2: tail latch_tail vss': a mirrored row lists its left half only"),
    (lopsided_chain_across_the_axis, r"'-1: tail latch_tail vss' crosses the axis but is not its own mirror"),
    (crossover_of_strangers, r"crossover \d+: pn and outn are not partners"),
    (misspelt_row_key, r"unknown key mirrored"),
], ids=lambda item: getattr(item, "__name__", None))
def test_faulty_floorplan_names_its_cause(tmp_path, change, cause):
    path = floorplan_copy(tmp_path, change)
    with pytest.raises(LayoutError, match=cause) as caught:
        build(load(DESIGN), path)
    print(caught.value)


def empty_floorplan(tmp_path):
    path = tmp_path / "floorplan.toml"
    path.write_text("[buses]\nvss = 4\n")
    return path


@pytest.mark.parametrize("make_path, cause", [
    (lambda tmp_path: tmp_path / "absent.toml", r"No such file"),
    (lambda tmp_path: Path(GARBLED_FLOORPLAN), r"at line \d+"),
    (empty_floorplan, r"no rows"),
], ids=["missing", "garbled", "empty"])
def test_unreadable_floorplan_names_the_file(tmp_path, make_path, cause):
    path = make_path(tmp_path)
    with pytest.raises(LayoutError, match=cause) as caught:
        build(load(DESIGN), path)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_narrow_pitch_fails_on_the_part_that_leaves_it(tmp_path):
    with pytest.raises(LayoutError, match="leaves the pitch") as caught:
        build(load(narrow_design(tmp_path)), FLOORPLAN)
    print(caught.value)


@pytest.mark.parametrize("finger, fails", [(2.0, False), (3.0, True)], ids=["2um", "3um"])
def test_well_over_the_buried_layer_size_fails(finger, fails):
    # a 3 um PMOS finger makes its row's well 3.62 um tall, over 2.99 um both ways
    design = load(DESIGN)
    for name in ("buf1_p", "buf2_p"):
        design.sizes[name] = replace(design.sizes[name], w=finger, fingers=1)
    if fails:
        with pytest.raises(LayoutError, match="wider than 2.99 um in both directions") as caught:
            build(design, FLOORPLAN)
        print(caught.value)
    else:
        build(design, FLOORPLAN)


def self_mirror_device(design):
    # a device that is its own mirror has no partner to differ from in size
    for device in slice_devices():
        if device.kind != RPPD and all(mirror_net(net) == net for net in device.nets) \
                and design.sizes[device.name].fingers >= 2:
            return device.name
    pytest.fail("no self-mirror device with two fingers or more")


@pytest.mark.parametrize("step", [-1, 1])
def test_wrong_finger_count_names_the_device(step):
    design = load(DESIGN)
    name = self_mirror_device(design)
    size = design.sizes[name]
    fingers = size.fingers + step
    # the finger keeps its width, so only the count differs from the floorplan
    sizes = dict(design.sizes)
    sizes[name] = replace(size, w=round(size.w / size.fingers * fingers, 3), fingers=fingers)
    cause = rf"device {name} has {size.fingers} fingers drawn, the design {fingers}"
    with pytest.raises(LayoutError, match=cause) as caught:
        build(replace(design, sizes=sizes), FLOORPLAN)
    print(caught.value)


# command line
def test_command_line_draws_the_same_gds(tmp_path, gds, capsys):
    first, _, _ = gds
    out = tmp_path / "slice.gds"
    assert main(["draw", "--out", str(out)]) == 0
    print(capsys.readouterr().out)
    assert out.read_bytes() == first.read_bytes(), "the command line draws another slice than the compact engine"


@pytest.mark.parametrize("option, make_path, cause", [
    ("--design", lambda tmp_path: Path(GARBLED_DESIGN), r"\(syntax\)"),
    ("--design", narrow_design, r"leaves the pitch"),
    ("--floorplan", lambda tmp_path: tmp_path / "absent.toml", r"No such file"),
    ("--floorplan", lambda tmp_path: Path(GARBLED_FLOORPLAN), r"at line \d+"),
], ids=["garbled_design", "narrow_design", "missing_floorplan", "garbled_floorplan"])
def test_command_line_reports_a_bad_input(tmp_path, capsys, option, make_path, cause):
    path = make_path(tmp_path)
    out = tmp_path / "slice.gds"
    assert main(["draw", option, str(path), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert re.search(cause, error), error
    assert not out.exists()


# extraction
def read_capacitors(path):
    """Capacitance between each pair of nets and on each net, in F."""
    pairs, totals = defaultdict(float), defaultdict(float)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            value = float(fields[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable capacitor '{line}'") from None
        pairs[frozenset(fields[1:3])] += value
        for net in fields[1:3]:
            totals[net] += value
    if not pairs:
        raise ValueError(f"{path} holds no capacitors")
    return pairs, totals


def aggressors(net):
    return CLOCKED | LATCH_AGGRESSORS if net in ("outn", "outp") else set(CLOCKED)


def worst_mismatch(pairs, nets):
    """Largest difference between a net's coupling to an aggressor and its partner's to the aggressor's
    mirror, with what it is between."""
    worst = (0.0, None)
    for net in sorted(nets):
        for aggressor in sorted(aggressors(net)):
            own = pairs.get(frozenset((net, aggressor)), 0.0)
            other = pairs.get(frozenset((mirror_net(net), mirror_net(aggressor))), 0.0)
            if abs(own - other) > worst[0]:
                worst = (abs(own - other), f"{aggressor} to {net} and {mirror_net(aggressor)} to {mirror_net(net)}")
    return worst


def check_mismatch(pairs, totals, nets, limit):
    named = set(nets).union(*(aggressors(net) for net in nets))
    missing = sorted(net for net in named if net not in totals)
    assert not missing, f"the extraction does not name {missing}"
    difference, where = worst_mismatch(pairs, nets)
    print(f"largest difference {difference * 1e15:.4f} fF, {where}, limit {limit * 1e15:g} fF")
    assert difference < limit, where


def check_wiring(totals, reference, growth):
    for net, figure in sorted(reference.items()):
        assert net in totals, f"the extraction does not name {net}"
        bound = figure * growth
        print(f"{net}: {totals[net] * 1e15:.2f} fF, bound {bound:.2f} fF")
        assert totals[net] * 1e15 <= bound, f"{net} carries {totals[net] * 1e15:.2f} fF, more than {bound:.2f} fF"


def write_netlist(tmp_path, lines):
    path = tmp_path / "extracted.spice"
    path.write_text("* flash_slice, extracted by Magic\n.subckt flash_slice a b\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_capacitors_are_summed_by_pair_and_net(tmp_path):
    path = write_netlist(tmp_path, ["X0 a b c vss sg13_lv_nmos w=1u l=0.13u", "Cw0 pn clk 1e-16", "Cw1 clk pn 2e-16",
                                    "Cw2 pp clk 4e-16"])
    pairs, totals = read_capacitors(path)
    assert pairs[frozenset(("pn", "clk"))] == pytest.approx(3e-16)
    assert totals["clk"] == pytest.approx(7e-16)
    assert totals["pp"] == pytest.approx(4e-16)


@pytest.mark.parametrize("lines", [["Cw0 pn clk 1.2q"], ["Cw0 pn clk"], ["Cw0 pn clk 1e-16 m=2"], []],
                         ids=["value", "short", "long", "empty"])
def test_garbled_extraction_fails(tmp_path, lines):
    with pytest.raises(ValueError):
        read_capacitors(write_netlist(tmp_path, lines))


@pytest.mark.parametrize("order", [("pn", "xn"), ("xn", "pn")])
def test_worst_mismatch_is_the_larger_in_either_order(order):
    differences = {"pn": 0.01e-15, "xn": 0.03e-15}
    pairs = {}
    for net in order:
        pairs[frozenset((net, "clk"))] = 1e-15 + differences[net]
        pairs[frozenset((mirror_net(net), "clk"))] = 1e-15
    difference, where = worst_mismatch(pairs, set(order))
    assert difference == pytest.approx(0.03e-15)
    assert "xn" in where


def test_latch_aggressors_compare_with_the_partners_own():
    # outn sees xn as outp sees xp; outp's coupling to xn is another pair
    pairs = {frozenset(("outn", "xn")): 2e-15, frozenset(("outp", "xp")): 2e-15, frozenset(("outp", "xn")): 1e-15}
    difference, where = worst_mismatch(pairs, {"outn", "outp"})
    assert difference == pytest.approx(1e-15)
    assert where in ("xp to outn and xn to outp", "xn to outp and xp to outn")


@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_mismatch_limit_holds_to_the_edge(scale, passes):
    pairs = {frozenset(("pn", "eq")): 1e-15 + PARTNER_LIMIT * scale, frozenset(("pp", "eq")): 1e-15}
    totals = dict.fromkeys(CLOCKED | {"pn", "pp"}, 1e-15)
    if passes:
        check_mismatch(pairs, totals, {"pn", "pp"}, PARTNER_LIMIT)
    else:
        with pytest.raises(AssertionError):
            check_mismatch(pairs, totals, {"pn", "pp"}, PARTNER_LIMIT)


@pytest.mark.parametrize("lacking", ["pp", "eq"])
def test_mismatch_of_a_net_the_extraction_lacks_fails(lacking):
    totals = dict.fromkeys(CLOCKED | {"pn", "pp"}, 1e-15)
    del totals[lacking]
    with pytest.raises(AssertionError, match=f"does not name \\['{lacking}'\\]"):
        check_mismatch({frozenset(("pn", "eq")): 1e-15}, totals, {"pn", "pp"}, PARTNER_LIMIT)


@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_wiring_bound_holds_to_the_edge(scale, passes):
    totals = {"pn": 10e-15 * WIRING_GROWTH * scale}
    if passes:
        check_wiring(totals, {"pn": 10.0}, WIRING_GROWTH)
    else:
        with pytest.raises(AssertionError):
            check_wiring(totals, {"pn": 10.0}, WIRING_GROWTH)


def test_wiring_of_a_net_the_extraction_lacks_fails():
    with pytest.raises(AssertionError, match="does not name"):
        check_wiring({"pp": 1e-15}, {"pn": 10.0}, WIRING_GROWTH)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Magic's extraction of the drawing that make builds from the design and the floorplan."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    for target in ("build/flash_slice.spice", "build/gds/flash_slice.gds"):
        result = subprocess.run(["make", target], capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    folder = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(["signoff", "extract", "signoff/flash17.toml", "flash_slice", "--to", str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_capacitors(folder / "flash_slice.spice")


@pytest.mark.slow
def test_extracted_partners_see_the_same_clocked_wiring(extracted):
    # Hold the drawing's systematic offset within about 0.4 mV. Differences of 0.074 fF on pn and
    # 0.069 fF on outn gave +3.6 mV, and a drawing with 0.037 fF left on outn sat -0.37 mV off its
    # tap at tt. The gate nodes settle through the swapper before the release.
    pairs, totals = extracted
    check_mismatch(pairs, totals, MATCHED - set(GATES), PARTNER_LIMIT)
    check_mismatch(pairs, totals, set(GATES), GATE_LIMIT)


@pytest.mark.slow
def test_extracted_wiring_of_the_inner_nets_stays_bounded(extracted):
    _, totals = extracted
    check_wiring(totals, EXTRACTED_WIRING_FF, WIRING_GROWTH)
