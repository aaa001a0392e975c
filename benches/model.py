#!/usr/bin/env python3
"""model: calibration, SNDR and linearity of the real-number model with parameters from the blocks at one corner."""

import argparse
import json
import os
import subprocess
import sys
import time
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


def records(weights, seed, quiet):
    amplitude = 512 * 10 ** (FULL_SCALE_DB / 20)
    # A quarter beyond full scale, so that a compressing sampler still reaches both end codes
    span = 1.25 * sum(weights) + 8
    sine = {"stimulus": "sine", "amplitude": amplitude, "frequency": TONE, "seed": seed}
    plan = []
    if quiet:
        plan.append({"name": "quiet", "stimulus": "sine", "centre": c13_threshold(weights), "amplitude": QUIET_AMPLITUDE,
                     "frequency": QUIET_TONE, "frames": CALIBRATION, "seed": seed})
    # The calibration runs in chunks so that the weights can be read as they learn. Each chunk
    # starts the sine where the last one left it, so its phase still never repeats.
    chunk = CALIBRATION // TRACE_CHUNKS
    plan += [dict(sine, name=f"calibration_{k}", frames=chunk, phase=(TONE * chunk * k) % 1.0) for k in range(TRACE_CHUNKS)]
    plan += [
        dict(sine, name="sndr", frames=SNDR_RECORD, capture="codes", phase=(TONE * CALIBRATION) % 1.0),
        {"name": "ramp", "stimulus": "ramp", "centre": -span, "amplitude": 2 * span / RAMP_RECORD,
         "frames": RAMP_RECORD, "capture": "histogram", "cal_en": 0, "seed": seed},
    ]
    return plan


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(CI_SEEDS), help="weight-mismatch seeds")
    parser.add_argument("--workers", type=int, default=1, help="model runs at once, one core each")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # block parameters at this corner
    began = time.perf_counter()
    (folder / "params").mkdir(exist_ok=True)
    found = params.run(folder / "params", header, cells, vdd, vref)
    noise_volts = comparator_noise(folder / "noise", header, cells, temperature)
    found["noise_lsb"] = noise_volts / found["top_volts_per_lsb"]
    (folder / "model_params.json").write_text(json.dumps(found, indent=1))
    print(f"* block simulations took {time.perf_counter() - began:.0f} s")
    print("* weights c13..c0 (LSB, input-referred): " + " ".join(f"{w:.4f}" for w in found["weights"][::-1]))
    print(f"* sampler fit 512 x ({' '.join(f'{v:+.3e}' for v in found['fit'])}) in u = x / 512, "
          f"tracking residue {found['track'][0]:.2e} {found['track'][1]:+.2e} u")
    print(f"* comparator offset {found['offset_lsb']:+.3f} LSB (staircase step {found['staircase_lsb']:.2f} LSB), "
          f"noise {noise_volts * 1e6:.1f} uV = {found['noise_lsb']:.4f} LSB rms (estimate from .noise)")

    # records
    simulate.build(folder / "verilator")
    runs = []
    for seed in args.seeds:
        weights = mismatched(found["weights"], seed)
        base = {k: found[k] for k in ("offset_lsb", "noise_lsb", "fit", "track")}
        for quiet in (False, True):
            runs.append({"name": f"{'quiet' if quiet else 'sine'}_{seed}", "params": dict(base, weights=weights),
                         "records": records(weights, seed, quiet)})
    outcomes = simulate.run_each(folder / "verilator", folder / "runs", runs, args.workers)
    results = {"sine": {}, "quiet": {}}
    for outcome in outcomes:
        name, seed = outcome["name"].split("_")
        results[name][int(seed)] = figures(outcome)
    for name in ("sine", "quiet"):
        report(name, results[name])
    (folder / "model_results.json").write_text(json.dumps({"params": found, "results": results}))


if __name__ == "__main__":
    main()
