"""conv_dc's controller instance against the d_cosim wrapper, and its frame timing."""

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import conv_dc  # noqa: E402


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
