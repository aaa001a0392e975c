"""Builds the model under Verilator and runs a job of records through cocotb."""

import json
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", *(ROOT / "model" / name for name in
           ("sampler_model.sv", "array_model.sv", "comparator_model.sv", "adc_model.sv"))]


def build(folder, rtl=None):
    """Verilates the model; rtl replaces the controller's source (a patched copy in a fault run)."""
    sources = [Path(rtl) if rtl else SOURCES[0], *SOURCES[1:]]
    runner = get_runner("verilator")
    runner.build(
        sources=sources,
        includes=[ROOT / "rtl"],
        hdl_toplevel="adc_model",
        build_dir=Path(folder),
        build_args=["--timing", "-Wno-fatal", "-O3"],
        timescale=("1ns", "1ps"),
        log_file=Path(folder) / "build.log",
    )
    return runner


def run(runner, folder, job):
    folder = Path(folder)
    (folder / "job.json").write_text(json.dumps(job))
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    runner.test(
        test_module="records",
        hdl_toplevel="adc_model",
        test_dir=ROOT / "model",
        build_dir=folder,
        extra_env={"MODEL_JOB": str(folder / "job.json"), "MODEL_RESULT": str(result),
                   "PYTHONPATH": str(ROOT / "model") + os.pathsep + os.environ.get("PYTHONPATH", "")},
        log_file=folder / "records.log",
        results_xml=str(folder / "results.xml"),
    )
    if not result.is_file():
        sys.stdout.write((folder / "records.log").read_text()[-3000:])
        raise SystemExit(f"the model wrote no results; see {folder}/records.log")
    return json.loads(result.read_text())
