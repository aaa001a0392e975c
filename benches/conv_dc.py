#!/usr/bin/env python3
"""conv_dc: the whole converter on transistors, with the controller in the loop, at one corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402
from measure.endpoint import endpoint_error  # noqa: E402
from measure.agreement import largest_difference  # noqa: E402

PERIOD = 312.5e-9
FRAME = 32
RESET_RELEASE = 2.75 * PERIOD
INPUTS = [-0.9, -0.6, -0.35, -0.1, 0.15, 0.4, 0.65, 0.88]
FULL_SCALE_INPUTS = [-1.0, 1.0]
SETTLING_INPUT = 0.0
COSIM = ROOT / "build" / "cosim" / "sar_ctrl_cosim.so"
COSIM_SOURCES = [ROOT / "rtl" / name for name in ("sar_ctrl.sv", "sar_ctrl_cosim.sv", "sar_reset_weights.svh")]
PARENTS = [ROOT / "design" / "comparator.sp", ROOT / "design" / "sar_afe.sp"]
# Each block's supply pins on sar_afe, with the bench rail that feeds them through a 0 V meter
SUPPLY_PINS = {"vdd_sampler": "vdd", "vdd_drivers": "vdd", "vdd_preamp": "vdd", "vdd_latch": "vdd",
               "vref_drivers": "vref", "vref_vcm": "vref"}
BLOCKS = {"sampler": ["vdd_sampler"], "drivers": ["vdd_drivers", "vref_drivers"], "vcm": ["vref_vcm"],
          "preamp": ["vdd_preamp"], "latch": ["vdd_latch"]}
SAVED = (["valid", "code_held"] + [f"code{k}" for k in range(9, -1, -1)] + ["samp_top", "comp_clk", "top_p", "top_n", "isup", "iref"]
         + list(SUPPLY_PINS))
# The static figure is taken over this stretch before every strobe, where the array has settled and the
# latch is in reset.
QUIET_BEFORE_STROBE = (30e-9, 5e-9)
PROBES = ["samp_top", "comp_clk", "xafe.top_p", "xafe.top_n"]
TOP_CM_TOLERANCE = 0.025

# Timing of the controller after reset: rising edge n of frame k comes at (4 + n + 32 k) periods,
# the charge is held on rising edge 5 and the code of frame k is valid from rising edge 15 of frame k + 1.
# rst_n lifts at 2.75 periods and is released through two flops, on the rising edges at 3 and 4.
FIRST_EDGE = 4


def edge(frame, number, first=FIRST_EDGE):
    return (first + number + FRAME * frame) * PERIOD


def sample_time(frame, first=FIRST_EDGE):
    return edge(frame, 5, first)


def step_time(frame):
    return edge(frame, 0.25)


def code_time(frame, first=FIRST_EDGE):
    return edge(frame + 1, 15, first)


def input_pwl(levels, sign, common_mode):
    points = [(0.0, common_mode + sign * levels[0] / 2)]
    for frame, level in enumerate(levels[1:], start=1):
        start = step_time(frame)
        points += [(start, points[-1][1]), (start + 10e-9, common_mode + sign * level / 2)]
    return " ".join(f"{time:.4e} {volts:.6f}" for time, volts in points)


def parent_text(path):
    """A parent subcircuit without its .include lines: the leaves come from the sign-off netlist."""
    return "\n".join(line for line in path.read_text().splitlines() if not re.match(r"(?i)\s*\.inc", line))


CONTROLS = ["samp", "samp_top", "comp_clk", "drv_en"] + [f"dac{k}" for k in range(13, -1, -1)]
OBSERVED = ["valid", "code_held"] + [f"code{k}" for k in range(9, -1, -1)]
AFE_NODES = (["vinp", "vinn", "samp", "samp_top", "drv_en"] + [f"dac{k}" for k in range(14)] + ["comp_clk", "comp", "compb"]
             + ["vref_vcm", "vref_drivers", "vdd_sampler", "vdd_drivers", "vdd_preamp", "vdd_latch", "0"])


def link_controller(folder):
    """Links the controller's library into a run folder, refusing one older than the RTL. The model
    compiles the RTL afresh, so a stale library would compare two different controllers."""
    if not COSIM.is_file():
        raise SystemExit(f"the controller's library {COSIM} is missing: run make cosim")
    stale = [path.name for path in COSIM_SOURCES if path.stat().st_mtime > COSIM.stat().st_mtime]
    if stale:
        raise SystemExit(f"the controller's library {COSIM} is older than {', '.join(stale)}: run make cosim")
    link = Path(folder) / "controller.so"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)


def cosim_controller():
    """The controller through d_cosim, with bridges and its cells' output resistance."""
    return [
        "* controller",
        ".model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=0.1n fall_delay=0.1n)",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n)",
        '.model controller d_cosim(simulation="./controller.so" delay=0.2n)',
        "aclk [clk rst_n cal_en selfcal comp] [clk_d rst_d cal_d selfcal_d comp_d] to_logic",
        "actrl [clk_d rst_d cal_d selfcal_d comp_d] [" + " ".join(f"{name}_d" for name in CONTROLS + OBSERVED) + "] controller",
        "aout [" + " ".join(f"{name}_d" for name in CONTROLS) + "] [" + " ".join(f"{name}_o" for name in CONTROLS) + "] to_analog",
        "* output resistance of the controller's cells (estimate)",
        *[f"r{name} {name}_o {name} 500" for name in CONTROLS],
        "aobs [" + " ".join(f"{name}_d" for name in OBSERVED) + "] [" + " ".join(OBSERVED) + "] to_analog",
    ]


