"""Sizer inputs: specification rows, drawing file and conditions."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from athwartflash.compiler.topology import NMOS, PMOS, slice_devices
from athwartflash.tables import switch
from athwartflash.tables.columns import TableError


class SizerError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    resistors: str
    vdd: float
    temp: float

    def describe(self):
        return f"{self.name} ({self.process}, res {self.resistors}, {self.vdd:g} V, {self.temp:g} C)"


@dataclass(frozen=True)
class Spec:
    path: Path
    offset_mv: float      # offset_sigma max
    decision_ns: float    # decision_time max
    power_mw: float       # power max
    area_um2: float       # area max
    f_clk: float
    lsb: float
    full_scale: float
    conditions: dict      # name -> Condition, sign-off corners then the cold crossing


ROWS = {"offset_sigma": "offset_mv", "decision_time": "decision_ns", "power": "power_mw", "area": "area_um2"}
SIGNOFF = ("tt", "ss_hot", "ff_cold")


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizerError(f"{path}: {where} is {value!r}, not a number")
    return float(value)


def _read_toml(path, what):
    path = Path(path)
    try:
        return path, tomllib.loads(path.read_text())
    except OSError as error:
        raise SizerError(f"{path}: cannot read the {what}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: {error}") from None


def read_spec(path):
    """The rows the sizer sizes against, and the sign-off corners with the cold crossing."""
    path, data = _read_toml(path, "specification")

    # read the rows by name
    rows = {entry.get("name"): entry for entry in data.get("spec", []) if isinstance(entry, dict)}
    found = {}
    for row, field in ROWS.items():
        if row not in rows:
            raise SizerError(f"{path}: no [[spec]] row named {row}")
        if "max" not in rows[row]:
            raise SizerError(f"{path}: row {row} has no max")
        found[field] = _number(path, f"row {row} max", rows[row]["max"])
        if found[field] <= 0:
            raise SizerError(f"{path}: row {row} max is {found[field]:g}, not above zero")

    # take the corners and the cold crossing as the switch table does, with each corner's resistors
    try:
        corners = switch.corners(path)
    except TableError as error:
        raise SizerError(str(error)) from None
    entries = {entry.get("name"): entry for entry in data["corner"]}
    resistors = {name: entries[name].get("res", "typ") for name in SIGNOFF}
    resistors["ss_cold"] = resistors["ss_hot"]
    conditions = {name: Condition(name, corners[name].process, resistors[name], corners[name].vdd,
                                  corners[name].temp) for name in (*SIGNOFF, "ss_cold")}
    params = entries["tt"].get("params", {})
    if not isinstance(params, dict):
        raise SizerError(f"{path}: corner tt has no params table")
    clock = {key: _number(path, f"tt params {key}", params.get(key)) for key in ("f_clk", "lsb", "full_scale")}
    return Spec(path, conditions=conditions, **found, **clock)


@dataclass(frozen=True)
class Drawing:
    path: Path
    kit: str
    pitch_um: float
    pmos_finger_um: float
    nmos_finger_um: float
    pair_finger_um: float
    even: tuple          # devices split about the axis
    lengths: dict        # um
    wiring: dict         # net -> F
    fixed: dict          # device -> (w_um, fingers), at the switch length
    switch_nmos_um: float
    hand_switch_um: float
    hand_current: float  # A


LENGTHS = ("pair_um", "tail_um", "delay_source_um", "latch_um", "switch_um")


def _names(path, where, value):
    circuit = {device.name for device in slice_devices()}
    if not isinstance(value, list) or not all(isinstance(name, str) and name in circuit for name in value):
        raise SizerError(f"{path}: {where} must list devices of the slice circuit")
    return tuple(value)


def read_drawing(path):
    """The hand-written file of sizes that the drawing decides."""
    path, data = _read_toml(path, "drawing file")
    known = {"kit", "pitch_um", "fingers", "lengths", "wiring_ff", "coupling_ff", "logic", "switch", "hand_sized"}
    extra = set(data) - known
    if extra:
        raise SizerError(f"{path}: unknown key {sorted(extra)[0]}")
    for key in known:
        if key not in data:
            raise SizerError(f"{path}: no {key}")
    fingers = data["fingers"]
    lengths = {key: _number(path, f"lengths.{key}", data["lengths"].get(key)) for key in LENGTHS}
    wiring = {}
    for net, value in [*data["wiring_ff"].items(), *data["coupling_ff"].items()]:
        value = _number(path, f"wiring_ff.{net}", value)
        if value < 0:
            raise SizerError(f"{path}: {net} wiring is negative")
        wiring[net] = value * 1e-15

    # logic gates: every device of the circuit that the sizer leaves alone
    circuit = {device.name: device for device in slice_devices()}
    fixed = {}
    for name, entry in data["logic"].items():
        if name not in circuit:
            raise SizerError(f"{path}: logic.{name} is not a device of the slice circuit")
        if circuit[name].kind not in (NMOS, PMOS):
            raise SizerError(f"{path}: logic.{name} is not a transistor")
        if not (isinstance(entry, list) and len(entry) == 2 and isinstance(entry[1], int) and entry[1] >= 1):
            raise SizerError(f"{path}: logic.{name} must be [w_um, fingers]")
        fixed[name] = (_number(path, f"logic.{name}", entry[0]), entry[1])
    switch = data["switch"]
    return Drawing(path, data["kit"], _number(path, "pitch_um", data["pitch_um"]),
                   _number(path, "fingers.pmos_max_um", fingers.get("pmos_max_um")),
                   _number(path, "fingers.nmos_max_um", fingers.get("nmos_max_um")),
                   _number(path, "fingers.pair_max_um", fingers.get("pair_max_um")),
                   _names(path, "fingers.even", fingers.get("even")),
                   lengths, wiring, fixed, _number(path, "switch.nmos_um", switch.get("nmos_um")),
                   _number(path, "hand_sized.switch_pmos_um", data["hand_sized"].get("switch_pmos_um")),
                   _number(path, "hand_sized.tail_current_ua", data["hand_sized"].get("tail_current_ua")) * 1e-6)
