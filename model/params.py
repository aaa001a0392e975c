"""Block parameters of the model, measured on the analog top with sources in place of the controller."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import conv_dc  # noqa: E402
from measure import waveform  # noqa: E402

PERIOD = conv_dc.PERIOD
PLATES = 14
EDGE = 0.3e-9
BEFORE = 2e-9
# Inputs in LSB at which every capacitor finds a pair of codes within an LSB of balance, spread
# over full scale for the sampler's fit. c10 pairs near -434, c8 near 416, c12 near -218, c11 near 110 and
# c13 near -8 (tests/test_model_params.py checks that each finds one).
STATIC_LSB = [-434.0, -218.0, -8.0, 110.0, 416.0]
STEP_LSB = [(-434.0, 416.0), (416.0, -434.0)]
# Inputs within 3% of both ends of full scale, held after the steps only for the sampler's fit, each
# with the input before it. The bottom-plate switches compress most there at the common-mode edges.
EDGE_LSB = [(496.64, 416.0), (-496.64, 496.64)]
# 0.5 mV steps within +-2 mV, where the nominal and most mismatched comparators decide, and 1 mV
# steps out to +-6 mV
STAIRCASE_VOLTS = [1e-3 * level for level in (-6, -5, -4, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2, 3, 4, 5, 6)]
PROBES = ["xafe.top_p", "xafe.top_n"]
COMPARATOR_PROBES = ["comp"]


def nominal_weights(path=ROOT / "rtl" / "sar_weights.svh"):
    """The controller's reset weights in LSB."""
    found = dict(re.findall(r"^\s*(\d+): nominal_weight = 26'd(\d+);", Path(path).read_text(), re.M))
    if sorted(int(k) for k in found) != list(range(PLATES)):
        raise ValueError(f"{path}: expected the weights of c0 to c13")
    return np.array([int(found[str(k)]) / 65536 for k in range(PLATES)])


def search(level, weights):
    """DAC bits that a pass with c0 forward leaves for an input level in LSB."""
    bits = 1
    for k in range(PLATES - 1, 0, -1):
        trial = bits | 1 << k
        if level_of(trial, weights) <= level:
            bits = trial
    return bits


def level_of(bits, weights):
    return sum(w if bits >> k & 1 else -w for k, w in enumerate(weights))


