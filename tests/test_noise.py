import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import noise

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import spice  # noqa: E402

KT = noise.BOLTZMANN * 300.15


def rc_spectrum(resistance, capacitance, points_per_decade=20):
    frequency = np.logspace(1, 10, 9 * points_per_decade + 1)
    corner = 1 / (2 * math.pi * resistance * capacitance)
    density = np.sqrt(4 * KT * resistance / (1 + (frequency / corner) ** 2))
    return frequency, density


def test_rc_gives_kt_over_c():
    capacitance = 1e-12
    frequency, density = rc_spectrum(10e3, capacitance)
    assert noise.integrate_rms(frequency, density) == pytest.approx(math.sqrt(KT / capacitance), rel=0.01)


def test_band_edges():
    frequency = np.logspace(1, 10, 181)
    density = np.full_like(frequency, 1e-8)
    assert noise.integrate_rms(frequency, density, 1e3, 1e5) == pytest.approx(1e-8 * math.sqrt(1e5 - 1e3), rel=0.02)


def test_sweep_must_cover_band():
    frequency, density = rc_spectrum(10e3, 1e-12)
    with pytest.raises(ValueError, match="does not cover"):
        noise.integrate_rms(frequency[5:], density[5:])
    with pytest.raises(ValueError, match="does not cover"):
        noise.integrate_rms(frequency[:-5], density[:-5])


def test_negative_density_fails():
    frequency, density = rc_spectrum(10e3, 1e-12)
    density[3] = -1e-9
    with pytest.raises(ValueError, match="negative"):
        noise.integrate_rms(frequency, density)


