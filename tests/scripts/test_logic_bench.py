#!/usr/bin/env python3
import importlib.util
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "logic_bench"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)


def report(label, ok):
    print(("PASS" if ok else "FAIL"), label)
    return not ok


def parsed(log, name="plus_37_3"):
    try:
        return logic_bench.verdict(name, (CASES / log).read_text())
    except logic_bench.CaseError:
        return None


def listed(case_list):
    try:
        return logic_bench.read_cases((CASES / case_list).read_text())
    except logic_bench.CaseError:
        return None


def run(case_list):
    with tempfile.TemporaryDirectory() as folder:
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case_list)],
                                capture_output=True, text=True, env=environment)
    return result.returncode, dict(FIGURE.findall(result.stdout)), result.stdout


def main():
    failures = 0

    # KNOWN OUTPUT
    result = parsed("known.log")
    failures += report("known pass", result is not None and result[0] and result[1] == "")
    failures += report("code, residual and done read",
                       result is not None and result[2] == {1: {"done": ("44",), "code": ("1", "001001"),
                                                                "residual": ("-0.700",)}})
    result = parsed("failed.log")
    failures += report("known fail with its reason",
                       result is not None and not result[0]
                       and result[1] == "calibration 1: magnitude 63, expected 9 to 9 (2 errors)"
                       and result[2][1]["residual"] == ("-216.700",))
    result = parsed("two_calibrations.log", "reset_after_done_iref_0u6")
    failures += report("both calibrations read",
                       result is not None and result[0] and result[2][1]["code"] == ("1", "001001")
                       and result[2][2]["code"] == ("1", "001111") and result[2][2]["residual"] == ("0.100",))

    # OUTPUT THAT DECIDES NOTHING
    for log in ("missing.log", "empty.log", "two_verdicts.log", "other_name.log", "pass_with_reason.log",
                "pass_with_error.log", "fail_without_reason.log"):
        failures += report(f"{log} is rejected", parsed(log) is None)

    # EXPECTED RESULTS
    failures += report("expected pass that passes", logic_bench.judge("pass", True) == ("PASS", False))
    failures += report("expected pass that fails", logic_bench.judge("pass", False) == ("FAIL", True))
    failures += report("listed miss that fails", logic_bench.judge("miss", False) == ("MISS", False))
    failures += report("listed miss that passes", logic_bench.judge("miss", True) == ("FAIL", True))

    # CASE LISTS
    cases = listed("runs.txt")
    failures += report("case list read", cases is not None and [case["expect"] for case in cases] == ["pass", "miss"]
                       and cases[0]["parameters"] == [("LATCH_OFFSET", "37.3e-9")]
                       and cases[1]["arguments"][1] == "+sign=0")
    for case_list in ("bad_expect.txt", "unknown_parameter.txt", "bad_value.txt", "unknown_argument.txt",
                      "twice.txt", "no_cases.txt"):
        failures += report(f"{case_list} is rejected", listed(case_list) is None)

    # WHOLE RUNS
    code, figures, text = run("runs.txt")
    failures += report("pass and listed miss", code == 0 and figures.get("failures") == "0"
                       and figures.get("misses") == "1" and figures.get("cases") == "2"
                       and "\nMISS known_miss: listed miss: calibration 1: sign 1, expected 0" in text)
    code, figures, text = run("unexpected.txt")
    failures += report("unexpected results counted", code == 0 and figures.get("failures") == "2"
                       and figures.get("misses") == "0" and "FAIL miss_that_passes: listed as a miss" in text)
    code, figures, text = run("crash.txt")
    failures += report("bench that stops fails the run", code != 0 and "failures" not in figures
                       and "error: garbled_range:" in text)
    code, figures, _ = run("absent.txt")
    failures += report("absent case list fails the run", code != 0 and "failures" not in figures)
    code, figures, _ = run("bad_value.txt")
    failures += report("garbled case list fails the run", code != 0 and "failures" not in figures)

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
