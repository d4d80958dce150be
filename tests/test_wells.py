"""Swapper well estimate tests."""

import math
from pathlib import Path
import re
from dataclasses import replace

import pytest

from athwartflash.benches import wells
from athwartflash.benches.wells import DIODE, SWITCHES, Well, WellError, add_to_netlist, estimate, well_lines
from athwartflash.compiler.design import Size, load
from athwartflash.compiler.topology import GATES, NMOS, PMOS
from athwartflash.kit import kit_root

DESIGN = "designs/flash_slice.toml"
COLUMN_UM = 0.51
EDGE_UM = 0.15 + 0.31 + 0.15 + 0.24  # active and well past the last strip, the tap and its well before its centre


def design_sizes():
    return dict(load(DESIGN).sizes)


def by_node(found):
    return {well.node: well for well in found}


def node_box(*sizes):
    return wells._node_well(sizes)


# one diode for each gate node
def test_one_well_for_each_gate_node():
    found = estimate(design_sizes())
    lines = well_lines(found)
    print("\n".join(lines))
    assert [well.node for well in found] == list(GATES)
    assert len(lines) == len(GATES)
    for node, line in zip(GATES, lines):
        assert re.fullmatch(rf"xwell_{node} {node} vss {DIODE} w=[0-9.]+u l=[0-9.]+u", line), line


def test_line_carries_the_well_size():
    line = well_lines([Well("gb2", 12.776, 1.944)])
    assert line == ["xwell_gb2 gb2 vss ddnwpsub w=12.776u l=1.944u"]