class Timeline:
    """Control lines as the controller would drive them, one state a moment, written as PWL sources."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.events = [(0.0, {"samp": 1, "samp_top": 1, "comp_clk": 0, "drv_en": 0, "dac": 0})]
        self.input = [(0.0, 0.0)]
        self.reads = []

    def set(self, time, **changes):
        state = dict(self.events[-1][1])
        state.update(changes)
        self.events.append((time, state))

    def step_input(self, time, volts):
        self.input += [(time, self.input[-1][1]), (time + 10e-9, volts)]

    def read(self, time, tag):
        self.reads.append((time - BEFORE, tag))

    def line(self, name):
        def value(state):
            if name.startswith("dac"):
                return state["dac"] >> int(name[3:]) & 1
            return state[name]
        points, level = [], value(self.events[0][1])
        points.append((0.0, level))
        for time, state in self.events[1:]:
            new = value(state)
            if new != level:
                points += [(time, level), (time + EDGE, new)]
                level = new
        return " ".join(f"{t:.5e} {v * self.vdd:.4f}" for t, v in points)

    def input_pwl(self, sign, common_mode):
        return " ".join(f"{t:.5e} {common_mode + sign * v / 2:.6f}" for t, v in self.input)


def edge(number):
    """Rising edge n of frame 0, as in conv_dc; half numbers are falling edges."""
    return conv_dc.edge(0, number)


def swap(k, weights):
    """Lower capacitors whose sum comes closest to c_k, so that raising c_k and dropping them moves
    the top plates by a small fraction of an LSB."""
    remaining, lower = weights[k], []
    for j in range(k - 1, -1, -1):
        if weights[j] <= remaining + 0.05:
            lower.append(j)
            remaining -= weights[j]
    return lower


def balanced_pair(k, weights, level):
    """Two codes about a level that differ by c_k raised and its swap dropped, and how far the
    farther of them is from the level."""
    lower = swap(k, weights)
    free = [j for j in range(PLATES) if j != k and j not in lower]
    fixed = sum(1 << j for j in lower)
    combos = np.arange(1 << len(free))
    chosen = np.zeros_like(combos)
    for position, j in enumerate(free):
        chosen |= ((combos >> position) & 1) << j
    bases = chosen | fixed
    flips = (bases | 1 << k) & ~fixed
    sign = lambda codes: np.array([(codes >> j & 1) * 2 - 1 for j in range(PLATES)])
    distance = np.maximum(np.abs(weights @ sign(bases) - level), np.abs(weights @ sign(flips) - level))
    best = int(np.argmin(distance))
    return int(bases[best]), int(flips[best]), lower, float(distance[best])


def schedule(vdd, vref, weights):
    """After a first frame, each frame samples one input and reads the top plates half a clock after
    the DAC takes that input's code. The first five frames then measure some of the capacitors' top-plate steps, each
    against the lower ones that it swaps with and about that frame's balance point, so that the
    top plates stay near balance as they are when the comparator decides. Every capacitor is
    measured in the frame where its pair sits closest to balance."""
    plan = Timeline(vdd)
    levels = STATIC_LSB
    plan.pairs = []
    for k in range(PLATES):
        options = [balanced_pair(k, weights, level) + (frame,) for frame, level in enumerate(levels)]
        plan.pairs.append(min(options, key=lambda option: option[3]))

    inputs = [level * vref / 512 for level in STATIC_LSB]
    points = [(x, previous) for previous, x in zip([0.0] + inputs, inputs)]
    points += [(x * vref / 512, previous * vref / 512) for x, previous in STEP_LSB + EDGE_LSB]

    # The first frame after power-up tracks with the bootstrap capacitors still empty, so it
    # only sets up the previous code of the first point and is not read.
    start = edge(-0.5)
    plan.set(start + 5.5 * PERIOD, samp_top=0)
    plan.set(start + 6 * PERIOD, samp=0, drv_en=1, dac=search(0.0, weights))
    clock = 6.5
    for frame, (x, previous) in enumerate(points):
        start = edge(clock)
        code = search(x * 512 / vref, weights)
        plan.set(start, samp=1, samp_top=1, drv_en=0, dac=0)
        plan.step_input(start + 0.75 * PERIOD, x)
        plan.set(start + 5.5 * PERIOD, samp_top=0)
        plan.set(start + 6 * PERIOD, samp=0, drv_en=1, dac=code)
        plan.read(start + 6.5 * PERIOD, ("sample", (x, previous, code)))
        moment = start + 6.5 * PERIOD
        for k, (base, flip, _, _, measured_in) in enumerate(plan.pairs):
            if measured_in != frame or frame >= len(STATIC_LSB):
                continue
            plan.set(moment, dac=base)
            plan.read(moment + PERIOD / 2, ("base", k))
            plan.set(moment + PERIOD / 2, dac=flip)
            plan.read(moment + PERIOD, ("flip", k))
            moment += PERIOD
        clock += 7 + round((moment - start - 6.5 * PERIOD) / PERIOD)
    return plan, edge(clock) + 2 * PERIOD


def comparator_schedule(vdd, vref, weights):
    """The top plates forced about vref/2 and the comparator strobed on every rising edge, up a
    staircase of differential levels, with the rest of the converter idle."""
    plan = Timeline(vdd)
    plan.base = search(0.0, weights)
    plan.set(edge(4), samp_top=0)
    plan.set(edge(4.5), samp=0, drv_en=1, dac=plan.base)
    forced = [(0.0, 0.0)]
    clock = 6.0
    for level in STAIRCASE_VOLTS:
        forced += [(edge(clock - 0.5), forced[-1][1]), (edge(clock - 0.5) + 1e-9, level)]
        plan.set(edge(clock), comp_clk=1)
        plan.read(edge(clock + 0.5), ("decision", level))
        plan.set(edge(clock + 0.5), comp_clk=0)
        clock += 1
    plan.forced = forced
    return plan, edge(clock) + PERIOD


def build_deck(header, cells, vdd, vref, common_mode=0.5, weights=None, comparator=False):
    weights = nominal_weights() if weights is None else weights
    plan, stop = (comparator_schedule if comparator else schedule)(vdd, vref, weights)
    controller = ["* sources in place of the controller, through its cells' output resistance"]
    for name in conv_dc.CONTROLS:
        controller.append(f"v{name} {name}_o 0 pwl({plan.line(name)})")
    controller += [f"r{name} {name}_o {name} 500" for name in conv_dc.CONTROLS]
    probes = COMPARATOR_PROBES if comparator else PROBES
    if comparator:
        # ngspice names a flattened node by its instance path, so these sources reach the top
        # plates inside sar_afe. They draw no mismatch, so the draws stay those of conv_dc.
        controller += [
            "* top plates forced about vref/2",
            f"vforcep xafe.top_p 0 pwl({' '.join(f'{t:.5e} {vref / 2 + v / 2:.6f}' for t, v in plan.forced)})",
            f"vforcen xafe.top_n 0 pwl({' '.join(f'{t:.5e} {vref / 2 - v / 2:.6f}' for t, v in plan.forced)})",
        ]
    name = "model_comparator" if comparator else "model_params"
    vectors = " ".join(f"v({probe})" for probe in probes)
    # While the plates track, only the largest step bounds the solver, so it may reach 50 ns. The comparator's
    # deck, with its plates forced, keeps to 1 ns: with 50 ns one mismatch sample stopped at tt with
    # 'Timestep too small' as samp_top fell.
    largest = "1n" if comparator else "50n"
    analysis = [f"save {vectors}", f"tran 10n {stop:.4e} 0 {largest}", f"wrdata {name}.txt {vectors}"]
    title = f"{name}: {'comparator threshold' if comparator else 'block parameters'} of the model from the analog top"
    text = conv_dc.deck(header, cells, plan.input_pwl(+1, common_mode), plan.input_pwl(-1, common_mode),
                        controller, analysis, title=title, clock=False)
    return text, plan


def measure(time, top_p, top_n, reads, pairs, vref):
    """Weights in LSB (each bit's top-plate step over the input's step) and the sampler's cubic in
    u = x / 512 LSB with its tracking residue, from the top plates at the planned reads."""
    difference = top_p - top_n
    at = {}
    for when, tag in reads:
        at.setdefault(tag[0], []).append((tag[1], float(np.interp(when, time, difference))))

    # steps from c0 up: raising c_k lifts top_p and lowers top_n by s_k, less the swap's steps
    base = dict(at["base"])
    flip = dict(at["flip"])
    steps = np.zeros(PLATES)
    for k, (_, _, lower, _, _) in enumerate(pairs):
        steps[k] = flip[k] - base[k] + sum(steps[j] for j in lower)
        if steps[k] <= 0:
            raise ValueError(f"c{k} moved the top plates the wrong way or not at all ({steps[k]:.3g} V)")

    # sampler: H = (top-plate level of the code) - (top plates), a cubic in the input
    def dac_level(bits):
        return sum(s / 2 if bits >> k & 1 else -s / 2 for k, s in enumerate(steps))

    samples = [(x, previous, dac_level(bits) - value) for (x, previous, bits), value in at["sample"]]
    held = len(STATIC_LSB)
    static, stepped = samples[:held] + samples[held + len(STEP_LSB):], samples[held:held + len(STEP_LSB)]
    static_by_x = {x: (previous, h) for x, previous, h in static}
    residue_at = []
    for x, previous, h in stepped:
        previous_static, h_static = static_by_x[x]
        residue_at.append((x, (h - h_static) / (previous - previous_static)))
    residue_volts = np.polyfit([x for x, _ in residue_at], [r for _, r in residue_at], 1)
    settled = [h - np.polyval(residue_volts, x) * (previous - x) for x, previous, h in static]
    c3, c2, c1, c0 = np.polyfit([x for x, _, _ in static], settled, 3)
    if c1 <= 0:
        raise ValueError(f"the sampled level falls with the input (gain {c1:.4g})")
    per_lsb = c1 * 2 * vref / 1024
    return {
        "weights": [float(s / 2 / per_lsb) for s in steps],
        "fit": [float(c0 / (c1 * vref)), 1.0, float(c2 * vref / c1), float(c3 * vref ** 2 / c1)],
        "track": [float(residue_volts[1] / c1), float(residue_volts[0] * vref / c1), 0.0],
        "top_volts_per_lsb": float(per_lsb),
    }


def step_at(volts):
    """Width of the staircase step that holds a threshold."""
    above = [level for level in STAIRCASE_VOLTS if level >= volts]
    below = [level for level in STAIRCASE_VOLTS if level < volts]
    if not above or not below:
        return float("nan")
    return min(above) - max(below)


def threshold(time, comp, reads, vdd):
    """Comparator threshold in top-plate volts (comp is high above it), midway between the highest
    level of the staircase read 0 and the lowest read 1."""
    decisions = [(level, float(np.interp(when, time, comp)) > vdd / 2) for when, (_, level) in reads]
    lows = [level for level, high in decisions if not high]
    highs = [level for level, high in decisions if high]
    if not lows or not highs:
        raise ValueError(f"the comparator read {'1' if not lows else '0'} on every step of the staircase")
    if max(lows) > min(highs):
        raise ValueError("the comparator's decisions do not rise with the level")
    return (max(lows) + min(highs)) / 2


def start(folder, header, cells, vdd, vref, common_mode=0.5, comparator_deck=True):
    """Starts the decks in the background, so that they can run beside the converter's own deck.
    Without the comparator's deck, finish takes the threshold of another run at the same corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = {"folder": folder, "vdd": vdd, "vref": vref, "runs": {}}
    decks = (("model_params", False), ("model_comparator", True)) if comparator_deck else (("model_params", False),)
    for name, comparator in decks:
        text, plan = build_deck(header, cells, vdd, vref, common_mode, comparator=comparator)
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        started["runs"][name] = (process, log, plan)
    return started


