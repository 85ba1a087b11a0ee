"""Edge, period and duty readings on sampled waveforms."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that can't be read or holds too little to measure."""


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)}; it has {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: expected {len(header)} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two samples")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in columns}


def crossings(time, value, level, rising=True, hysteresis=0.0):
    """Times where value crosses level upward (or downward), by linear interpolation.

    With hysteresis, a crossing counts only once value has gone hysteresis past level since the
    last crossing that counted the other way; of several crossings of level before that, the last.
    """
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if hysteresis > 0:
        index = [i for i in index if _confirmed(value, i, level, rising, hysteresis)]
        index = np.array(index, dtype=int)
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _confirmed(value, index, level, rising, hysteresis):
    """The crossing after sample index reaches level +- hysteresis before value crosses level back."""
    after = value[index + 1:]
    if rising:
        back = np.nonzero(after <= level)[0]
        beyond = np.nonzero(after >= level + hysteresis)[0]
    else:
        back = np.nonzero(after >= level)[0]
        beyond = np.nonzero(after <= level - hysteresis)[0]
    if len(beyond) == 0:
        return False
    return len(back) == 0 or beyond[0] < back[0]


def periods(time, value, level, hysteresis=0.0):
    """Start time, length and duty of every whole period, from rising edge to rising edge."""
    rises = crossings(time, value, level, True, hysteresis)
    falls = crossings(time, value, level, False, hysteresis)
    found = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise WaveformError(f"the period from {start:.4g} s holds {len(inside)} falling edges")
        found.append((start, stop - start, (inside[0] - start) / (stop - start)))
    return np.array(found).reshape(-1, 3)


def settling(cycles, reference, period_tolerance=0.05, duty_tolerance=0.01):
    """Index of the first period after which every period lies within tolerance of the reference.

    reference is (period, duty); the duty tolerance is relative to the reference duty.
    """
    if len(cycles) == 0:
        raise WaveformError("no whole period to judge")
    period, duty = reference
    good = (np.abs(cycles[:, 1] / period - 1) <= period_tolerance) & (np.abs(cycles[:, 2] / duty - 1) <= duty_tolerance)
    if not good[-1]:
        raise WaveformError("the last period is not settled")
    bad = np.nonzero(~good)[0]
    return int(bad[-1] + 1) if len(bad) else 0


def startup_time(time, value, level, enable_time, settled_from, count=5, hysteresis=0.0):
    """Seconds from enable to the first period after which the PWM stays settled.

    The settled period and duty are the medians of the last count periods that start after settled_from.
    """
    cycles = periods(time, value, level, hysteresis)
    late = cycles[cycles[:, 0] >= settled_from]
    if len(late) < count:
        raise WaveformError(f"only {len(late)} whole periods after {settled_from:g} s, {count} needed")
    reference = (np.median(late[-count:, 1]), np.median(late[-count:, 2]))
    first = settling(cycles, reference)
    return cycles[first, 0] - enable_time
