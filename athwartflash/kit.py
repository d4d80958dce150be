"""Process kit lookup."""

import os
from pathlib import Path

KITS = ("ihp-sg13g2",)


class KitError(Exception):
    pass


def kit_root(name):
    """Return the folder of a kit under PDK_ROOT, or raise KitError."""
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': this project supports {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' is not installed under PDK_ROOT ({path})")
    return path


def klayout_python(name):
    """Folders that hold the kit's KLayout PCell library."""
    base = kit_root(name) / "libs.tech" / "klayout" / "python"
    return [str(base), str(base / "pycell4klayout-api" / "source" / "python")]
