"""One ngspice run of a deck with the kit's model lines."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from athwartflash.kit import kit_root

RESISTOR_CORNERS = ("typ", "wcs", "bcs")
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
# the kit's diode library has no skewed corners
DIODE_CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}
TIME_LIMIT_S = 1800
FAILED = re.compile(r"^\s*error\b|no such file or directory|warning from checkvalid|is not available", re.IGNORECASE)


class RunError(Exception):
    pass


def printed_number(text, pattern, label):
    """The one finite number that pattern, with one group, finds in an ngspice log; ValueError if not."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one {label}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{label} is '{found[0]}'") from None
    if not math.isfinite(value):
        raise ValueError(f"{label} is {value}")
    return value


def header(process, resistors, vdd, temp, netlist, seed=None):
    """Model lines; a seed selects the mismatch libraries, as a sign-off sample does."""
    suffix = "" if seed is None else "_mismatch"
    return [
        f".lib cornerMOSlv.lib mos_{process}{suffix}",
        f".lib cornerRES.lib res_{resistors}{suffix}",
        f".lib cornerDIO.lib dio_{DIODE_CORNERS[process]}",
        *([] if netlist is None else [f".include {netlist}"]),
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        f".option seed={1 if seed is None else seed}",
    ]


def run_deck(text, folder, netlist, process="tt", resistors="typ", vdd=1.2, temp=27.0, seed=None):
    """Add the model lines after a deck's title, run ngspice on one thread in folder, return its log.
    A deck of kit devices alone needs no netlist."""
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise RunError(f"seed must be a whole number of at least 1, not {seed!r}")
    if process not in PROCESS_CORNERS:
        raise RunError(f"unknown process corner '{process}'")
    if resistors not in RESISTOR_CORNERS:
        raise RunError(f"unknown resistor corner '{resistors}'")
    if netlist is not None:
        netlist = Path(netlist).resolve()
        if not netlist.is_file():
            raise RunError(f"{netlist}: no netlist")
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_root("ihp-sg13g2")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    # the deck's own title line stays first, the model lines follow it
    lines = text.splitlines()
    (folder / "deck.sp").write_text(
        "\n".join([lines[0], *header(process, resistors, vdd, temp, netlist, seed), *lines[1:]]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / "run.txt"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise RunError(f"ngspice ran past {TIME_LIMIT_S} s in {folder}") from None
    if result.returncode != 0:
        raise RunError(f"ngspice failed with code {result.returncode}; see {log}")

    # ngspice exits 0 when a command of the control section fails, so read its log as well
    for line in log.read_text(errors="replace").splitlines():
        if FAILED.search(line):
            raise RunError(f"ngspice reported '{line.strip()}'; see {log}")
    return log
