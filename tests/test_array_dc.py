import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import array
from measure.endpoint import endpoint_error

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import array_check  # noqa: E402

BENCH = ROOT / "benches" / "array_dc.py"
INPUTS = [-0.9, -0.6, -0.35, -0.1, 0.15, 0.4, 0.65, 0.88]
TOP_WIRE_FF = 100.0
BENCH_TOP_LOAD_FF = 65.0


# synthetic top-plate waveforms

def waveform_of(steps, hold=array.HOLD, tau=0.0):
    """Differential top-plate voltage for the bench's schedule, each step settling with time constant tau."""
    starts = array.step_starts(len(steps) - 1, hold)
    time = np.linspace(0, starts[-1] + 2 * hold, 200001)
    value = np.zeros_like(time)
    for start, step in zip(starts, steps):
        for edge, sign in ((start, 1), (start + hold, -1)):
            elapsed = np.clip(time - edge, 0, None)
            shape = np.where(time > edge, 1 - np.exp(-elapsed / tau) if tau else 1.0, 0.0)
            value += sign * step * shape
    return time, value, starts


def test_schedule_known_answer():
    assert array.step_starts(2, 1.0) == [1.0, 3.0, 5.0]


def test_known_weights_from_synthetic_steps():
    plates = np.array([0.5, 1.0, 2.0, 4.0]) * 1e-3
    total = plates.sum() * 0.9
    time, value, starts = waveform_of(list(plates) + [total])
    steps = array.top_steps(time, value, starts)
    assert steps == pytest.approx(list(plates) + [total], rel=1e-9)
    weights = array.input_weights(steps[:-1], steps[-1])
    assert weights == pytest.approx(512 * plates / total, rel=1e-9)
    assert weights[3] == pytest.approx(512 * 4 / 7.5 / 0.9, rel=1e-9)


def test_a_swapped_plate_reads_negative():
    plates = np.array([1.0, -2.0, 4.0]) * 1e-3
    time, value, starts = waveform_of(list(plates) + [7e-3])
    weights = array.input_weights(*np.split(array.top_steps(time, value, starts), [3]))
    assert weights == pytest.approx([512 / 7, -1024 / 7, 2048 / 7], rel=1e-9)


@pytest.mark.parametrize("all_step", [-7e-3, 0.0, float("nan")])
def test_all_plates_step_must_be_positive(all_step):
    with pytest.raises(ValueError):
        array.input_weights([1e-3, 2e-3, 4e-3], all_step)


def test_unsettled_step_fails():
    time, value, starts = waveform_of([1e-3, 2e-3, 4e-3, 7e-3], tau=array.HOLD / 4)
    with pytest.raises(ValueError, match="not settled"):
        array.top_steps(time, value, starts)
    time, value, starts = waveform_of([1e-3, 2e-3, 4e-3, 7e-3], tau=array.HOLD / 50)
    assert array.top_steps(time, value, starts) == pytest.approx([1e-3, 2e-3, 4e-3, 7e-3], rel=1e-6)


def test_short_or_garbled_waveform_fails():
    time, value, starts = waveform_of([1e-3, 2e-3, 4e-3, 7e-3])
    keep = time < starts[-1] + array.HOLD / 2
    with pytest.raises(ValueError, match="covers"):
        array.top_steps(time[keep], value[keep], starts)
    value[1000] = np.nan
    with pytest.raises(ValueError):
        array.top_steps(time, value, starts)
    with pytest.raises(ValueError):
        array.top_steps(time[::-1], value[::-1], starts)


def test_largest_difference_in_both_orders():
    nominal = [1.0, 2.0, 4.0]
    assert array.largest_difference([1.1, 2.0, 3.7], nominal) == (2, pytest.approx(-0.3))
    assert array.largest_difference([0.7, 2.0, 4.1], nominal) == (0, pytest.approx(-0.3))
    assert array.largest_difference([1.0, 2.3, 3.9], nominal) == (1, pytest.approx(0.3))
    # relative: 10% on the smallest beats 5% on the largest, and the other way round
    assert array.largest_difference([1.1, 2.0, 4.2], nominal, relative=True) == (0, pytest.approx(0.1))
    assert array.largest_difference([1.05, 2.0, 3.6], nominal, relative=True) == (2, pytest.approx(-0.1))


