"""Named columns of ngspice wrdata output."""

import math
from pathlib import Path

import numpy


# The model's internal nodes settle only to the relative tolerance, and the default of 1e-3
# leaves a difference of two nearby currents wrong by a percent, so every table deck tightens it.
ACCURACY = ".option reltol=1e-5"


class TableError(Exception):
    pass


def probe(device, instance, output):
    """Operating-point vector of the kit device inside a subcircuit instance (x1, not 1)."""
    return f"@n.{instance}.n{device}[{output}]"


def read_named(path, names):
    """Scale and the named vectors of a wrdata file written with wr_singlescale and wr_vecnames.
    Every name must be there, and every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no run output")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty run output")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise TableError(f"{path}: no column {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    if not rows:
        raise TableError(f"{path}: no data rows")
    values = numpy.empty((len(rows), len(header)))
    for number, fields in enumerate(rows, 2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: expected {len(header)} columns, found {len(fields)}")
        try:
            values[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number") from None
    if not numpy.all(numpy.isfinite(values)):
        raise TableError(f"{path}: a value is not a finite number")
    index = {name: column for column, name in enumerate(header)}
    return values[:, 0], {name: values[:, index[name]] for name in names}


def check_scale(path, scale, expected, tolerance=1e-9):
    """Refuse a run whose sweep points differ from the ones asked for."""
    expected = numpy.asarray(expected, dtype=float)
    if len(scale) != len(expected) or not numpy.allclose(scale, expected, rtol=0, atol=tolerance):
        raise TableError(f"{path}: sweep has {len(scale)} points from {scale[0]:g} to {scale[-1]:g}, "
                         f"expected {len(expected)} from {expected[0]:g} to {expected[-1]:g}")


def grid(start, stop, step):
    """Points from start to stop inclusive, as ngspice's dc sweep steps them."""
    count = int(math.floor((stop - start) / step + 0.5)) + 1
    return start + step * numpy.arange(count)
