#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")
PLATFORM_DESIGN = Path("ihp-sg13g2") / "kb_wakeup" / "base"
FLOW_MINUTES = 20
STA_MINUTES = 5


class FlowError(Exception):
    pass


# REPORT PARSERS
def worst_slack(text, kind):
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"unparsed worst slack {kind}: {values[0]!r}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"worst slack {kind} is {values[0]}, so no path was timed")
    return value


def check_setup_clean(text):
    match = re.search(r"^=== check_setup\n(.*?)^=== end$", text, re.M | re.S)
    if not match:
        raise FlowError("check_setup section missing")
    if match.group(1).strip():
        raise FlowError("check_setup: " + match.group(1).strip().replace("\n", "; "))


def derate_pct(sdc_text):
    early, late = [], []
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"unparsed derate line: {line!r}") from None
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise FlowError(f"derate line is neither early nor late: {line!r}")
    if not early or not late:
        raise FlowError("the applied SDC lacks an early or a late timing derate")
    return round(100 * min(min(late) - 1, 1 - max(early)), 3)


def route_violations(metrics, drc_report):
    try:
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"route metrics lack a violation count ({error})") from None
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != drc:
        raise FlowError(f"route DRC report lists {listed} violations, metrics say {drc}")
    return drc + antenna


# FLOW
def run(command, cwd, log, minutes, env=None):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} min, see {log}") from None
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}:\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def lib_files(make, work, env):
    try:
        result = subprocess.run(make + [f"print-{c.upper()}_LIB_FILES" for c in CORNERS], cwd=work,
                                env=env, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise FlowError("make timed out listing the corners' Liberty files") from None
    libs = dict(re.findall(r"^(\w+)_LIB_FILES: (.+)$", result.stdout, re.M))
    if result.returncode != 0 or set(libs) != {c.upper() for c in CORNERS}:
        raise FlowError("could not read the corners' Liberty files from the flow")
    return {c: libs[c.upper()].split() for c in CORNERS}


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    build = ROOT / "build"
    work = Path(os.environ.get("FLOW_WORK", build / "flow")).resolve()
    if build.resolve() not in work.parents:
        raise FlowError(f"work folder {work} is not under {build}")

    # A stale report must never stand in for this run, so the folder starts empty.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=2"]
    run(make, work, work / "make.log", FLOW_MINUTES, env)

    results = work / "results" / PLATFORM_DESIGN
    logs = work / "logs" / PLATFORM_DESIGN
    reports = work / "reports" / PLATFORM_DESIGN

    # SLACK, ONE CORNER PER SESSION
    # A session with both corners mixes their clock latencies, so each corner is timed alone.
    figures = {}
    libs = lib_files(make, work, env)
    for corner in CORNERS:
        report = work / f"timing_{corner}.rpt"
        applied = work / f"applied_{corner}.sdc"
        sta_env = dict(env, TIMING_LIBS=" ".join(libs[corner]), TIMING_RESULTS=str(results),
                       TIMING_SDC=str(FLOW / "constraint.sdc"), TIMING_APPLIED_SDC=str(applied))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
            work, report, STA_MINUTES, sta_env)
        text = read(report)
        check_setup_clean(text)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
        derate = derate_pct(read(applied))
        if figures.setdefault("derate_pct", derate) != derate:
            raise FlowError("the corners applied different derates")

    # ROUTING
    try:
        metrics = json.loads(read(logs / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"unparsed route metrics: {error}") from None
    figures["route_violations"] = route_violations(metrics, read(reports / "5_route_drc.rpt"))

    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns", "derate_pct", "route_violations"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
