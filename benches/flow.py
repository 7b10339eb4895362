#!/usr/bin/env python3
"""Digital block flow bench"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "flands_digital"
VARIANT = "base"
CORNERS = ("slow", "fast")
NUM_CORES = 2


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"empty report {path}")
    return text


def corner_slacks(text, side):
    """{corner: slack in ns} from the lines 'worst slack CORNER SIDE X' of the corner report"""
    found = {}
    for corner, value in re.findall(rf"^worst slack (\S+) {side}\b(.*)$", text, re.MULTILINE):
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"unparsed {side} slack '{value.strip()}' at corner {corner}")
        # OpenSTA gives 1e30 where no path is timed.
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise ReportError(f"no timed {side} path at corner {corner} ({value.strip()})")
        if corner in found:
            raise ReportError(f"{side} slack at corner {corner} given twice")
        found[corner] = slack
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ReportError(f"no {side} slack for corner {', '.join(missing)}")
    return found


def worst_slacks(text):
    """Worst setup and hold slack over the slow and fast corners, with the corner of each"""
    result = {}
    for name, side in (("setup", "max"), ("hold", "min")):
        slacks = corner_slacks(text, side)
        corner = min(CORNERS, key=lambda c: slacks[c])
        result[name] = (slacks[corner], corner)
    return result


def route_violations(text):
    """Detailed routing's violation count at its last completion"""
    count = None
    final = None
    for line in text.splitlines():
        if line.startswith("[INFO DRT-0199]"):
            match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
            if not match:
                raise ReportError(f"unparsed violation line '{line.strip()}'")
            count = int(match.group(1))
        elif line.startswith("[INFO DRT-0198] Complete detail routing."):
            if count is None:
                raise ReportError("detailed routing completed with no violation count")
            final, count = count, None
    if final is None:
        raise ReportError("detailed routing did not complete")
    if count is not None:
        raise ReportError("the last detailed routing did not complete")
    return final


def design_size(text):
    """Cell count and area in um^2 (fillers aside) from the final metrics"""
    try:
        metrics = json.loads(text)
        return int(metrics["finish__design__instance__count"]), float(metrics["finish__design__instance__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"unparsed final metrics: {error}")


def die_area(text):
    """Die area in um^2 from the final metrics"""
    try:
        area = float(json.loads(text)["finish__design__die__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no die area in the final metrics: {error}")
    if not math.isfinite(area) or area <= 0:
        raise ReportError(f"die area {area} in the final metrics")
    return area


def check_tools():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError(f"FLOW_HOME '{flow_home}' holds no flow Makefile")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is missing")
    if not os.environ.get("PDK_ROOT"):
        raise ReportError("PDK_ROOT is not set")
    return Path(flow_home)


def own_make_environment():
    """The environment without a calling make's flags.

    Under `make -j` the caller's jobs and jobserver reach the flow's make through MAKEFLAGS, and the stock
    flow's Makefile then stops on targets it builds in order ('No rule to make target ... 2_1_floorplan.sdc').
    """
    return {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def run_flow(flow_home, work):
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={NUM_CORES}",
        f"OPENROAD_EXE={shutil.which('openroad')}",
        f"YOSYS_EXE={shutil.which('yosys')}",
    ]
    print("flow: " + " ".join(command), flush=True)
    log_path = work / "make.log"
    start = time.time()
    cpu_start = os.times()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=own_make_environment())
        for line in process.stdout:
            log.write(line)
            if line.startswith(("Running ", "Elapsed time")):
                print("flow: " + line.rstrip(), flush=True)
        status = process.wait()
    cpu_end = os.times()
    cpu = (cpu_end.children_user - cpu_start.children_user) + (cpu_end.children_system - cpu_start.children_system)
    print(f"flow: make ended with status {status} after {time.time() - start:.0f} s wall, {cpu:.0f} s CPU", flush=True)
    if status != 0:
        raise ReportError(f"make failed with status {status}, see {log_path}")


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("flow: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = folder.resolve() / "orfs"
    if work.exists():
        print(f"flow: removing the earlier run in {work}", flush=True)
        shutil.rmtree(work)
    work.mkdir(parents=True)

    try:
        flow_home = check_tools()
        run_flow(flow_home, work)

        reports = work / "reports" / PLATFORM / DESIGN / VARIANT
        logs = work / "logs" / PLATFORM / DESIGN / VARIANT
        slack_text = read_report(reports / "6_corner_slack.rpt")
        slacks = worst_slacks(slack_text)
        violations = route_violations(read_report(logs / "5_2_route.log"))
        metrics = read_report(logs / "6_report.json")
        cells, area = design_size(metrics)
        die = die_area(metrics)
    except ReportError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"flow: {cells} cells, {area:.1f} um^2 on a die of {die:.1f} um^2", flush=True)
    for side, name in (("max", "setup"), ("min", "hold")):
        each = corner_slacks(slack_text, side)
        print(f"flow: {name} slack " + ", ".join(f"{each[c]:.4f} ns at {c}" for c in CORNERS), flush=True)
    print(f"flow: worst setup at {slacks['setup'][1]}, worst hold at {slacks['hold'][1]}", flush=True)
    print(f"setup_slack_ns = {slacks['setup'][0]:.4f}")
    print(f"hold_slack_ns = {slacks['hold'][0]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
