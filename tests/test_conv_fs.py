"""conv_fs's inputs, ideal codes, code error and stress readings."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import conv_cal  # noqa: E402
import conv_dc  # noqa: E402
import conv_fs  # noqa: E402

PERIOD = conv_dc.PERIOD
DESIGN = ["sampler", "dacdrv", "dacdrv_enable"]


def design_text(leaves=DESIGN):
    return "".join((ROOT / "design" / f"{name}.sp").read_text() for name in leaves) \
        + conv_dc.parent_text(ROOT / "design" / "sar_afe.sp")


# Inputs and ideal codes

def test_ideal_codes_known_answer():
    assert conv_fs.ideal_code(0.97, 1.0) == pytest.approx(1008.64)
    assert conv_fs.ideal_code(-0.97, 1.0) == pytest.approx(15.36)
    assert conv_fs.ideal_code(0.0, 1.0) == pytest.approx(512.0)
    assert conv_fs.ideal_code(0.25, 0.5) == pytest.approx(768.0)


def test_schedule_covers_both_ends_at_every_common_mode():
    frames = conv_fs.FRAMES
    assert len(frames) <= 7 and frames[0] == (0.0, 0.5)
    measured = frames[1:]
    assert sorted(measured) == sorted((sign * 0.97, cm) for sign in (-1, 1) for cm in (0.45, 0.5, 0.55))
    # every step after the first is nearly full scale, and they alternate in direction
    steps = [after[0] - before[0] for before, after in zip(measured, measured[1:])]
    assert all(abs(abs(step) - 1.94) < 1e-9 for step in steps)
    assert all(a * b < 0 for a, b in zip(steps, steps[1:]))
    # each common mode is reached once by a step down and once by a step up
    for cm in (0.45, 0.5, 0.55):
        directions = {np.sign(frames[k][0] - frames[k - 1][0]) for k in range(1, len(frames)) if frames[k][1] == cm}
        assert directions == {-1.0, 1.0}


def test_side_levels_known_answer():
    vinp, vinn = conv_fs.side_levels([(0.0, 0.5), (-0.97, 0.45), (0.97, 0.55)])
    assert vinp == pytest.approx([0.5, -0.035, 1.035])
    assert vinn == pytest.approx([0.5, 0.935, 0.065])


def pwl_level(text, moment):
    values = [float(word) for word in text.split()]
    return float(np.interp(moment, values[0::2], values[1::2]))


def test_input_sources_land_on_each_side_level():
    input_p, input_n = conv_fs.input_sources()
    vinp, vinn = conv_fs.side_levels()
    for frame in range(len(conv_fs.FRAMES)):
        held = conv_dc.sample_time(frame)
        assert pwl_level(input_p, held) == pytest.approx(vinp[frame], abs=1e-6)
        assert pwl_level(input_n, held) == pytest.approx(vinn[frame], abs=1e-6)
        assert pwl_level(input_p, held) - pwl_level(input_n, held) == pytest.approx(conv_fs.FRAMES[frame][0], abs=1e-6)


# Code error

def test_largest_error_either_order():
    codes, ideals = [15, 1010, 512], [15.36, 1008.64, 512.0]
    assert conv_fs.largest_error(codes, ideals) == (pytest.approx(1.36), 1)
    assert conv_fs.largest_error(codes[::-1], ideals[::-1]) == (pytest.approx(1.36), 1)
    assert conv_fs.largest_error([13, 1008], [15.36, 1008.64]) == (pytest.approx(2.36), 0)
    assert conv_fs.largest_error([1008, 13], [1008.64, 15.36]) == (pytest.approx(2.36), 1)


def test_largest_error_refuses_garbled_codes():
    with pytest.raises(ValueError):
        conv_fs.largest_error([15], [15.36, 1008.64])
    with pytest.raises(ValueError):
        conv_fs.largest_error([], [])
    with pytest.raises(ValueError):
        conv_fs.largest_error([1024], [1008.64])
    with pytest.raises(ValueError):
        conv_fs.largest_error([15.5], [15.36])
    with pytest.raises(ValueError):
        conv_fs.largest_error([15], [float("nan")])


# Devices and frames

def test_every_family_is_watched():
    devices = conv_fs.devices_of(design_text())
    names = {name for name, _, _ in devices}
    assert {conv_fs.family(name, model) for name, model, _ in devices} >= conv_fs.FAMILIES
    assert {name for name, _, _ in conv_cal.devices_of(design_text())} <= names
    assert "xafe.xdrv_enable.xenb_int_p" in names and "xafe.xdrv_enable.xen_delay_n" in names
    assert "xafe.xdrv0.xbit_delay_n" in names and "xafe.xsampler.xtop_short" in names
    assert not any(".xcomp." in name for name in names)
    enable = dict((name, nodes) for name, _, nodes in devices)["xafe.xdrv_enable.xenb_int_p"]
    assert enable[:2] == ["xafe.enb_int", "xafe.xdrv_enable.on"]


def test_families_of_the_breakdown():
    assert conv_fs.family("xafe.xdrv_enable.xon_p") == "driver enable"
    assert conv_fs.family("xafe.xdrv13.xon_pe") == "driver output"
    assert conv_fs.family("xafe.xdrv13.xbit_delay_n") == "driver logic"
    assert conv_fs.family("xafe.xsampler.xtop_n") == "top_switch"
    assert conv_fs.family("xafe.xsampler.xside_n.xs0") == "switch"
    assert conv_fs.family("xafe.xsampler.xside_n.xs0", "sg13_hv_nmos") == "thick oxide"


def test_a_missing_block_fails():
    with pytest.raises(ValueError, match="driver enable"):
        conv_fs.devices_of(design_text(["sampler", "dacdrv"]))
    with pytest.raises(ValueError):
        conv_fs.devices_of(design_text(["sampler", "dacdrv_enable"]))


def test_frame_of_a_moment():
    assert conv_fs.frame_of(0.0) == 0
    assert conv_fs.frame_of(conv_dc.sample_time(3)) == 3
    assert conv_fs.frame_of(conv_fs.frame_start(4) + 1e-9) == 4
    assert conv_fs.frame_of(conv_fs.frame_start(4) - 1e-9) == 3


# A run written as ngspice writes it

# frame 0 is 3 LSB off and must not count
CODES = [509, 15, 1009, 13, 1008, 16, 1008]
DEVICES = [
    ("xafe.xsampler.xs_n", "sg13_lv_nmos", ["first", "second", "0", "0"]),
    ("xafe.xdrv3.xop_ne", "sg13_lv_nmos", ["third", "second", "0", "0"]),
    ("xafe.xsampler.xtop_off_hv", "sg13_hv_nmos", ["fourth", "second", "0", "0"]),
]
SPIKE = conv_dc.sample_time(4) + 2 * PERIOD


def write_run(path, devices=DEVICES, codes=CODES, vdd=1.2, skip=None):
    frames = len(codes)
    stop = conv_fs.stop_time()
    edges = []
    for frame in range(frames + 1):
        edges += [conv_dc.sample_time(frame), conv_fs.frame_start(frame), conv_dc.code_time(frame),
                  conv_dc.code_time(frame) + PERIOD]
    time = np.union1d(np.linspace(0.0, stop, 500), [edge + offset for edge in edges for offset in (-1e-10, 1e-10)] + [SPIKE])
    time = time[(time >= 0) & (time <= stop)]

    tracking = np.ones_like(time, dtype=bool)
    valid = np.zeros_like(time, dtype=bool)
    code = np.zeros_like(time, dtype=int)
    for frame in range(frames):
        tracking &= ~((time >= conv_dc.sample_time(frame)) & (time < conv_fs.frame_start(frame + 1)))
        valid |= (time >= conv_dc.code_time(frame)) & (time < conv_dc.code_time(frame) + PERIOD)
        code[time >= conv_dc.code_time(frame)] = codes[frame]
    waves = {"samp_top": vdd * tracking, "valid": vdd * valid, "code_held": 0 * time,
             "xafe.top_p": 0.6 + 0 * time, "xafe.top_n": 0.4 + 0 * time}
    waves.update({f"code{k}": vdd * (code >> k & 1) for k in range(10)})
    waves["first"] = np.full_like(time, 1.0)
    waves["second"] = np.zeros_like(time)
    waves["third"] = np.where(np.abs(time - SPIKE) < 0.5e-10, 1.5, 0.2)
    waves["fourth"] = np.full_like(time, 2.0)
    names = [name for name in waves if name != skip]
    rows = np.column_stack([time] + [waves[name] for name in names])
    header = " time " + " ".join(f"v({name})" for name in names)
    np.savetxt(path, rows, fmt="%.9e", header=header, comments="")


def test_report_of_a_run(tmp_path):
    path = tmp_path / "conv_fs.txt"
    write_run(path)
    for devices in (DEVICES, DEVICES[::-1]):
        lines = conv_fs.report(path, devices, 1.2, 1.0)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", "\n".join(lines), re.M))
        # 13 against 15.36 in frame 3 is the worst
        assert float(figures["full_scale_error_lsb"]) == pytest.approx(2.36)
        assert "* worst code error in frame 3 (-0.97 V at 0.45 V)" in lines
        assert float(figures["stress_max_v"]) == pytest.approx(1.5)
        assert float(figures["stress_driver_output_v"]) == pytest.approx(1.5)
        assert float(figures["stress_buffer_v"]) == pytest.approx(1.0)
        # a thick-oxide device has its own figure and stays out of the worst pair
        assert float(figures["stress_thick_oxide_v"]) == pytest.approx(2.0)
        worst = next(line for line in lines if line.startswith("* worst pair: "))
        assert "xafe.xdrv3.xop_ne" in worst and "drain third to gate second" in worst
        assert "frame 4 (+0.97 V at 0.45 V)" in worst
        assert any(line.startswith("frame 2  input +0.970 V at 0.50 V  code 1009  ideal 1008.64") for line in lines)


def test_missing_or_garbled_results_fail(tmp_path):
    path = tmp_path / "conv_fs.txt"
    with pytest.raises(ValueError):
        conv_fs.report(path, DEVICES, 1.2, 1.0)
    write_run(path, skip="third")
    with pytest.raises(ValueError):
        conv_fs.report(path, DEVICES, 1.2, 1.0)
    write_run(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200] + [lines[200][:40]] + lines[201:]) + "\n")
    with pytest.raises(ValueError):
        conv_fs.report(path, DEVICES, 1.2, 1.0)
    path.write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(ValueError):
        conv_fs.report(path, DEVICES, 1.2, 1.0)


def test_a_code_out_of_place_fails(tmp_path):
    path = tmp_path / "conv_fs.txt"
    write_run(path, codes=CODES[:-1])
    with pytest.raises(ValueError):
        conv_fs.report(path, DEVICES, 1.2, 1.0)
