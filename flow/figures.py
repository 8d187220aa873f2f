#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

DRT_TYPE = re.compile(r"^\s*violation type: (\S.*)$")
DRT_SOURCES = re.compile(r"^\s*srcs:")
DRT_BOX = re.compile(r"^\s*bbox = \( [^,]+, [^)]+ \) - \( [^,]+, [^)]+ \) on Layer \S.*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s+\S+%)?\s*$")


class Unreadable(Exception):
    pass


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error.strerror}")


# DETAILED ROUTE
def count_metric(metrics, key, path):
    if key not in metrics:
        raise Unreadable(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise Unreadable(f"{path}: {key} is {value!r}, not a count")
    return value


# The router's report repeats three lines a violation: type, sources, box.
def count_router_report(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) % 3:
        raise Unreadable(f"{path}: {len(lines)} lines do not make whole violations")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (DRT_TYPE.match(kind) and DRT_SOURCES.match(sources) and DRT_BOX.match(box)):
            raise Unreadable(f"{path}: unexpected violation at line {start + 1}: {kind.strip()!r}")
    return len(lines) // 3


# KLAYOUT DRC
def count_klayout_items(path):
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise Unreadable(f"{path}: {error}")
    items = root.find("items") if root.tag == "report-database" else None
    if items is None:
        raise Unreadable(f"{path} is not a KLayout report database with items")
    total = 0
    for item in items.findall("item"):
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise Unreadable(f"{path}: item multiplicity {multiplicity!r}")
        total += int(multiplicity)
    return total


def route_violations(metrics_path, router_path, klayout_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise Unreadable(f"{metrics_path}: {error}")
    if not isinstance(metrics, dict):
        raise Unreadable(f"{metrics_path} holds no metrics")
    router = count_metric(metrics, "detailedroute__route__drc_errors", metrics_path)
    antenna = count_metric(metrics, "detailedroute__antenna__violating__nets", metrics_path)
    listed = count_router_report(router_path)
    if listed != router:
        raise Unreadable(f"{router_path} lists {listed} violations, the metrics count {router}")
    return router + antenna + count_klayout_items(klayout_path)


# SLACK
def worst_slack(path):
    found = {}
    for line in read_text(path).splitlines():
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(line)
        if not match:
            raise Unreadable(f"{path}: garbled line {line!r}")
        kind, text = match.groups()
        if kind in found:
            raise Unreadable(f"{path}: worst {kind} slack given twice")
        try:
            value = float(text)
        except ValueError:
            raise Unreadable(f"{path}: worst {kind} slack {text!r} is no number")
        if not math.isfinite(value):
            raise Unreadable(f"{path}: worst {kind} slack is {text}")
        found[kind] = (value, text)
    for kind in ("max", "min"):
        if kind not in found:
            raise Unreadable(f"{path} has no worst {kind} slack")
    return min(found.values())


def worst_of(reports):
    return min(worst_slack(report) for report in reports)[1]


# SUPPLY CURRENT
# OpenSTA's power table in watts: internal, switching, leakage and total.
def supply_current(path, supply):
    try:
        volts = float(supply)
    except ValueError:
        raise Unreadable(f"supply {supply!r} is no number")
    if not math.isfinite(volts) or volts <= 0:
        raise Unreadable(f"supply {supply} V")
    text = read_text(path)
    if "Power (Watts)" not in text:
        raise Unreadable(f"{path} has no power table in watts")
    rows = [line for line in text.splitlines() if line.startswith("Total")]
    if len(rows) != 1:
        raise Unreadable(f"{path} has {len(rows)} total rows")
    match = POWER_TOTAL.match(rows[0])
    if not match:
        raise Unreadable(f"{path}: garbled total {rows[0]!r}")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups()[:4])
    except ValueError:
        raise Unreadable(f"{path}: garbled total {rows[0]!r}")
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise Unreadable(f"{path}: total {rows[0]!r}")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise Unreadable(f"{path}: the parts do not add up to the total")
    return f"{total / volts * 1e6:.4g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", nargs=3, metavar=("METRICS", "ROUTER_REPORT", "KLAYOUT_REPORT"))
    parser.add_argument("--slack", nargs="+", action="append", default=[], metavar="NAME REPORT",
                        help="a name and the reports of its corner, worst of all")
    parser.add_argument("--current", nargs=3, action="append", default=[], metavar=("NAME", "REPORT", "VOLTS"))
    arguments = parser.parse_args()

    jobs = []
    if arguments.route:
        jobs.append(("route_violations", lambda: route_violations(*arguments.route)))
    for name, *reports in arguments.slack:
        if not reports:
            parser.error(f"--slack {name} names no report")
        jobs.append((f"slack_{name}_ns", lambda reports=reports: worst_of(reports)))
    for name, report, supply in arguments.current:
        jobs.append((f"idd_{name}_ua", lambda report=report, supply=supply: supply_current(report, supply)))
    if not jobs:
        parser.error("nothing to read")

    status = 0
    for name, job in jobs:
        try:
            print(f"{name} = {job()}")
        except Unreadable as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
