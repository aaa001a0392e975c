#!/usr/bin/env python3
"""conv_cal: a step-2 frame and a self-calibration frame of the whole converter on transistors, against the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import conv_dc  # noqa: E402
import sampler_frames  # noqa: E402
from measure import waveform  # noqa: E402

PERIOD = conv_dc.PERIOD
PLATES = 14
TOP_TRIAL = 1 << 13
ALL_BITS = (1 << PLATES) - 1
STEP1_SEARCH = 0b11_1111_1111_1110
STEP2_SEARCH = 0b11_1111_1111_1101
STROBES = 26
FIRST_STROBE = 6
READ_AFTER_RISE = 0.32

# Frame 0 converts the input as a step-2 frame, because cal_en is high from reset, and frame 1 is
# the first of the self-calibration burst, because selfcal is high too.
INPUT = 0.4
FRAMES = 2
SELFCAL_FRAME = 1
MODE_SOURCE = "pwl(0 0 100n {vdd})"
RESET_WEIGHTS = ROOT / "rtl" / "sar_reset_weights.svh"
CONTROL_NODES = ["samp", "samp_top", "drv_en", "comp", "valid", "code_held"] + [f"dac{k}" for k in range(13, -1, -1)] \
    + [f"code{k}" for k in range(9, -1, -1)]
TOP_NODES = ["xafe.top_p", "xafe.top_n", "xafe.xsampler.vcm"]
DRIVER_OUTPUT = re.compile(r"^xafe\.xdrv\d+\.xo[pn]_[pn][de]$")

TERMINALS = ("drain", "gate", "source", "bulk")
# Pairs with the bulk are printed apart: a bootstrapped NMOS holds vin + vdd from gate to
# substrate across an inverted channel by design.
CHANNEL_PAIRS = (("drain", "gate"), ("gate", "source"), ("drain", "source"))
BULK_PAIRS = (("gate", "bulk"), ("drain", "bulk"), ("source", "bulk"))


# Decision vectors

def reset_weights(path=RESET_WEIGHTS):
    """The controller's reset weights in LSB."""
    found = dict(re.findall(r"^\s*(\d+): reset_weight = 26'd(\d+);", Path(path).read_text(), re.M))
    if sorted(int(k) for k in found) != list(range(PLATES)):
        raise ValueError(f"{path}: expected the reset weights of c0 to c13")
    return np.array([int(found[str(k)]) / 65536 for k in range(PLATES)])


def passes(words, decisions):
    """D_A and D_B of a frame, whether it is a step-2 frame and whether it is inverted, from the DAC word
    that each of its 26 strobes saw and the comparator's output at each.

    The controller's search is replayed and every word is checked against it, so a reading taken a
    clock off or a bit misread fails here."""
    if len(words) != STROBES or len(decisions) != STROBES:
        raise ValueError(f"{len(words)} words and {len(decisions)} decisions, expected {STROBES} of each")
    if any(not 0 <= int(word) <= ALL_BITS for word in words) or any(bit not in (0, 1) for bit in decisions):
        raise ValueError("a DAC word or a decision is out of range")
    inverted = not words[0] >> 13 & 1
    flip = ALL_BITS if inverted else 0
    first = words[0] ^ flip
    if first == TOP_TRIAL | 2:
        step2, search = True, STEP2_SEARCH
    elif first == TOP_TRIAL | 1:
        step2, search = False, STEP1_SEARCH
    else:
        raise ValueError(f"the first trial drove {words[0]:014b}, which opens no pass")
    order = [k for k in range(13, -1, -1) if search >> k & 1]

    vectors = []
    for start, bits in ((0, first), (len(order), TOP_TRIAL)):
        for step, k in enumerate(order):
            strobe = start + step
            if words[strobe] ^ flip != bits:
                raise ValueError(f"strobe {strobe} saw {words[strobe]:014b}, the search expects {bits ^ flip:014b}")
            if decisions[strobe] ^ inverted:
                bits &= ~(1 << k)
            if step + 1 < len(order):
                bits |= 1 << order[step + 1]
        vectors.append(bits & search)
    return vectors[0], vectors[1], step2, inverted


def half_sum(first, second, step2, weights):
    """(D_A + D_B) / 2 in LSB about mid-scale, as the controller sums it: a searched capacitor counts
    +w when both passes kept it, -w when both dropped it and nothing when they differ."""
    search = STEP2_SEARCH if step2 else STEP1_SEARCH
    total = 0.0
    for k in range(PLATES):
        if not search >> k & 1:
            continue
        total += ((first >> k & 1) + (second >> k & 1) - 1) * weights[k]
    return total


