import math
import re
import sys
from pathlib import Path

from measure.spicedata import MeasureError

PLATFORM = "ihp-sg13g2"
DESIGN = "decoder"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives about 1e30 where no path is timed
UNTIMED_NS = 1e20


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text(errors="replace")


def route_violations(log, drc_report, where="detailed route"):
    # the last count before the router's closing line, checked against the violations it lists
    if "Complete detail routing." not in log:
        raise MeasureError(f"{where}: the log never reaches 'Complete detail routing.'")
    closing = log.rindex("Complete detail routing.")
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", log[:closing], re.MULTILINE)
    if not counts:
        raise MeasureError(f"{where}: the log gives no 'Number of violations' line")
    if not counts[-1].isdigit():
        raise MeasureError(f"{where}: unreadable violation count '{counts[-1]}'")
    count = int(counts[-1])

    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise MeasureError(f"{where}: the log counts {count} violations but the DRC report lists {listed}")
    return count


def corner_slacks(report, where="corner slack report"):
    # lines of "CORNER CHECK SLACK_NS", one for each corner and check
    slacks = {}
    for number, line in enumerate(report.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise MeasureError(f"{where}, line {number}: unreadable '{line.strip()}'")
        key = (fields[0], fields[1])
        if key in slacks:
            raise MeasureError(f"{where}: {fields[0]} {fields[1]} is given twice")
        try:
            slack = float(fields[2])
        except ValueError:
            raise MeasureError(f"{where}, line {number}: '{fields[2]}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise MeasureError(f"{where}: {fields[0]} {fields[1]} has no timed path ({fields[2]})")
        slacks[key] = slack

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise MeasureError(f"{where}: no {corner} {check} slack")
    return slacks


def worst_slack(slacks, corner):
    return min(slacks[(corner, check)] for check in CHECKS)


def figures(work):
    work = Path(work)
    stage = f"{PLATFORM}/{DESIGN}/base"
    logs, reports, results = (work / folder / stage for folder in ("logs", "reports", "results"))

    gds = results / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise MeasureError(f"{gds}: no routed GDS")

    violations = route_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    return {
        "route_violations": violations,
        "slack_slow_ns": worst_slack(slacks, "slow"),
        "slack_fast_ns": worst_slack(slacks, "fast"),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        results = figures(argv[0])
    except MeasureError as error:
        print(f"measure.flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {results['route_violations']}")
    print(f"slack_slow_ns = {results['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {results['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
