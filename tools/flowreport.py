import json
import os
import re
import sys

DESIGN = "ihp-sg13g2/almos_sequencer/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")

# the flow prints slacks to 4 digits in the corner report and to 6 in its metrics
AGREEMENT_NS = 1e-3


class ReportError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as file:
            return json.load(file)
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: no number for {key}")
    return value


def route_violations(path):
    metrics = read_json(path)
    drc = metric(metrics, "detailedroute__route__drc_errors", path)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", path)
    return int(drc) + int(antenna)


def corner_slacks(path):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}")

    slacks = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) (\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
            raise ReportError(f"{path}: unparsed line '{line}'")
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise ReportError(f"{path}: {key[0]} {key[1]} given twice")
        slacks[key] = float(match.group(3))

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def check_against_flow(slacks, path):
    metrics = read_json(path)
    for check in CHECKS:
        flow = metric(metrics, f"finish__timing__{check}__ws", path)
        worst = min(slacks[(corner, check)] for corner in CORNERS)
        if abs(flow - worst) > AGREEMENT_NS:
            raise ReportError(f"{path}: worst {check} slack {flow} against {worst} over the corners")


def check_derate(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise ReportError(f"{path}: {error}")
    for line in DERATES:
        if line not in text:
            raise ReportError(f"{path}: no '{line}'")


def figures(work):
    logs = os.path.join(work, "logs", DESIGN)
    reports = os.path.join(work, "reports", DESIGN)
    results = os.path.join(work, "results", DESIGN)

    check_derate(os.path.join(results, "6_final.sdc"))
    slacks = corner_slacks(os.path.join(reports, "6_corner_slack.rpt"))
    check_against_flow(slacks, os.path.join(logs, "6_report.json"))

    values = {"route_violations": route_violations(os.path.join(logs, "5_2_route.json"))}
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{corner}_{check}_ns"] = slacks[(corner, check)]
        values[f"slack_{corner}_ns"] = min(slacks[(corner, check)] for check in CHECKS)
    return values


def main():
    try:
        values = figures(sys.argv[1])
    except ReportError as error:
        print(f"error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