def test_rhigh_and_capacitor_in_ngspice_give_kt_over_c(tmp_path):
    # The kit's rhigh must make thermal noise in .noise, or this reads near zero.
    capacitance = 1e-12
    body = "\n".join([
        "vin in 0 dc 0 ac 1",
        "xr1 in out 0 rhigh w=0.5u l=6u b=4",
        f"c1 out 0 {capacitance}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(out) vin dec 20 10 10g",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
    ])
    spice.run(body, "tt", folder=tmp_path)
    frequency, density = noise.read_columns(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"])
    kt = noise.BOLTZMANN * (25 + 273.15)
    assert noise.integrate_rms(frequency, density) == pytest.approx(math.sqrt(kt / capacitance), rel=0.03)


def test_gain_at_interpolates_in_log_frequency():
    frequency = np.array([1e4, 1e6])
    gain = np.array([10.0, 6.0])
    assert noise.gain_at(frequency, gain, 1e5) == pytest.approx(8.0)
    with pytest.raises(ValueError):
        noise.gain_at(frequency, gain, 1e7)


def test_latch_noise_known_answer():
    kt = noise.BOLTZMANN * 298.15
    expected = math.sqrt(4 * kt / (5.0 * 4.8e-15))
    assert noise.latch_noise(5.0, 4.8e-15, 25.0) == pytest.approx(expected, rel=1e-9)
    assert noise.latch_noise(10.0, 4.8e-15, 25.0) == pytest.approx(expected / math.sqrt(2), rel=1e-9)
    with pytest.raises(ValueError):
        noise.latch_noise(0.0, 4.8e-15, 25.0)


def test_total_noise_refers_both_through_gain():
    assert noise.total_noise(3e-4, 5.0, 4e-4) == pytest.approx(1e-4)
    with pytest.raises(ValueError):
        noise.total_noise(3e-4, 0.0, 4e-4)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_columns(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"])


def test_garbled_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n10 1e-6\n20 nan\n")
    with pytest.raises(ValueError):
        noise.read_columns(path, ["frequency", "onoise_spectrum"])
    path.write_text("frequency gain\n10 1\n20 1\n")
    with pytest.raises(ValueError, match="no column"):
        noise.read_columns(path, ["frequency", "onoise_spectrum"])
    path.write_text("")
    with pytest.raises(ValueError, match="empty"):
        noise.read_columns(path, ["frequency", "onoise_spectrum"])


def test_latch_values_file(tmp_path):
    path = tmp_path / "latch.txt"
    path.write_text("latch_gm_id = 6.6\nlatch_charge_c = 4.8e-15\n")
    assert noise.read_values(path) == {"latch_gm_id": 6.6, "latch_charge_c": 4.8e-15}
    path.write_text("latch_gm_id = \n")
    with pytest.raises(ValueError):
        noise.read_values(path)


def test_worst_common_mode_in_both_orders():
    low, high = {"total": 80e-6}, {"total": 120e-6}
    assert noise.worst({0.42: low, 0.58: high}) == (0.58, high)
    assert noise.worst({0.58: high, 0.42: low}) == (0.58, high)
    assert noise.worst({0.42: high, 0.58: low}) == (0.42, high)
    with pytest.raises(ValueError):
        noise.worst({})


def test_lowest_gain_in_both_orders():
    low, high = {"gain": 5.5}, {"gain": 9.8}
    assert noise.lowest_gain({0.40: high, 0.58: low}) == (0.58, 5.5)
    assert noise.lowest_gain({0.58: low, 0.40: high}) == (0.58, 5.5)
    assert noise.lowest_gain({0.40: low, 0.58: high}) == (0.40, 5.5)
    with pytest.raises(ValueError):
        noise.lowest_gain({})


def test_common_modes_list(tmp_path):
    path = tmp_path / "common_modes.txt"
    path.write_text("* common modes of the estimate\n0.40\n0.5\n")
    assert noise.read_common_modes(path) == [("0.40", 0.4), ("0.5", 0.5)]
    path.write_text("* common modes of the estimate\n")
    with pytest.raises(ValueError):
        noise.read_common_modes(path)
    path.write_text("* common modes of the estimate\n0.42\noops\n")
    with pytest.raises(ValueError):
        noise.read_common_modes(path)


def test_estimate_needs_every_file(tmp_path):
    frequency = np.logspace(1, 10, 181)
    (tmp_path / "noise_0.5.txt").write_text("frequency onoise_spectrum\n" + "".join(f"{f:.6e} 1e-7\n" for f in frequency))
    (tmp_path / "latch_0.5.txt").write_text("latch_gm_id = 10\nlatch_charge_c = 4.8e-15\nlatch_gamma = 1.0\n")
    with pytest.raises(FileNotFoundError):
        noise.estimate(tmp_path, "0.5", 25.0)
    (tmp_path / "gain_0.5.txt").write_text("frequency gain\n" + "".join(f"{f:.6e} 10\n" for f in frequency))
    found = noise.estimate(tmp_path, "0.5", 25.0)
    # a flat 100 nV/rtHz over 10 Hz to 10 GHz is 10 mV rms at the output, 1 mV at the input with a gain of 10
    assert found["output_rms"] == pytest.approx(1e-7 * math.sqrt(1e10 - 10), rel=2e-3)
    assert found["total"] == pytest.approx(math.hypot(found["output_rms"], found["latch_rms"]) / 10, rel=1e-9)


def write_common_mode(folder, tag, density):
    frequency = np.logspace(1, 10, 181)
    (folder / f"noise_{tag}.txt").write_text("frequency onoise_spectrum\n" + "".join(f"{f:.6e} {density}\n" for f in frequency))
    (folder / f"gain_{tag}.txt").write_text("frequency gain\n" + "".join(f"{f:.6e} 10\n" for f in frequency))
    (folder / f"latch_{tag}.txt").write_text("latch_gm_id = 10\nlatch_charge_c = 4.8e-15\nlatch_gamma = 1.0\n")


def test_estimates_use_the_common_modes_as_written(tmp_path):
    (tmp_path / "common_modes.txt").write_text("* common modes of the estimate\n0.40\n0.5\n")
    write_common_mode(tmp_path, "0.5", 1e-7)
    with pytest.raises(FileNotFoundError):
        noise.estimates_in(tmp_path, 25.0)
    write_common_mode(tmp_path, "0.40", 2e-7)
    estimates = noise.estimates_in(tmp_path, 25.0)
    assert sorted(estimates) == [0.4, 0.5]
    assert noise.worst(estimates)[0] == 0.4
    # twice the density at 0.40 V gives twice the preamplifier's share there
    assert estimates[0.4]["output_rms"] == pytest.approx(2 * estimates[0.5]["output_rms"], rel=1e-9)


# The preamplifier's load fault

ROOT = Path(__file__).resolve().parents[1]


def rhigh_squares(line):
    """Squares of an rhigh instance from its w, l and b, as the kit's model computes its length."""
    size = {key: float(value.rstrip("u")) for key, value in re.findall(r"\b(w|l|b)=([\d.]+u?)", line)}
    width = size["w"] - 0.04
    length = (size["b"] + 1) * size["l"] + (2 / 1.85 * width + 0.18) * size["b"]
    return length / width


def load_squares(text, output):
    """Squares of rhigh from vdd to output through the preamplifier's load chain."""
    loads = [line.split() for line in text.splitlines() if line.startswith("xrload" + output[-1])]
    node, total = "vdd", 0.0
    while node != output:
        step = next((parts for parts in loads if parts[1] == node), None)
        if step is None:
            raise ValueError(f"no load from {node}")
        total += rhigh_squares(" ".join(step))
        node = step[2]
    return total


def test_load_fault_applies_and_cuts_the_loads_to_a_tenth(tmp_path):
    (tmp_path / "design").mkdir()
    original = (ROOT / "design" / "preamp.sp").read_text()
    (tmp_path / "design" / "preamp.sp").write_text(original)
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "preamp_load_tenth.patch")], cwd=tmp_path, check=True)
    planted = (tmp_path / "design" / "preamp.sp").read_text()
    for output in ("outp", "outn"):
        assert 0.07 < load_squares(planted, output) / load_squares(original, output) < 0.14


def test_load_chain_refuses_a_broken_chain():
    assert load_squares("xrloadp vdd outp vss rhigh w=0.5u l=7.5u b=4\n", "outp") == pytest.approx(87.4, rel=0.01)
    with pytest.raises(ValueError):
        load_squares("xrloadp vdd mid vss rhigh w=0.5u l=7.5u b=4\n", "outp")
