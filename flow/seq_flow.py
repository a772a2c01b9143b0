#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq_flow.py   sequencer through ORFS, routed, timed and counted
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "bantam_seq"
PLATFORM = "sky130hd"
FLOW_FOLDERS = ("logs", "objects", "reports", "results", "sta")

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The supply is 1.62 to 1.98 V and the temperature -40 to 125 C. The kit's
# nearest views are ss at 1.60 V, 20 mV below the range, and ff at 1.95 V,
# 30 mV inside it (1 to 3 % of cell delay when scaled from the 1.76 V view,
# under the 5 % early derate). No view goes above 100 C, and the ff cells do
# not all speed up on the same side of temperature, so both temperatures are
# timed on each side and the worse slack is taken.
CORNERS = {
    "ss_n40c": ("slow", "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
    "ss_100c": ("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    "ff_n40c": ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
    "ff_100c": ("fast", "sky130_fd_sc_hd__ff_100C_1v95.lib"),
}
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"

FLOW_MINUTES = 30
STA_MINUTES = 10


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    return path.read_text(errors="replace")


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def worst_slack(text, side):
    """Worst slack in ns from OpenSTA's `report_worst_slack -max|-min`. An
    unconstrained design reads INF and fails."""
    return float(one_match(rf"^worst slack {side} ({NUMBER})\s*$", text, f"worst slack {side}"))


def corner_figures(slacks):
    """Slacks of every corner and the worst of each side. slacks maps each
    corner of CORNERS to its (setup, hold) pair in ns."""
    figures = {}
    for side in ("slow", "fast"):
        names = [name for name, (corner_side, _) in CORNERS.items() if corner_side == side]
        for index, check in enumerate(("setup", "hold")):
            values = []
            for name in names:
                if name not in slacks:
                    raise FlowError(f"corner {name} was not timed")
                figures[f"{check}_slack_{name}_ns"] = slacks[name][index]
                values.append(slacks[name][index])
            figures[f"{check}_slack_{side}_ns"] = min(values)
    return figures


def route_drc_violations(route_log, drc_report):
    """Violations left by the detailed router. Its last count in the log
    must agree with the entries of its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("route log: no final violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"route log counts {count} violations, the DRC report lists {listed}")
    return count


def antenna_violations(text):
    """Nets that break the antenna rule, from `check_antennas`."""
    return int(one_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text,
                         "antenna net violations"))


def power_uw(text):
    """Total power in uW from the Total row of `report_power`."""
    if "Power (Watts)" not in text:
        raise FlowError("power report: no header in Watts")
    row = one_match(rf"^Total((?:\s+{NUMBER}){{4}})\s+{NUMBER}%\s*$", text, "power total")
    total = float(row.split()[3])
    return total * 1e6


def design_figures(metrics):
    """Standard cells (well taps in, fill out) and core area in um2 from
    the flow's final metrics."""
    keys = {"cell_count": "finish__design__instance__count__stdcell",
            "core_area_um2": "finish__design__core__area"}
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"metrics: {key} missing or not a number")
        figures[name] = value
    return figures


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(command, log, cwd, env, minutes):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {minutes} min, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def tool_environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name) or not pathlib.Path(env[name]).is_dir():
            raise FlowError(f"{name} is not set to a folder")
    return env


def run_flow(work, env):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", str(pathlib.Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"FLOW_HOME={env['FLOW_HOME']}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    run(command, work / "flow.log", work, env, FLOW_MINUTES)


def run_sta(work, env, name, lib, report):
    results = work / "results" / PLATFORM / DESIGN / "base"
    lib_dir = pathlib.Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    session = dict(env, SEQ_LIB=str(lib_dir / lib), SEQ_ODB=str(results / "6_final.odb"),
                   SEQ_SPEF=str(results / "6_final.spef"),
                   SEQ_SDC_FILE=str(FLOW / "bantam_seq.sdc"), SEQ_REPORT=report)
    log = work / "sta" / f"{name}.log"
    log.parent.mkdir(exist_ok=True)
    run(["openroad", "-no_init", "-exit", "-threads", "2", str(FLOW / "seq_sta.tcl")],
        log, work, session, STA_MINUTES)
    return read_text(log)


def measure(work, env):
    slacks = {}
    for name, (_, lib) in CORNERS.items():
        log = run_sta(work, env, name, lib, "timing")
        slacks[name] = (worst_slack(log, "max"), worst_slack(log, "min"))
    figures = corner_figures(slacks)

    typical = run_sta(work, env, "tt_025c", TYPICAL_LIB, "power")
    figures["seq_power_uw"] = power_uw(typical)

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    drc = route_drc_violations(read_text(logs / "5_2_route.log"),
                               read_text(reports / "5_route_drc.rpt"))
    antenna = antenna_violations(typical)
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antenna
    figures["route_violations"] = drc + antenna

    figures.update(design_figures(read_metrics(logs / "6_report.json")))
    return figures


def print_figures(figures):
    for name in ("route_violations", "drc_violations", "antenna_violations",
                 "setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]}")
    for name in CORNERS:
        for check in ("setup", "hold"):
            key = f"{check}_slack_{name}_ns"
            print(f"{key} = {figures[key]}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"seq_power_uw = {figures['seq_power_uw']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer through the sky130hd OpenROAD flow.")
    parser.add_argument("--out", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --out DIR or set SIGNOFF_DIR")
    work = pathlib.Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        env = tool_environment()
        run_flow(work, env)
        figures = measure(work, env)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