def code_of(total):
    return int(min(max(np.floor(total + 0.5) + 512, 0), 1023))


def model_frames(readings):
    """(words, decisions) of each frame the model ran, from its readings after each rising edge.

    samp_top reads low first after rising edge 5, and the 26 strobes follow on edges 6 to 31."""
    track = [reading[0] for reading in readings]
    falls = [index for index in range(1, len(track)) if track[index - 1] and not track[index]]
    found = []
    for fall in falls:
        chosen = readings[fall + 1:fall + 1 + STROBES]
        if len(chosen) < STROBES:
            break
        found.append(([int(dac) for _, dac, _ in chosen], [int(comp) for _, _, comp in chosen]))
    return found


def transistor_frame(time, data, frame, vdd):
    """(words, decisions) of a frame of the converter's run, read a third of a period after each strobe."""
    instants = [conv_dc.edge(frame, FIRST_STROBE + strobe + READ_AFTER_RISE) for strobe in range(STROBES)]
    words = waveform.decode(time, [data[f"dac{k}"] for k in range(13, -1, -1)], instants, vdd)
    decisions = waveform.decode(time, [data["comp"]], instants, vdd)
    return [int(word) for word in words], [int(bit) for bit in decisions]


# Terminal stress

def devices_of(netlist_text):
    """Devices that hold the plates: every MOS device of the sampler and the drivers' output stacks,
    as [(path, model, [drain, gate, source, bulk])] in ngspice's node names."""
    subcircuits = sampler_frames.read_subcircuits(netlist_text)
    every = sampler_frames.flatten(subcircuits, "sar_afe", conv_dc.AFE_NODES, "xafe")
    chosen = [device for device in every if device[0].startswith("xafe.xsampler.") or DRIVER_OUTPUT.match(device[0])]
    if not any(DRIVER_OUTPUT.match(name) for name, _, _ in chosen) or not any(".xsampler." in name for name, _, _ in chosen):
        raise ValueError("the netlist holds no sampler or no driver output devices")
    return chosen


def worst_pair(time, voltages, devices, window, pairs=CHANNEL_PAIRS):
    """Largest voltage between two terminals over a window, as (volts, device, pair, nodes, moment).

    voltages maps node names to waveforms on time; node 0 is ground."""
    time = np.asarray(time, float)
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if start >= stop or inside.sum() < 2:
        raise ValueError(f"the window {start:g} to {stop:g} s holds fewer than two time points")

    def level(node):
        if node == "0":
            return np.zeros(inside.sum())
        if node not in voltages:
            raise ValueError(f"node {node} was not saved")
        value = np.asarray(voltages[node], float)
        if value.shape != time.shape or not np.all(np.isfinite(value[inside])):
            raise ValueError(f"node {node} has no finite waveform on the time axis")
        return value[inside]

    worst = None
    for name, _, nodes in devices:
        named = dict(zip(TERMINALS, nodes))
        for first, second in pairs:
            across = np.abs(level(named[first]) - level(named[second]))
            index = int(np.argmax(across))
            if worst is None or across[index] > worst[0]:
                worst = (float(across[index]), name, (first, second), (named[first], named[second]), float(time[inside][index]))
    if worst is None:
        raise ValueError("no device to check")
    return worst


# Bench

def family(name):
    """Family of a checked device, for the breakdown of the worst pair."""
    return "driver output" if DRIVER_OUTPUT.match(name) else sampler_frames.group(name)


def converter_deck(header, cells, stop, nodes):
    vectors = " ".join(f"v({node})" for node in nodes)
    analysis = ["set wr_singlescale", "set wr_vecnames", f"save {vectors}", f"tran 10n {stop:.4e} 0 50n",
                f"wrdata conv_cal.txt {vectors}"]
    levels = [INPUT] * (FRAMES + 1)
    return conv_dc.deck(header, cells, conv_dc.input_pwl(levels, +1, 0.5), conv_dc.input_pwl(levels, -1, 0.5),
                        conv_dc.cosim_controller(), analysis,
                        title="conv_cal: a step-2 and a self-calibration frame with the controller in the loop",
                        modes={"cal_en": MODE_SOURCE, "selfcal": MODE_SOURCE})


