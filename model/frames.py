"""The model's DAC word and comparator output at every clock after reset, as a transistor run shows them."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
import simulate  # noqa: E402

# The clock rises 156.25 ns before it falls, and the controller moves the DAC on the falling edge.
READ_AFTER_RISE = 100
# rst_n lifts after a falling edge, three quarters of a period after the rising one, as on the bench.
RELEASE_AFTER_RISE = 234.375


def run(folder, found, level_lsb, clocks, cal_en=0, selfcal=0):
    """[(samp_top, dac, comp)] read after each of the first clocks rising edges after reset, for a DC
    input in LSB, with cal_en and selfcal held from before reset as a bench ties them."""
    folder = Path(folder)
    simulate.build(folder / "verilator")
    job = {"params": dict(found, noise_lsb=0.0), "level_lsb": float(level_lsb), "clocks": int(clocks),
           "cal_en": int(cal_en), "selfcal": int(selfcal)}
    (folder / "frames.json").write_text(json.dumps(job))
    result = folder / "frames_result.json"
    result.unlink(missing_ok=True)
    simulate.TopLevelVerilator().test(
        test_module="frames",
        hdl_toplevel="adc_model",
        hdl_toplevel_lang="verilog",
        test_dir=folder,
        build_dir=folder / "verilator",
        extra_env={"MODEL_FRAMES": str(folder / "frames.json"), "MODEL_FRAMES_RESULT": str(result)},
        log_file=folder / "frames.log",
        results_xml=str(folder / "frames_results.xml"),
    )
    if not result.is_file():
        raise SystemExit(f"the model wrote no frames; see {folder}/frames.log")
    return [tuple(entry) for entry in json.loads(result.read_text())]


@cocotb.test()
async def clock_by_clock(dut):
    job = json.loads(Path(os.environ["MODEL_FRAMES"]).read_text())
    params = job["params"]

    # parameters and stimulus
    dut.rst_n.value = 1
    dut.cal_en.value = 0
    dut.selfcal.value = 0
    dut.start.value = 0
    dut.table_write.value = 0
    dut.capture.value = records.CAPTURE["none"]
    dut.frames.value = 1
    dut.stimulus.value = records.STIMULUS["dc"]
    dut.centre.value = job["level_lsb"]
    for name in ("amplitude", "frequency", "phase"):
        getattr(dut, name).value = 0.0
    dut.seed.value = 1
    await records.set_blocks(dut, params)
    dut.start.value = 1
    await Timer(10, "ns")
    dut.start.value = 0

    # A falling rst_n resets the controller. Until then it runs from the zeros that Verilator
    # starts every flop with, weights included.
    dut.rst_n.value = 0
    dut.cal_en.value = job["cal_en"]
    dut.selfcal.value = job["selfcal"]
    await Timer(1000, "ns")
    await RisingEdge(dut.clk)
    await Timer(RELEASE_AFTER_RISE, "ns")
    dut.rst_n.value = 1

    readings = []
    for _ in range(job["clocks"]):
        await RisingEdge(dut.clk)
        await Timer(READ_AFTER_RISE, "ns")
        readings.append([int(dut.samp_top.value), int(dut.dac.value), int(dut.comp.value)])
    Path(os.environ["MODEL_FRAMES_RESULT"]).write_text(json.dumps(readings))
