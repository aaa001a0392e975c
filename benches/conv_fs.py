#!/usr/bin/env python3
"""conv_fs: the whole converter on transistors near both ends of full scale at three input common modes,
with the terminal stress on every device of the sampler and the drivers."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import conv_cal  # noqa: E402
import conv_dc  # noqa: E402
import sampler_frames  # noqa: E402
from measure import waveform  # noqa: E402

PERIOD = conv_dc.PERIOD
FRAME_LENGTH = conv_dc.FRAME * PERIOD
RESULTS = "conv_fs.txt"

# (differential input, common mode) of each frame. Frame 0 settles at 0 V. The signs alternate, so every
# later step is 1.94 V, down into each -0.97 V frame and up into each +0.97 V frame. The 0.5 V pair comes
# first and takes the half step out of the settling frame, and the common mode moves by 0.1 V between
# the 0.45 and 0.55 V pairs, where each side steps by 1.07 V.
FRAMES = [(0.0, 0.5), (-0.97, 0.5), (0.97, 0.5), (-0.97, 0.45), (0.97, 0.45), (-0.97, 0.55), (0.97, 0.55)]

CODE_NODES = ["valid", "code_held"] + [f"code{k}" for k in range(9, -1, -1)]
CONTROL_NODES = ["samp_top"] + CODE_NODES + ["xafe.top_p", "xafe.top_n"]
DRIVER = re.compile(r"^xafe\.xdrv\d+\.")
ENABLE = "xafe.xdrv_enable."
THICK_OXIDE = "sg13_hv_"
FAMILIES = {"boot", "top_boot", "switch", "top_switch", "buffer", "driver enable", "driver output", "driver logic"}


# Inputs and codes

def ideal_code(vin, vref):
    return vin / (2 * vref) * 1024 + 512


def side_levels(frames=FRAMES):
    """Volts of vinp and vinn in each frame."""
    return [cm + vin / 2 for vin, cm in frames], [cm - vin / 2 for vin, cm in frames]


def input_sources(frames=FRAMES):
    """PWL text of vinp and vinn. conv_dc.input_pwl takes one common mode for a whole run, so each
    side goes in as a level about 0 V, where twice its own voltage lands it on that voltage."""
    return tuple(conv_dc.input_pwl([2 * volts for volts in side], +1, 0.0) for side in side_levels(frames))


def largest_error(codes, ideals):
    """(largest |code - ideal| in LSB, its index) over codes and ideal codes given in the same order."""
    codes, ideals = list(codes), list(ideals)
    if not codes or len(codes) != len(ideals):
        raise ValueError(f"{len(codes)} codes against {len(ideals)} ideal codes")
    for code in codes:
        if int(code) != code or not 0 <= code <= 1023:
            raise ValueError(f"{code} is not a 10-bit code")
    if not all(np.isfinite(ideals)):
        raise ValueError("an ideal code is not a finite number")
    errors = [abs(int(code) - float(ideal)) for code, ideal in zip(codes, ideals)]
    index = int(np.argmax(errors))
    return errors[index], index


# Devices and frames

def devices_of(netlist_text):
    """conv_cal's devices (the sampler and the drivers' output stacks) with the drivers' shared enable and
    the rest of every driver added, as [(path, model, [drain, gate, source, bulk])]."""
    chosen = conv_cal.devices_of(netlist_text)
    known = {name for name, _, _ in chosen}
    every = sampler_frames.flatten(sampler_frames.read_subcircuits(netlist_text), "sar_afe", conv_dc.AFE_NODES, "xafe")
    chosen += [device for device in every if device[0] not in known
               and (device[0].startswith(ENABLE) or DRIVER.match(device[0]))]
    missing = FAMILIES - {family(name, model) for name, model, _ in chosen}
    if missing:
        raise ValueError(f"the netlist holds no device of {', '.join(sorted(missing))}")
    return chosen


def family(name, model="sg13_lv_nmos"):
    if model.startswith(THICK_OXIDE):
        return "thick oxide"
    if name.startswith(ENABLE):
        return "driver enable"
    if conv_cal.DRIVER_OUTPUT.match(name):
        return "driver output"
    if DRIVER.match(name):
        return "driver logic"
    return sampler_frames.group(name)


def saved_nodes(devices):
    """The codes, samp_top, the top plates and every terminal of the watched devices."""
    terminals = sorted({node for _, _, nodes in devices for node in nodes} - {"0"})
    return list(dict.fromkeys(CONTROL_NODES + terminals))


def frame_start(frame):
    """Start of tracking of a frame, on the falling clock edge that ends the frame before."""
    return conv_dc.edge(frame - 1, 31.5)


def frame_of(moment):
    return max(int(np.floor((moment - frame_start(0)) / FRAME_LENGTH)), 0)


def frame_text(frame, frames=FRAMES):
    vin, cm = frames[min(frame, len(frames) - 1)]
    return f"frame {frame} ({vin:+.2f} V at {cm:.2f} V)"


def stop_time(frames=FRAMES):
    return conv_dc.code_time(len(frames) - 1) + 2 * PERIOD


# Results

def read_results(path, nodes):
    """{node: waveform} and time from the run's wrdata file."""
    try:
        columns = waveform.read_named(path, ["time"] + [f"v({node})" for node in nodes])
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    return columns["time"], {node: columns[f"v({node})"] for node in nodes}


