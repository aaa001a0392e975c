#!/usr/bin/env python3
"""Datasheet curves from a model run: output spectrum, INL and DNL, and the weights as they learn."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.converter import linearity, sndr_db, window  # noqa: E402

CONVERSION_RATE = 100e3
SIZE = (5.0, 3.0)


def worst_seed(results):
    return min(results, key=lambda seed: results[seed]["sndr_db"])


def spectrum(found, path, label):
    codes = np.asarray(found["codes"], float)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window(len(codes)))) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) * CONVERSION_RATE / len(codes)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency / 1e3, 10 * np.log10(np.maximum(power, 1e-16)), linewidth=0.5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dB, tone at 0)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Calibrated output, {label}: SNDR {sndr_db(codes):.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def nonlinearity(found, path, label):
    hits = np.asarray(found["hits"], float)
    inner = hits[1:-1]
    dnl = inner / inner.mean() - 1
    edges = np.concatenate([[0.0], np.cumsum(inner)]) / inner.mean()
    inl = (edges - np.linspace(0, edges[-1], len(edges)))[:-1]
    worst_inl, worst_dnl, missing = linearity(hits)
    codes = np.arange(1, 1023)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 3.6), sharex=True)
    top.plot(codes, inl, linewidth=0.6)
    top.set_ylabel("INL (LSB)")
    top.set_title(f"{label}: INL {worst_inl:.2f} LSB, DNL {worst_dnl:.2f} LSB, {missing} missing", fontsize=9)
    bottom.plot(codes, dnl, linewidth=0.6)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("Code")
    for axes in (top, bottom):
        axes.axhline(0.5, color="grey", linewidth=0.5, linestyle="--")
        axes.axhline(-0.5, color="grey", linewidth=0.5, linestyle="--")
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def learning(found, path, label):
    trace = np.asarray(found["trace"], float)
    true = np.asarray(found["true"], float)
    scaled = true * 512 / true.sum()
    chunk = 300_000 / len(trace)
    conversions = chunk * np.arange(1, len(trace) + 1)
    figure, axes = plt.subplots(figsize=SIZE)
    for k in range(13, 8, -1):
        axes.plot(conversions / 1e3, trace[:, k] - scaled[k], label=f"c{k}", linewidth=0.9)
    axes.set_xlabel("Calibrating conversions (thousands)")
    axes.set_ylabel("Learnt less true weight (LSB)")
    axes.set_title(f"Weights learning, {label}", fontsize=9)
    axes.legend(fontsize=7, ncol=5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="model_results.json of a model run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"))
    args = parser.parse_args()
    data = json.loads(Path(args.results).read_text())
    results = data["results"]["sine"]
    seed = worst_seed(results)
    label = f"model at {args.corner}, seed {seed}"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    spectrum(results[seed], out / "spectrum.png", label)
    nonlinearity(results[seed], out / "linearity.png", label)
    quiet = data["results"]["quiet"]
    quiet_seed = worst_seed(quiet)
    learning(quiet[quiet_seed], out / "learning.png", f"quiet start then sine, model at {args.corner}, seed {quiet_seed}")


if __name__ == "__main__":
    main()
