#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BUILD = Path("build/flow")
CONFIG = Path("flow/config.mk")
SDC = Path("flow/constraint.sdc")
TIMING_SCRIPT = Path("benches/flow_timing.tcl")
STAGE = "sky130hd/inuslope_ctrl/base"
FLOW_MINUTES = 15
TIMING_MINUTES = 5
MAX_CORES = 4

# Each corner is timed alone, with its Liberty and its extreme of the kit's RC rules.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def worst_slack(report):
    """Worst slack of an OpenSTA report_checks report, in its own unit."""
    slacks = []
    for line in report.splitlines():
        if "slack" not in line:
            continue
        found = re.fullmatch(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not found:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        value = float(found.group(1))
        if (found.group(2) == "MET") != (value >= 0) and value != 0:
            raise FlowError(f"slack sign disagrees with its verdict: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise FlowError("no timed path in the report")
    return min(slacks)


def drc_violations(report, route_log):
    """Violations of the detailed router's DRC report, checked against its log."""
    counted = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if report.strip() and counted == 0:
        raise FlowError("the DRC report holds no violation entry but is not empty")
    totals = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not totals:
        raise FlowError("the route log gives no violation count")
    if int(totals[-1]) != counted:
        raise FlowError(f"the DRC report lists {counted} violations, the route log {totals[-1]}")
    return counted


def antenna_violations(log):
    """Net and pin violations that check_antennas printed."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas gave no single count of net and pin violations")
    return int(nets[0]), int(pins[0])


def run(command, log_path, minutes, environment=None):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log_path}")
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command)} failed, see {log_path}")


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}"],
        BUILD / "flow.log", FLOW_MINUTES)


def time_corner(corner, with_antennas):
    liberty, rc = CORNERS[corner]
    bench = BUILD / "bench"
    bench.mkdir(exist_ok=True)
    pdk = os.environ["PDK_ROOT"]
    environment = dict(
        os.environ,
        FLOW_CORNER=corner,
        FLOW_LIBERTY=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{liberty}",
        FLOW_RCX=f"{pdk}/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre",
        FLOW_ODB=str(BUILD / "results" / STAGE / "6_final.odb"),
        FLOW_SDC=str(SDC),
        FLOW_SPEF=str(bench / f"{corner}.spef"),
        FLOW_SETUP_REPORT=str(bench / f"setup_{corner}.rpt"),
        FLOW_HOLD_REPORT=str(bench / f"hold_{corner}.rpt"),
        FLOW_CHECK_REPORT=str(bench / f"check_{corner}.rpt"),
    )
    if with_antennas:
        environment["FLOW_ANTENNA_REPORT"] = str(bench / "antennas.rpt")
    for stale in ("FLOW_SETUP_REPORT", "FLOW_HOLD_REPORT", "FLOW_CHECK_REPORT"):
        Path(environment[stale]).unlink(missing_ok=True)

    cores = str(min(os.cpu_count() or 1, MAX_CORES))
    log_path = bench / f"timing_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-threads", cores, str(TIMING_SCRIPT)],
        log_path, TIMING_MINUTES, environment)
    if read_text(Path(environment["FLOW_CHECK_REPORT"])).strip():
        raise FlowError(f"check_setup finds faults at the {corner} corner, see {environment['FLOW_CHECK_REPORT']}")
    figures = {
        f"setup_slack_{corner}_ns": worst_slack(read_text(Path(environment["FLOW_SETUP_REPORT"]))),
        f"hold_slack_{corner}_ns": worst_slack(read_text(Path(environment["FLOW_HOLD_REPORT"]))),
    }
    if with_antennas:
        nets, _ = antenna_violations(read_text(log_path))
        figures["antenna_violations"] = nets
    return figures


def main():
    try:
        run_flow()
        reports = BUILD / "reports" / STAGE
        logs = BUILD / "logs" / STAGE
        figures = {"drc_violations": drc_violations(read_text(reports / "5_route_drc.rpt"),
                                                   read_text(logs / "5_2_route.log"))}
        figures.update(time_corner("slow", with_antennas=True))
        figures.update(time_corner("fast", with_antennas=False))
    except (FlowError, OSError, KeyError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
