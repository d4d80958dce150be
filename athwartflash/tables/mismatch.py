"""Pelgrom coefficients of the core devices."""

import argparse
import csv
import json
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy

from athwartflash.spice import PROCESS_CORNERS, RunError, run_deck
from athwartflash.kit import KitError, kit_root
from athwartflash.tables.columns import ACCURACY, TableError, check_scale, grid, read_named
from athwartflash.tables.columns import probe as instance_probe

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ((1.5, 0.13), (4.0, 0.13), (1.0, 1.0), (4.0, 0.5), (5.0, 1.0), (10.0, 1.0))  # w, l in um
PAIRS = 200
CORNER = "tt"
TEMP = 27
VDS = 0.1
OVERDRIVES = (0.15, 0.2, 0.25, 0.3, 0.35)  # gate points above the nominal threshold, V
SWEEP = (0.2, 1.0, 0.01)  # gate magnitude from, to, step, V
QUANTITIES = ("ids", "gm", "vth")
SAMPLES = "pairs.csv"
MISMATCH_LIB = Path("libs.tech") / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
KIT_PARAMETERS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")


def size_name(w, l):
    return f"w{w:g}_l{l:g}"


def seed_of(device, w, l):
    """Fixed mismatch seed of one run, 101 up for the nmos sizes and 201 up for the pmos ones.
    It follows the size's place in SIZES, so a build of fewer sizes repeats the same runs."""
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}'")
    if (w, l) not in SIZES:
        raise TableError(f"size w={w:g}u l={l:g}u is not one of the table sizes")
    return 100 * (DEVICES.index(device) + 1) + SIZES.index((w, l)) + 1


def probe(device, instance, quantity):
    return instance_probe(device, f"x{instance}", quantity)


