#!/usr/bin/env python3
"""The bist_flow bench: the march engine through the stock OpenROAD flow on sky130hd."""
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
CONFIG = ROOT / "flow" / "config.mk"
TIMEOUT_S = 3600
NUMBER = r"(-?\d+(?:\.\d+)?)"


def section(report, title):
    """Text of one section of an ORFS report, between its title and the next rule of '='."""
    match = re.search(r"^finish " + re.escape(title) + r"\n-+\n(.*?)(?=^=+$|\Z)", report, re.M | re.S)
    if not match:
        raise ValueError(f"section missing: {title}")
    return match[1]


def setup_slack(report):
    """Worst setup slack over the flow's corners, from 'report_worst_slack' of 6_finish.rpt."""
    match = re.search(r"^worst slack max " + NUMBER + r"$", section(report, "report_worst_slack"), re.M)
    if not match:
        raise ValueError("no worst setup slack in report")
    return float(match[1])


def hold_slack(report):
    """Worst hold slack, from the worst min path of 6_finish.rpt, which the flow picks over all corners."""
    slacks = re.findall(r"^\s*" + NUMBER + r"\s+slack \((?:MET|VIOLATED)\)$",
                        section(report, "report_checks -path_delay min"), re.M)
    if len(slacks) != 1:
        raise ValueError(f"expected one min path slack, found {len(slacks)}")
    return float(slacks[0])


def route_violations(route_log, drc_report):
    """Violations left by the detailed router, its last count, which the DRC report must agree with."""
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ValueError("no violation count in route log")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != count:
        raise ValueError(f"route log says {count} violations, DRC report lists {listed}")
    return count


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "build/bist_flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME))
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"BIST_ROOT={ROOT}", "finish"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                timeout=TIMEOUT_S)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise RuntimeError(f"flow failed with {result.returncode}, see {work / 'flow.log'}")

    reports = work / "reports" / "sky130hd" / "namra_bist" / "base"
    logs = work / "logs" / "sky130hd" / "namra_bist" / "base"
    finish = (reports / "6_finish.rpt").read_text()
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"setup_slack_ns = {setup_slack(finish):.3f}")
    print(f"hold_slack_ns = {hold_slack(finish):.3f}")
    print(f"route_violations = "
          f"{route_violations((logs / '5_2_route.log').read_text(), (reports / '5_route_drc.rpt').read_text())}")


if __name__ == "__main__":
    main()
