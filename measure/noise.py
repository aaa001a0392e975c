"""Comparator input-referred noise from the comp_noise bench's .noise and .ac results."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import waveform

BOLTZMANN = 1.380649e-23
F_LOW = 10.0
F_HIGH = 10e9
F_MIDBAND = 100e3


def read_columns(path, names):
    """Named columns of a wrdata file with a header line, in the order asked."""
    columns = waveform.read_named(path, names)
    return [columns[name] for name in names]


def read_values(path):
    """'name = number' lines as a dict."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        name, text = (part.strip() for part in line.split("=", 1))
        values[name] = float(text)
    return values


def integrate_rms(frequency, density, low=F_LOW, high=F_HIGH):
    """RMS of a noise density (V/sqrt(Hz)) from low to high.

    Trapezoids in log frequency, which suits the log sweeps of .noise. The sweep must cover the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    if np.any(density < 0):
        raise ValueError("negative noise density")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    f = frequency[inside]
    power = density[inside] ** 2 * f
    return math.sqrt(np.trapezoid(power, np.log(f)))


def gain_at(frequency, gain, at=F_MIDBAND):
    """Gain magnitude interpolated in log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"gain sweep does not reach {at:.3g} Hz")
    return float(np.interp(math.log(at), np.log(frequency), gain))


def latch_noise(gm_id, charge, temperature_c, gamma=1.0):
    """Input-referred rms of a StrongARM latch from its input pair's thermal noise.

    The pair's current noise (4kT gamma gm a device) integrates for T = charge / Id,
    where charge is the sum of C x V over the nodes the tail current must discharge
    before regeneration. Against the signal gm Vin T this gives 4kT gamma / (gm/Id x charge).
    """
    if gm_id <= 0 or charge <= 0:
        raise ValueError(f"latch estimate needs positive gm/Id and charge, got {gm_id}, {charge}")
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(4 * kt * gamma / (gm_id * charge))


def total_noise(preamp_output_rms, gain, latch_rms):
    """Preamp and latch noise referred to the comparator input, added in power."""
    if gain <= 0:
        raise ValueError(f"gain {gain} not positive")
    return math.hypot(preamp_output_rms / gain, latch_rms / gain)


def read_common_modes(path):
    """Common modes listed by the bench, one a line after its comment line, as (tag, volts).

    The tag is the line as the bench wrote it, which also names its files (noise_0.40.txt)."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]
    if not lines:
        raise ValueError(f"{path}: no common mode")
    return [(line, float(line)) for line in lines]


def estimate(folder, tag, temperature):
    """Input-referred noise at one common mode, with the parts it is made of."""
    frequency, density = read_columns(folder / f"noise_{tag}.txt", ["frequency", "onoise_spectrum"])
    gain_frequency, gain = read_columns(folder / f"gain_{tag}.txt", ["frequency", "gain"])
    latch = read_values(folder / f"latch_{tag}.txt")
    midband = gain_at(gain_frequency, gain)
    output_rms = integrate_rms(frequency, density)
    latch_rms = latch_noise(latch["latch_gm_id"], latch["latch_charge_c"], temperature, latch["latch_gamma"])
    return {"gain": midband, "output_rms": output_rms, "latch_gm_id": latch["latch_gm_id"], "latch_rms": latch_rms,
            "total": total_noise(output_rms, midband, latch_rms)}


def worst(estimates):
    """Common mode and estimate of the noisiest entry of {common mode: estimate}."""
    if not estimates:
        raise ValueError("no estimate")
    common_mode = max(estimates, key=lambda key: estimates[key]["total"])
    return common_mode, estimates[common_mode]


def lowest_gain(estimates):
    """Common mode and midband gain of the entry of {common mode: estimate} with the least gain."""
    if not estimates:
        raise ValueError("no estimate")
    common_mode = min(estimates, key=lambda key: estimates[key]["gain"])
    return common_mode, estimates[common_mode]["gain"]


def estimates_in(folder, temperature):
    """{common mode in V: estimate} for every common mode the bench listed in folder."""
    return {volts: estimate(folder, tag, temperature) for tag, volts in read_common_modes(folder / "common_modes.txt")}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    estimates = estimates_in(folder, temperature)

    print("* estimate from .noise and a latch model, not a periodic noise analysis")
    for cm, found in estimates.items():
        midband = found["gain"]
        print(f"* {cm:.2f} V: preamp gain {midband:.3f}, output noise {found['output_rms'] * 1e6:.1f} uV rms, "
              f"input-referred {found['output_rms'] / midband * 1e6:.1f} uV rms; latch gm/Id {found['latch_gm_id']:.2f} /V, "
              f"{found['latch_rms'] / midband * 1e6:.1f} uV rms at the input; total {found['total'] * 1e6:.1f} uV rms")
    common_mode, found = worst(estimates)
    print(f"noise_cm_v = {common_mode:.3f}")
    print(f"noise_uv_rms = {found['total'] * 1e6:.2f}")
    gain_cm, gain = lowest_gain(estimates)
    print(f"gain_min_cm_v = {gain_cm:.3f}")
    print(f"gain_min = {gain:.3f}")


if __name__ == "__main__":
    sys.exit(main())