def test_largest_difference_refuses_unequal_lists():
    with pytest.raises(ValueError):
        array.largest_difference([1.0, 2.0], [1.0, 2.0, 4.0])
    with pytest.raises(ValueError):
        array.largest_difference([1.0, 2.0], [0.0, 2.0], relative=True)


def test_garbled_data_file_fails():
    from measure import waveform
    with pytest.raises(ValueError):
        waveform.read_columns(ROOT / "tests" / "cases" / "array_dc_garbled.txt", ["difference"])


# the bench on an array of ideal capacitors

def ideal_array(caps_ff, swapped=()):
    ports = " ".join(["top_p", "top_n"] + [f"bp_{side}{k}" for side in "pn" for k in range(len(caps_ff))] + ["vss"])
    lines = ["* ideal array for the array_dc test", f".subckt cdac {ports}"]
    for k, cap in enumerate(caps_ff):
        plates = ("n", "p") if k in swapped else ("p", "n")
        lines.append(f"cp{k} top_p bp_{plates[0]}{k} {cap:.6f}f")
        lines.append(f"cn{k} top_n bp_{plates[1]}{k} {cap:.6f}f")
    lines += [f"cwp top_p vss {TOP_WIRE_FF}f", f"cwn top_n vss {TOP_WIRE_FF}f", ".ends cdac", ""]
    return "\n".join(lines)


def run_bench(tmp_path, netlist_text):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text("* test header\n.options method=gear reltol=1e-4\n.param vref=1.0\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
               SIGNOFF_TEMP="25", SIGNOFF_SEED="1", SIGNOFF_VREF="1.0", SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def bench_weights(figures):
    return np.array([figures[f"weight_c{k}_lsb"] for k in range(14)])


def test_bench_reads_ideal_capacitors(tmp_path):
    caps = array_check.capacitances()
    done, figures = run_bench(tmp_path, ideal_array(caps))
    assert done.returncode == 0, done.stdout + done.stderr
    nominal = array_check.weights(caps)
    assert bench_weights(figures) == pytest.approx(nominal, rel=1e-4, abs=1e-5)
    assert figures["weight_c0_lsb"] == pytest.approx(512 * 2.1497 / 7785.45, rel=1e-3)
    assert figures["attenuation"] == pytest.approx(caps.sum() / (caps.sum() + TOP_WIRE_FF + BENCH_TOP_LOAD_FF), rel=1e-5)

    # exact weights with the controller's 10.16 rounding give the converter's quantization alone
    estimate = array_check.fixed_point(nominal) / 2**16
    codes, _, _ = array_check.convert(np.array(INPUTS) * 512, nominal, estimate)
    assert list(codes) == [51, 205, 333, 461, 589, 717, 845, 962]
    assert figures["code_error_lsb"] == pytest.approx(endpoint_error(INPUTS, codes), abs=1e-3)


def test_bench_sees_a_doubled_and_a_swapped_capacitor(tmp_path):
    caps = array_check.capacitances()
    caps[12] *= 2
    done, figures = run_bench(tmp_path, ideal_array(caps, swapped=(5,)))
    assert done.returncode == 0, done.stdout + done.stderr
    # the swapped plate also steps against the others when all plates move
    signed = caps.copy()
    signed[5] *= -1
    expected = 512 * signed / signed.sum()
    assert bench_weights(figures) == pytest.approx(expected, rel=1e-4, abs=1e-5)
    assert figures["weight_c12_diff_lsb"] == pytest.approx(expected[12] - array_check.weights(array_check.capacitances())[12], rel=1e-3)
    assert figures["code_error_lsb"] > 3


def test_bench_fails_without_a_simulation(tmp_path):
    done, figures = run_bench(tmp_path, "* no cdac here\n.subckt other a b\nc1 a b 1f\n.ends other\n")
    assert done.returncode != 0
    assert "code_error_lsb" not in figures
