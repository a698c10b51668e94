#!/usr/bin/env python3
"""Print the calibration logic's flow figures from the reports that flow/run.sh left.

    python3 scripts/flow_figures.py WORK_DIR
"""
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(ValueError):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} was not written")
    return path.read_text(errors="replace")


def route_metric(logs, key):
    try:
        metrics = json.loads(read(logs / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise ReportError(f"5_2_route.json is unreadable ({error})") from None
    if not isinstance(metrics.get(key), int):
        raise ReportError(f"5_2_route.json has no count {key}")
    return metrics[key]


def klayout_count(reports):
    text = read(reports / "6_drc_count.rpt").strip()
    if not text.isdigit():
        raise ReportError(f"6_drc_count.rpt holds {text!r}, not a count")
    return int(text)


def worst_slack(path, kind):
    found = re.findall(rf"(?m)^worst slack {kind} (\S+)$", read(path))
    if len(found) != 1:
        raise ReportError(f"{path.name}: {len(found)} lines 'worst slack {kind}'")
    slack = float(found[0])
    # opensta reports an unconstrained design as about 1e30
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise ReportError(f"{path.name}: worst slack {kind} is {found[0]}, so nothing was timed")
    return slack


def main(work):
    logs = work / "logs/sky130hd/calibration/base"
    reports = work / "reports/sky130hd/calibration/base"

    violations = (route_metric(logs, "detailedroute__route__drc_errors")
                  + route_metric(logs, "detailedroute__antenna__violating__nets")
                  + klayout_count(reports))
    slacks = {(corner, check): worst_slack(work / f"sta_{corner}.rpt", kind)
              for corner in CORNERS for check, kind in (("setup", "max"), ("hold", "min"))}

    print(f"violations = {violations}")
    for (corner, check), slack in slacks.items():
        print(f"{check}_slack_{corner}_ns = {slack:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        main(Path(sys.argv[1]))
    except ReportError as error:
        sys.exit(f"flow figures: {error}")
