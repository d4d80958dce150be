"""Sized slice: read and check designs/flash_slice.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from athwartflash.compiler.topology import RPPD, slice_devices
from athwartflash.kit import kit_root

# Kit limits for sg13_lv devices, in um
L_RANGE = (0.13, 10.0)
FINGER_W_RANGE = (0.3, 10.0)
RPPD_W_MIN = 0.5
GRID = 0.005


class DesignError(Exception):
    def __init__(self, path, key, message):
        super().__init__(f"{path}: {key}: {message}")
        self.path, self.key = path, key


@dataclass(frozen=True)
class Size:
    kind: str
    w: float
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class SliceDesign:
    path: Path
    kit: str
    cell: str
    pitch: float
    tail_current_ua: float
    sizes: dict


def _number(path, key, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(path, key, f"expected a number, found {value!r}")
    if not low <= value <= high:
        raise DesignError(path, key, f"{value} lies outside {low} to {high}")
    if abs(round(value / GRID) * GRID - value) > 1e-9:
        raise DesignError(path, key, f"{value} is off the {GRID} um grid")
    return float(value)


def _size(path, name, table, expected_kind):
    key = f"devices.{name}"
    if not isinstance(table, dict):
        raise DesignError(path, key, "expected a table")
    kind = table.get("type")
    if kind != expected_kind:
        raise DesignError(path, key + ".type", f"expected '{expected_kind}', found {kind!r}")
    known = {"type", "w_um", "l_um"} | ({"fingers"} if kind != RPPD else set())
    extra = set(table) - known
    if extra:
        raise DesignError(path, key + "." + sorted(extra)[0], "unknown key")
    for field in ("w_um", "l_um"):
        if field not in table:
            raise DesignError(path, key + "." + field, "missing")
    if kind == RPPD:
        w = _number(path, key + ".w_um", table["w_um"], RPPD_W_MIN, 100.0)
        l = _number(path, key + ".l_um", table["l_um"], 0.5, 1000.0)
        return Size(kind, w, l)
    fingers = table.get("fingers")
    if fingers is None:
        raise DesignError(path, key + ".fingers", "missing")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DesignError(path, key + ".fingers", f"expected a whole number of at least 1, found {fingers!r}")
    w = _number(path, key + ".w_um", table["w_um"], FINGER_W_RANGE[0], FINGER_W_RANGE[1] * fingers)
    l = _number(path, key + ".l_um", table["l_um"], *L_RANGE)
    finger = w / fingers
    # Fingers narrower than a via landing, or off the 10 nm grid, are drawn without contacts
    if finger < FINGER_W_RANGE[0] - 1e-9 or abs(round(finger * 100) - finger * 100) > 1e-6:
        raise DesignError(path, key + ".w_um", f"finger width {finger:g} um must be at least 0.3 um on a 10 nm grid")
    return Size(kind, w, l, fingers)


def load(path="designs/flash_slice.toml"):
    """Read a sized slice and check it against the slice circuit and the kit."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(path, "(file)", f"cannot read: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(path, "(syntax)", str(error)) from None

    for key in ("kit", "cell", "pitch_um", "tail_current_ua", "devices"):
        if key not in data:
            raise DesignError(path, key, "missing")
    extra = set(data) - {"kit", "cell", "pitch_um", "tail_current_ua", "devices"}
    if extra:
        raise DesignError(path, sorted(extra)[0], "unknown key")
    kit = data["kit"]
    try:
        kit_root(kit)
    except Exception as error:
        raise DesignError(path, "kit", str(error)) from None
    if data["cell"] != "flash_slice":
        raise DesignError(path, "cell", f"expected 'flash_slice', found {data['cell']!r}")
    pitch = _number(path, "pitch_um", data["pitch_um"], 2.0, 100.0)
    current = _number(path, "tail_current_ua", data["tail_current_ua"], 1.0, 100.0)

    tables = data["devices"]
    if not isinstance(tables, dict):
        raise DesignError(path, "devices", "expected a table of devices")
    circuit = {device.name: device for device in slice_devices()}
    for name in tables:
        if name not in circuit:
            raise DesignError(path, f"devices.{name}", "no such device in the slice circuit")
    sizes = {}
    for name, device in circuit.items():
        if name not in tables:
            raise DesignError(path, f"devices.{name}", "missing")
        sizes[name] = _size(path, name, tables[name], device.kind)
    return SliceDesign(path, kit, data["cell"], pitch, current, sizes)
