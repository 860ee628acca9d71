"""Reading the waveform records that the whole-channel testbenches write with ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, truncated or garbled. A measurement never goes on without its record."""


def read_wrdata(path, names, until=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}, with 'time'.

    until is the time that the record must reach; a shorter one was cut off.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise RecordError(f"{path}: the first line names no columns")
    columns = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise RecordError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise RecordError(f"{path}: the record ends at {time[-1] * 1e6:.3f} us, before {until * 1e6:.3f} us")
    record = {"time": time}
    for name in names:
        record[name] = table[:, columns[name.lower()]]
    return record


def level_at(record, name, when):
    """The waveform's value at the times given, linearly interpolated."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    time = record["time"]
    if when.min() < time[0] or when.max() > time[-1]:
        raise RecordError(f"{name} is asked for at {when.max() * 1e6:.3f} us, outside the record")
    return np.interp(when, time, record[name])


def mean_between(record, name, start, stop):
    """Time average of a waveform from start to stop, on the record's own time points."""
    time, value = record["time"], record[name]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise RecordError(f"{name} is asked for from {start * 1e6:.3f} to {stop * 1e6:.3f} us, outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value)
    return float(np.trapezoid(levels, points) / (stop - start))


def crossings(record, name, threshold, rising=True):
    """Times where the waveform crosses the threshold in one direction, interpolated."""
    time, value = record["time"], record[name] - threshold
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def codes_at(record, plus, minus, when, vdd):
    """code = sum of the plus bits - sum of the minus bits, each read at the times given against vdd / 2.

    A bit that sits between 20% and 80% of vdd at a read is an unresolved level, not a code.
    """
    total = np.zeros(len(np.atleast_1d(when)), dtype=int)
    for names, sign in ((plus, 1), (minus, -1)):
        for name in names:
            level = level_at(record, name, when) / vdd
            if np.any((level > 0.2) & (level < 0.8)):
                first = float(np.atleast_1d(when)[np.argmax((level > 0.2) & (level < 0.8))])
                raise RecordError(f"{name} is between logic levels at {first * 1e6:.3f} us")
            total += sign * (level > 0.5).astype(int)
    return total


def frequency(record, name, threshold, start, stop):
    """Mean frequency of rising crossings between start and stop, 0 where there are fewer than two."""
    edges = crossings(record, name, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0])


def is_number(value):
    return isinstance(value, (int, float)) and math.isfinite(value)
