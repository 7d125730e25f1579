#!/usr/bin/env python3
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE = "ihp-sg13g2/ldo_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 1
MINUTES = 10

# Every routing violation that the flow counts, by the stage that writes it
VIOLATIONS = {
    "5_1_grt": ["globalroute__design__violations"],
    "5_2_route": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
}


class FlowError(Exception):
    pass


def parse_slack(text):
    """Return the worst slack in ns over every corner and check of the flow's slack report."""
    slacks = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "unconstrained":
            raise FlowError(f"no constrained path through port {' '.join(fields[1:])}")
        if fields[0] != "slack" or len(fields) != 4:
            raise FlowError(f"unparsed line in the slack report: {line}")
        corner, check, value = fields[1:]
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unparsed slack: {line}")
        # OpenSTA reports a corner with no path at all as a slack of about 1e30
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"no timed path: {line}")
        slacks[(corner, check)] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"slack report lacks {', '.join(missing)}")
    return min(slacks.values()), slacks


def count_violations(metrics):
    """Return the sum of the routing violations in the stages' metrics, each key required."""
    total = 0
    for stage, keys in VIOLATIONS.items():
        if stage not in metrics:
            raise FlowError(f"no metrics from stage {stage}")
        for key in keys:
            value = metrics[stage].get(key)
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise FlowError(f"stage {stage} reports no count {key} (found {value!r})")
            total += value
    return total


def count_drc_report(text):
    """Return the number of violations listed in a detailed-routing DRC report."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def run_flow(work):
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # A stale result must never be read, so the work folder starts empty
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / STAGE
    target = results / "6_final.v"
    command = [
        "make", "-f", str(Path(flow_home, "Makefile")),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", str(target),
    ]
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=60 * MINUTES)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow timed out after {MINUTES} minutes")
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {work / 'flow.log'}")
    return work


def read_figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    for needed in (work / "results" / STAGE / "6_final.v", reports / "6_slack.txt", reports / "5_route_drc.rpt"):
        if not needed.is_file():
            raise FlowError(f"missing flow output {needed}")

    worst, slacks = parse_slack((reports / "6_slack.txt").read_text())
    metrics = {}
    for stage in VIOLATIONS:
        path = logs / f"{stage}.json"
        if not path.is_file():
            raise FlowError(f"missing metrics {path}")
        metrics[stage] = json.loads(path.read_text())
    violations = count_violations(metrics)
    listed = count_drc_report((reports / "5_route_drc.rpt").read_text())
    if listed != metrics["5_2_route"]["detailedroute__route__drc_errors"]:
        raise FlowError(f"the DRC report lists {listed} violations and the metrics another count")
    return worst, slacks, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the kit's OpenROAD flow on ldo_ctrl to a routed design.")
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow")
    args = parser.parse_args(argv)
    try:
        work = run_flow(args.work.resolve())
        worst, slacks, violations = read_figures(work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for (corner, check), slack in sorted(slacks.items()):
        print(f"slack at the {corner} corner, {check}: {slack:.4f} ns")
    print(f"worst_slack_ns = {worst:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
