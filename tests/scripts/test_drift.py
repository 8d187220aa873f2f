#!/usr/bin/env python3
import importlib.util
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "drift"
SCRIPT = ROOT / "scripts" / "drift.py"

spec = importlib.util.spec_from_file_location("drift", SCRIPT)
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

# Samples at signed codes +3.5, -4.5, +0.5, -0.5 and +1.5 LSB. Every change
# is a line in the code, so the fit must give exactly these.
CODES = {1: (0, 3), 2: (1, 4), 3: (0, 0), 10: (1, 0), 20: (0, 1)}
LINES = {"cold": (0.2, 0.1), "hot": (-0.3, -0.2), "low_supply": (1.0, 0.0), "high_supply": (-1.0, 0.05)}
BASE = {1: 0.4, 2: -0.6, 3: 1.1, 10: -0.2, 20: 0.3}


def write_runs(work, raw_held=-13.31, hot_override=None, base_shift=0.05):
    calibration = work / "calib"
    held = work / "held"
    for sample, (sign, magnitude) in CODES.items():
        folder = calibration / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text((CASES / "run.sp").read_text())
        (folder / "cells.spice").write_text("* cells\n")
        raw = -13.31 if sample == 1 else 20.0
        (folder / "run.log").write_text(
            f"trim_from           =  2.1e-04\noffset_raw_na = {raw}\noffset_na = {BASE[sample]}\n"
            f"trim_sign = {sign}\ntrim_magnitude = {magnitude}\ncal_periods = 44\n")
        code = drift.signed_code(sign, magnitude)
        values = {"base": BASE[sample] + base_shift}
        for name, (intercept, slope) in LINES.items():
            values[name] = BASE[sample] + intercept + slope * code
        if hot_override:
            values["hot"] = BASE[sample] + hot_override[sample]
        for name, value in values.items():
            if name == "base" and sample not in drift.BASE_SAMPLES:
                continue
            log = held / f"sample_{sample}" / name / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text(f"offset_raw_na = 5\noffset_na = {value}\n")
    check = held / "sample_1" / drift.RAW_CHECK / "run.log"
    check.parent.mkdir(parents=True)
    check.write_text(f"offset_raw_na = {raw_held}\n")
    return calibration, held


def run_table(calibration, held, work):
    output = work / "drift.md"
    run = subprocess.run([sys.executable, str(SCRIPT), "table", str(calibration), str(held), str(output)],
                         capture_output=True, text=True)
    return run.returncode, output.read_text() if output.exists() else ""


def report(label, ok):
    print(("PASS" if ok else "FAIL"), label)
    return not ok


def main():
    failures = 0
    work = pathlib.Path(tempfile.mkdtemp())

    # KNOWN TABLE
    calibration, held = write_runs(work / "good")
    status, text = run_table(calibration, held, work / "good")
    failures += report("known table runs", status == 0)
    failures += report("sample rows", "| 1 | +3.5 | 0.40 | 0.55 | -1.00 | 1.00 | -0.82 |" in text
                       and "| 2 | -4.5 | -0.60 | -0.25 | 0.60 | 1.00 | -1.23 |" in text)
    failures += report("fitted lines", "| 0 C, 1.8 V | 0.20 | 0.100 | -0.25 | 0.55 |" in text
                       and "| 70 C, 1.8 V | -0.30 | -0.200 | -1.00 | 0.60 |" in text
                       and "| 27 C, 1.98 V | -1.00 | 0.050 | -1.23 | -0.82 |" in text)
    failures += report("checks repeat", "| sample 1, code +0 without the half cell | -13.31 | -13.31 | raw offset | repeats" in text
                       and "| sample 20, held code at 27 C and 1.8 V | 0.35 | 0.30 | trimmed threshold | repeats" in text)

    # WORST IN BOTH ORDERS
    for label, changes in (("first", {1: -3.0, 2: 2.0, 3: 0.5, 10: 0.1, 20: 0.2}),
                           ("last", {1: 2.0, 2: 0.5, 3: 0.1, 10: 0.2, 20: -3.0})):
        calibration, held = write_runs(work / label, hot_override=changes)
        status, text = run_table(calibration, held, work / label)
        failures += report(f"extremes with the smallest {label}", status == 0 and " | -3.00 | 2.00 |" in text)

    # SIGNED CODE
    failures += report("sign 0 raises the code", drift.signed_code(0, 5) == 5.5 and drift.signed_code(1, 5) == -5.5)

    # HELD DECK
    deck = drift.held_deck((CASES / "run.sp").read_text(), 70, 1.98, 1, 37, 1)
    lines = deck.splitlines()
    failures += report("controller replaced", "xsar" not in deck and "vcal cal 0 0" in lines and "vdone done 0 1.98" in lines)
    failures += report("code bits", [line for line in lines if line.startswith("vtrim")] == [
        "vtrim6 trim6 0 1.98", "vtrim5 trim5 0 1.98", "vtrim4 trim4 0 0.0", "vtrim3 trim3 0 0.0",
        "vtrim2 trim2 0 1.98", "vtrim1 trim1 0 0.0", "vtrim0 trim0 0 1.98"] and "vhalf half 0 1.98" in lines)
    failures += report("temperature and supply", ".temp 70" in lines and lines.count(".param vdd=1.98") == 2
                       and ".param vdd=1.8" not in lines and lines[0].startswith("* held code sign 1 magnitude 37"))
    failures += report("shorter run", "let value = 46 / v(probe_fstart)" in lines)
    for label, broken in (("no controller", deck), ("two controllers", (CASES / "run.sp").read_text() + "xsar a b\n")):
        try:
            drift.held_deck(broken, 0, 1.8, 0, 1, 1)
            failures += report(f"{label} refused", False)
        except ValueError:
            failures += report(f"{label} refused", True)

    # MISSING, GARBLED AND UNREPEATED
    calibration, held = write_runs(work / "missing")
    (held / "sample_2" / "low_supply" / "run.log").unlink()
    failures += report("missing held run fails", run_table(calibration, held, work / "missing")[0] != 0)

    calibration, held = write_runs(work / "garbled")
    (held / "sample_3" / "cold" / "run.log").write_text("offset_na = nan nA\n")
    failures += report("garbled held run fails", run_table(calibration, held, work / "garbled")[0] != 0)

    calibration, held = write_runs(work / "no_code")
    log = calibration / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("trim_sign = 1\n", ""))
    failures += report("calibration without a code fails", run_table(calibration, held, work / "no_code")[0] != 0)

    calibration, held = write_runs(work / "empty")
    for folder in calibration.iterdir():
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    failures += report("no calibration runs fails", run_table(calibration, held, work / "empty")[0] != 0)

    calibration, held = write_runs(work / "draw", raw_held=-10.0)
    status, text = run_table(calibration, held, work / "draw")
    failures += report("another raw draw fails", status != 0 and "raw offset | differs" in text)

    calibration, held = write_runs(work / "base", base_shift=0.8)
    status, text = run_table(calibration, held, work / "base")
    failures += report("held threshold off fails", status != 0 and "trimmed threshold | differs" in text)

    calibration, held = write_runs(work / "no_base")
    (held / "sample_10" / "base" / "run.log").unlink()
    failures += report("missing check fails", run_table(calibration, held, work / "no_base")[0] != 0)

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