def read_out(time, data, instant, vref, held):
    """Lines that describe the self-calibration frame at its sampling instant."""
    at = {name: float(np.interp(instant, time, wave)) for name, wave in data.items()}
    lines = [f"* self-calibration frame sampled at {instant * 1e6:.4f} us"]
    common = (at["xafe.top_p"] + at["xafe.top_n"]) / 2
    lines.append(f"* top plates: p {at['xafe.top_p']:.4f} V, n {at['xafe.top_n']:.4f} V, common mode {common:.4f} V "
                 f"({1e3 * (common - vref / 2):+.2f} mV from vref/2), vcm node {at['xafe.xsampler.vcm']:.4f} V")
    lines.append("* bottom plates against the rail that the held code puts them on (vref or vss), mV")
    for k in range(13, -1, -1):
        high = bool(held >> k & 1)
        p, n = at[f"xafe.bp_p{k}"], at[f"xafe.bp_n{k}"]
        lines.append(f"*   c{k:<2d} bit {int(high)}  p {p:.4f} V ({1e3 * (p - (vref if high else 0)):+7.2f} {'vref' if high else 'vss'})"
                     f"  n {n:.4f} V ({1e3 * (n - (0 if high else vref)):+7.2f} {'vss' if high else 'vref'})")
    gate = at["xafe.xsampler.top_gate"]
    lines.append(f"* top-plate switches: gate {gate:.4f} V, {gate - at['xafe.top_p']:.4f} V above top_p, "
                 f"{gate - at['xafe.top_n']:.4f} V above top_n, {gate - at['xafe.xsampler.vcm']:.4f} V above vcm, "
                 f"bootstrap output {at['xafe.xsampler.top_boost']:.4f} V")
    for side, source in (("p", "vinp"), ("n", "vinn")):
        gate = at[f"xafe.xsampler.gate_{side}"]
        plates = [at[f"xafe.bp_{side}{k}"] for k in range(PLATES)]
        lines.append(f"* plate switches of side {side}: gate {gate:.4f} V, bootstrap output {at[f'xafe.xsampler.xside_{side}.boost']:.4f} V, "
                     f"{gate - at[f'{source}']:+.4f} V from {source}, {gate - max(plates):+.4f} to {gate - min(plates):+.4f} V from the plates")
    return lines


