"""Period, duty cycle and averages from ngspice wrdata output."""

import numpy as np


def read_wrdata(path):
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                # wr_vecnames puts the vector names on the first line
                if not rows and number == 1:
                    continue
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(rows[-1]) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {len(rows[0])}")
    if not rows:
        raise ValueError(f"{path}: no data")

    table = np.array(rows)
    if table.shape[1] < 2:
        raise ValueError(f"{path}: needs a time and a value column")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: contains a value that is not finite")

    # Without wr_singlescale every vector repeats the time column
    time = table[:, 0]
    paired = table.shape[1] % 2 == 0 and all(
        np.array_equal(table[:, column], time) for column in range(2, table.shape[1], 2)
    )
    values = table[:, 1::2] if paired else table[:, 1:]

    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time does not increase")
    return (time, *values.T)


def _samples(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of the same length")
    return time, value


def crossings(time, value, level, edge):
    time, value = _samples(time, value)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # A sample exactly at the level counts as high, so a touch gives a rise and a fall
    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period_and_duty(time, value, level, skip_time=0.0, periods=None):
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= skip_time]

    available = len(rises) - 1
    if periods is not None:
        if periods < 2:
            raise ValueError(f"periods must be at least 2, got {periods}")
        if available < periods:
            raise ValueError(f"asked for {periods} periods, only {max(available, 0)} after {skip_time:g} s")
        rises = rises[-(periods + 1):]
    elif available < 2:
        raise ValueError(f"fewer than 2 whole periods after {skip_time:g} s")

    starts, ends = rises[:-1], rises[1:]
    fall_index = np.searchsorted(falls, starts, side="left")
    high = falls[fall_index] - starts

    span = ends[-1] - starts[0]
    return span / len(starts), 100.0 * high.sum() / span


def mean_over(time, value, t0, t1):
    time, value = _samples(time, value)
    if not t0 < t1:
        raise ValueError(f"empty window {t0:g} to {t1:g} s")
    if len(time) < 2 or t0 < time[0] or t1 > time[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s is outside the data")

    inside = (time > t0) & (time < t1)
    window_time = np.concatenate(([t0], time[inside], [t1]))
    window_value = np.concatenate(([np.interp(t0, time, value)], value[inside], [np.interp(t1, time, value)]))
    area = np.sum((window_value[1:] + window_value[:-1]) * np.diff(window_time)) / 2
    return area / (t1 - t0)
