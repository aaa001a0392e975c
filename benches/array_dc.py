#!/usr/bin/env python3
"""array_dc: input-referred weights of the capacitor array alone, and its code error before calibration."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

import array_check  # noqa: E402
from measure import array, waveform  # noqa: E402
from measure.endpoint import endpoint_error  # noqa: E402

INPUTS = [-0.9, -0.6, -0.35, -0.1, 0.15, 0.4, 0.65, 0.88]
PLATES = array.PLATES
EDGE = 1e-9

# Plates rest at vref/2 and step to the drivers' rails, vref on the p side and 0 on the n side,
# so every plate moves as far as its driver moves it and the top plates stay between 0 and vref.
# A smaller step would leave c0's top-plate step (about 0.27 mV) too close to the solver's tolerances.

# Driver output resistance, one finger being a 0.5u NMOS and a 1u PMOS (design/dacdrv.sp).
# With 10 mV across it at tt the PMOS to vref measured 2.47 kohm and the NMOS 1.48 kohm
# (2.82 and 1.88 kohm at ss_cold), so we take the PMOS at tt. The settled steps do not
# depend on it, it only sets how fast they settle.
FINGER_OHM = 2500
FINGERS = {13: 8, 12: 4, 11: 2}  # as in design/sar_afe.sp, 1 for c10 and below

# Comparator input and top-plate switch junctions on each top plate, an estimate made for an
# earlier preamp pair of 16u x 0.5u. It loads every plate alike, so it moves only the weights'
# common attenuation, which the model measures on the converter itself.
TOP_LOAD_FF = 65


def driver_ohm(plate):
    return FINGER_OHM / FINGERS.get(plate, 1)


def plate_pwl(plate, sign, vref, starts, hold=array.HOLD):
    """Bottom plate at vref/2, moved to vref (sign +1) or 0 (sign -1) in its own step and in the step of all plates."""
    rest, moved = vref / 2, vref / 2 + sign * vref / 2
    points = [(0.0, rest)]
    for start in (starts[plate], starts[-1]):
        points += [(start, rest), (start + EDGE, moved), (start + hold, moved), (start + hold + EDGE, rest)]
    return " ".join(f"{time:.4e} {volts:.6f}" for time, volts in points)


def deck(header, cells, vref, starts, stop):
    plates_p = " ".join(f"bp_p{k}" for k in range(PLATES))
    plates_n = " ".join(f"bp_n{k}" for k in range(PLATES))
    lines = [
        "* array_dc: input-referred weights of the capacitor array",
        f'.include "{header}"',
        f'.include "{cells}"',
        "* bottom plates through the drivers' output resistance",
    ]
    for k in range(PLATES):
        for side, sign in (("p", +1), ("n", -1)):
            lines += [
                f"v{side}{k} drive_{side}{k} 0 pwl({plate_pwl(k, sign, vref, starts)})",
                f"r{side}{k} drive_{side}{k} bp_{side}{k} {driver_ohm(k):g}",
            ]
    lines += [
        "* top-plate load",
        f"ctop_p top_p 0 {TOP_LOAD_FF}f",
        f"ctop_n top_n 0 {TOP_LOAD_FF}f",
        "* The top plates float as in a conversion and .ic starts them at VCM. A 1 Tohm bias instead",
        "* left the operating point ill-conditioned against the plates' 55 mohm series resistors (0.18 V at tt).",
        f".ic v(top_p)={vref / 2:.6f} v(top_n)={vref / 2:.6f}",
        "* array",
        f"xarray top_p top_n {plates_p} {plates_n} 0 cdac",
        ".control",
        "set numdgt=10",
        "save v(top_p) v(top_n)",
        f"tran 1n {stop:.4e}",
        "let difference = v(top_p) - v(top_n)",
        "wrdata array_dc.txt difference",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, header, cells, vref):
    """Differential top-plate step of each plate and of all plates together, in volts."""
    starts = array.step_starts()
    stop = starts[-1] + 2 * array.HOLD
    (folder / "array_dc.sp").write_text(deck(header, cells, vref, starts, stop))
    (folder / "array_dc.txt").unlink(missing_ok=True)
    with open(folder / "array_dc.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "array_dc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in (folder / "array_dc.log").read_text().splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or errors or not (folder / "array_dc.txt").is_file():
        raise SystemExit(f"ngspice failed with exit code {done.returncode} {errors[:2]}; see {folder}/array_dc.log")
    try:
        data = waveform.read_columns(folder / "array_dc.txt", ["difference"])
        steps = array.top_steps(data["time"], data["difference"], starts)
    except ValueError as error:
        raise SystemExit(f"array_dc: {error}") from None
    return steps[:-1], steps[-1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])
    plate_steps, all_step = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vref)
    try:
        measured = array.input_weights(plate_steps, all_step)
    except ValueError as error:
        raise SystemExit(f"array_dc: {error}") from None

    # The controller holds the nominal weights as 10.16 fixed point while cal_en is low.
    nominal = array_check.weights(array_check.capacitances())
    estimate = array_check.fixed_point(nominal) / 2**array_check.FRACTION_BITS
    vin_lsb = np.asarray(INPUTS) / (2 * vref) * 1024
    codes, _, _ = array_check.convert(vin_lsb, measured, estimate, dither=0)

    for vin, code, ideal in zip(INPUTS, codes, vin_lsb + 512):
        print(f"input {vin:+.3f} V  code {code:4d}  ideal {ideal:7.1f}")
    for k in range(PLATES):
        print(f"weight_c{k}_lsb = {measured[k]:.5f}")
        print(f"weight_c{k}_diff_lsb = {measured[k] - nominal[k]:+.5f}")
    index, ratio = array.largest_difference(measured, nominal, relative=True)
    print(f"weight_diff_max_pct = {100 * ratio:+.4f}")
    print(f"weight_diff_max_plate = {index}")
    print(f"weight_sum_lsb = {measured.sum():.5f}")
    print(f"attenuation = {all_step / vref:.6f}")
    print(f"code_error_lsb = {endpoint_error(INPUTS, codes):.3f}")


if __name__ == "__main__":
    main()
