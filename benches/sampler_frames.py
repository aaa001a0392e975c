#!/usr/bin/env python3
"""Writes benches/sampler_frames.sp, which watches every MOS device of design/sampler.sp over three frames."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sampler.sp"
DECK = ROOT / "benches" / "sampler_frames.sp"

PERIOD = 312.5
FRAME = 32
# Differential input and common mode of each frame. The last frame only tracks and samples.
# Frame 0 starts from power-up, and the two steps between frames are full scale in both directions with the
# common mode swinging across its whole range, so each side steps by 1.1 V once up and once down.
FRAMES = [(-1.0, 0.55), (1.0, 0.45), (-1.0, 0.55)]
THICK_OXIDE = "sg13_hv_"
THICK_FAMILY = "thick_oxide"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
WATCH_FROM = 100.0
# Step limit in ns. The PWL breakpoints and the truncation error already resolve every switching edge.
MAX_STEP = 20

# Bootstrap devices that sit between vdd logic and the input node while tracking. An input below vss, which
# the input range allows, adds its own excursion to their pair, so they are also printed apart.
INPUT_LOGIC = ("xmbottom_start", "xmpg_start", "xmpg_off", "xmg_pull")

SAMPLER_PORTS = (
    "vinp vinn top_p top_n " + " ".join(f"bp_p{k}" for k in range(14)) + " " + " ".join(f"bp_n{k}" for k in range(14))
    + " samp samp_top vref_s vdd_s 0"
).split()


# Netlist reading

def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in a netlist."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
            continue
        if keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if current is None or not keyword.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise ValueError(f"instance without nodes: {line}")
        current[2].append((words[0].lower(), positional[:-1], positional[-1].lower()))
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def flatten(subcircuits, top, nets, path):
    """[(device path, model, [drain, gate, source, bulk])] under an instance of top, in ngspice's node names."""
    if top not in subcircuits:
        raise ValueError(f"no subcircuit {top}")
    ports, instances = subcircuits[top]
    if len(ports) != len(nets):
        raise ValueError(f"{path} has {len(nets)} nodes for the {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nets))

    def node(name):
        if name == "0":
            return "0"
        return mapping.get(name, f"{path}.{name}")

    devices = []
    for instance, nodes, model in instances:
        here = f"{path}.{instance}"
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise ValueError(f"{here} has {len(nodes)} terminals")
            devices.append((here, model, [node(name) for name in nodes]))
        elif model in subcircuits:
            devices += flatten(subcircuits, model, [node(name) for name in nodes], here)
    return devices


def input_node(devices, name):
    """Input node of the bootstrap that holds an INPUT_LOGIC device, or None for any other device."""
    prefix, leaf = name.rsplit(".", 1)
    if leaf not in INPUT_LOGIC:
        return None
    for other, _, nodes in devices:
        if other == f"{prefix}.xmbottom_start":
            return nodes[2]
    raise ValueError(f"no xmbottom_start beside {name}")


def group(device):
    """Family of a sampler device, used for the per-family figures."""
    if ".xboot_top." in device:
        return "top_boot"
    if ".xboot." in device:
        return "boot"
    if re.search(r"\.xside_[pn]\.xs\d+$", device):
        return "switch"
    if re.search(r"\.xtop_(iso|off|follow)\w*$", device):
        return "top_off"
    if re.search(r"\.xtop_\w+$", device):
        return "top_switch"
    if re.search(r"\.xcm_on_\w+$", device):
        return "vcm_switch"
    return "buffer"


# Frame timing, in ns. Rising edge n of frame k comes at (2 + n + 32 k) periods. As in the
# controller after reset, frame 0 starts tracking on the falling edge before its rising edge 0,
# like every later frame.

def edge(frame, number):
    return (2 + number + FRAME * frame) * PERIOD


def track_start(frame):
    return edge(frame - 1, 31.5)


def stop_time():
    return edge(len(FRAMES) - 1, 5.5) + 50


def ns(time):
    """A time in ns as SPICE text, exact to the picosecond."""
    return f"{time:.3f}".rstrip("0").rstrip(".") + "n"


def pwl(points, rise=1.0):
    """PWL text of a logic level list [(time, level)] with 1 ns edges, levels as SPICE expressions."""
    text = [f"0 {points[0][1]}"]
    last = points[0][1]
    for time, level in points[1:]:
        if level == last:
            continue
        text.append(f"{ns(time)} {last} {ns(time + rise)} {level}")
        last = level
    return "pwl(" + " ".join(text) + ")"


def controls():
    """Levels of samp, samp_top, en, comp_clk and dac0..13 over the run, as the controller drives them."""
    high, low = "{vdd}", "0"
    samp, top, enable, strobe = [(0, low)], [(0, low)], [(0, low)], [(0, low)]
    dac = {k: [(0, low)] for k in range(14)}
    converted = len(FRAMES) - 1
    for frame in range(len(FRAMES)):
        start = track_start(frame)
        samp.append((start, high))
        top.append((start, high))
        enable.append((start, low))
        for k in range(14):
            dac[k].append((start, low))
        if frame == converted:
            top.append((edge(frame, 5), low))
            break
        top.append((edge(frame, 5), low))
        samp.append((edge(frame, 5.5), low))
        enable.append((edge(frame, 5.5), high))
        keep = FRAMES[frame][0] > 0

        # Pass A with c0 forward, pass B with c0 reversed, c13 to c1 searched in each
        for first, dither in ((5.5, high), (18.5, low)):
            bits = {k: low for k in range(14)}
            bits[0] = dither
            for step in range(13):
                trial = 13 - step
                time = edge(frame, first + step)
                if step > 0 and not keep:
                    bits[trial + 1] = low
                bits[trial] = high
                for k in range(14):
                    dac[k].append((time, bits[k]))
            for number in range(13):
                rise = edge(frame, first + number + 0.5)
                strobe += [(rise, high), (rise + PERIOD / 2, low)]
    return samp, top, enable, strobe, dac


def input_levels():
    """Input of each frame, changed during the previous frame's pass B while the plates hold their charge."""
    points_p, points_n = [], []
    for frame, (difference, common) in enumerate(FRAMES):
        time = 0 if frame == 0 else edge(frame - 1, 22)
        points_p.append((time, common + difference / 2))
        points_n.append((time, common - difference / 2))
    return points_p, points_n


def input_pwl(points):
    text = [f"0 {points[0][1]:g}"]
    for (time, level), (_, before) in zip(points[1:], points):
        text.append(f"{ns(time)} {before:g} {ns(time + 10)} {level:g}")
    return "pwl(" + " ".join(text) + ")"


def wrap(text, width=110):
    """A long element line split into '+' continuations."""
    words, lines, line = text.split(" "), [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def watch_lines(devices):
    """B-sources holding the largest gate, drain and source pair (s) and the gate to bulk (b) of each device.

    A device between vdd logic and an input also gets its raw pair (r), and its s leaves out the input's own
    excursion below vss.
    """
    lines = ["* largest gate, drain and source pair (s) and gate to bulk (b) of each device"]
    for index, (name, _, (drain, gate, source, bulk)) in enumerate(devices):
        pair = (f"max(max(abs(v({gate})-v({drain})),abs(v({gate})-v({source}))),"
                f"abs(v({drain})-v({source})))")
        lines.append(f"* {index} {name}")
        node = input_node(devices, name)
        if node is None:
            lines.append(f"bs{index} s{index} 0 v={pair}")
        else:
            lines.append(f"br{index} r{index} 0 v={pair}")
            lines.append(f"bs{index} s{index} 0 v=v(r{index})-max(-v({node}),0)")
        lines.append(f"bb{index} b{index} 0 v=abs(v({gate})-v({bulk}))")
    return lines


def worst_lines(devices, window):
    """Control lines that print the worst pair over every device, its device and moment, and each family's worst."""
    lines = ["* worst pair of each device"]
    for index in range(len(devices)):
        lines.append(f"meas tran ps{index} max v(s{index}) {window}")
        lines.append(f"meas tran pb{index} max v(b{index}) {window}")
    # Thick-oxide devices are rated far above the thin-oxide 1.32 V, so they have a figure of their own.
    family = [THICK_FAMILY if model.startswith(THICK_OXIDE) else group(name) for name, model, _ in devices]
    families = sorted(set(family))
    lines += ["", "* worst device, and worst of each family"]
    lines += ["let max_terminal_v = -1", "let max_bulk_v = -1", "let worst_terminal = -1", "let worst_bulk = -1"]
    lines += [f"let max_{family}_v = -1" for family in families]
    for index, (name, _, _) in enumerate(devices):
        if family[index] != THICK_FAMILY:
            lines += [f"if ps{index} > max_terminal_v", f"  let max_terminal_v = ps{index}",
                      f"  let worst_terminal = {index}", "end"]
        lines += [f"if pb{index} > max_bulk_v", f"  let max_bulk_v = pb{index}", f"  let worst_bulk = {index}", "end"]
        lines += [f"if ps{index} > max_{family[index]}_v", f"  let max_{family[index]}_v = ps{index}", "end"]
    for index, (name, _, (drain, gate, source, bulk)) in enumerate(devices):
        lines += [f"if worst_terminal = {index}", f"  meas tran max_terminal_at max_at v(s{index}) {window}",
                  f"  echo worst pair in {name}, drain {drain}, gate {gate}, source {source}", "end"]
        lines += [f"if worst_bulk = {index}", f"  meas tran max_bulk_at max_at v(b{index}) {window}",
                  f"  echo worst gate to bulk in {name}, gate {gate}, bulk {bulk}", "end"]
    lines.append("let max_terminal_us = max_terminal_at*1e6")
    lines.append("let max_bulk_us = max_bulk_at*1e6")
    lines.append("print max_terminal_v max_terminal_us max_bulk_v max_bulk_us")
    lines.append("print " + " ".join(f"max_{family}_v" for family in families))

    # vdd logic against an input below vss
    inputs = [(index, name) for index, (name, _, _) in enumerate(devices) if input_node(devices, name)]
    if inputs:
        lines += ["", "* raw pair of the devices between vdd logic and an input", "let max_input_logic_v = -1",
                  "let worst_input_logic = -1"]
        for index, _ in inputs:
            lines.append(f"meas tran pr{index} max v(r{index}) {window}")
        for index, _ in inputs:
            lines += [f"if pr{index} > max_input_logic_v", f"  let max_input_logic_v = pr{index}",
                      f"  let worst_input_logic = {index}", "end"]
        for index, name in inputs:
            lines += [f"if worst_input_logic = {index}", f"  meas tran max_input_logic_at max_at v(r{index}) {window}",
                      f"  echo worst pair between vdd logic and an input in {name}", "end"]
        lines.append("let max_input_logic_us = max_input_logic_at*1e6")
        lines.append("print max_input_logic_v max_input_logic_us")
    return lines


def common_mode_lines(edges):
    """Control lines that print the top plates' common mode and VCM at each sampling instant, and the worst error.

    The instant is 0.2 ns before the bottom-plate switches start to open (samp_buf at half vdd), after the
    top-plate switches have opened. From then on the bottom plates float and carry the top plates with them.
    """
    lines = ["* top-plate common mode at each sampling instant"]
    lines.append(f"meas tran supply find v(vdd_s) at={ns(WATCH_FROM)}")
    lines.append(f"meas tran reference find v(vref_src_s) at={ns(WATCH_FROM)}")
    lines.append("let half_supply = supply/2")
    lines.append("let bottom_open_ns = 0")
    for frame, time in enumerate(edges):
        lines.append(f"meas tran open_f{frame} when v(xsamp.samp_buf)=$&half_supply fall=1 td={ns(time)}")
        lines.append(f"let instant = open_f{frame}-0.2e-9")
        lines.append(f"meas tran top_cm_f{frame} find v(top_cm) at=$&instant")
        lines.append(f"meas tran vcm_f{frame} find v(xsamp.vcm) at=$&instant")
        lines += [f"if open_f{frame}-{time * 1e-9:.6e} > bottom_open_ns*1e-9",
                  f"  let bottom_open_ns = (open_f{frame}-{time * 1e-9:.6e})*1e9", "end"]
    lines.append("let top_cm_error_mv = 0")
    for frame in range(len(edges)):
        lines += [f"let error = abs(top_cm_f{frame}-reference/2)*1e3", "if error > top_cm_error_mv",
                  "  let top_cm_error_mv = error", "end"]
    lines.append("print bottom_open_ns")
    return lines


def deck(devices):
    samp, top, enable, strobe, dac = controls()
    points_p, points_n = input_levels()
    stop = stop_time()
    held = [edge(frame, 5) for frame in range(len(FRAMES))]
    out = []
    add = out.append

    add("Sampler frames: terminal stress and top-plate common mode (generated by benches/sampler_frames.py)")
    add("")
    add("* With every control low, VCM (divider off) and top_gate have no DC path, and the operating point failed at")
    add("* ss_cold. 1e12 ohm from every node to ground, at most 1.3 pA, lets it solve.")
    add(".option rshunt=1e12")
    add("")
    add("* supplies")
    add("vsup_samp vdd_src_s 0 {vdd}")
    add("rsup_samp vdd_src_s vdd_s 1")
    add("vref_samp vref_src_s 0 {vref}")
    add("rref_samp vref_src_s vref_s 10")
    add("vsup_drv vdd_src_d 0 {vdd}")
    add("rsup_drv vdd_src_d vdd_d 1")
    add("vref_drv vref_src_d 0 {vref}")
    add("rref_drv vref_src_d vref_d 10")
    add("")
    add("* input through 1 kohm a side, " + ", ".join(f"{d:+.1f} V at {c:.2f} V" for d, c in FRAMES))
    add(wrap(f"vin_p vinp_src 0 {input_pwl(points_p)}"))
    add(wrap(f"vin_n vinn_src 0 {input_pwl(points_n)}"))
    add("rin_p vinp_src vinp 1k")
    add("rin_n vinn_src vinn 1k")
    add("")
    add("* controls as the controller drives them after reset, through 50 ohm")
    add("* At the falling edge of 31 every dac bit drops with en, as in the controller.")
    for name, points in (("samp", samp), ("samp_top", top), ("en", enable), ("comp_clk", strobe)):
        add(wrap(f"v{name} {name}_src 0 {pwl(points)}"))
        add(f"r{name} {name}_src {name} 50")
    for k in range(13, -1, -1):
        add(wrap(f"vdac{k} dac_src{k} 0 {pwl(dac[k])}"))
        add(f"rdac{k} dac_src{k} dac{k} 50")
    add("")
    add("* device under test")
    add(wrap("xsamp " + " ".join(SAMPLER_PORTS) + " sampler"))
    add("")
    add("* drivers")
    fingers = {13: 8, 12: 4, 11: 2}
    add("xden en en_int enb_int vdd_d 0 dacdrv_enable")
    for k in range(13, -1, -1):
        add(f"xd{k} dac{k} en_int enb_int bp_p{k} bp_n{k} vref_d vdd_d 0 dacdrv fingers={fingers.get(k, 1)}")
    add("")
    add("* array and strobed comparator, the sampler's load")
    add(".include ../design/comparator.sp")
    add(wrap("xarray top_p top_n " + " ".join(f"bp_p{k}" for k in range(14)) + " "
             + " ".join(f"bp_n{k}" for k in range(14)) + " 0 cdac"))
    add("vsup_comp vdd_comp 0 {vdd}")
    add("vref_comp vref_c 0 {vref}")
    add("xcomp top_p top_n comp_clk comp_p comp_n vref_c vdd_comp 0 comparator")
    add("")
    add("* top-plate common mode")
    add("bcm top_cm 0 v=(v(top_p)+v(top_n))/2")
    add("")
    out += watch_lines(devices)
    add("")
    saved = ["v(vref_src_s)", "v(vdd_s)", "v(xsamp.samp_buf)", "v(top_cm)", "v(top_p)", "v(top_n)", "v(xsamp.vcm)", "i(vref_samp)", "i(vsup_samp)"]
    saved += [f"v(s{index})" for index in range(len(devices))] + [f"v(b{index})" for index in range(len(devices))]
    saved += [f"v(r{index})" for index, (name, _, _) in enumerate(devices) if input_node(devices, name)]
    saved += ["v(vinp)", "v(vinn)"]
    add(wrap(".save " + " ".join(saved)))
    add("")
    add(".control")
    add(f"tran 0.5n {ns(stop)} 0 {MAX_STEP}n")
    add("")
    out += worst_lines(devices, f"from={ns(WATCH_FROM)} to={ns(stop)}")
    add("")
    add("* frames and edges around the worst pair")
    add("let frame_length = " + f"{FRAME * PERIOD:g}e-9")
    add(f"let max_terminal_frame = floor((max_terminal_at-{track_start(1) * 1e-9:.6e})/frame_length)+1")
    add("print max_terminal_frame")
    add("")
    add("* lowest input")
    add(f"meas tran vinp_min min v(vinp) from={ns(WATCH_FROM)} to={ns(stop)}")
    add(f"meas tran vinn_min min v(vinn) from={ns(WATCH_FROM)} to={ns(stop)}")
    add("let input_min_v = vinp_min")
    add("if vinn_min < input_min_v")
    add("  let input_min_v = vinn_min")
    add("end")
    add("print input_min_v")
    add("")
    out += common_mode_lines(held)
    add("print top_cm_error_mv")
    add("")
    add("* sampler supply currents over the last converted frame")
    last = len(FRAMES) - 2
    add(f"meas tran i_vref avg i(vref_samp) from={ns(track_start(last))} to={ns(track_start(last + 1))}")
    add(f"meas tran i_vdd avg i(vsup_samp) from={ns(track_start(last))} to={ns(track_start(last + 1))}")
    add("let sampler_vref_ua = -i_vref*1e6")
    add("let sampler_vdd_ua = -i_vdd*1e6")
    add("print sampler_vref_ua sampler_vdd_ua")
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the committed deck differs from a fresh one")
    options = parser.parse_args()
    subcircuits = read_subcircuits(DESIGN.read_text())
    devices = flatten(subcircuits, "sampler", SAMPLER_PORTS, "xsamp")
    text = deck(devices)
    if options.check:
        if not DECK.is_file() or DECK.read_text() != text:
            sys.exit(f"{DECK.relative_to(ROOT)} is stale: run {Path(__file__).relative_to(ROOT)}")
        return
    DECK.write_text(text)
    print(f"{DECK.relative_to(ROOT)}: {len(devices)} devices, {len(FRAMES)} frames")


if __name__ == "__main__":
    main()