def test_diode_is_the_kits_well_to_substrate_diode():
    # the well node must land on the diode's NWell pin and vss on its substrate pin
    library = kit_root("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "diodes.lib"
    text = library.read_text(errors="replace")
    found = re.findall(rf"^\.subckt\s+{DIODE}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    print(f"{library}: .subckt {DIODE} {found}")
    assert len(found) == 1, f"{DIODE} is not a subcircuit of {library}"
    assert found[0].split() == ["NWell", "bn"]
    body = text[text.index(f".subckt {DIODE}"):text.index(f".ends {DIODE}")]
    assert re.search(r"^\+l=", body, re.MULTILINE) and re.search(r"^\+w=", body, re.MULTILINE)


# size each node's well from its two pmos
def test_well_keeps_the_area_and_edge_of_its_rows():
    boxes = [(4.74, 2.62), (3.21, 1.12)]
    well = Well.of("ga1", boxes)
    area = sum(w * h for w, h in boxes)
    perimeter = sum(2 * (w + h) for w, h in boxes)
    print(f"rows {boxes}: {well.w_um} by {well.l_um} um, area {well.area_um2:.4f} of {area:.4f} um2, "
          f"edge {well.perimeter_um:.3f} of {perimeter:.3f} um")
    assert well.area_um2 == pytest.approx(area, rel=1e-3)
    assert well.perimeter_um == pytest.approx(perimeter, abs=2e-3)
    assert well.w_um >= well.l_um


@pytest.mark.parametrize("box", [(5.0, 2.0), (2.0, 5.0)], ids=["wide", "tall"])
def test_single_row_keeps_its_box(box):
    well = Well.of("gb1", [box])
    assert (well.w_um, well.l_um) == (pytest.approx(5.0, abs=1e-9), pytest.approx(2.0, abs=1e-9))


@pytest.mark.parametrize("length, columns", [(0.13, 1), (0.14, 2), (0.2, 2), (0.64, 2), (0.65, 3)])
def test_node_follows_its_fingers(length, columns):
    four, five = Size(PMOS, 8.0, length, 4), Size(PMOS, 10.0, length, 5)
    width, height = node_box(four, four)
    wider, same = node_box(five, four)
    print(f"{length} um gates: 8 fingers {width:.3f} by {height:.3f} um, 9 fingers {wider:.3f} by {same:.3f} um")
    assert wider - width == pytest.approx(columns * COLUMN_UM, abs=1e-9)
    assert width == pytest.approx((2 + 8 * columns) * COLUMN_UM + EDGE_UM, abs=1e-9)
    assert same == pytest.approx(height, abs=1e-9)


# The tap's well reaches 0.29 + 0.24 um below the landing row, 5 nm past the chain's own 0.215 + 0.31 um,
# so the height is the finger plus 0.625 um and never less than the tap's well of 1.06 um.
@pytest.mark.parametrize("finger, height", [(2.0, 2.625), (0.44, 1.065), (0.43, 1.06), (0.2, 1.06)])
def test_node_height_follows_the_finger(finger, height):
    size = Size(PMOS, 4 * finger, 0.13, 4)
    found = node_box(size, size)
    print(f"{finger} um fingers: {found[0]:.3f} by {found[1]:.3f} um")
    assert found[1] == pytest.approx(height, abs=1e-9)


def wider_swapper_floorplan(tmp_path):
    """The project's floorplan with the ga1 row one column further out, so 0.2 um gates fit its half."""
    text = Path("designs/flash_slice_floorplan.toml").read_text()
    moved = text.replace('"-14: tap",\n  "-12: ga1', '"-15: tap",\n  "-13: ga1')
    assert moved != text, "the ga1 row of the floorplan has moved"
    path = tmp_path / "floorplan.toml"
    path.write_text(moved)
    return path


@pytest.mark.parametrize("side", ["direct", "cross"])
def test_each_finger_keeps_its_own_gate_columns(side, tmp_path):
    design = load()
    for name in (f"swap_a1_{side}_p", f"swap_a2_{side}_p"):
        design.sizes[name] = replace(design.sizes[name], l=0.2)
    found = by_node(estimate(design.sizes))
    drawn = by_node(wells.drawn(design, wider_swapper_floorplan(tmp_path)))
    for node in ("ga1", "ga2"):
        print(f"{node} with 0.2 um {side} gates: estimate {found[node]}, drawn {drawn[node]}")
        assert found[node].w_um == pytest.approx((2 + 4 * 2 + 4) * COLUMN_UM + EDGE_UM, abs=1e-6)
        assert found[node] == drawn[node]


def test_design_wells_from_the_swapper_pmos():
    sizes = design_sizes()
    found = by_node(estimate(sizes))
    for node in GATES:
        pair = [sizes[f"swap_{node[1:]}_{side}_p"] for side in SWITCHES]
        box, alone = node_box(*pair), node_box(pair[0])
        print(f"{node}: both pmos {box}, direct alone {alone}, well {found[node].w_um} by {found[node].l_um} um")
        assert (found[node].w_um, found[node].l_um) == (pytest.approx(box[0], abs=1e-6),
                                                         pytest.approx(box[1], abs=1e-6))
        assert box[0] - alone[0] == pytest.approx(4 * COLUMN_UM, abs=1e-9)


def test_other_devices_leave_the_wells_alone():
    sizes = design_sizes()
    before = estimate(sizes)
    for name in ("swap_a1_direct_n", "swap_b1_cross_n", "equalizer_pn", "regen_p1", "reset_int2"):
        sizes[name] = replace(sizes[name], w=sizes[name].w * 2, fingers=sizes[name].fingers * 2)
    assert estimate(sizes) == before


@pytest.mark.parametrize("side", SWITCHES)
def test_each_pmos_reaches_only_its_own_node(side):
    sizes = design_sizes()
    before = by_node(estimate(sizes))
    name = f"swap_b1_{side}_p"
    sizes[name] = Size(PMOS, 3.0, 0.13, 1)
    after = by_node(estimate(sizes))
    print(f"{name} at 3 um in one finger: gb1 {before['gb1']} to {after['gb1']}")

    # four fingers and one, the new 3 um finger sets the height
    assert after["gb1"] != before["gb1"]
    assert after["gb1"].w_um == pytest.approx((2 + 5) * COLUMN_UM + EDGE_UM, abs=1e-6)
    assert after["gb1"].l_um == pytest.approx(3.0 + 0.625, abs=1e-6)
    assert {node: after[node] for node in GATES if node != "gb1"} == {
        node: before[node] for node in GATES if node != "gb1"}


def test_taller_finger_counts_in_either_order():
    sizes = design_sizes()
    tall, short = Size(PMOS, 6.0, 0.13, 2), Size(PMOS, 4.0, 0.13, 4)
    sizes["swap_a2_direct_p"], sizes["swap_a2_cross_p"] = tall, short
    first = by_node(estimate(sizes))["ga2"]
    sizes["swap_a2_direct_p"], sizes["swap_a2_cross_p"] = short, tall
    second = by_node(estimate(sizes))["ga2"]
    print(f"tall finger first {first}, last {second}")
    assert first == second
    assert first.w_um == pytest.approx((2 + 6) * COLUMN_UM + EDGE_UM, abs=1e-6)
    assert first.l_um == pytest.approx(3.0 + 0.625, abs=1e-6)


# refuse bad sizes
def test_missing_pmos_fails():
    sizes = design_sizes()
    del sizes["swap_a2_cross_p"]
    with pytest.raises(WellError, match="no size for swap_a2_cross_p"):
        estimate(sizes)


def test_nmos_in_place_of_a_pmos_fails():
    sizes = design_sizes()
    sizes["swap_b2_direct_p"] = Size(NMOS, 8.0, 0.13, 4)
    with pytest.raises(WellError, match="must be pmos"):
        estimate(sizes)


@pytest.mark.parametrize("size", [Size(PMOS, math.nan, 0.13, 4), Size(PMOS, -8.0, 0.13, 4)], ids=["nan", "negative"])
def test_garbled_size_fails(size):
    sizes = design_sizes()
    sizes["swap_a1_cross_p"] = size
    with pytest.raises(WellError):
        print(well_lines(estimate(sizes)))


@pytest.mark.parametrize("size", [Size(PMOS, 8.0, math.inf, 4), Size(PMOS, 8.0, 0.13, 0)], ids=["inf", "no_fingers"])
def test_size_without_a_row_fails(size):
    sizes = design_sizes()
    sizes["swap_a1_cross_p"] = size
    with pytest.raises((WellError, OverflowError, ZeroDivisionError)):
        print(well_lines(estimate(sizes)))


# add the diodes to a netlist
NETLIST = "* extracted\n.subckt flash_slice vinp vinn\nX0 ga1 dp vinp ga1 sg13_lv_pmos w=2u l=0.13u\n.ends flash_slice\n"


def test_diodes_go_before_the_end():
    found = estimate(design_sizes())
    lines = add_to_netlist(NETLIST, found).splitlines()
    print("\n".join(lines))
    assert lines[:3] == NETLIST.splitlines()[:3]
    assert lines[3:-1] == well_lines(found)
    assert lines[-1] == ".ends flash_slice"


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".ends flash_slice\n", ""), "found 0"),
    (NETLIST + ".ends\n", "found 2"),
    (NETLIST.replace(".ends", "xwell_ga1 ga1 vss ddnwpsub w=1u l=1u\n.ends"), "well diodes already"),
], ids=["no_end", "two_ends", "twice"])
def test_bad_netlist_fails(text, message):
    with pytest.raises(WellError, match=message):
        add_to_netlist(text, estimate(design_sizes()))


