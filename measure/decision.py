"""Comparator decision time from the comp bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import waveform

COLUMNS = ["time", "v(clk)", "v(outp)", "v(outn)", "vin"]


def read_waveforms(path):
    return waveform.read_named(path, COLUMNS)


def value_at(time, value, when):
    return float(np.interp(when, time, value))


def decisions(waves, vdd):
    """Decision time of every strobe whose input sign moves outp, as (sign, seconds).

    Raises ValueError on a wrong decision, including a strobe that leaves outp where it was.
    """
    time, clk, outp, outn, vin = (waves[name] for name in COLUMNS)
    half = vdd / 2
    rises = waveform.crossings(time, clk, half, rising=True)
    falls = waveform.crossings(time, clk, half, rising=False)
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
        edges = waveform.crossings(time, outp, half, rising=sign > 0)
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
