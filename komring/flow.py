"""Flow bench: komring_ctrl through the kit's stock OpenROAD flow, read from the flow's own reports."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/run"
CORNERS = ("slow", "fast")
DESIGN = "asap7/komring_ctrl/base"


class FlowError(RuntimeError):
    pass


# READING

def read_slack(path):
    """Worst setup and hold slack in ns of each corner, from the lines 'corner check slack'."""
    path = Path(path)
    if not path.exists():
        raise FlowError(f"{path} was not written")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(setup|hold)\s+([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise FlowError(f"{path}:{number} is not 'corner check slack': {line.strip()}")
        corner, check, slack = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in found:
            raise FlowError(f"{path} gives {corner} {check} twice")
        found[corner, check] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return {corner: min(found[corner, "setup"], found[corner, "hold"]) for corner in CORNERS}


def read_metric(path, key):
    """One number from a stage's metrics file."""
    path = Path(path)
    if not path.exists():
        raise FlowError(f"{path} was not written")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} = {value!r} is not a number")
    return value


def figures(work):
    """The bench's figures from a finished flow in work."""
    reports, logs = Path(work) / "reports" / DESIGN, Path(work) / "logs" / DESIGN
    slack = read_slack(reports / "6_corner_slack.rpt")
    violations = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise FlowError(f"route violations read {violations}")
    return {
        "slack_slow_ns": slack["slow"],
        "slack_fast_ns": slack["fast"],
        "route_violations": int(violations),
        "cell_area_um2": float(read_metric(logs / "6_report.json", "finish__design__instance__area")),
        "cell_count": int(read_metric(logs / "6_report.json", "finish__design__instance__count")),
        "core_utilization_pct": 100 * float(read_metric(logs / "6_report.json", "finish__design__instance__utilization")),
    }


# RUN

def run_flow(work, minutes=40):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as stream:
        try:
            result = subprocess.run([str(SCRIPT), str(work)], stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {minutes} minutes") from None
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise FlowError(f"the flow exited {result.returncode}: {' | '.join(tail)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="komring_ctrl through the stock OpenROAD flow")
    parser.add_argument("--work", help="flow work folder (default: $SIGNOFF_DIR/orfs or build/flow)")
    parser.add_argument("--read-only", action="store_true", help="read the reports of a finished flow")
    args = parser.parse_args(argv)
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    work = Path(args.work or default).resolve()
    started = time.monotonic()
    try:
        if not args.read_only:
            run_flow(work)
        found = figures(work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_min_total = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")
        print(f"wall_min = {(time.monotonic() - started) / 60:.3f}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
