"""Builds the model under Verilator and runs a job of records through cocotb."""

import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from cocotb_tools.runner import Verilator

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", *(ROOT / "model" / name for name in
           ("sampler_model.sv", "array_model.sv", "comparator_model.sv", "adc_model.sv"))]


CONTROL = ROOT / "model" / "adc_model.vlt"

# cocotb hands our sys.path to the simulator, which imports the records module from it.
sys.path.insert(0, str(ROOT / "model"))


class TopLevelVerilator(Verilator):
    """cocotb's Verilator runner with only the top level public.

    The stock runner makes every signal public, which keeps Verilator from optimising the
    controller and halves the model's speed. cocotb only touches the top level's ports.
    """

    def _build_command(self):
        commands = super()._build_command()
        verilate = [arg for arg in commands[0] if arg != "--public-flat-rw"]
        first_source = verilate.index(str(SOURCES[1]))
        commands[0] = verilate[:first_source] + [str(CONTROL)] + verilate[first_source:]
        return commands


def build(folder):
    # Verilator's makefile compiles the model at -Os unless told otherwise; -O2 runs it about a
    # third faster.
    os.environ["OPT_FAST"] = "-O2"
    runner = TopLevelVerilator()
    runner.build(
        sources=SOURCES,
        includes=[ROOT / "rtl"],
        hdl_toplevel="adc_model",
        build_dir=Path(folder),
        build_args=["--timing", "-Wno-fatal", "-O3"],
        timescale=("1ns", "1ps"),
        log_file=Path(folder) / "build.log",
    )


def run(built, folder, job):
    """Runs a job's records with the model built in the folder built, and returns their results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "job.json").write_text(json.dumps(job))
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    TopLevelVerilator().test(
        test_module="records",
        hdl_toplevel="adc_model",
        hdl_toplevel_lang="verilog",
        test_dir=folder,
        build_dir=Path(built),
        extra_env={"MODEL_JOB": str(folder / "job.json"), "MODEL_RESULT": str(result)},
        log_file=folder / "records.log",
        results_xml=str(folder / "results.xml"),
    )
    if not result.is_file():
        sys.stdout.write((folder / "records.log").read_text()[-3000:])
        raise SystemExit(f"the model wrote no results; see {folder}/records.log")
    return json.loads(result.read_text())


def run_each(built, folder, runs, workers):
    """Runs every run of a list in a process of its own, at most workers at once."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run, built, Path(folder) / entry["name"], {"runs": [entry]}) for entry in runs]
        return [outcome for job in jobs for outcome in job.result()]


def convert(folder, found, levels_lsb):
    """Codes of the model for a list of inputs, one conversion each, weights at reset and no noise."""
    if len(levels_lsb) > 16:
        raise ValueError("the model's input list holds 16 levels")
    build(Path(folder) / "verilator")
    padded = list(levels_lsb) + [0.0] * (16 - len(levels_lsb))
    entry = {"name": "levels", "params": dict(found, noise_lsb=0.0),
             "records": [{"name": "levels", "stimulus": "list", "levels": padded, "frames": len(levels_lsb),
                          "capture": "codes", "cal_en": 0, "seed": 1}]}
    outcome = run(Path(folder) / "verilator", Path(folder) / "levels", {"runs": [entry]})
    return outcome[0]["records"][0]["codes"]
