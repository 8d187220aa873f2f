#!/usr/bin/env python3
# Usage: scripts/core_threshold.py RUNS OUTPUT [--limit NA] [--source TEXT]
import argparse
import math
import pathlib
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
NETLISTS = ("extracted", "schematic")
FIGURE = re.compile(r"^threshold_na = (\S+)\s*$", re.M)


class RecordError(Exception):
    pass


def threshold(runs, netlist, corner):
    log = pathlib.Path(runs) / f"{netlist}_{corner}" / "spec" / "decision" / corner / "run.log"
    try:
        text = log.read_text()
    except OSError:
        raise RecordError(f"no run log at {log}")
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise RecordError(f"{log}: expected one threshold_na, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RecordError(f"{log}: threshold_na is {found[0]!r}")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("--limit", type=float, default=1.0)
    parser.add_argument("--source", default="")
    options = parser.parse_args()

    rows = []
    errors = []
    for corner in CORNERS:
        values = {}
        for netlist in NETLISTS:
            try:
                values[netlist] = threshold(options.runs, netlist, corner)
            except RecordError as error:
                errors.append(str(error))
        rows.append((corner, values))

    lines = ["# Threshold of the extracted core against its schematic", ""]
    if options.source:
        lines += [options.source, ""]
    lines += ["| Corner | Extracted (nA) | Schematic (nA) | Difference (nA) |", "|---|---|---|---|"]
    worst = None
    for corner, values in rows:
        cells = [f"{values[netlist]:.3f}" if netlist in values else "missing" for netlist in NETLISTS]
        if len(values) == 2:
            difference = values["extracted"] - values["schematic"]
            cells.append(f"{difference:+.3f}")
            if worst is None or abs(difference) > abs(worst[1]):
                worst = (corner, difference)
        else:
            cells.append("missing")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")

    status = 0
    if errors:
        lines += ["Runs that gave no figure:", ""] + [f"- {error}" for error in errors] + [""]
        status = 1
    if worst is not None:
        verdict = "within" if abs(worst[1]) <= options.limit else "outside"
        lines.append(f"Largest difference {worst[1]:+.3f} nA at {worst[0]}, {verdict} {options.limit:g} nA.")
        if verdict == "outside":
            status = 1
    pathlib.Path(options.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for error in errors:
        print(f"core_threshold.py: {error}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