def main():
    sys.path.insert(0, str(ROOT / "model"))
    import frames
    import params

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    conv_dc.link_controller(folder)
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    weights = reset_weights()

    # saved nodes: controls, top plates and every terminal of the devices checked
    devices = devices_of(Path(cells).read_text() + "\n" + conv_dc.parent_text(ROOT / "design" / "sar_afe.sp"))
    terminals = sorted({node for _, _, nodes in devices for node in nodes} - {"0"})
    nodes = list(dict.fromkeys(CONTROL_NODES + TOP_NODES + terminals + ["vinp", "vinn", "vref", "vdd"]))
    stop = conv_dc.edge(FRAMES - 1, 32.25)
    (folder / "conv_cal.sp").write_text(converter_deck(header, cells, stop, nodes))
    with open(folder / "conv_cal.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "conv_cal.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / "conv_cal.txt").is_file():
        raise SystemExit(f"ngspice failed with exit code {done.returncode}; see {folder}/conv_cal.log")

    # model parameters from the same netlist, after the converter's deck
    block = params.run(folder / "model", header, cells, vdd, vref, 0.5)

    columns = waveform.read_named(folder / "conv_cal.txt", ["time"] + [f"v({node})" for node in nodes])
    time = columns["time"]
    data = {node: columns[f"v({node})"] for node in nodes}

    # frame timing
    held = waveform.crossings(time, data["samp_top"], vdd / 2, rising=False)
    expected = [conv_dc.sample_time(frame) for frame in range(FRAMES)]
    if len(held) < FRAMES or any(abs(a - b) > PERIOD / 4 for a, b in zip(held, expected)):
        raise SystemExit(f"samp_top fell at {held[:FRAMES]} s, expected near {expected} s")
    sampled_by_input = waveform.decode(time, [data["samp"]], held[:FRAMES] - PERIOD / 4, vdd)
    if list(sampled_by_input[:SELFCAL_FRAME + 1]) != [1] * SELFCAL_FRAME + [0]:
        raise SystemExit(f"samp read {list(sampled_by_input)} before the samples, expected 1 then 0 in frame {SELFCAL_FRAME}")

    # decisions on transistors and in the model
    transistor = [passes(*transistor_frame(time, data, frame, vdd)) for frame in range(FRAMES)]
    readings = frames.run(folder / "model" / "frames", block, INPUT * 512 / vref, 3 + FRAMES * conv_dc.FRAME + 2,
                          cal_en=1, selfcal=1)
    model = [passes(*found) for found in model_frames(readings)[:FRAMES]]
    if len(model) < FRAMES:
        raise SystemExit(f"the model ran {len(model)} frames, expected {FRAMES}")

    # The controller's own code of frame 0 checks the reading and the weights.
    ready = waveform.crossings(time, data["valid"], vdd / 2)
    first_code = [t for t in ready if abs(t - conv_dc.code_time(0)) < PERIOD / 2]
    if not first_code:
        raise SystemExit(f"valid rose at {ready} s, expected near {conv_dc.code_time(0)} s")
    read_at = [first_code[0] + PERIOD / 2]
    output = int(waveform.decode(time, [data[f"code{k}"] for k in range(9, -1, -1)], read_at, vdd)[0])
    if waveform.decode(time, [data["code_held"]], read_at, vdd)[0]:
        raise SystemExit("code_held is high with the code of frame 0, which converts the input")
    expected_code = code_of(half_sum(*transistor[0][:3], weights))
    if output != expected_code:
        raise SystemExit(f"the controller gave code {output} for frame 0, the decisions and reset weights give {expected_code}")

    print(f"* model parameters: offset {block['offset_lsb']:+.3f} LSB, weights c13..c0 "
          + " ".join(f"{w:.3f}" for w in block["weights"][::-1]))
    differences = []
    for frame, (ours, theirs) in enumerate(zip(transistor, model)):
        kind = "self-calibration" if frame == SELFCAL_FRAME else "step-2 background"
        if (ours[2], ours[3]) != (theirs[2], theirs[3]):
            raise SystemExit(f"frame {frame} is step 2 {ours[2]}, inverted {ours[3]} on transistors and "
                             f"step 2 {theirs[2]}, inverted {theirs[3]} in the model")
        if not ours[2]:
            raise SystemExit(f"frame {frame} ran as a step-1 frame")
        here, there = half_sum(*ours[:3], weights), half_sum(*theirs[:3], weights)
        differences.append(abs(here - there))
        print(f"frame {frame} {kind}{', inverted' if ours[3] else ''}: D_A {ours[0]:014b} D_B {ours[1]:014b} "
              f"half sum {here:+9.3f} LSB, model D_A {theirs[0]:014b} D_B {theirs[1]:014b} half sum {there:+9.3f} LSB")

    # self-calibration frame at its sampling instant and over its whole span
    instant = held[SELFCAL_FRAME]
    hold_word = int(waveform.decode(time, [data[f"dac{k}"] for k in range(13, -1, -1)],
                                    [conv_dc.edge(SELFCAL_FRAME, 4 + READ_AFTER_RISE)], vdd)[0])
    for line in read_out(time, data, instant, vref, hold_word):
        print(line)
    cm = waveform.common_mode_at(time, data["xafe.top_p"], data["xafe.top_n"], held[:FRAMES])
    print("* top plates' common mode at the samples: " + ", ".join(f"frame {k} {v:.4f} V" for k, v in enumerate(cm)))

    # From the drivers' move to the held code, on the falling edge that ends the frame before,
    # to the same move into the next self-calibration frame
    span = (conv_dc.edge(SELFCAL_FRAME - 1, 31.25), conv_dc.edge(SELFCAL_FRAME, 32))
    channel = worst_pair(time, data, devices, span)
    bulk = worst_pair(time, data, devices, span, BULK_PAIRS)
    for label, (volts, name, pair, pair_nodes, moment) in (("worst pair", channel), ("worst pair with the bulk", bulk)):
        print(f"* {label} over the self-calibration frame: {volts:.4f} V, {pair[0]} {pair_nodes[0]} to {pair[1]} "
              f"{pair_nodes[1]} of {name} at {moment * 1e6:.4f} us")
    for group in sorted({family(name) for name, _, _ in devices}):
        volts, name, pair, _, moment = worst_pair(time, data, [device for device in devices if family(device[0]) == group], span)
        print(f"*   {group}: {volts:.4f} V, {pair[0]} to {pair[1]} of {name} at {moment * 1e6:.4f} us")
    volts, name, pair, _, moment = worst_pair(time, data, devices, (conv_dc.edge(0, 0), span[0]))
    print(f"* worst pair over frame 0, which converts the input: {volts:.4f} V, {pair[0]} to {pair[1]} of {name} "
          f"at {moment * 1e6:.4f} us")

    print(f"selfcal_cm_error_mv = {1e3 * abs(cm[SELFCAL_FRAME] - vref / 2):.2f}")
    print(f"selfcal_stress_v = {channel[0]:.4f}")
    print(f"selfcal_bulk_stress_v = {bulk[0]:.4f}")
    print(f"cal_model_diff_lsb = {max(differences):.3f}")


if __name__ == "__main__":
    main()
