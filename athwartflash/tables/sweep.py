"""gm/ID sweeps of the kit's low-voltage devices."""

from pathlib import Path

import numpy

from athwartflash import spice
from athwartflash.tables.columns import ACCURACY, TableError, check_scale, grid, probe, read_named

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
LENGTHS_UM = (0.13, 0.18, 0.3, 0.5, 1.0, 2.0)
VDS = (0.1, 0.6, 1.2)
VSB = (0.0, 0.3, 0.6)
VGS_STEP = 0.01
VGS = grid(0.0, 1.32, VGS_STEP)
WIDTH_UM = 1.0  # one finger

# operating-point outputs of the PSP model, kept as it reports them; cgg, cgs and cgd
# leave out the overlap capacitances, which the model gives as cgsol and cgdol
OUTPUTS = ("ids", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cgsol", "cgdol", "fug")
WAVES = "sweep.txt"


def instance(l_index, b_index, d_index):
    return f"xl{l_index}b{b_index}d{d_index}"


def probes(device):
    return [(indices, output, probe(device, instance(*indices), output))
            for indices in numpy.ndindex(len(LENGTHS_UM), len(VSB), len(VDS)) for output in OUTPUTS]


def deck(device):
    """One dc sweep of the gate over every length, drain and bulk bias of one device."""
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}'")
    polarity = DEVICES[device]
    lines = [f"* gm/ID sweep of {device}, {WIDTH_UM:g} um per finger", "vg g 0 0"]
    lines += [f"vd{k} d{k} 0 {polarity * vds:g}" for k, vds in enumerate(VDS)]
    lines += [f"vb{j} b{j} 0 {-polarity * vsb:g}" for j, vsb in enumerate(VSB)]
    for i, j, k in numpy.ndindex(len(LENGTHS_UM), len(VSB), len(VDS)):
        lines.append(f"{instance(i, j, k)} d{k} g 0 b{j} {device} w={WIDTH_UM:g}u l={LENGTHS_UM[i]:g}u ng=1")
    vectors = " ".join(name for _, _, name in probes(device))
    lines += [
        ACCURACY,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"dc vg 0 {polarity * VGS[-1]:g} {polarity * VGS_STEP:g}",
        f"wrdata {WAVES} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(device, path):
    """Outputs of one sweep, shaped (length, vsb, vds, vgs). The model reports a pmos's current and
    threshold as magnitudes, as it does its voltages here."""
    polarity = DEVICES[device]
    found = probes(device)
    scale, vectors = read_named(path, [name for _, _, name in found])
    check_scale(path, polarity * scale, VGS)
    shape = (len(LENGTHS_UM), len(VSB), len(VDS), len(VGS))
    result = {output: numpy.empty(shape) for output in OUTPUTS}
    for indices, output, name in found:
        result[output][indices] = vectors[name]

    # a full-on device with a negative current means the sign convention has changed under us
    if numpy.any(result["ids"][..., -1] <= 0):
        raise TableError(f"{path}: drain current not positive at full gate drive")
    return result


def run(device, process, temp, folder):
    spice.run_deck(deck(device), folder, None, process=process, temp=float(temp))
    return read(device, Path(folder) / WAVES)


def build(root, pool):
    """Sweep both devices at every corner and temperature and write one table per device."""
    root = Path(root)
    futures = {}
    for device in DEVICES:
        for process in CORNERS:
            for temp in TEMPS:
                folder = root / "sweeps" / f"{device}_{process}_{temp}"
                futures[device, process, temp] = pool.submit(run, device, process, temp, folder)
    tables = {}
    for device in DEVICES:
        shape = (len(CORNERS), len(TEMPS), len(LENGTHS_UM), len(VSB), len(VDS), len(VGS))
        arrays = {output: numpy.empty(shape) for output in OUTPUTS}
        for c, process in enumerate(CORNERS):
            for t, temp in enumerate(TEMPS):
                result = futures[device, process, temp].result()
                for output in OUTPUTS:
                    arrays[output][c, t] = result[output]
                print(f"tables: swept {device} at {process} {temp} C")
        path = root / f"{device}.npz"
        numpy.savez_compressed(
            path, corners=numpy.array(CORNERS), temps=numpy.array(TEMPS, dtype=float),
            lengths_um=numpy.array(LENGTHS_UM), vsb=numpy.array(VSB), vds=numpy.array(VDS), vgs=VGS,
            width_um=numpy.array(WIDTH_UM), **arrays)
        tables[device] = path
    return tables
