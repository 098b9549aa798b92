import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line is cut off")
    lines = text.splitlines()
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data")
    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line holds no vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(names)} are named")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated between samples."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period_duty(time, value, level, start=0.0, least=2):
    """Mean period and high share over the whole periods after start, from rising edge to rising edge.

    Fewer than least whole periods is an error.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= start
    time, value = time[keep], value[keep]
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    if len(rises) < max(least, 1) + 1:
        raise WaveformError(f"{len(rises)} rising edges after {start:g} s, so fewer than {max(least, 1)} whole periods")
    periods = np.diff(rises)
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise WaveformError(f"{len(inside)} falling edges between the rises at {begin:g} s and {end:g} s")
        highs.append(inside[0] - begin)
    return float(np.mean(periods)), float(np.sum(highs) / np.sum(periods)), periods


def worst_change_pct(reference, others):
    """The largest change from reference among others, in percent, with its sign."""
    if not others:
        raise WaveformError("nothing to compare with the reference")
    if reference == 0 or not all(math.isfinite(value) for value in [reference, *others]):
        raise WaveformError("a figure is zero or not finite")
    changes = [100.0 * (value - reference) / reference for value in others]
    return max(changes, key=abs)
