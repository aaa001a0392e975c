"""Comparator decision time from the comp bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["time", "v(clk)", "v(outp)", "v(outn)", "vin"]


def read_waveforms(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as a dict of arrays."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {missing}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape} does not fit columns {names}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def value_at(time, value, when):
    return float(np.interp(when, time, value))


def decisions(waves, vdd):
    """Decision time of every strobe whose input sign moves outp, as (sign, seconds).

    Raises ValueError on a wrong decision, including a strobe that leaves outp where it was.
    """
    time, clk, outp, outn, vin = (waves[name] for name in COLUMNS)
    half = vdd / 2
    rises = crossings(time, clk, half, True)
    falls = crossings(time, clk, half, False)
    if len(rises) == 0:
        raise ValueError("no strobe in the waveforms")
    result = []
    for strobe in rises:
        later = falls[falls > strobe]
        if len(later) == 0:
            raise ValueError(f"strobe at {strobe:.4g} s has no end in the waveforms")
        end = later[0]
        sign = 1 if value_at(time, vin, strobe) > 0 else -1
        high = value_at(time, outp, end) > half
        low = value_at(time, outn, end) > half
        if high != (sign > 0) or low != (sign < 0):
            raise ValueError(f"wrong decision at {strobe:.4g} s: input sign {sign:+d}, outp {'high' if high else 'low'}")
        before = value_at(time, outp, strobe) > half
        if before == high:
            continue
        edges = crossings(time, outp, half, sign > 0)
        edges = edges[(edges > strobe) & (edges <= end)]
        result.append((sign, float(edges[0] - strobe)))
    return result


def worst_decision(results):
    """Slowest decision, which needs at least one of each polarity."""
    signs = {sign for sign, _ in results}
    if signs != {1, -1}:
        raise ValueError(f"decisions of both polarities needed, got {sorted(signs)}")
    return max(seconds for _, seconds in results)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_waveforms(folder / "comp.txt")
    results = decisions(waves, vdd)
    for sign, seconds in results:
        print(f"* {sign:+d} mV decision {seconds * 1e9:.3f} ns")
    print(f"t_decide_ns = {worst_decision(results) * 1e9:.4f}")


if __name__ == "__main__":
    sys.exit(main())
