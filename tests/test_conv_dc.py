"""conv_dc's controller instance against the d_cosim wrapper, and its frame timing."""

import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import conv_dc  # noqa: E402
from measure import waveform  # noqa: E402


def vector_nodes(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_controller_vectors_match_the_wrapper():
    wrapper = (ROOT / "rtl" / "sar_ctrl_cosim.sv").read_text()
    inputs = int(re.search(r"input\s+logic\s+\[(\d+):0\]\s+stimulus", wrapper).group(1)) + 1
    outputs = int(re.search(r"output\s+logic\s+\[(\d+):0\]\s+response", wrapper).group(1)) + 1
    # the response as the wrapper packs it, most significant first
    packed = re.search(r"assign response = \{([^}]*)\};", wrapper).group(1).replace(" ", "").split(",")
    assert packed == ["samp", "samp_top", "comp_clk", "drv_en", "dac", "valid", "code_held", "code"]

    line = next(text for text in conv_dc.cosim_controller() if text.startswith("actrl "))
    stimulus, response = vector_nodes(line)
    assert len(stimulus) == inputs == 5
    assert len(response) == outputs == 30
    assert stimulus == ["clk_d", "rst_d", "cal_d", "selfcal_d", "comp_d"]
    assert response[:4] == ["samp_d", "samp_top_d", "comp_clk_d", "drv_en_d"]
    assert response[4:18] == [f"dac{k}_d" for k in range(13, -1, -1)]
    assert response[18:20] == ["valid_d", "code_held_d"]
    assert response[20:] == [f"code{k}_d" for k in range(9, -1, -1)]


def test_modes_are_held_low_unless_named():
    text = conv_dc.deck("header.spice", "cells.spice", "0 0", "0 0", [], [], clock=False)
    assert "vcal cal_source 0 0\n" in text and "vselfcal selfcal_source 0 0\n" in text
    text = conv_dc.deck("header.spice", "cells.spice", "0 0", "0 0", [], [], clock=False, modes={"selfcal": "1.2"})
    assert "vcal cal_source 0 0\n" in text and "vselfcal selfcal_source 0 1.2\n" in text


def test_frame_timing_after_the_reset_synchronizer():
    # rst_n lifts between the rising edges at 2 and 3 periods; two flops put rising edge 0 at 4
    assert conv_dc.RESET_RELEASE / conv_dc.PERIOD == 2.75
    assert conv_dc.edge(0, 0) == 4 * conv_dc.PERIOD
    assert conv_dc.sample_time(1) == (4 + 5 + 32) * conv_dc.PERIOD
    assert conv_dc.code_time(0) == (4 + 15 + 32) * conv_dc.PERIOD


def test_stale_or_missing_library_is_refused(tmp_path, monkeypatch):
    source = tmp_path / "sar_ctrl.sv"
    library = tmp_path / "controller_library.so"
    monkeypatch.setattr(conv_dc, "COSIM_SOURCES", [source])
    monkeypatch.setattr(conv_dc, "COSIM", library)
    source.write_text("module m; endmodule\n")
    with pytest.raises(SystemExit):
        conv_dc.link_controller(tmp_path)
    library.write_text("")
    os.utime(source, (library.stat().st_mtime + 10,) * 2)
    with pytest.raises(SystemExit):
        conv_dc.link_controller(tmp_path)
    os.utime(source, (library.stat().st_mtime - 10,) * 2)
    conv_dc.link_controller(tmp_path)
    assert (tmp_path / "controller.so").resolve() == library


def test_analog_top_pins_and_meters():
    text = (ROOT / "design" / "sar_afe.sp").read_text()
    header = re.search(r"^\.subckt sar_afe ((?:.*\n\+.*)|.*)$", text, re.M).group(1)
    ports = header.replace("\n+", " ").split()
    assert len(ports) == len(conv_dc.AFE_NODES)
    supplies = [port for port in ports if port.startswith(("vdd", "vref"))]
    assert sorted(supplies) == sorted(conv_dc.SUPPLY_PINS)
    # the deck joins each supply pin to the net of the same name, which its meter feeds
    assert all(dict(zip(ports, conv_dc.AFE_NODES))[pin] == pin for pin in supplies)
    deck = conv_dc.deck("header.spice", "cells.spice", "0 0", "0 0", [], [], clock=False)
    for pin, rail in conv_dc.SUPPLY_PINS.items():
        assert f"vmeter_{pin} {pin} {rail} 0\n" in deck
    # every pin belongs to exactly one block
    assert sorted(pin for pins in conv_dc.BLOCKS.values() for pin in pins) == sorted(conv_dc.SUPPLY_PINS)


def metered(currents, time):
    """Meter currents as ngspice gives them: a block that draws shows a negative branch current."""
    return {pin: np.full_like(time, -amps) for pin, amps in currents.items()}


def test_block_power_known_answer_in_both_orders():
    time = np.linspace(0, 1e-6, 11)
    currents = {"vdd_sampler": 1e-6, "vdd_drivers": 0.5e-6, "vdd_preamp": 3e-6, "vdd_latch": 0.25e-6,
                "vref_drivers": 2e-6, "vref_vcm": 4e-6}
    blocks = conv_dc.block_power(time, metered(currents, time), {"vdd": 1.2, "vref": 1.0}, 0, 1e-6)
    assert blocks["preamp"] == pytest.approx(3.6e-6)
    assert blocks["drivers"] == pytest.approx(0.6e-6 + 2e-6)
    assert blocks["vcm"] == pytest.approx(4e-6)
    currents["vdd_preamp"], currents["vref_vcm"] = currents["vref_vcm"], currents["vdd_preamp"]
    blocks = conv_dc.block_power(time, metered(currents, time), {"vdd": 1.2, "vref": 1.0}, 0, 1e-6)
    assert blocks["preamp"] == pytest.approx(4.8e-6) and blocks["vcm"] == pytest.approx(3e-6)


def test_block_power_needs_every_pin():
    time = np.linspace(0, 1e-6, 11)
    data = metered({pin: 1e-6 for pin in conv_dc.SUPPLY_PINS}, time)
    del data["vdd_latch"]
    with pytest.raises(KeyError):
        conv_dc.block_power(time, data, {"vdd": 1.2, "vref": 1.0}, 0, 1e-6)


def test_blocks_must_add_up_to_the_supplies():
    conv_dc.check_sum({"a": 2e-6, "b": 3e-6}, 5e-6)
    with pytest.raises(ValueError):
        conv_dc.check_sum({"a": 2e-6, "b": 3e-6}, 10e-6)
    with pytest.raises(ValueError):
        conv_dc.check_sum({"a": 2e-6}, 5e-6)


def test_static_power_skips_the_strobes():
    time = np.linspace(0, 2e-6, 20001)
    strobes = [0.5e-6, 1.0e-6, 1.5e-6]
    # 2 uA at rest and 100 uA for 20 ns after every strobe, from 1.0 V
    drawn = np.full_like(time, 2e-6)
    for strobe in strobes:
        drawn[(time >= strobe) & (time < strobe + 20e-9)] = 100e-6
    pairs = [(1.0, -drawn)]
    assert conv_dc.static_power(time, pairs, strobes, 0.2e-6, 1.8e-6) == pytest.approx(2e-6, rel=1e-3)
    assert waveform.average_power(time, pairs, 0.2e-6, 1.8e-6) > 4e-6
    # only strobes inside the window count
    drawn[(time > 1.4e-6) & (time < 1.5e-6)] = 8e-6
    assert conv_dc.static_power(time, [(1.0, -drawn)], strobes, 0.2e-6, 1.2e-6) == pytest.approx(2e-6, rel=1e-3)
    assert conv_dc.static_power(time, [(1.0, -drawn)], strobes, 0.2e-6, 1.8e-6) == pytest.approx(4e-6, rel=1e-3)
    with pytest.raises(ValueError):
        conv_dc.static_power(time, pairs, strobes, 1.6e-6, 1.8e-6)


def test_power_up_is_one_straight_ramp_in_pieces():
    points = conv_dc.power_up("vdd").split()
    times = [float(word.rstrip("n")) for word in points[0::2]]
    levels = [float(word.strip("{}").split("*")[1]) for word in points[1::2]]
    assert times[0] == 0 and times[-1] == 100 and levels[0] == 0 and levels[-1] == 1
    assert all(b - a == 5 for a, b in zip(times, times[1:]))
    assert levels == pytest.approx([time / 100 for time in times])
    assert points[1] == "{vdd*0}" and points[15] == "{vdd*0.35}"


def frames_of(codes, vdd=1.2, held_frame=None):
    """samp_top, valid and the code lines of a run as the controller drives them."""
    frames = len(codes)
    edges = [edge + offset for frame in range(frames) for edge in (conv_dc.sample_time(frame), conv_dc.code_time(frame),
             conv_dc.code_time(frame) + conv_dc.PERIOD) for offset in (-1e-10, 1e-10)]
    time = np.union1d(np.linspace(0.0, conv_dc.code_time(frames - 1) + 2 * conv_dc.PERIOD, 400), edges)
    tracking = np.ones_like(time, dtype=bool)
    valid = np.zeros_like(time, dtype=bool)
    code = np.zeros_like(time, dtype=int)
    held = np.zeros_like(time)
    for frame in range(frames):
        tracking &= ~((time >= conv_dc.sample_time(frame)) & (time < conv_dc.sample_time(frame) + 20 * conv_dc.PERIOD))
        window = (time >= conv_dc.code_time(frame)) & (time < conv_dc.code_time(frame) + conv_dc.PERIOD)
        valid |= window
        code[time >= conv_dc.code_time(frame)] = codes[frame]
        if frame == held_frame:
            held[window] = vdd
    data = {"samp_top": vdd * tracking, "valid": vdd * valid, "code_held": held}
    data.update({f"code{k}": vdd * (code >> k & 1) for k in range(10)})
    return time, data


def test_codes_of_every_frame_known_answer():
    codes = [512, 51, 1020, 3]
    time, data = frames_of(codes)
    found, held = conv_dc.read_codes(time, data, len(codes), 1.2)
    assert found == codes
    assert list(held) == pytest.approx([conv_dc.sample_time(frame) for frame in range(len(codes))], abs=2e-10)


def test_a_held_code_or_a_missing_frame_fails():
    time, data = frames_of([512, 51, 1020], held_frame=1)
    with pytest.raises(ValueError, match="code_held"):
        conv_dc.read_codes(time, data, 3, 1.2)
    time, data = frames_of([512, 51, 1020])
    with pytest.raises(ValueError, match="samp_top"):
        conv_dc.read_codes(time, data, 4, 1.2)
    data["valid"] = 0 * time
    with pytest.raises(ValueError, match="valid"):
        conv_dc.read_codes(time, data, 3, 1.2)