def power_up(level, rise=100, piece=5):
    """PWL points of a linear ramp from 0 to the parameter level in rise ns, in pieces of piece ns."""
    return " ".join(f"{time}n {{{level}*{time / rise:g}}}" for time in range(0, rise + 1, piece))


CLOCK_FROM_LOW = "pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})"
# the same clock half a period later, which falls in its first ns
CLOCK_FROM_HIGH = "pulse({vdd} 0 0 1n 1n {period/2-1n} {period})"


def deck(header, cells, input_p, input_n, controller, analysis, title="conv_dc: whole converter with the controller in the loop",
         clock=CLOCK_FROM_LOW, modes=None, ramp=(100, 5), release=RESET_RELEASE):
    """The converter's deck. Decks that must draw the same mismatch as conv_dc are built here too,
    because ngspice draws it in the order of the netlist. A deck without the controller holds
    the clock low (clock False), because its edges cost the solver some sixty time points a clock.
    modes gives the sources of cal_en and selfcal, which are held low unless named. ramp is the
    supplies' rise and its pieces in ns, and release the instant at which rst_n rises."""
    modes = {"cal_en": "0", "selfcal": "0", **(modes or {})}
    rise, piece = ramp
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{cells}"',
        *map(parent_text, PARENTS),
        "* top_gate and vcm float while converting. 1 Tohm from every node stands in for the junction leakage",
        "* that the models lack at -40 C. Without it conv_dc stopped at ss_cold with 'Timestep too small'.",
        ".options rshunt=1e12",
        f".param period={PERIOD}",
        "* supplies and reference from the bench",
        f"* Both ramp up from zero in {rise} ns, as at power-up. With them up at the start the operating point",
        "* of one mismatch sample failed in gmin and source stepping, while a zero start always solves.",
        f"* The ramp is written in {piece} ns pieces, so the solver keeps short steps through it. In one piece the",
        "* model's comparator deck stopped at ss_cold with 'Timestep too small' 35 ns in.",
        f"vsup vdd_source 0 pwl({power_up('vdd', rise, piece)})",
        "rsup vdd_source vdd 1",
        f"vref vref_source 0 pwl({power_up('vref', rise, piece)})",
        "rref vref_source vref 10",
        "* a 0 V meter for every supply pin of the analog top",
        *[f"vmeter_{pin} {pin} {rail} 0" for pin, rail in SUPPLY_PINS.items()],
        "* clock, reset and the two mode inputs through 50 ohm with 1 ns edges",
        f"vclk clk_source 0 {clock}" if clock else "vclk clk_source 0 0",
        "rclk clk_source clk 50",
        "cclk clk 0 5f",
        f"vrst rst_source 0 pwl(0 0 {release:.4e} 0 {release + 1e-9:.4e} {{vdd}})",
        "rrst rst_source rst_n 50",
        "crst rst_n 0 5f",
        f"vcal cal_source 0 {modes['cal_en']}",
        "rcal cal_source cal_en 50",
        "ccal cal_en 0 5f",
        f"vselfcal selfcal_source 0 {modes['selfcal']}",
        "rselfcal selfcal_source selfcal 50",
        "cselfcal selfcal 0 5f",
        "* differential input through 1 kohm a side",
        f"vinp inp_source 0 pwl({input_p})",
        f"vinn inn_source 0 pwl({input_n})",
        "rinp inp_source vinp 1k",
        "rinn inn_source vinn 1k",
        *controller,
        "* analog blocks",
        "xafe " + " ".join(AFE_NODES) + " sar_afe",
        ".control",
        "* XSPICE drops trtol to 1 in a mixed deck, which doubles the run time for no change in the codes.",
        "set xtrtol=7",
        *analysis,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def converter_deck(header, cells, levels, stop, common_mode):
    vectors = (" ".join(f"v({name})" for name in OBSERVED + PROBES) + " vsup#branch vref#branch "
               + " ".join(f"vmeter_{pin}#branch" for pin in SUPPLY_PINS))
    analysis = [f"save {vectors}", f"tran 10n {stop:.4e} 0 50n", f"wrdata conv_dc.txt {vectors}"]
    return deck(header, cells, input_pwl(levels, +1, common_mode), input_pwl(levels, -1, common_mode),
                cosim_controller(), analysis)