def deck(device, w, l, pairs):
    """Two devices a pair and one nominal device, all on one gate and one drain source.
    The gate sweeps over SWEEP, negative for the pmos."""
    sign = -1 if device.endswith("pmos") else 1
    count = 2 * pairs + 1
    lines = [
        f"* {pairs} mismatch pairs of {device} w={w:g}u l={l:g}u at vds {sign * VDS:g} V",
        "vg g 0 0",
        f"vd d 0 {sign * VDS:g}",
        # mm_ok=0 turns off every agauss of the instance, so x0 is the nominal device
        f"x0 d g 0 0 {device} w={w:g}u l={l:g}u ng=1 mm_ok=0",
    ]
    lines += [f"x{instance} d g 0 0 {device} w={w:g}u l={l:g}u ng=1" for instance in range(1, count)]
    lines += [ACCURACY, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += ["save " + " ".join(probe(device, instance, quantity) for quantity in QUANTITIES)
              for instance in range(count)]
    start, stop, step = (sign * value for value in SWEEP)
    lines.append(f"dc vg {start:g} {stop:g} {step:g}")
    for quantity in QUANTITIES:
        names = " ".join(probe(device, instance, quantity) for instance in range(count))
        lines.append(f"wrdata {quantity}.txt {names}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(folder, device, pairs):
    """Gate voltages and the ids, gm and vth of every instance, one column per instance."""
    folder = Path(folder)
    sign = -1 if device.endswith("pmos") else 1
    expected = grid(*(sign * value for value in SWEEP))
    columns = {}
    for quantity in QUANTITIES:
        names = [probe(device, instance, quantity) for instance in range(2 * pairs + 1)]
        path = folder / f"{quantity}.txt"
        scale, values = read_named(path, names)
        check_scale(path, scale, expected)
        columns[quantity] = numpy.column_stack([values[name] for name in names])
    return expected, columns


def gate_rows(scale, nominal_vth):
    """Sweep rows nearest the nominal threshold plus each overdrive."""
    magnitude = numpy.abs(scale)
    reach = numpy.abs(numpy.diff(magnitude)).max() / 2
    rows = []
    for overdrive in OVERDRIVES:
        target = nominal_vth + overdrive
        if not magnitude.min() - reach <= target <= magnitude.max() + reach:
            raise TableError(f"gate point {target:.3f} V lies outside the sweep "
                             f"({magnitude.min():g} V to {magnitude.max():g} V)")
        rows.append(int(numpy.argmin(numpy.abs(magnitude - target))))
    return rows


def extract(scale, columns, pairs):
    """Per pair, the threshold and current factor differences from the currents, and the model's own
    threshold difference. Returns the nominal threshold, the gate voltages and three arrays."""
    nominal = columns["vth"][:, 0]
    if not numpy.all(nominal > 0):
        raise TableError(f"nominal threshold is {nominal.min():g} V, not a positive magnitude")
    nominal_vth = float(numpy.median(nominal))
    rows = gate_rows(scale, nominal_vth)

    # pick the strong inversion points of both devices of every pair
    current = columns["ids"][rows, 1:]
    transconductance = columns["gm"][rows, 1:]
    if not numpy.all(current > 0) or not numpy.all(transconductance > 0):
        raise TableError("a device is off or reversed at a gate point (ids or gm not positive)")
    first, second = slice(0, 2 * pairs, 2), slice(1, 2 * pairs, 2)
    total = current[:, first] + current[:, second]
    relative = 2 * (current[:, first] - current[:, second]) / total
    gm_over_id = (transconductance[:, first] + transconductance[:, second]) / total

    # fit dI/I = dbeta/beta - (gm/ID) dVth through the gate points of each pair
    x_mean = gm_over_id.mean(axis=0)
    y_mean = relative.mean(axis=0)
    spread = ((gm_over_id - x_mean) ** 2).sum(axis=0)
    if not numpy.all(spread > 0):
        raise TableError("gm/ID does not change across the gate points")
    slope = ((gm_over_id - x_mean) * (relative - y_mean)).sum(axis=0) / spread
    dvt = -slope
    dbeta = y_mean - slope * x_mean

    vth = columns["vth"][rows, 1:]
    dvt_model = (vth[:, first] - vth[:, second]).mean(axis=0)
    gate_v = [round(float(scale[row]), 6) for row in rows]
    return nominal_vth, gate_v, dvt, dvt_model, dbeta


def write_samples(path, dvt, dvt_model, dbeta):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pair", "dvt_mv", "dvt_model_mv", "dbeta_pct"])
        for number, values in enumerate(zip(dvt, dvt_model, dbeta), 1):
            writer.writerow([number, *(f"{value:.6e}" for value in (values[0] * 1e3, values[1] * 1e3,
                                                                     values[2] * 100))])


def read_samples(path):
    """Per pair dVth (mV), model dVth (mV) and dbeta/beta (%) of one run, as its samples file holds them."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no pair samples")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TableError(f"{path}: no pairs")
    samples = {}
    for key in ("dvt_mv", "dvt_model_mv", "dbeta_pct"):
        try:
            samples[key] = numpy.array([float(row[key]) for row in rows])
        except KeyError:
            raise TableError(f"{path}: no column {key}") from None
        except (TypeError, ValueError):
            raise TableError(f"{path}: {key} holds a value that is not a number") from None
        if not numpy.all(numpy.isfinite(samples[key])):
            raise TableError(f"{path}: {key} holds a value that is not finite")
    return samples


def measure(device, w, l, pairs, seed, folder):
    """Run one size of one device and return its sample sigmas."""
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}'")
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 2:
        raise TableError(f"pairs must be a whole number of at least 2, not {pairs!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # remove the outputs of an earlier run so a failed write cannot pass for this one
    for name in (*(f"{quantity}.txt" for quantity in QUANTITIES), SAMPLES):
        (folder / name).unlink(missing_ok=True)

    run_deck(deck(device, w, l, pairs), folder, None, process=CORNER, temp=float(TEMP), seed=seed)
    scale, columns = read_run(folder, device, pairs)
    nominal_vth, gate_v, dvt, dvt_model, dbeta = extract(scale, columns, pairs)
    write_samples(folder / SAMPLES, dvt, dvt_model, dbeta)
    return {
        "device": device, "w_um": w, "l_um": l, "pairs": pairs, "seed": seed,
        "vth_nominal_v": nominal_vth, "gate_v": gate_v,
        "sigma_dvt_mv": float(numpy.std(dvt, ddof=1) * 1e3),
        "sigma_dvt_model_mv": float(numpy.std(dvt_model, ddof=1) * 1e3),
        "sigma_dbeta_pct": float(numpy.std(dbeta, ddof=1) * 100),
        "mean_dvt_mv": float(numpy.mean(dvt) * 1e3),
        "mean_dbeta_pct": float(numpy.mean(dbeta) * 100),
        "rms_dvt_disagreement_mv": float(numpy.sqrt(numpy.mean((dvt - dvt_model) ** 2)) * 1e3),
    }


def fit(sizes_and_sigmas):
    """Least-squares Pelgrom fit of (w_um, l_um, sigma) triples.
    The coefficient through the origin comes with each size's residual, in the order given.
    With three sizes or more of at least two areas, a fit with an intercept is added."""
    entries = list(sizes_and_sigmas)
    if len(entries) < 2:
        raise TableError(f"a Pelgrom fit needs two sizes or more, not {len(entries)}")
    inverse_root = []
    sigmas = []
    for entry in entries:
        try:
            w, l, sigma = (float(value) for value in entry)
        except (TypeError, ValueError):
            raise TableError(f"size entry {entry!r} is not three numbers (w_um, l_um, sigma)") from None
        if not all(math.isfinite(value) for value in (w, l, sigma)):
            raise TableError(f"size entry {entry!r} holds a value that is not finite")
        if w <= 0 or l <= 0:
            raise TableError(f"size entry {entry!r} has an area that is not positive")
        if sigma <= 0:
            raise TableError(f"size entry {entry!r} has a sigma that is not positive")
        inverse_root.append(1 / math.sqrt(w * l))
        sigmas.append(sigma)
    x = numpy.array(inverse_root)
    y = numpy.array(sigmas)

    coefficient = float(x @ y / (x @ x))
    result = {"a": coefficient, "residuals": [float(value) for value in y - coefficient * x], "intercept": None}
    if len(entries) >= 3 and numpy.ptp(x) > 0:
        (slope, offset), *_ = numpy.linalg.lstsq(numpy.column_stack([x, numpy.ones_like(x)]), y, rcond=None)
        result["intercept"] = {"a": float(slope), "b": float(offset),
                               "residuals": [float(value) for value in y - slope * x - offset]}
    return result


def device_fit(runs):
    """Fit entry of one device from its runs, in the order of SIZES."""
    vt = fit([(run["w_um"], run["l_um"], run["sigma_dvt_mv"]) for run in runs])
    vt_model = fit([(run["w_um"], run["l_um"], run["sigma_dvt_model_mv"]) for run in runs])
    beta = fit([(run["w_um"], run["l_um"], run["sigma_dbeta_pct"]) for run in runs])
    sizes = []
    for number, run in enumerate(runs):
        sizes.append({
            "name": size_name(run["w_um"], run["l_um"]),
            "w_um": run["w_um"], "l_um": run["l_um"], "area_um2": run["w_um"] * run["l_um"],
            "pairs": run["pairs"], "seed": run["seed"],
            "vth_nominal_v": run["vth_nominal_v"], "gate_v": run["gate_v"],
            "sigma_dvt_mv": run["sigma_dvt_mv"], "sigma_dvt_model_mv": run["sigma_dvt_model_mv"],
            "sigma_dbeta_pct": run["sigma_dbeta_pct"],
            "mean_dvt_mv": run["mean_dvt_mv"], "mean_dbeta_pct": run["mean_dbeta_pct"],
            "rms_dvt_disagreement_mv": run["rms_dvt_disagreement_mv"],
            "residual_vt_mv": vt["residuals"][number],
            "residual_beta_pct": beta["residuals"][number],
        })

    def with_intercept(result, unit_a, unit_b):
        if result["intercept"] is None:
            return None
        return {unit_a: result["intercept"]["a"], unit_b: result["intercept"]["b"],
                "residuals": result["intercept"]["residuals"]}

    return {
        "a_vt_mv_um": vt["a"], "a_beta_pct_um": beta["a"], "a_vt_model_mv_um": vt_model["a"],
        "corner": CORNER, "temp": TEMP, "vds": VDS, "overdrives_v": list(OVERDRIVES),
        "sigma_of": "pair difference",
        "sizes": sizes,
        "intercept_vt": with_intercept(vt, "a_mv_um", "b_mv"),
        "intercept_beta": with_intercept(beta, "a_pct_um", "b_pct"),
    }


def build(root, pool, pairs=PAIRS, sizes=SIZES, devices=DEVICES):
    """Submit one run per device and size to pool, fit each device and write root/pelgrom.json."""
    root = Path(root)
    jobs = {}
    for device in devices:
        for number, (w, l) in enumerate(sizes):
            folder = root / "mismatch" / f"{device}_{size_name(w, l)}"
            seed = seed_of(device, w, l)
            jobs[pool.submit(measure, device, w, l, pairs, seed, folder)] = (device, number, folder)

    # collect every run before giving up, so one failure shows all the others
    runs = {}
    failures = []
    for future in as_completed(jobs):
        device, number, folder = jobs[future]
        try:
            run = future.result()
        except (RunError, TableError, KitError) as error:
            failures.append(f"{folder.name}: {error}")
            print(f"mismatch: {folder.name} failed: {error}", flush=True)
            continue
        runs[device, number] = run
        print(f"mismatch: {folder.name} seed {run['seed']}, {run['pairs']} pairs: "
              f"sigma dVth {run['sigma_dvt_mv']:.3f} mV (model {run['sigma_dvt_model_mv']:.3f} mV), "
              f"dbeta/beta {run['sigma_dbeta_pct']:.3f} %", flush=True)
    if failures:
        raise TableError(f"{len(failures)} mismatch run(s) failed: " + "; ".join(failures))

    result = {device: device_fit([runs[device, number] for number in range(len(sizes))]) for device in devices}
    (root / "pelgrom.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_fit(path):
    """Read and check pelgrom.json."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no Pelgrom fit")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise TableError(f"{path}: expected an object of devices")
    for device in DEVICES:
        entry = data.get(device)
        if not isinstance(entry, dict):
            raise TableError(f"{path}: no entry for {device}")
        for key in ("a_vt_mv_um", "a_beta_pct_um", "vds", "temp"):
            if key not in entry:
                raise TableError(f"{path}: {device} has no {key}")
            if not is_number(entry[key]):
                raise TableError(f"{path}: {device} {key} is {entry[key]!r}, not a number")
        for key in ("a_vt_mv_um", "a_beta_pct_um"):
            if entry[key] <= 0:
                raise TableError(f"{path}: {device} {key} is {entry[key]!r}, not positive")
        if entry.get("corner") not in PROCESS_CORNERS:
            raise TableError(f"{path}: {device} corner is {entry.get('corner')!r}")
        sizes = entry.get("sizes")
        if not isinstance(sizes, list) or len(sizes) < 2:
            raise TableError(f"{path}: {device} needs a list of two sizes or more")
        for number, size in enumerate(sizes, 1):
            for key in ("w_um", "l_um", "pairs", "seed", "sigma_dvt_mv", "sigma_dvt_model_mv",
                        "sigma_dbeta_pct", "residual_vt_mv", "residual_beta_pct"):
                if not isinstance(size, dict) or key not in size:
                    raise TableError(f"{path}: {device} size {number} has no {key}")
                if not is_number(size[key]):
                    raise TableError(f"{path}: {device} size {number} {key} is {size[key]!r}, not a number")
    return data


def kit_coefficients(kit="ihp-sg13g2"):
    """Mismatch parameters of each device as the kit's library sets them, for hand checks only."""
    path = kit_root(kit) / MISMATCH_LIB
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read: {error.strerror}") from None
    found = {}
    for device in DEVICES:
        prefix = device.replace("sg13_", "sg13g2_")
        found[device] = {}
        for name in KIT_PARAMETERS:
            match = re.search(rf"^\s*\.param\s+{prefix}_{name}\s*=\s*(\S+)", text, re.MULTILINE)
            if not match:
                raise TableError(f"{path}: no {prefix}_{name}")
            try:
                found[device][name] = float(match.group(1))
            except ValueError:
                raise TableError(f"{path}: {prefix}_{name} is '{match.group(1)}'") from None
    return found


def hand_sigmas(parameters, w, l):
    """Pair sigmas of dVth (mV) and dbeta/beta (%) from the kit parameters of one device.
    The current factor takes the absolute w and l variations as well, on the drawn size."""
    area = w * l
    vt = math.sqrt(2) * parameters["delvto_mm"] * 1e3 / math.sqrt(area)
    beta = math.sqrt(2) * 100 * math.sqrt(parameters["factuo_mm"] ** 2 / area
                                          + (parameters["dw_mm"] * 1e6 / w) ** 2
                                          + (parameters["dl_mm"] * 1e6 / l) ** 2)
    return vt, beta


def report(result, kit=None):
    for device, entry in result.items():
        print(f"{device}: A_VT {entry['a_vt_mv_um']:.3f} mV um (model vth {entry['a_vt_model_mv_um']:.3f}), "
              f"A_beta {entry['a_beta_pct_um']:.3f} % um, pair sigmas at {entry['corner']}, "
              f"{entry['temp']} C, vds {entry['vds']} V")
        for name, label, unit_a, unit_b in (("intercept_vt", "dVth", "a_mv_um", "b_mv"),
                                            ("intercept_beta", "dbeta/beta", "a_pct_um", "b_pct")):
            if entry[name] is not None:
                print(f"  {label} with intercept: A {entry[name][unit_a]:.3f}, B {entry[name][unit_b]:.3f}")
        if kit is not None:
            parameters = kit[device]
            print(f"  kit: sqrt(2) delvto_mm {math.sqrt(2) * parameters['delvto_mm'] * 1e3:.3f} mV um, "
                  f"sqrt(2) factuo_mm {math.sqrt(2) * parameters['factuo_mm'] * 100:.3f} % um")
        for size in entry["sizes"]:
            line = (f"  {size['name']:>10} seed {size['seed']:>3} area {size['area_um2']:6.3f} um2: "
                    f"dVth {size['sigma_dvt_mv']:7.3f} mV (model {size['sigma_dvt_model_mv']:7.3f}, "
                    f"residual {size['residual_vt_mv']:+.3f}), dbeta/beta {size['sigma_dbeta_pct']:6.3f} % "
                    f"(residual {size['residual_beta_pct']:+.3f})")
            if kit is not None:
                vt, beta = hand_sigmas(kit[device], size["w_um"], size["l_um"])
                line += f", hand {vt:.3f} mV {beta:.3f} %"
            print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.tables.mismatch")
    parser.add_argument("--root", default="build/tables", help="folder of the tables")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--pairs", type=int, default=PAIRS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print("mismatch: --jobs must be at least 1", file=sys.stderr)
        return 1
    start = time.monotonic()
    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            result = build(Path(args.root), pool, pairs=args.pairs)
        kit = kit_coefficients()
    except (TableError, RunError, KitError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    report(result, kit)
    print(f"mismatch: wrote {Path(args.root) / 'pelgrom.json'} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
