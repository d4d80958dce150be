"""gm/ID sweeps of the kit's low-voltage devices."""

import ast
import json
import math
import operator
import re
from pathlib import Path

import numpy

from athwartflash import spice
from athwartflash.kit import kit_root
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
OUTPUTS = ("ids", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cgsol", "cgdol", "fug",
           "cjdbot", "cjdsti", "cjdgat", "cjsbot", "cjssti", "cjsgat", "weff")
WAVES = "sweep.txt"
MODELS = Path("libs.tech/ngspice/models/sg13g2_moslv_mod.lib")
SPACING = ("z1", "z2", "wmin")
DIFFUSION = ("as", "ad", "ps", "pd")
FUNCTIONS = {"max": max, "min": min, "floor": math.floor}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Eq: operator.eq, ast.NotEq: operator.ne,
             ast.Lt: operator.lt, ast.LtE: operator.le, ast.Gt: operator.gt, ast.GtE: operator.ge}


# diffusion geometry of the kit's subcircuits
def statements(text):
    """Lines of a SPICE file with their continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def geometry(device, library=None):
    """Finger spacings and the as, ad, ps, pd expressions that the kit's subcircuit of device uses
    when the netlist gives none, for odd and even finger counts."""
    path = Path(library) if library is not None else kit_root("ihp-sg13g2") / MODELS
    try:
        lines = statements(path.read_text(errors="replace"))
    except OSError as error:
        raise TableError(f"{path}: cannot read: {error.strerror}") from None
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(device)}\s", line, re.I)]
    if not starts:
        raise TableError(f"{path}: no subcircuit {device}")
    header = dict(re.findall(r"(\w+)\s*=\s*(\S+)", lines[starts[0]]))
    spacing = {}
    for name in SPACING:
        try:
            spacing[name] = float(header[name])
        except (KeyError, ValueError):
            raise TableError(f"{path}: {device} gives no number for {name}") from None

    # take the instance on each side of the finger-count test's own .else
    condition, branches, depth = None, [[], []], 0
    for line in lines[starts[0] + 1:]:
        keyword = re.split(r"[\s(]", line, maxsplit=1)[0].lower()
        if keyword == ".ends":
            break
        test = re.match(r"\.if\s*\((.*)\)\s*$", line, re.I)
        if condition is None:
            if test and re.search(r"\bng\b", test.group(1)):
                condition, side = test.group(1).strip(), 0
            continue
        if keyword == ".if":
            depth += 1
        elif keyword == ".endif":
            if depth == 0:
                break
            depth -= 1
        elif depth == 0 and keyword == ".else":
            side = 1
        elif depth == 0 and not keyword.startswith("."):
            branches[side].append(dict(re.findall(r"\b(as|ad|ps|pd)\s*=\s*'([^']*)'", line)))
    if condition is None or [len(branch) for branch in branches] != [1, 1]:
        raise TableError(f"{path}: {device} has no finger-count test with one instance on each side")
    branches = [branch[0] for branch in branches]
    for branch in branches:
        missing = [name for name in DIFFUSION if name not in branch]
        if missing:
            raise TableError(f"{path}: an instance of {device} gives no {missing[0]} expression")
    found = {"library": path.name, "spacing": spacing, "condition": condition, "branches": branches}
    diffusion(found, WIDTH_UM, 1)
    return found


def evaluate(expression, names):
    """Value of a kit expression made of numbers, names, arithmetic, comparisons, max, min and floor."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return node.value
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return OPERATORS[type(node.ops[0])](value(node.left), value(node.comparators[0]))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and not node.keywords):
            return FUNCTIONS[node.func.id](*(value(argument) for argument in node.args))
        raise TableError(f"cannot evaluate '{ast.unparse(node)}' in the kit expression '{expression}'")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise TableError(f"the kit expression '{expression}' does not parse") from None
    try:
        return value(tree)
    except (ZeroDivisionError, TypeError, OverflowError) as error:
        raise TableError(f"the kit expression '{expression}' fails: {error}") from None


def diffusion(found, w_um, fingers):
    """Source and drain area (m2) and perimeter (m) that the kit gives a device of w_um in fingers."""
    names = {**found["spacing"], "w": w_um * 1e-6, "ng": fingers}
    branch = found["branches"][0 if evaluate(found["condition"], names) else 1]
    result = {name: float(evaluate(branch[name], names)) for name in DIFFUSION}
    if not all(math.isfinite(value) and value > 0 for value in result.values()):
        raise TableError(f"the kit gives w {w_um:g} um in {fingers} fingers a diffusion of {result}")
    return result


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
    shapes = {device: geometry(device) for device in DEVICES}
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
            width_um=numpy.array(WIDTH_UM), geometry=numpy.array(json.dumps(shapes[device])), **arrays)
        tables[device] = path
    return tables
