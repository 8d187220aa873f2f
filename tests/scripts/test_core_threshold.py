#!/usr/bin/env python3
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "core_threshold"
SCRIPT = ROOT / "scripts" / "core_threshold.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
ROW = re.compile(r"^\| (\w+) \| (\S+) \| (\S+) \| (\S+) \|$", re.M)


def report(label, ok):
    print(("PASS" if ok else "FAIL"), label)
    return not ok


def record(values, replace=None, remove=None):
    with tempfile.TemporaryDirectory() as folder:
        runs = pathlib.Path(folder)
        template = (CASES / "run.log").read_text()
        for (netlist, corner), value in values.items():
            log = runs / f"{netlist}_{corner}" / "spec" / "decision" / corner / "run.log"
            log.parent.mkdir(parents=True)
            if (netlist, corner) == remove:
                continue
            if (netlist, corner) == (replace or (None, None))[:2]:
                shutil.copy(CASES / replace[2], log)
            else:
                log.write_text(template.replace("@VALUE@", str(value)))
        output = runs / "record.md"
        result = subprocess.run([sys.executable, str(SCRIPT), str(runs), str(output), "--limit", "1"],
                                capture_output=True, text=True)
        text = output.read_text() if output.exists() else ""
        return result.returncode, {row[0]: row[1:] for row in ROW.findall(text)}, text


def values(extracted, schematic):
    table = {}
    for corner, a, b in zip(CORNERS, extracted, schematic):
        table[("extracted", corner)] = a
        table[("schematic", corner)] = b
    return table


failures = 0

# KNOWN ANSWER
code, rows, text = record(values((0.375, 0.9, -0.2), (-0.126, 0.1, 0.3)))
failures += report("within 1 nA passes", code == 0)
failures += report("tt row", rows.get("tt") == ("0.375", "-0.126", "+0.501"))
failures += report("ff_hot sign", rows.get("ff_hot") == ("-0.200", "0.300", "-0.500"))
failures += report("worst named", "Largest difference +0.800 nA at ss_cold, within 1 nA." in text)

# WORST IN BOTH ORDERS AND SIGNS
code, rows, text = record(values((1.5, 0.0, 0.0), (0.0, 0.0, 0.7)))
failures += report("1.5 nA at tt fails", code == 1 and "+1.500 nA at tt, outside" in text)
code, rows, text = record(values((0.0, 0.0, 0.7), (0.0, 0.0, 2.2)))
failures += report("-1.5 nA at ff_hot fails", code == 1 and "-1.500 nA at ff_hot, outside" in text)
code, rows, text = record(values((0.6, 0.0, 0.0), (0.0, 0.0, 0.9)))
failures += report("larger magnitude of opposite sign wins", code == 0 and "-0.900 nA at ff_hot" in text)

# BAD INPUT
good = values((0.1, 0.1, 0.1), (0.0, 0.0, 0.0))
code, rows, text = record(good, remove=("schematic", "ss_cold"))
failures += report("missing run fails", code == 1 and rows.get("ss_cold", ("",))[-1] == "missing")
code, rows, text = record(good, replace=("extracted", "tt", "garbled.log"))
failures += report("garbled figure fails", code == 1 and rows.get("tt", ("",))[0] == "missing")
code, rows, text = record(good, replace=("extracted", "ff_hot", "nan.log"))
failures += report("nan fails", code == 1)
code, rows, text = record(good, replace=("schematic", "tt", "twice.log"))
failures += report("two figures in one log fail", code == 1)

sys.exit(1 if failures else 0)
