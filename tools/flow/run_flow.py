#!/usr/bin/env python3
"""The frovec logic through the stock OpenROAD flow on sky130hd, then its routing and slack figures."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tools.flow import flow_reports  # noqa: E402

CONFIG = ROOT / "tools/flow/config.mk"
STA_SCRIPT = ROOT / "tools/flow/sta.tcl"


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def flow_variables(make, names):
    # The flow's own values, so that config.mk stays the one place they are set
    output = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    if output.returncode != 0:
        fail(f"the flow could not print its variables: {output.stderr.strip()[-400:]}")
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            fail(f"the flow gives no {name}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow/work"
    parser.add_argument("--work", type=Path, default=default_work, help="the flow's WORK_HOME, emptied first")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--report-only", action="store_true", help="time the last routed result again without running the flow")
    arguments = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        fail(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is unset")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    work = arguments.work.resolve()
    make = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={arguments.cores}"]

    # Flow
    start = time.monotonic()
    if not arguments.report_only:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        with open(work / "flow.log", "w") as log:
            status = subprocess.run(make + ["finish"], stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            tail = (work / "flow.log").read_text(errors="replace").splitlines()[-15:]
            fail("the flow stopped:\n" + "\n".join(tail))
    flow_seconds = time.monotonic() - start

    # Timing at each corner, one session each
    folders = flow_variables(make, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE",
                                    "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    sta_logs = {}
    for corner in flow_reports.CORNERS:
        libraries = folders[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            fail(f"{corner.upper()}_LIB_FILES names {len(libraries)} files, the timing session reads one")
        environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBERTY=libraries[0],
                           FLOW_RESULTS=folders["RESULTS_DIR"], FLOW_SDC=folders["SDC_FILE"])
        sta_logs[corner] = work / f"sta_{corner}.log"
        with open(sta_logs[corner], "w") as log:
            status = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(STA_SCRIPT)],
                                    env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            fail(f"the timing session of corner {corner} failed, see {sta_logs[corner]}")

    try:
        figures = flow_reports.figures(Path(folders["REPORTS_DIR"]) / "5_route_drc.rpt",
                                       Path(folders["LOG_DIR"]) / "5_2_route.log", sta_logs)
    except flow_reports.ReportError as error:
        fail(str(error))

    if not arguments.report_only:
        print(f"flow run time: {flow_seconds / 60:.1f} min")
    for name, value in figures.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