def pair_text(found, frames=None):
    volts, name, pair, nodes, moment = found
    text = f"{volts:.4f} V, {pair[0]} {nodes[0]} to {pair[1]} {nodes[1]} of {name} at {moment * 1e6:.4f} us"
    return f"{text} in {frame_text(frame_of(moment), frames)}" if frames else text


def report(path, devices, vdd, vref, frames=FRAMES):
    """Printed lines of a run: each frame's code, the code error and the stress figures."""
    time, data = read_results(path, saved_nodes(devices))
    codes, held = conv_dc.read_codes(time, data, len(frames), vdd)
    sampled = waveform.common_mode_at(time, data["xafe.top_p"], data["xafe.top_n"], held)

    lines = []
    for frame, ((vin, cm), code) in enumerate(zip(frames, codes)):
        ideal = ideal_code(vin, vref)
        lines.append(f"frame {frame}  input {vin:+.3f} V at {cm:.2f} V  code {code:4d}  ideal {ideal:7.2f}  "
                     f"error {code - ideal:+6.2f} LSB  top plates sampled at {sampled[frame]:.4f} V")
    measured = range(1, len(frames))
    error, index = largest_error([codes[k] for k in measured], [ideal_code(frames[k][0], vref) for k in measured])
    lines.append(f"* worst code error in {frame_text(measured[index], frames)}")
    lines.append(f"full_scale_error_lsb = {error:.3f}")

    # The power-up and the settling frame are printed apart, because the plates start anywhere there.
    # Thick-oxide devices are rated far above the plan's limit, so they have their own line and stay
    # out of the run's worst pair.
    stop = stop_time(frames)
    watched = (frame_start(1), min(stop, time[-1]))
    thin = [device for device in devices if family(device[0], device[1]) != "thick oxide"]
    channel = conv_cal.worst_pair(time, data, thin, watched)
    bulk = conv_cal.worst_pair(time, data, thin, watched, conv_cal.BULK_PAIRS)
    lines.append(f"* worst pair: {pair_text(channel, frames)}")
    lines.append(f"stress_max_v = {channel[0]:.4f}")
    lines.append(f"* worst pair with the bulk: {pair_text(bulk, frames)}")
    lines.append(f"stress_bulk_max_v = {bulk[0]:.4f}")

    for group in sorted({family(name, model) for name, model, _ in devices}):
        found = conv_cal.worst_pair(time, data, [device for device in devices if family(device[0], device[1]) == group], watched)
        lines.append(f"* {group}: {pair_text(found, frames)}")
        lines.append(f"stress_{group.replace(' ', '_')}_v = {found[0]:.4f}")

    # each frame, sampler and drivers apart
    sampler = [device for device in thin if device[0].startswith("xafe.xsampler.")]
    drivers = [device for device in thin if not device[0].startswith("xafe.xsampler.")]
    for frame in range(len(frames)):
        start = conv_dc.edge(0, 0) if frame == 0 else frame_start(frame)
        end = watched[1] if frame == len(frames) - 1 else frame_start(frame + 1)
        for label, chosen in (("sampler", sampler), ("drivers", drivers)):
            found = conv_cal.worst_pair(time, data, chosen, (start, end))
            lines.append(f"* {frame_text(frame, frames)}, {label}: {pair_text(found)}")
    return lines


# Bench

def converter_deck(header, cells, nodes, frames=FRAMES):
    vectors = " ".join(f"v({node})" for node in nodes)
    analysis = ["set wr_singlescale", "set wr_vecnames", f"save {vectors}",
                f"tran 10n {stop_time(frames):.4e} 0 50n", f"wrdata {RESULTS} {vectors}"]
    input_p, input_n = input_sources(frames)
    return conv_dc.deck(header, cells, input_p, input_n, conv_dc.cosim_controller(), analysis,
                        title="conv_fs: whole converter near full scale at three input common modes")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    conv_dc.link_controller(folder)
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    devices = devices_of(Path(cells).read_text() + "\n" + conv_dc.parent_text(ROOT / "design" / "sar_afe.sp"))
    nodes = saved_nodes(devices)
    (folder / "conv_fs.sp").write_text(converter_deck(header, cells, nodes))
    with open(folder / "conv_fs.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "conv_fs.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / RESULTS).is_file():
        raise SystemExit(f"ngspice failed with exit code {done.returncode}; see {folder}/conv_fs.log")

    print(f"* {len(devices)} devices watched, {len(nodes)} nodes saved")
    try:
        lines = report(folder / RESULTS, devices, vdd, vref)
    except ValueError as error:
        raise SystemExit(f"conv_fs: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
