"""Planted fault patches."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
PATCHES = sorted((REPOSITORY / "tests" / "faults").glob("*.patch"))


def test_patches_are_listed():
    names = [patch.stem for patch in PATCHES]
    print(f"patches: {names}")
    assert "inverted_output_r" in names, "tests/faults/inverted_output_r.patch is missing"


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_says_it_is_a_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug"), f"{patch.name} begins with '{first}'"


def copy_project(target):
    for folder in ("athwartflash", "designs"):
        shutil.copytree(REPOSITORY / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return target


def netlist_of(project):
    out = project / "flash_slice.spice"
    result = subprocess.run([sys.executable, "-m", "athwartflash.cli", "netlist", "--out", str(out)],
                            cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, f"netlist failed: {result.stderr}"
    return set(out.read_text().splitlines()[1:])


def apply(patch, project):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} does not apply: {result.stdout}{result.stderr}"


def test_inverted_output_r_swaps_the_mux_selects(tmp_path):
    clean = netlist_of(copy_project(tmp_path / "clean"))
    patched_project = copy_project(tmp_path / "patched")
    apply(REPOSITORY / "tests" / "faults" / "inverted_output_r.patch", patched_project)
    patched = netlist_of(patched_project)

    # only the four multiplexer devices change, each to the other select
    removed, added = sorted(clean - patched), sorted(patched - clean)
    print("removed:", *removed, "added:", *added, sep="\n  ")
    assert [line.split()[0] for line in removed] == ["xmux_q_n", "xmux_q_p", "xmux_qb_n", "xmux_qb_p"]
    swap = {"rq": "rqb", "rqb": "rq"}
    expected = set()
    for line in removed:
        fields = line.split()
        fields[2] = swap[fields[2]]
        expected.add(" ".join(fields))
    assert set(added) == expected, f"added lines {added}, expected {sorted(expected)}"


def drawing_of(project):
    out = project / "flash_slice.gds"
    result = subprocess.run([sys.executable, "-m", "athwartflash.cli", "draw", "--out", str(out)],
                            cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, f"draw failed: {result.stderr}"
    return out.read_bytes()


def test_inverted_output_r_reaches_the_drawing(tmp_path):
    clean = drawing_of(copy_project(tmp_path / "clean"))
    patched_project = copy_project(tmp_path / "patched")
    apply(REPOSITORY / "tests" / "faults" / "inverted_output_r.patch", patched_project)
    patched = drawing_of(patched_project)

    print(f"clean {len(clean)} bytes, patched {len(patched)} bytes")
    assert clean == drawing_of(copy_project(tmp_path / "again")), "the drawing is not repeatable"
    assert patched != clean, "the patch leaves the drawing unchanged"
