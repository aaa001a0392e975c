#!/usr/bin/env python3
"""model: calibration, SNDR and linearity of the real-number model with parameters from the blocks at one corner."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
import simulate  # noqa: E402
from measure import noise  # noqa: E402
from measure.converter import linearity, sndr_db  # noqa: E402

CI_SEEDS = (1, 2, 3)
MISMATCH = 0.05
FULL_SCALE_DB = -1.0
TONE = 0.48903772  # cycles a conversion, about 48.9 kHz, with no short repeat of its phase
CALIBRATION = 300_000
TRACE_CHUNKS = 30
SNDR_RECORD = 8192
RAMP_RECORD = 81920
QUIET_AMPLITUDE = 10.0
QUIET_TONE = 1 / 2999.0
COMPARATOR = ROOT / "design" / "comparator.sp"
SENSOR_INPUTS = ROOT / "tests" / "cases" / "sensor_inputs.toml"
# Input common modes at both edges of the range, each with its own block parameters and calibration
EDGE_COMMON_MODES = {"cm_low": 0.45, "cm_high": 0.55}
LIMITS = {"sndr_db": 57.0, "inl_lsb": 0.5, "dnl_lsb": 0.5, "missing_codes": 0}


def selfcal_burst(path=ROOT / "rtl" / "sar_ctrl.sv"):
    """Length of the controller's start-up self-calibration, in frames."""
    found = re.findall(r"parameter int unsigned SELFCAL_FRAMES = (\d+)", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: no single SELFCAL_FRAMES parameter")
    return int(found[0])


# Comparator noise
def noise_deck(header, cells):
    """benches/comp_noise.sp on the sign-off's models and netlist, without its own includes."""
    own = params.conv_dc.parent_text(ROOT / "benches" / "comp_noise.sp")
    parent = params.conv_dc.parent_text(COMPARATOR)
    return f'* model: comparator noise\n.include "{header}"\n.include "{cells}"\n{parent}\n{own}'


def comparator_noise(folder, header, cells, temperature):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "comp_noise.sp").write_text(noise_deck(header, cells))
    with open(folder / "comp_noise.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "comp_noise.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed with exit code {done.returncode}; see {folder}/comp_noise.log")
    return noise.worst(noise.estimates_in(folder, temperature))[1]["total"]


# Records
def mismatched(weights, seed):
    rng = np.random.default_rng(seed)
    return list(np.asarray(weights) * (1 + rng.uniform(-MISMATCH, MISMATCH, len(weights))))


def c13_threshold(weights):
    """Input at which c13's decision differs between the passes, between 2 w13 - sum and 2 w13 + 2 w0 - sum."""
    return 2 * weights[13] + weights[0] - sum(weights)


def frozen_records(weights, seed, tag=""):
    """The specification's tone and a slow ramp with calibration off, which give the frozen figures."""
    amplitude = 512 * 10 ** (FULL_SCALE_DB / 20)
    # A quarter beyond full scale, so that a compressing sampler still reaches both end codes
    span = 1.25 * sum(weights) + 8
    suffix = f"_{tag}" if tag else ""
    return [
        {"name": f"sndr{suffix}", "stimulus": "sine", "amplitude": amplitude, "frequency": TONE, "frames": SNDR_RECORD,
         "capture": "codes", "cal_en": 0, "seed": seed},
        {"name": f"ramp{suffix}", "stimulus": "ramp", "centre": -span, "amplitude": 2 * span / RAMP_RECORD,
         "frames": RAMP_RECORD, "capture": "histogram", "cal_en": 0, "seed": seed},
    ]


def records(weights, seed, quiet):
    amplitude = 512 * 10 ** (FULL_SCALE_DB / 20)
    sine = {"stimulus": "sine", "amplitude": amplitude, "frequency": TONE, "seed": seed}
    plan = []
    if quiet:
        plan.append({"name": "quiet", "stimulus": "sine", "centre": c13_threshold(weights), "amplitude": QUIET_AMPLITUDE,
                     "frequency": QUIET_TONE, "frames": CALIBRATION, "seed": seed})
    # The calibration runs in chunks so that the weights can be read as they learn. Each chunk
    # starts the sine where the last one left it, so its phase still never repeats.
    chunk = CALIBRATION // TRACE_CHUNKS
    plan += [dict(sine, name=f"calibration_{k}", frames=chunk, phase=(TONE * chunk * k) % 1.0) for k in range(TRACE_CHUNKS)]
    # The specification's SNDR is taken with the calibration still running, as it always was.
    measured = frozen_records(weights, seed)
    measured[0].update(phase=(TONE * CALIBRATION) % 1.0, cal_en=1)
    return plan + measured


def dc_hold_records(weights, seed, cases):
    """DC held with cal_en high after the normal calibration, at each level in turn, each followed
    by the frozen figures."""
    levels = list(cases["levels_lsb"]) + [c13_threshold(weights) + cases["c13_threshold_offset_lsb"]]
    plan = []
    for index, level in enumerate(levels):
        plan.append({"name": f"dc{index}", "stimulus": "dc", "centre": level, "frames": cases["conversions"], "seed": seed})
        plan += frozen_records(weights, seed, f"dc{index}")
    return plan, levels


def tone_hold_records(weights, seed, case):
    """The periodic tone with cal_en high after the normal calibration, then the frozen figures."""
    amplitude = 512 * 10 ** (case["amplitude_dbfs"] / 20)
    return [{"name": "tone", "stimulus": "sine", "amplitude": amplitude, "frequency": case["cycles_per_conversion"],
             "frames": case["conversions"], "seed": seed}] + frozen_records(weights, seed, "tone")


def selfcal_records(weights, seed, case, burst):
    """From the reset weights the start-up self-calibration, then the input with cal_en and
    self-calibration left on, then the frozen figures."""
    amplitude = 512 * 10 ** (case["amplitude_dbfs"] / 20)
    return [{"name": "service", "stimulus": "sine", "amplitude": amplitude, "frequency": case["cycles_per_conversion"],
             "frames": burst + case["conversions"], "selfcal": 1, "cal_en": 1, "seed": seed}] + frozen_records(weights, seed, "service")


def checkpoint_records(weights, seed, checkpoints):
    """Self-calibration from reset with cal_en low, the frozen figures after each checkpoint."""
    plan, done = [], 0
    for count in checkpoints:
        plan.append({"name": f"selfcal_{count}", "stimulus": "dc", "centre": 0.0, "frames": count - done,
                     "selfcal": 1, "cal_en": 0, "seed": seed})
        plan += frozen_records(weights, seed, f"at{count}")
        done = count
    return plan


def seeded(plan, seed):
    """Each record its own comparator noise seed, fixed by the run's seed and the record's place."""
    return [dict(record, seed=seed * 1000 + index) for index, record in enumerate(plan)]


def frozen(by_name, tag=""):
    """SNDR, INL, DNL and missing codes of the frozen records with this tag, and the weights then."""
    suffix = f"_{tag}" if tag else ""
    sndr, ramp = by_name[f"sndr{suffix}"], by_name[f"ramp{suffix}"]
    found = {"sndr_db": sndr_db(sndr["codes"]), "learnt": ramp["weights"]}
    try:
        found["inl_lsb"], found["dnl_lsb"], found["missing_codes"] = linearity(ramp["hits"])
    except ValueError as error:
        found["ramp_error"] = str(error)
    return found


def meets(found):
    return "ramp_error" not in found and all(
        found[key] >= limit if key == "sndr_db" else found[key] <= limit for key, limit in LIMITS.items())


def figures(outcome):
    by_name = {record["name"]: record for record in outcome["records"]}
    sndr, ramp = by_name["sndr"], by_name["ramp"]
    found = {
        "sndr_db": sndr_db(sndr["codes"]), "exact_sndr_db": sndr_db(sndr["exact_codes"]),
        "learnt": ramp["weights"], "updates": ramp["updates"], "informative": ramp["informative"],
        "true": outcome["true_weights"],
        "trace": [by_name[f"calibration_{k}"]["weights"] for k in range(TRACE_CHUNKS)],
        "codes": sndr["codes"], "hits": ramp["hits"],
        "seconds": {name: round(sum(r["seconds"] for r in outcome["records"] if r["name"].startswith(name)), 1)
                    for name in ("quiet", "calibration", "sndr", "ramp")},
    }
    # A ramp that misses an end code leaves INL and DNL undefined, so they are not printed and
    # their rows fail for want of a value.
    try:
        found["inl_lsb"], found["dnl_lsb"], found["missing_codes"] = linearity(ramp["hits"])
        found["exact_inl_lsb"], found["exact_dnl_lsb"], found["exact_missing_codes"] = linearity(ramp["exact_hits"])
    except ValueError as error:
        found["ramp_error"] = str(error)
    return found


def worst(results, key, pick):
    return pick(results, key=lambda seed: results[seed][key])


def report(name, results):
    for seed, found in results.items():
        true = np.asarray(found["true"])
        scaled = true * 512 / true.sum()
        if "ramp_error" in found:
            print(f"* {name} seed {seed}: SNDR {found['sndr_db']:.2f} dB, with exact weights {found['exact_sndr_db']:.2f} dB; "
                  f"INL and DNL not measured: {found['ramp_error']}")
        else:
            print(f"* {name} seed {seed}: SNDR {found['sndr_db']:.2f} dB, INL {found['inl_lsb']:.3f}, DNL {found['dnl_lsb']:.3f} LSB, "
                  f"{found['missing_codes']} missing; with exact weights {found['exact_sndr_db']:.2f} dB, "
                  f"{found['exact_inl_lsb']:.3f}, {found['exact_dnl_lsb']:.3f} LSB, {found['exact_missing_codes']} missing")
        print(f"*   informative frames c13..c0: {' '.join(str(v) for v in found['informative'][::-1])}")
        print(f"*   updates c13..c0: {' '.join(str(v) for v in found['updates'][::-1])}")
        print(f"*   learnt less true (scaled to 512 LSB), c13..c0: "
              f"{' '.join(f'{a - b:+.3f}' for a, b in zip(found['learnt'][::-1], scaled[::-1]))}")
        print(f"*   w0 learnt {found['learnt'][0]:.4f} LSB, simulated {scaled[0]:.4f} LSB")
        print("*   run time: " + ", ".join(f"{key} {value} s" for key, value in found["seconds"].items() if value))
    seeds = list(results)
    prefix = "" if name == "sine" else f"{name}_"
    print(f"{prefix}sndr_db = {min(results[s]['sndr_db'] for s in seeds):.2f}")
    if any("ramp_error" in results[s] for s in seeds):
        return
    print(f"{prefix}inl_lsb = {max(results[s]['inl_lsb'] for s in seeds):.3f}")
    print(f"{prefix}dnl_lsb = {max(results[s]['dnl_lsb'] for s in seeds):.3f}")
    print(f"{prefix}missing_codes = {max(results[s]['missing_codes'] for s in seeds)}")


def learnt_less_true(learnt, true):
    true = np.asarray(true, float)
    scaled = true * 512 / true.sum()
    return " ".join(f"{a - b:+.3f}" for a, b in zip(list(learnt)[::-1], scaled[::-1]))


def report_frozen(prefix, entries):
    """Worst frozen figures over a list of (label, found, true weights); a missing ramp end leaves
    INL and DNL unprinted, so their rows fail for want of a value."""
    for label, found, true in entries:
        if "ramp_error" in found:
            print(f"* {prefix} {label}: SNDR {found['sndr_db']:.2f} dB; INL and DNL not measured: {found['ramp_error']}")
        else:
            print(f"* {prefix} {label}: SNDR {found['sndr_db']:.2f} dB, INL {found['inl_lsb']:.3f}, "
                  f"DNL {found['dnl_lsb']:.3f} LSB, {found['missing_codes']} missing")
        print(f"*   learnt less true (scaled to 512 LSB), c13..c0: {learnt_less_true(found['learnt'], true)}")
    values = [found for _, found, _ in entries]
    print(f"{prefix}_sndr_db = {min(found['sndr_db'] for found in values):.2f}")
    if any("ramp_error" in found for found in values):
        return
    print(f"{prefix}_inl_lsb = {max(found['inl_lsb'] for found in values):.3f}")
    print(f"{prefix}_dnl_lsb = {max(found['dnl_lsb'] for found in values):.3f}")
    print(f"{prefix}_missing_codes = {max(found['missing_codes'] for found in values)}")


def hold_drift(by_name, levels):
    """Largest change of any weight over each DC level held with cal_en high, in LSB, with the
    weights before each level read from the frozen ramp before it."""
    before = np.asarray(by_name["ramp"]["weights"], float)
    drifts = []
    for index in range(levels):
        after = np.asarray(by_name[f"ramp_dc{index}"]["weights"], float)
        drifts.append(float(np.max(np.abs(after - before))))
        before = after
    return drifts


def report_checkpoints(entries, checkpoints):
    """Conversions of self-calibration until the frozen figures first meet every limit, worst seed.
    A seed that never meets them leaves the figure unprinted."""
    firsts = {}
    for seed, by_name, true in entries:
        first = None
        for count in checkpoints:
            found = frozen(by_name, f"at{count}")
            if first is None and meets(found):
                first = count
            state = "meets" if meets(found) else "misses"
            print(f"* selfcal seed {seed} after {count}: {state} the limits, SNDR {found['sndr_db']:.2f} dB, "
                  f"INL {found.get('inl_lsb', float('nan')):.3f}, DNL {found.get('dnl_lsb', float('nan')):.3f} LSB, "
                  f"{found.get('missing_codes', 'unmeasured')} missing")
        print(f"*   learnt less true after {checkpoints[-1]}, c13..c0: {learnt_less_true(found['learnt'], true)}")
        firsts[seed] = first
    if any(first is None for first in firsts.values()):
        print(f"* selfcal_conversions not printed: no checkpoint up to {checkpoints[-1]} met the limits for seeds "
              + " ".join(str(seed) for seed, first in firsts.items() if first is None))
        return
    print(f"selfcal_conversions = {max(firsts.values())}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(CI_SEEDS), help="weight-mismatch seeds")
    parser.add_argument("--workers", type=int, default=1, help="model runs at once, one core each")
    parser.add_argument("--hold-only", type=int, metavar="CONVERSIONS",
                        help="only the normal calibration and the DC hold, with this many conversions a level")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # block parameters at this corner, at the nominal input common mode and at both edges
    began = time.perf_counter()
    (folder / "params").mkdir(exist_ok=True)
    nominal = params.start(folder / "params", header, cells, vdd, vref)
    # The comparator's deck forces the top plates about vref/2 while the drivers hold the bottom
    # plates, so the input's common mode never reaches the comparator: the edges take the nominal
    # threshold in volts and run the parameter deck alone. With a deck of their own, the edges'
    # offsets equalled the nominal ones to 0.001 LSB at every corner (.ci/run of commit 7a63dfa).
    started = {} if args.hold_only else {
        name: params.start(folder / f"params_{name}", header, cells, vdd, vref, common_mode, comparator_deck=False)
        for name, common_mode in EDGE_COMMON_MODES.items()}
    found = params.finish(nominal)
    edges = {name: params.finish(run, found["threshold_v"]) for name, run in started.items()}
    noise_volts = comparator_noise(folder / "noise", header, cells, temperature)
    for block in [found, *edges.values()]:
        block["noise_lsb"] = noise_volts / block["top_volts_per_lsb"]
    (folder / "model_params.json").write_text(json.dumps(dict(found, edges=edges), indent=1))
    print(f"* block simulations took {time.perf_counter() - began:.0f} s")
    print("* weights c13..c0 (LSB, input-referred): " + " ".join(f"{w:.4f}" for w in found["weights"][::-1]))
    for name, block in [("cm_nominal", found), *edges.items()]:
        print(f"* {name}: sampler fit 512 x ({' '.join(f'{v:+.3e}' for v in block['fit'])}) in u = x / 512, "
              f"tracking residue {block['track'][0]:.2e} {block['track'][1]:+.2e} u, "
              f"comparator offset {block['offset_lsb']:+.3f} LSB")
    print(f"* comparator offset {found['offset_lsb']:+.3f} LSB (staircase step {found['staircase_lsb']:.2f} LSB), "
          f"noise {noise_volts * 1e6:.1f} uV = {found['noise_lsb']:.4f} LSB rms (estimate from .noise)")

    # records
    cases = tomllib.loads(SENSOR_INPUTS.read_text())
    if args.hold_only:
        cases["dc_hold"]["conversions"] = args.hold_only
    burst = selfcal_burst()
    simulate.build(folder / "verilator")
    runs, dc_levels = [], {}
    for seed in args.seeds:
        weights = mismatched(found["weights"], seed)
        params_seed = dict({k: found[k] for k in ("offset_lsb", "noise_lsb", "fit", "track")}, weights=weights)
        held, dc_levels[seed] = dc_hold_records(weights, seed, cases["dc_hold"])
        plans = {"sine": records(weights, seed, False) + held + tone_hold_records(weights, seed, cases["periodic"]),
                 "quiet": records(weights, seed, True),
                 "periodic": selfcal_records(weights, seed, cases["periodic"], burst),
                 "slow": selfcal_records(weights, seed, cases["small_slow"], burst),
                 "selfcal": checkpoint_records(weights, seed, cases["selfcal"]["checkpoints"])}
        if args.hold_only:
            plans = {"sine": records(weights, seed, False) + held}
        for name, plan in plans.items():
            runs.append({"name": f"{name}_{seed}", "params": params_seed, "records": seeded(plan, seed)})

    # the normal calibration at the common-mode edges, the same relative mismatch on each edge's weights
    for seed in args.seeds:
        for name, block in edges.items():
            weights = mismatched(block["weights"], seed)
            params_edge = dict({k: block[k] for k in ("offset_lsb", "noise_lsb", "fit", "track")}, weights=weights)
            runs.append({"name": f"{name}_{seed}", "params": params_edge, "records": seeded(records(weights, seed, False), seed)})
    outcomes = simulate.run_each(folder / "verilator", folder / "runs", runs, args.workers)
    by_run = {}
    for outcome in outcomes:
        name, seed = outcome["name"].rsplit("_", 1)
        by_run.setdefault(name, {})[int(seed)] = outcome
    results = {name: {seed: figures(outcome) for seed, outcome in by_run[name].items()}
               for name in by_run if name in ("sine", "quiet", *EDGE_COMMON_MODES)}
    for name in results:
        report(name, results[name])

    # the channel's own inputs
    def named(outcome):
        return {record["name"]: record for record in outcome["records"]}

    print(f"* DC held for {cases['dc_hold']['conversions']} conversions with cal_en high after the calibration, levels in LSB: "
          + "; ".join(f"seed {seed} " + " ".join(f"{level:+.2f}" for level in levels) for seed, levels in dc_levels.items()))
    report_frozen("dc_hold", [(f"seed {seed} at {dc_levels[seed][index]:+.2f} LSB", frozen(named(outcome), f"dc{index}"),
                               outcome["true_weights"])
                              for seed, outcome in by_run["sine"].items() for index in range(len(dc_levels[seed]))])
    drifts = {seed: hold_drift(named(outcome), len(dc_levels[seed])) for seed, outcome in by_run["sine"].items()}
    for seed, values in drifts.items():
        print(f"* dc_hold seed {seed}: largest weight change over each level " + " ".join(f"{v:.4f}" for v in values) + " LSB")
    print(f"dc_hold_drift_lsb = {max(max(values) for values in drifts.values()):.4f}")
    if args.hold_only:
        return
    print(f"* the periodic tone for {cases['periodic']['conversions']} conversions with cal_en high after the calibration")
    report_frozen("tone_hold", [(f"seed {seed}", frozen(named(outcome), "tone"), outcome["true_weights"])
                                for seed, outcome in by_run["sine"].items()])
    print(f"* start-up self-calibration of {burst} frames, then {cases['periodic']['conversions']} conversions with cal_en "
          "and self-calibration on")
    report_frozen("periodic", [(f"seed {seed}", frozen(named(outcome), "service"), outcome["true_weights"])
                               for seed, outcome in by_run["periodic"].items()])
    report_frozen("small_slow", [(f"seed {seed}", frozen(named(outcome), "service"), outcome["true_weights"])
                                 for seed, outcome in by_run["slow"].items()])
    report_checkpoints([(seed, named(outcome), outcome["true_weights"]) for seed, outcome in by_run["selfcal"].items()],
                       cases["selfcal"]["checkpoints"])
    (folder / "model_results.json").write_text(json.dumps({"params": found, "results": results}))


if __name__ == "__main__":
    main()