def test_estimate_equals_the_drawing():
    design = load()
    drawn = wells.drawn(design)
    for by_hand, from_drawing in zip(estimate(design.sizes), drawn):
        print(f"{by_hand.node}: estimate {by_hand.area_um2:.3f} um2, drawn {from_drawing.area_um2:.3f} um2")
        assert by_hand == from_drawing


def test_drawn_well_by_hand():
    # the tap's well sets the bottom, the 2 um fingers the top above the landing row
    width = (2 + 8) * 0.51 + 0.15 + 0.31 + 0.15 + 0.24
    height = (0.29 + 0.24) + (2 - 0.215 + 0.31)
    found = wells.drawn(load())
    for well in found:
        print(f"{well.node}: drawn {well.w_um} by {well.l_um} um, by hand {width:.3f} by {height:.3f} um")
        assert well.w_um == pytest.approx(width, abs=1e-6)
        assert well.l_um == pytest.approx(height, abs=1e-6)
    assert [well.node for well in found] == list(GATES)


def test_command_with_a_missing_netlist_fails(tmp_path, capsys):
    assert wells.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert "wells:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_adds_the_drawn_wells(tmp_path):
    source = tmp_path / "extracted.spice"
    source.write_text(".subckt flash_slice vinp vinn\nX0 ga1 dp vinp ga1 sg13_lv_pmos w=2u l=0.13u\n.ends flash_slice\n")
    assert wells.main(["--netlist", str(source), "--out", str(tmp_path / "out.spice")]) == 0
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[-1] == ".ends flash_slice"
    assert [line.split()[1] for line in lines if line.startswith("xwell_")] == list(GATES)
