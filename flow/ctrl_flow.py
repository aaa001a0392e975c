#!/usr/bin/env python3
"""The controller through the stock OpenROAD flow, with its routing, timing and power figures."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "ctrl_flow"
THREADS = 2
FRAMES = 64
LEAST_ANNOTATED = 0.95
CORNERS = ("slow", "fast")
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_ctrl"


class FlowError(Exception):
    pass


# Report parsing

def route_violations(route_log, drc_report):
    """Violations left by the detailed router: its last count, checked against its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    if re.search(r"^\[ERROR", route_log, re.MULTILINE):
        raise FlowError("the detailed route log has an error")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router counts {count} violations and its DRC report lists {listed}")
    return count


def worst_slacks(sta_output):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    found = {}
    for kind, corner, value in re.findall(r"^(setup|hold)_slack (\w+) = (\S+)$", sta_output, re.MULTILINE):
        key = (kind, corner)
        if key in found:
            raise FlowError(f"{kind} slack at {corner} is printed twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack at {corner} is not a number: {value}") from None
    worst = {}
    for kind in ("setup", "hold"):
        missing = [corner for corner in CORNERS if (kind, corner) not in found]
        if missing:
            raise FlowError(f"no {kind} slack at {', '.join(missing)}")
        values = [found[kind, corner] for corner in CORNERS]
        # OpenSTA prints a huge number when no path is timed
        if any(abs(value) > 1e6 for value in values):
            raise FlowError(f"no timed {kind} path at some corner: {values}")
        worst[kind] = min(values)
    return worst["setup"], worst["hold"]


def total_power_uw(report):
    """Total power from OpenSTA's report_power, in uW."""
    if not re.search(r"Power \(Watts\)", report):
        raise FlowError("the power report has no header in watts")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", report, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError("the power report has no single total line")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise FlowError(f"the power total is not numeric: {totals[0]}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"the power total {total} does not add up")
    return total * 1e6


def annotated_fraction(report):
    """Share of the design's pins whose activity came from the VCD."""
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", report, re.MULTILINE)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", report, re.MULTILINE)
    if len(annotated) != 1 or len(unannotated) != 1:
        raise FlowError("the activity annotation report is missing or garbled")
    total = int(annotated[0]) + int(unannotated[0])
    if total == 0:
        raise FlowError("the activity annotation report counts no pins")
    return int(annotated[0]) / total


# Steps

def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def run_flow(work):
    # A fresh work area every run, so the flow reads the RTL as it is now
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    # A parallel make above us must not hand its job slots to the flow
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    # The final netlist, database and parasitics, without the GDS that "finish" also writes
    final = work / "results" / PLATFORM / DESIGN / "base" / "6_final.v"
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}", str(final)], BUILD / "flow.log", env=env)
    return Path(flow_home) / "platforms" / PLATFORM


def simulate_activity(folder, netlist, cells):
    # The routed netlist is simulated, not the RTL, because a VCD of the RTL names only the
    # ports and leaves OpenSTA to guess the activity of every other net.
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "ctrl_activity_tb.vvp"
    run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), f"-Pctrl_activity_tb.FRAMES={FRAMES}",
         "-o", str(build), str(FLOW / "ctrl_activity_tb.sv"), str(netlist), str(cells)],
        folder / "iverilog.log")
    text = run(["vvp", "-n", str(build)], folder / "vvp.log", cwd=folder)
    codes = re.findall(r"^codes = (\d+)$", text, re.MULTILINE)
    if len(codes) != 1 or int(codes[0]) < FRAMES - 2:
        raise FlowError(f"the activity run converted {codes} codes in {FRAMES} frames")
    vcd = folder / "ctrl_activity.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError("the activity run left no VCD")
    return vcd


def openroad(mode, environment, log):
    env = dict(os.environ, CTRL_MODE=mode, **{key: str(value) for key, value in environment.items()})
    return run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
                str(FLOW / "ctrl_sta.tcl")], log, env=env)


def measure(work, platform):
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    for needed in (results / "6_final.odb", results / "6_final.spef", results / "6_final.v",
                   logs / "5_2_route.log", reports / "5_route_drc.rpt"):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed.name}")
    violations = route_violations((logs / "5_2_route.log").read_text(errors="replace"),
                                  (reports / "5_route_drc.rpt").read_text(errors="replace"))

    libraries = platform / "lib"
    design = {
        "CTRL_ODB": results / "6_final.odb",
        "CTRL_SPEF": results / "6_final.spef",
        "CTRL_SDC": FLOW / "ctrl.sdc",
        "CTRL_SLOW_LIB": libraries / "sg13g2_stdcell_slow_1p08V_125C.lib",
        "CTRL_FAST_LIB": libraries / "sg13g2_stdcell_fast_1p32V_m40C.lib",
        "CTRL_TYPICAL_LIB": libraries / "sg13g2_stdcell_typ_1p20V_25C.lib",
    }
    timing = openroad("timing", design, BUILD / "timing.log")
    setup, hold = worst_slacks(timing)

    vcd = simulate_activity(BUILD / "activity", results / "6_final.v",
                            platform / "verilog" / "sg13g2_stdcell.v")
    power = openroad("power", dict(design, CTRL_VCD=vcd, CTRL_SCOPE="ctrl_activity_tb/dut"),
                     BUILD / "power.log")
    annotated = annotated_fraction(power)
    if annotated < LEAST_ANNOTATED:
        raise FlowError(f"only {annotated:.1%} of the pins have activity from the VCD")
    power_uw = total_power_uw(power)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {power_uw:.3f}")


def main():
    work = BUILD / "orfs"
    platform = run_flow(work)
    measure(work, platform)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)
