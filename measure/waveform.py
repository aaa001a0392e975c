"""Edges, decoded codes and supply power from the saved waveforms of a converter run."""

from pathlib import Path

import numpy as np


def read_columns(path, names):
    """{name: column} of an ngspice wrdata file that holds time and each named vector as (time, value) pairs."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise ValueError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not a number")
    columns = {"time": data[:, 0]}
    columns.update({name: data[:, 2 * k + 1] for k, name in enumerate(names)})
    return columns


def read_named(path, names):
    """{name: column} of a wrdata file written with wr_singlescale and wr_vecnames (a header line).

    The first column must increase, as time or frequency does.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {missing}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape} does not fit columns {header}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: {header[0]} does not increase")
    return {name: data[:, header.index(name)] for name in names}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and value must be equal one-dimensional arrays")
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_at(time, value, instants):
    return np.interp(instants, time, value)


def decode(time, bits, instants, high):
    """Integer words at each instant from bit waveforms listed most significant first."""
    words = np.zeros(len(instants), dtype=int)
    for bit in bits:
        levels = sample_at(time, bit, instants)
        if np.any((levels > 0.2 * high) & (levels < 0.8 * high)):
            raise ValueError("a code bit is between levels when it is read")
        words = 2 * words + (levels > high / 2)
    return words


def average_power(time, pairs, start, stop):
    """Mean power in watts delivered by supplies over [start, stop].

    pairs holds (volts, current) per source, with the current as ngspice gives a source's branch:
    positive into its positive terminal, so a source that delivers power shows a negative current.
    """
    time = np.asarray(time, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    total = 0.0
    for volts, current in pairs:
        drawn = -np.interp(grid, time, np.asarray(current, float))
        total += volts * np.trapezoid(drawn, grid) / (stop - start)
    return total


def common_mode_at(time, first, second, instants):
    """Mean of two node voltages at each instant."""
    return (sample_at(time, first, instants) + sample_at(time, second, instants)) / 2


def frames_to_settle(values, target, tolerance):
    """Number of leading frames after which every value stays within tolerance of target.

    0 means every frame is within; len(values) means the last frame is still outside.
    """
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("one finite value a frame is needed")
    outside = np.nonzero(np.abs(values - target) > tolerance)[0]
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


def extremes(time, value, windows):
    """Lowest and highest value over a list of (start, stop) windows, window ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(windows) == 0:
        raise ValueError("no window")
    found = []
    for start, stop in windows:
        if not (time[0] <= start < stop <= time[-1]):
            raise ValueError(f"the window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
        inside = value[(time > start) & (time < stop)]
        found.extend([*inside, *np.interp([start, stop], time, value)])
    return float(min(found)), float(max(found))
