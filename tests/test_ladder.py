"""Ladder model tests."""

import pytest

from athwartflash.benches.ladder import VREFN, VREFP, ladder_lines, midpoint, thevenin


def test_slice_1_by_hand():
    # 100 ohm below and 1600 ohm above the tap, 0.4 V across 1700 ohm
    voltage, resistance = thevenin("p", 1)
    print(f"tap p1: {voltage:.6f} V through {resistance:.3f} ohm")
    assert voltage == pytest.approx(0.6 + 0.4 * 100 / 1700, abs=1e-12)
    assert resistance == pytest.approx(100 * 1600 / 1700, abs=1e-9)
    assert thevenin("n", 1)[0] == pytest.approx(1.0 - 0.4 * 100 / 1700, abs=1e-12)


def test_references_and_common_mode():
    assert (VREFN, VREFP) == (0.60, 1.00)
    assert midpoint() == pytest.approx(0.80, abs=1e-12)


@pytest.mark.parametrize("shift", [-0.05, 0.03])
def test_shift_moves_taps_and_references_together(shift):
    for ladder in "pn":
        moved, resistance = thevenin(ladder, 3, shift=shift)
        assert moved == pytest.approx(thevenin(ladder, 3)[0] + shift, abs=1e-12)
        assert resistance == pytest.approx(thevenin(ladder, 3)[1], abs=1e-12)
    assert midpoint(shift) == pytest.approx(0.80 + shift, abs=1e-12)
    lines = ladder_lines(shift=shift)
    assert f"vrefp refp_src 0 {1.00 + shift:g}" in lines
    assert f"vrefn refn_src 0 {0.60 + shift:g}" in lines


@pytest.mark.parametrize("slice_index", [1, 8, 16])
def test_taps_straddle_the_midpoint(slice_index):
    plus, minus = thevenin("p", slice_index)[0], thevenin("n", slice_index)[0]
    assert (plus + minus) / 2 == pytest.approx(midpoint(), abs=1e-12)


@pytest.mark.parametrize("ladder, slice_index, message", [
    ("q", 1, "no ladder 'q'"), ("p", 0, "slice 0"), ("n", 17, "slice 17"),
], ids=["ladder", "below", "above"])
def test_bad_tap_fails(ladder, slice_index, message):
    with pytest.raises(ValueError, match=message):
        thevenin(ladder, slice_index)
