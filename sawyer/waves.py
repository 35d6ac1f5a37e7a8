"""Waveform reading and edges"""

from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # Drop trailing blank lines only
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Check the header of the single-scale form
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(
            f"{path}: line 1 must be a header beginning with 'time' "
            "(write it with wr_vecnames and wr_singlescale set)"
        )
    if "time" in names[1:]:
        raise ValueError(
            f"{path}: one time column for each vector; write it with wr_singlescale set"
        )
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in the header")
    if len(names) < 2:
        raise ValueError(f"{path}: header names no vector")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    # Parse every row, strictly
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a non-number: {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise ValueError(f"{path}: line {number} holds a non-finite value")
        rows.append(row)

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise ValueError(f"{path}: time does not increase at line {bad}")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def check_trace(time, values):
    """Both arrays as floats, one length, finite, on a strictly rising time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be 1-D arrays of one length")
    if time.size < 2:
        raise ValueError("a trace needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("trace holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, values


def crossings(time, values, level, edge, hysteresis=0.0):
    if edge not in EDGES:
        raise ValueError(f"unknown edge {edge!r}; use 'rise' or 'fall'")
    if not np.isfinite(level):
        raise ValueError("level must be finite")
    if not (np.isfinite(hysteresis) and hysteresis >= 0):
        raise ValueError("hysteresis must be finite and not negative")
    time, values = check_trace(time, values)

    # Treat a falling edge as a rising one of the negated trace
    if edge == "fall":
        values = -values
        level = -level

    # Classify samples as low, high or inside the band
    state = np.zeros(values.size, dtype=int)
    state[values > level + hysteresis] = 1
    state[values < level - hysteresis] = -1

    # Carry each decided state through the band
    decided = np.where(state != 0, np.arange(state.size), 0)
    decided = np.maximum.accumulate(decided)
    held = state[decided]

    # Find low-to-high transitions of the held state
    fired = np.flatnonzero((held[1:] == 1) & (held[:-1] == -1)) + 1

    # Take the last crossing of the level before each transition, so ringing
    # inside the band gives one edge where the trace leaves the band for good.
    up = np.flatnonzero((values[:-1] <= level) & (values[1:] > level))
    k = up[np.searchsorted(up, fired, side="left") - 1]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])
