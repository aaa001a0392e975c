"""conv_start's first-code figure, gate drives and report on waveforms with a known answer."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import conv_dc  # noqa: E402
import conv_start  # noqa: E402

VDD = 1.2
VREF = 1.0
PERIOD = conv_start.PERIOD


def test_difference_of_the_first_two_codes():
    assert conv_start.first_code_difference([513, 665]) == 152
    assert conv_start.first_code_difference([665, 513]) == 152
    assert conv_start.first_code_difference([666, 666, 12]) == 0


@pytest.mark.parametrize("codes", [[], [513], [513.5, 665], [1024, 665], [-1, 665], ["x", 665], [None, 665]])
def test_missing_or_garbled_codes_fail(codes):
    with pytest.raises((ValueError, TypeError)):
        conv_start.first_code_difference(codes)


def test_gate_drive_takes_the_lower_side_in_both_orders():
    time = np.array([0.0, 1.0, 2.0])
    data = {"gp": np.array([1.5, 1.7, 1.9]), "p": np.full(3, 0.5),
            "gn": np.array([1.0, 1.1, 1.2]), "n": np.full(3, 0.3)}
    assert conv_start.gate_drive(time, data, [("gp", "p")], [1.0]) == pytest.approx([1.2])
    assert conv_start.gate_drive(time, data, [("gp", "p"), ("gn", "n")], [1.0]) == pytest.approx([0.8])
    assert conv_start.gate_drive(time, data, [("gn", "n"), ("gp", "p")], [1.0]) == pytest.approx([0.8])
    # a gate below its source reads negative
    assert conv_start.gate_drive(time, data, [("n", "gp")], [0.0]) == pytest.approx([-1.2])
    with pytest.raises(ValueError):
        conv_start.gate_drive(time, data, [], [1.0])
    with pytest.raises(KeyError):
        conv_start.gate_drive(time, data, [("gate", "p")], [1.0])


def write_run(path, codes, top_cm=(0.50, 0.49), gate_above=(1.1, 0.2), top_above=(1.0, -0.1)):
    """A wrdata file of the bench's nodes, with frame k's sample and code where the controller puts them."""
    first = conv_start.FIRST_EDGE
    stop = conv_dc.code_time(len(codes) - 1, first) + 2 * PERIOD
    samples = [conv_dc.sample_time(k, first) for k in range(len(codes))]
    ready = [conv_dc.code_time(k, first) for k in range(len(codes))]
    time = np.union1d(np.linspace(0.0, stop, 4001),
                      [t + d for t in samples + ready for d in (-1e-9, 1e-9, PERIOD - 1e-9, PERIOD + 1e-9)])

    def frame_value(values):
        found = np.full_like(time, values[0], dtype=float)
        for k in range(1, len(values)):
            found[time > (samples[k - 1] + samples[k]) / 2] = values[k]
        return found

    data = {node: np.zeros_like(time) for node in conv_start.NODES}
    data["samp_top"] = VDD * np.any([(time > t - 5.5 * PERIOD) & (time < t) for t in samples], axis=0)
    data["valid"] = VDD * np.any([(time > t) & (time < t + PERIOD) for t in ready], axis=0)
    word = np.zeros_like(time, dtype=int)
    for t, code in zip(ready, codes):
        word[time > t] = code
    for k in range(10):
        data[f"code{k}"] = VDD * ((word >> k) & 1)
    data["xafe.top_p"] = frame_value([cm + 0.1 for cm in top_cm])
    data["xafe.top_n"] = frame_value([cm - 0.1 for cm in top_cm])
    data["vinp"], data["vinn"] = np.full_like(time, 0.65), np.full_like(time, 0.35)
    data["xafe.xsampler.gate_p"] = 0.65 + frame_value(gate_above) + 0.3
    data["xafe.xsampler.gate_n"] = 0.35 + frame_value(gate_above)
    data["xafe.xsampler.vcm"] = np.full_like(time, 0.5)
    data["xafe.xsampler.top_gate"] = 0.5 + frame_value(top_above)
    header = "time " + " ".join(f"v({node})" for node in conv_start.NODES)
    rows = np.column_stack([time] + [data[node] for node in conv_start.NODES])
    np.savetxt(path, rows, header=header, comments="")


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


def test_report_known_run(tmp_path):
    write_run(tmp_path / "run.txt", [513, 665])
    found = figures(conv_start.report(tmp_path / "run.txt", VDD, VREF))
    assert found["first_frame_diff_lsb"] == "152"
    assert (found["code_frame0"], found["code_frame1"]) == ("513", "665")
    assert float(found["input_gate_drive_frame0_v"]) == pytest.approx(1.1, abs=1e-3)
    assert float(found["input_gate_drive_frame1_v"]) == pytest.approx(0.2, abs=1e-3)
    assert float(found["top_gate_drive_frame1_v"]) == pytest.approx(-0.1, abs=1e-3)
    assert float(found["top_cm_error_frame0_mv"]) == pytest.approx(0.0, abs=0.01)
    assert float(found["top_cm_error_frame1_mv"]) == pytest.approx(-10.0, abs=0.01)


def test_report_refuses_missing_or_garbled_runs(tmp_path):
    with pytest.raises(ValueError):
        conv_start.report(tmp_path / "none.txt", VDD, VREF)
    write_run(tmp_path / "run.txt", [513, 665])
    lines = (tmp_path / "run.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join([lines[0].replace("v(valid)", "v(other)")] + lines[1:]) + "\n")
    with pytest.raises(ValueError):
        conv_start.report(tmp_path / "short.txt", VDD, VREF)
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:100] + ["1e-5 nan"] + lines[100:]) + "\n")
    with pytest.raises(ValueError):
        conv_start.report(tmp_path / "garbled.txt", VDD, VREF)


def test_deck_ramps_slowly_and_resets_from_the_start():
    # the clock falls first, rst_n rises one clock after the 64-clock ramp, and rising edge 0
    # of frame 0 is the second rising edge (k + 1/2 periods) after it
    assert conv_start.RELEASE / PERIOD == pytest.approx(65.25)
    assert conv_start.FIRST_EDGE == pytest.approx(66.5)
    text = conv_start.converter_deck("header.spice", "cells.spice")
    assert "vclk clk_source 0 pulse({vdd} 0 0 1n" in text
    assert "20000n {vdd*1}" in text and "20000n {vref*1}" in text and "19950n {vdd*0.9975}" in text
    assert "vrst rst_source 0 pwl(0 0 2.0391e-05 0 2.0392e-05 {vdd})" in text
