#!/usr/bin/env python3
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "coupling"
SCRIPT = ROOT / "scripts" / "coupling_balance.py"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)
ROW = re.compile(r"^\| ([a-z ]+) \| [\w +]+ \| [0-9.]+ \| [\w +]+ \| [0-9.]+ \| ([-+][0-9.]+) \|$", re.M)


def run(case, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), *options],
                            capture_output=True, text=True)
    return result.returncode, dict(FIGURE.findall(result.stdout)), dict(ROW.findall(result.stdout))


def report(label, ok):
    print(("PASS" if ok else "FAIL"), label)
    return not ok


failures = 0

# KNOWN ANSWER
code, figures, rows = run("balanced.spice", "--limit", "0.02")
failures += report("balanced case within 0.02 fF", code == 0)
failures += report("balanced case worst term is start", figures.get("worst_term") == "start")
failures += report("balanced case worst is 0.0120 fF", figures.get("worst_difference_ff") == "0.0120")
failures += report("vdd difference keeps its sign", rows.get("vdd") == "-0.0050")
failures += report("vss difference keeps its sign", rows.get("vss") == "+0.0100")
failures += report("own diode pairs vin-in with vref-ref", rows.get("own diode") == "+0.0000")
failures += report("other diode pairs vin-ref with vref-in", rows.get("other diode") == "+0.0100")
failures += report("in and ref summed for each node", rows.get("in and ref") == "+0.0100")

# WORST IN BOTH ORDERS
code, figures, rows = run("vss_worst.spice", "--limit", "0.02")
failures += report("vss case over the limit fails", code == 1)
failures += report("vss case picks vss", figures.get("worst_term") == "vss")
failures += report("vss entries are summed", figures.get("worst_difference_ff") == "0.1200")
failures += report("vss case sign", rows.get("vss") == "-0.1200")
code, figures, rows = run("start_worst.spice", "--limit", "0.02")
failures += report("start case picks start", code == 1 and figures.get("worst_term") == "start")
failures += report("start case value", figures.get("worst_difference_ff") == "0.0900")
code, figures, rows = run("vss_worst.spice")
failures += report("no limit, no failure", code == 0)

# SWAPPED NETS
code, figures, rows = run("vss_worst_swapped.spice")
failures += report("swapped nets flip the sign", rows.get("vss") == "+0.1200" and rows.get("start") == "+0.0500")

# BAD INPUT
for case in ("garbled.spice", "missing_start.spice", "missing_port.spice", "other_cell.spice", "absent.spice"):
    code, figures, rows = run(case)
    failures += report(f"{case} fails", code == 2 and not figures)

sys.exit(1 if failures else 0)
