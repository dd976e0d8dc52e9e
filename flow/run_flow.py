#!/usr/bin/env python3
# ============================================================================
# run_flow.py  controller through the stock flow, with slack per corner
# ============================================================================
"""Print route_violations and the setup and hold slack at each corner.

The exit status is non-zero when a step fails or a figure cannot be read.
"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
HERE = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "fusvern_ctrl"
PLATFORM = "sky130hd"

FLOW_MINUTES = 20
STA_MINUTES = 5

# Corner and the SDC's FUSVERN_CORNER. slow_cold is timed after routing only.
CORNERS = {
    "slow":      "slow",
    "fast":      "fast",
    "slow_cold": "slow",
}

# Each corner is loaded alone on the routed database, with the SPEF that the
# flow's final step extracts and the committed SDC (derates included).
STA_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
report_checks -path_delay max -fields {{slew cap}} -digits 3
report_checks -path_delay min -fields {{slew cap}} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def environment():
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no Makefile in {flow_home}")
    return flow_home


def make_command(flow_home, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={HERE / 'config.mk'}",
            f"WORK_HOME={WORK}", "NUM_CORES=2", *targets]


def corner_libraries(flow_home):
    """Liberty of each corner, as the flow's configuration gives it."""
    targets = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    step = subprocess.run(make_command(flow_home, "-s", *targets),
                          capture_output=True, text=True, timeout=60)
    if step.returncode != 0:
        raise FlowError(f"make print failed: {step.stderr.strip()}")
    libraries = {}
    for corner in CORNERS:
        found = re.findall(rf"^{corner.upper()}_LIB_FILES: (\S+)$", step.stdout,
                           re.MULTILINE)
        if len(found) != 1 or not pathlib.Path(found[0]).is_file():
            raise FlowError(f"no single Liberty file for the {corner} corner")
        libraries[corner] = pathlib.Path(found[0])
    return libraries


def run(command, log, minutes, env=None):
    with open(log, "w") as out:
        try:
            step = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                  env=env, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} min, see {log}")
    if step.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {step.returncode}, see {log}")


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(flow_home):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    run(["nice", *make_command(flow_home, "finish")], WORK / "flow.log",
        FLOW_MINUTES)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    return results


def route_violations():
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    metrics = json.loads((logs / "5_2_route.json").read_text())
    keys = ("detailedroute__route__drc_errors",
            "detailedroute__antenna__violating__nets")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"5_2_route.json has no {', '.join(missing)}")
    return sum(int(metrics[key]) for key in keys)


# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

def worst_slack(corner, liberty, results):
    script = WORK / f"sta_{corner}.tcl"
    log = WORK / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(liberty=liberty, results=results,
                                        sdc=HERE / "fusvern_ctrl.sdc"))
    env = dict(os.environ, FUSVERN_CORNER=CORNERS[corner])
    run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log,
        STA_MINUTES, env)

    text = log.read_text()
    errors = [line for line in text.splitlines() if "[ERROR" in line]
    if errors:
        raise FlowError(f"{corner}: {errors[0]}")
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{corner}: no single worst {kind} slack in {log}")
        try:
            slack[kind] = float(found[0])
        except ValueError:
            slack[kind] = math.nan
        if not math.isfinite(slack[kind]):
            raise FlowError(f"{corner}: worst {kind} slack reads {found[0]}")
    return slack["max"], slack["min"]


def main():
    try:
        flow_home = environment()
        libraries = corner_libraries(flow_home)
        results = run_flow(flow_home)
        figures = {"route_violations": route_violations()}
        for corner, liberty in libraries.items():
            setup, hold = worst_slack(corner, liberty, results)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except (FlowError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    order = ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
             "setup_slack_fast_ns", "hold_slack_fast_ns", "setup_slack_slow_cold_ns",
             "hold_slack_slow_cold_ns")
    for name in order:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
