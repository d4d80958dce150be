"""Waveform files and stimulus helpers shared by the benches."""

import bisect
import math
from pathlib import Path


class MeasureError(Exception):
    pass


def pwl(points):
    return " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in points)


def step(points, t, value, edge):
    """Hold the last value until t, then move to value in one edge; at time zero, start there."""
    if t <= 0:
        if len(points) != 1:
            raise ValueError("a step at time zero must come first")
        points[0] = (0, value)
        return
    points.append((t, points[-1][1]))
    points.append((t + edge, value))


def read_columns(path, count):
    """Time and count vectors from ngspice wrdata output, which repeats time before each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    time, vectors = [], [[] for _ in range(count)]
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise MeasureError(f"{path}:{number}: expected {2 * count} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if any(math.isnan(v) or math.isinf(v) for v in values):
                raise MeasureError(f"{path}:{number}: not a finite number")
            time.append(values[0])
            for index in range(count):
                vectors[index].append(values[2 * index + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: no waveform data")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, vectors


def crossings(time, values, level, start, end):
    """Times at which values cross level inside (start, end], by linear interpolation."""
    found = []
    for i in range(1, len(time)):
        if time[i] <= start or time[i - 1] > end:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0) != (b < 0) and a != b:
            t = time[i - 1] + (time[i] - time[i - 1]) * (-a) / (b - a)
            if start < t <= end:
                found.append(t)
    return found


def value_at(time, values, t):
    """Linear interpolation of values at t, which must lie inside the waveform."""
    if t < time[0]:
        raise MeasureError(f"the waveform starts at {time[0] * 1e9:.3f} ns, after {t * 1e9:.3f} ns")
    i = bisect.bisect_left(time, t)
    if i >= len(time):
        raise MeasureError(f"the waveform ends at {time[-1] * 1e9:.3f} ns, before {t * 1e9:.3f} ns")
    if i == 0:
        return values[0]
    span = time[i] - time[i - 1]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - time[i - 1]) / span