def finish(started, threshold_volts=None):
    """Block parameters from the started decks; threshold_volts stands in for a comparator deck left out."""
    folder, data = started["folder"], {}
    for name, (process, log, plan) in started["runs"].items():
        code = process.wait()
        log.close()
        if code != 0 or not (folder / f"{name}.txt").is_file():
            raise SystemExit(f"ngspice failed with exit code {code}; see {folder}/{name}.log")
        data[name] = (waveform.read_columns(folder / f"{name}.txt", COMPARATOR_PROBES if name == "model_comparator" else PROBES), plan)
    waves, plan = data["model_params"]
    found = measure(waves["time"], waves["xafe.top_p"], waves["xafe.top_n"], plan.reads, plan.pairs, started["vref"])
    if "model_comparator" in data:
        waves, plan = data["model_comparator"]
        volts = threshold(waves["time"], waves["comp"], plan.reads, started["vdd"])
    elif threshold_volts is None:
        raise ValueError("no comparator deck was run and no threshold was given")
    else:
        volts = threshold_volts
    found["threshold_v"] = float(volts)
    found["offset_lsb"] = float(-volts / found["top_volts_per_lsb"])
    found["staircase_lsb"] = float(step_at(volts) / found["top_volts_per_lsb"])
    return found


def run(folder, header, cells, vdd, vref, common_mode=0.5):
    return finish(start(folder, header, cells, vdd, vref, common_mode))
