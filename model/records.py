"""cocotb side of the model: sets the parameters, runs each record and reads the results back."""

import json
import os
import time
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer

STIMULUS = {"dc": 0, "sine": 1, "ramp": 2, "list": 3}
CAPTURE = {"none": 0, "codes": 1, "histogram": 2}
READ = {"code": 0, "hits": 1, "weight": 2, "updates": 3, "informative": 4, "true_weight": 5,
        "exact_code": 6, "exact_hits": 7}
WEIGHTS, LEVELS = 0, 1


async def write_table(dut, select, values):
    for index, value in enumerate(values):
        dut.table_select.value = select
        dut.table_index.value = index
        dut.table_value.value = float(value)
        dut.table_write.value = 1
        await Timer(1, "ns")
        dut.table_write.value = 0
        await Timer(1, "ns")


async def read_back(dut, what, count):
    values = []
    dut.read_select.value = READ[what]
    for index in range(count):
        dut.read_index.value = index
        await Timer(1, "ps")
        values.append(float(dut.read_value.value))
    return values


async def set_blocks(dut, params):
    """The blocks' parameters and the simulated weights."""
    dut.offset.value = float(params["offset_lsb"])
    dut.noise_rms.value = float(params["noise_lsb"])
    for k, value in enumerate(params["fit"]):
        getattr(dut, f"fit{k}").value = float(value)
    for k, value in enumerate(params["track"]):
        getattr(dut, f"track{k}").value = float(value)
    await write_table(dut, WEIGHTS, params["weights"])


async def reset(dut, params):
    dut.rst_n.value = 0
    dut.cal_en.value = 0
    dut.selfcal.value = 0
    dut.start.value = 0
    dut.table_write.value = 0
    await set_blocks(dut, params)
    await Timer(1000, "ns")
    dut.rst_n.value = 1
    await Timer(1000, "ns")


async def run_record(dut, record):
    dut.cal_en.value = int(record.get("cal_en", 1))
    dut.selfcal.value = int(record.get("selfcal", 0))
    dut.stimulus.value = STIMULUS[record["stimulus"]]
    dut.centre.value = float(record.get("centre", 0.0))
    dut.amplitude.value = float(record.get("amplitude", 0.0))
    dut.frequency.value = float(record.get("frequency", 0.0))
    dut.phase.value = float(record.get("phase", 0.0))
    dut.frames.value = int(record["frames"])
    dut.capture.value = CAPTURE[record.get("capture", "none")]
    dut.seed.value = int(record["seed"])
    if record["stimulus"] == "list":
        await write_table(dut, LEVELS, record["levels"])
    began = time.perf_counter()
    dut.start.value = 1
    await Timer(10, "ns")
    dut.start.value = 0
    while not int(dut.done.value):
        await RisingEdge(dut.done)
    result = {"name": record["name"], "seconds": round(time.perf_counter() - began, 2)}
    if record.get("capture") == "codes":
        count = min(int(record["frames"]), 65536)
        result["codes"] = [int(v) for v in await read_back(dut, "code", count)]
        result["exact_codes"] = [int(v) for v in await read_back(dut, "exact_code", count)]
    elif record.get("capture") == "histogram":
        result["hits"] = [int(v) for v in await read_back(dut, "hits", 1024)]
        result["exact_hits"] = [int(v) for v in await read_back(dut, "exact_hits", 1024)]
    result["weights"] = await read_back(dut, "weight", 14)
    result["updates"] = [int(v) for v in await read_back(dut, "updates", 14)]
    result["informative"] = [int(v) for v in await read_back(dut, "informative", 14)]
    print(f"record {record['name']}: {record['frames']} conversions in {result['seconds']} s", flush=True)
    return result


@cocotb.test()
async def records(dut):
    job = json.loads(Path(os.environ["MODEL_JOB"]).read_text())
    results = []
    for run in job["runs"]:
        await reset(dut, run["params"])
        outcome = {"name": run["name"], "records": []}
        for record in run["records"]:
            outcome["records"].append(await run_record(dut, record))
        outcome["true_weights"] = await read_back(dut, "true_weight", 14)
        results.append(outcome)
    Path(os.environ["MODEL_RESULT"]).write_text(json.dumps(results))
