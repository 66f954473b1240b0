# ==============================================================================
# flow_report.py   Routing and slack figures from the stock flow's metrics
# ==============================================================================
import argparse
import json
import math
import sys
from pathlib import Path

from rhoda.wrdata import MeasureError

ROUTE = "5_2_route.json"
FINAL = "6_report.json"

# OpenSTA reports a slack of about 1e30 when no path is timed
NO_PATH = 1e29


def metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no report {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or key not in data:
        raise MeasureError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{path}: {key} is not a number: {value!r}")
    return value


def count(path, key):
    value = metric(path, key)
    if value < 0 or value != int(value):
        raise MeasureError(f"{path}: {key} is not a count: {value!r}")
    return int(value)


def slack(path, key):
    value = metric(path, key)
    if abs(value) >= NO_PATH:
        raise MeasureError(f"{path}: {key} is {value:g}, so no path was timed")
    return value


def figures(log_dir):
    """Violations left after detailed routing, and the worst setup and hold slack of the
    final report over every corner that the flow loaded."""
    log_dir = Path(log_dir)
    route = log_dir / ROUTE
    final = log_dir / FINAL
    violations = (count(route, "detailedroute__route__drc_errors")
                  + count(route, "detailedroute__antenna__violating__nets"))
    return {
        "route_violations": violations,
        "setup_slack_ns": slack(final, "finish__timing__setup__ws"),
        "hold_slack_ns": slack(final, "finish__timing__hold__ws"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rhoda.flow_report",
        description="Route violations and worst slack from the ORFS metrics of one design.")
    parser.add_argument("log_dir", help="the flow's LOG_DIR (logs/PLATFORM/DESIGN/VARIANT)")
    args = parser.parse_args(argv)
    try:
        values = figures(args.log_dir)
    except MeasureError as error:
        print(f"rhoda.flow_report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