def block_power(time, data, rails, start, stop):
    """{block: mean power in watts} over [start, stop] from the meter currents of each block's pins.

    rails gives the bench rail's voltage by name (vdd, vref), so the blocks add up to the total."""
    return {block: waveform.average_power(time, [(rails[SUPPLY_PINS[pin]], data[pin]) for pin in pins], start, stop)
            for block, pins in BLOCKS.items()}


def check_sum(blocks, total, tolerance=1e-3):
    """Refuses block figures that do not add up to the supplies' total, as a pin left off a meter would."""
    if abs(sum(blocks.values()) - total) > tolerance * abs(total) + 1e-9:
        raise ValueError(f"the blocks draw {sum(blocks.values()) * 1e6:.3f} uW against {total * 1e6:.3f} uW from the supplies")


def static_power(time, pairs, strobes, start, stop):
    """Mean power over the quiet stretch before every strobe inside [start, stop]."""
    before, after = QUIET_BEFORE_STROBE
    chosen = [strobe for strobe in strobes if start <= strobe - before and strobe <= stop]
    if not chosen:
        raise ValueError(f"no strobe between {start:g} and {stop:g} s")
    return sum(waveform.average_power(time, pairs, strobe - before, strobe - after) for strobe in chosen) / len(chosen)


def read_codes(time, data, frames, vdd, first=FIRST_EDGE):
    """Codes of every frame, and the instants at which the top plates were held; the frames must sit
    where the input steps expect them, with rising edge 0 of frame 0 first periods into the run,
    and no code may be a held one."""
    held = waveform.crossings(time, data["samp_top"], vdd / 2, rising=False)
    expected = [sample_time(frame, first) for frame in range(frames)]
    if len(held) < frames or any(abs(a - b) > PERIOD / 4 for a, b in zip(held, expected)):
        raise ValueError(f"samp_top fell at {held[:frames]} s, expected near {expected} s")

    ready = waveform.crossings(time, data["valid"], vdd / 2)
    wanted = [code_time(frame, first) for frame in range(frames)]
    found = [next((t for t in ready if abs(t - w) < PERIOD / 2), None) for w in wanted]
    if None in found:
        raise ValueError(f"valid rose at {ready} s, expected near {wanted} s")
    instants = [t + PERIOD / 2 for t in found]
    codes = waveform.decode(time, [data[f"code{k}"] for k in range(9, -1, -1)], instants, vdd)
    if waveform.decode(time, [data["code_held"]], instants, vdd).any():
        raise ValueError("code_held is high with a code of the inputs, which never calibrate themselves")
    return [int(code) for code in codes], held[:frames]


