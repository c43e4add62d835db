"""Waveforms written by ngspice's wrdata (wr_singlescale, wr_vecnames), and their edges."""

import math

import numpy as np


class WaveformError(Exception):
    """The waveform file is missing, garbled or shorter than the measurement needs."""


def columns(path, names, rows=1, scale=None):
    """{name: array} of the named vectors of a wrdata file, scale included; fails unless all are there and
    finite, and, when scale is given, unless the first column is that vector."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise WaveformError(f"{path} is garbled: {error}") from None
    if not header or (scale is not None and header[0].lower() != scale):
        raise WaveformError(f"{path} has no header of vector names" + (f" starting with {scale}" if scale else ""))
    if table.shape[0] < rows or table.shape[1] != len(header):
        raise WaveformError(f"{path} has {table.shape[1]} columns under {len(header)} names, in {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds values that are not finite")
    found = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read(path, names, until=None):
    """{name: array} with 'time' for the named vectors; fails unless all are there and span 0..until."""
    table = columns(path, ["time", *names], rows=2, scale="time")
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if until is not None and time[-1] < until * (1 - 1e-9):
        raise WaveformError(f"{path} ends at {time[-1] * 1e9:.3f} ns, before {until * 1e9:.3f} ns")
    return table


def threshold(values):
    """Mid-swing of a logic waveform; fails on one that never switches."""
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < 0.5:
        raise WaveformError(f"a logic signal spans only {high - low:.3f} V")
    return (low + high) / 2


def edges(time, values, rising, level=None):
    """Times at which values cross level upward (rising) or downward, interpolated."""
    level = threshold(values) if level is None else level
    above = values > level
    turned = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in turned:
        if bool(above[index + 1]) != rising:
            continue
        share = (level - values[index]) / (values[index + 1] - values[index])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(found)


def pulses(time, values, level=None):
    """[(rise, fall)] of every whole high pulse."""
    rises, falls = edges(time, values, True, level), edges(time, values, False, level)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((float(rise), float(later[0])))
    return found


def at(time, values, when):
    if not time[0] <= when <= time[-1] or math.isnan(when):
        raise WaveformError(f"no sample at {when * 1e9:.3f} ns")
    return float(np.interp(when, time, values))
