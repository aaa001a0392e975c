#!/usr/bin/env python3
"""conv_start: the whole converter's first two codes after a slow power-up, with the reset held from the first instant."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import conv_dc  # noqa: E402
from measure import waveform  # noqa: E402

PERIOD = conv_dc.PERIOD
RESULTS = "conv_start.txt"
INPUT = 0.3
COMMON_MODE = 0.5
FRAMES = 2

# Supplies and reference rise together over 20 us, 64 clocks, in 50 ns pieces.
RAMP_NS = 20000
PIECE_NS = 50
# The clock starts high and falls in its first ns, so the falling-edge flops take the reset at once
# and the rising-edge ones half a clock later. Its rising edges come at (k + 1/2) periods.
# rst_n rises one clock after the ramp, in the low phase, and the second rising edge after it is
# rising edge 0 of frame 0.
RELEASE = (RAMP_NS * 1e-9 / PERIOD + 1.25) * PERIOD
FIRST_EDGE = RAMP_NS * 1e-9 / PERIOD + 2.5

SWITCH_GATES = {"p": ("xafe.xsampler.gate_p", "vinp"), "n": ("xafe.xsampler.gate_n", "vinn")}
TOP_GATE = ("xafe.xsampler.top_gate", "xafe.xsampler.vcm")
NODES = (["samp_top"] + conv_dc.OBSERVED + ["xafe.top_p", "xafe.top_n"]
         + [node for pair in SWITCH_GATES.values() for node in pair] + list(TOP_GATE))


def first_code_difference(codes):
    """|code of frame 0 - code of frame 1|."""
    codes = list(codes)
    if len(codes) < 2:
        raise ValueError(f"{len(codes)} codes, the first two frames' are needed")
    for code in codes[:2]:
        if isinstance(code, bool) or int(code) != code or not 0 <= code <= 1023:
            raise ValueError(f"{code!r} is not a 10-bit code")
    return abs(int(codes[0]) - int(codes[1]))


def gate_drive(time, data, pairs, instants):
    """The lowest gate-to-source voltage over the (gate, source) pairs at each instant."""
    if not pairs:
        raise ValueError("no switch to read")
    drives = [waveform.sample_at(time, data[gate], instants) - waveform.sample_at(time, data[source], instants)
              for gate, source in pairs]
    return np.min(drives, axis=0)


def converter_deck(header, cells):
    vectors = " ".join(f"v({node})" for node in NODES)
    stop = conv_dc.code_time(FRAMES - 1, FIRST_EDGE) + 2 * PERIOD
    analysis = ["set wr_singlescale", "set wr_vecnames", f"save {vectors}",
                f"tran 10n {stop:.4e} 0 50n", f"wrdata {RESULTS} {vectors}"]
    side = [INPUT] * FRAMES
    return conv_dc.deck(header, cells, conv_dc.input_pwl(side, +1, COMMON_MODE), conv_dc.input_pwl(side, -1, COMMON_MODE),
                        conv_dc.cosim_controller(), analysis, clock=conv_dc.CLOCK_FROM_HIGH,
                        ramp=(RAMP_NS, PIECE_NS), release=RELEASE,
                        title="conv_start: whole converter after a 20 us power-up with the reset held from the start")


def report(path, vdd, vref):
    try:
        columns = waveform.read_named(path, ["time"] + [f"v({node})" for node in NODES])
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    time = columns["time"]
    data = {node: columns[f"v({node})"] for node in NODES}
    codes, held = conv_dc.read_codes(time, data, FRAMES, vdd, FIRST_EDGE)

    sampled = waveform.common_mode_at(time, data["xafe.top_p"], data["xafe.top_n"], held)
    inputs = gate_drive(time, data, list(SWITCH_GATES.values()), held)
    top = gate_drive(time, data, [TOP_GATE], held)
    ideal = INPUT / (2 * vref) * 1024 + 512
    lines = []
    for frame in range(FRAMES):
        lines.append(f"frame {frame}  input {INPUT:+.3f} V  code {codes[frame]:4d}  ideal {ideal:7.2f}  "
                     f"top plates sampled at {sampled[frame]:.4f} V  input switches' gate above input {inputs[frame]:.3f} V  "
                     f"top-plate switches' gate above vcm {top[frame]:.3f} V")
    lines.append(f"first_frame_diff_lsb = {first_code_difference(codes)}")
    for frame in range(FRAMES):
        lines.append(f"code_frame{frame} = {codes[frame]}")
        lines.append(f"input_gate_drive_frame{frame}_v = {inputs[frame]:.4f}")
        lines.append(f"top_gate_drive_frame{frame}_v = {top[frame]:.4f}")
        lines.append(f"top_cm_error_frame{frame}_mv = {1e3 * (sampled[frame] - vref / 2):.2f}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    conv_dc.link_controller(folder)
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / "conv_start.sp").write_text(converter_deck(header, cells))
    with open(folder / "conv_start.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "conv_start.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / RESULTS).is_file():
        raise SystemExit(f"ngspice failed with exit code {done.returncode}; see {folder}/conv_start.log")
    try:
        lines = report(folder / RESULTS, vdd, vref)
    except ValueError as error:
        raise SystemExit(f"conv_start: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