def main():
    # The model's parameter decks are built from this file's deck, so they are imported here.
    sys.path.insert(0, str(ROOT / "model"))
    import params
    import simulate

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--common-mode", type=float, default=0.5, help="input common mode in V")
    parser.add_argument("--full-scale", action="store_true", help="convert -1.0 V and +1.0 V after the eight DC inputs")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's parameter decks and codes")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    link_controller(folder)

    levels = [SETTLING_INPUT] + INPUTS + (FULL_SCALE_INPUTS if args.full_scale else [])
    frames = len(levels)
    stop = code_time(frames - 1) + 2 * PERIOD
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    netlist = converter_deck(header, cells, levels, stop, args.common_mode)
    (folder / "conv_dc.sp").write_text(netlist)

    with open(folder / "conv_dc.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "conv_dc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / "conv_dc.txt").is_file():
        raise SystemExit(f"ngspice failed with exit code {done.returncode}; see {folder}/conv_dc.log")

    # The model's parameters come from the same netlist with sources in place of the controller,
    # so that they draw the same mismatch. They run after the converter's own deck, because the
    # sign-off gives each bench one core.
    # A mismatch sample (SIGNOFF_SEED set) leaves them out too: its rows read the code error alone,
    # and the model's agreement is a row of the corners.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    with_model = not (args.no_model or sample)
    block = params.run(folder / "model", header, cells, vdd, vref, args.common_mode) if with_model else None
    if sample and not args.no_model:
        print(f"* mismatch sample {os.environ['SIGNOFF_SEED']}: the model's decks and codes are left out")

    data = waveform.read_columns(folder / "conv_dc.txt", SAVED)
    time = data["time"]

    # The controller's frames must sit where the input steps expect them.
    try:
        codes, held = read_codes(time, data, frames, vdd)
    except ValueError as error:
        raise SystemExit(str(error)) from None

    # top plates' common mode when the charge is held, and at every strobe
    sampled = waveform.common_mode_at(time, data["top_p"], data["top_n"], held)
    strobes = waveform.crossings(time, data["comp_clk"], vdd / 2)
    strobes = strobes[strobes > held[0]]
    if len(strobes) < 26 * frames:
        raise SystemExit(f"{len(strobes)} strobes after the first sample, expected {26 * frames}")
    decided = waveform.common_mode_at(time, data["top_p"], data["top_n"], strobes)
    converting = [(start, start + 26.5 * PERIOD) for start in held]
    lowest = min(waveform.extremes(time, data[name], converting)[0] for name in ("top_p", "top_n"))
    highest = max(waveform.extremes(time, data[name], converting)[1] for name in ("top_p", "top_n"))

    # the model on the same inputs
    if block:
        model_codes = simulate.convert(folder / "model", block, [vin * 512 / vref for vin in levels])
        print(f"* model parameters: offset {block['offset_lsb']:+.3f} LSB, weights c13..c0 "
              + " ".join(f"{w:.3f}" for w in block["weights"][::-1]))
    else:
        model_codes = [None] * len(levels)

    for frame, (vin, code, model_code) in enumerate(zip(levels, codes, model_codes)):
        ideal = vin / (2 * vref) * 1024 + 512
        model_text = f"  model {model_code:4d}" if block else ""
        print(f"input {vin:+.3f} V  code {code:4d}{model_text}  ideal {ideal:7.1f}  top plates sampled at {sampled[frame]:.4f} V")
    error = endpoint_error(INPUTS, codes[1:len(INPUTS) + 1])
    start, stop_window = sample_time(1) - 5.5 * PERIOD, sample_time(len(INPUTS) + 1) - 5.5 * PERIOD
    supplies = [(vdd, data["isup"]), (vref, data["iref"])]
    power = waveform.average_power(time, supplies, start, stop_window)
    blocks = block_power(time, data, {"vdd": vdd, "vref": vref}, start, stop_window)
    check_sum(blocks, power)
    drivers_from_vref = waveform.average_power(time, [(vref, data["vref_drivers"])], start, stop_window)
    print(f"code_error_lsb = {error:.3f}")
    print(f"power_uw = {power * 1e6:.3f}")
    for name, watts in blocks.items():
        print(f"power_{name}_uw = {watts * 1e6:.3f}")
    print(f"* drivers: {(blocks['drivers'] - drivers_from_vref) * 1e6:.3f} uW from vdd, {drivers_from_vref * 1e6:.3f} uW from vref")
    print(f"power_static_uw = {static_power(time, supplies, strobes, start, stop_window) * 1e6:.3f}")
    # The settling frame after reset is left out of the error and counted by the settling figure.
    print(f"top_cm_error_mv = {1e3 * max(abs(sampled[1:] - vref / 2)):.2f}")
    print(f"top_cm_settle_frames = {waveform.frames_to_settle(sampled, vref / 2, TOP_CM_TOLERANCE)}")
    print(f"top_cm_strobe_min_v = {decided.min():.4f}")
    print(f"top_cm_strobe_max_v = {decided.max():.4f}")
    print(f"top_min_v = {lowest:.4f}")
    print(f"top_max_v = {highest:.4f}")
    if block:
        print(f"model_diff_lsb = {largest_difference(codes[1:len(INPUTS) + 1], model_codes[1:len(INPUTS) + 1])}")
        print(f"model_settling_diff_lsb = {largest_difference(codes[:1], model_codes[:1])}")


if __name__ == "__main__":
    main()
