#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "bench" / "logic_cases.txt"
SOURCES = ("bench/logic_tb.sv", "model/quell_slicer_model.sv", "rtl/quell_sar.sv")
TOP = "logic_tb"

REAL_PARAMETERS = {
    "LATCH_OFFSET", "MIRROR_ERROR", "COPY_GAIN", "REFERENCE_GAIN", "INPUT_LEAK", "NODE_TAU", "NOISE",
    "REF_BIT0", "REF_BIT1", "REF_BIT2", "REF_BIT3", "REF_BIT4", "REF_BIT5", "REF_HALF",
    "IN_BIT0", "IN_BIT1", "IN_BIT2", "IN_BIT3", "IN_BIT4", "IN_BIT5", "IN_HALF",
}
INTEGER_PARAMETERS = {"SEED", "VOTES"}
ARGUMENTS = {
    "raw_na", "raw_tolerance_na", "iref_ua", "sign", "magnitude", "residual_na",
    "second_iref_ua", "second_sign", "second_magnitude", "second_residual_na",
    "search_votes", "outvoted_min", "reset_at", "reset_width_ns", "stop_at", "stop_periods",
    "stop_level", "data_periods", "data_seed",
}
FLAGS = {"reset_after_done"}
EXPECTS = ("pass", "miss")

REAL = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
INTEGER = re.compile(r"^[-+]?\d+$")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
VERDICT = re.compile(r"^(PASS|FAIL) (\S+?)(?:: (.*))?$")
CODE = re.compile(r"^calibration (\d): code ([01]) ([01]{6}) ")
RESIDUAL = re.compile(r"^calibration (\d): residual (\S+) nA")
DONE = re.compile(r"^calibration (\d) at iref \S+ uA: done at falling edge (\d+)")


class CaseError(Exception):
    pass


# CASE LIST
def read_cases(text):
    cases = []
    names = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"line {number}"
        if len(fields) < 2:
            raise CaseError(f"{where}: a case needs a name and an expected result")
        name, expect, *rest = fields
        if not NAME.match(name):
            raise CaseError(f"{where}: bad case name '{name}'")
        if name in names:
            raise CaseError(f"{where}: case {name} is listed twice")
        if expect not in EXPECTS:
            raise CaseError(f"{where}: expected result '{expect}' is neither pass nor miss")
        names.add(name)
        parameters = []
        arguments = []
        for field in rest:
            if field.startswith("+"):
                key = field[1:].split("=", 1)[0]
                if key in FLAGS and "=" not in field:
                    arguments.append(field)
                elif key in ARGUMENTS and "=" in field and field.split("=", 1)[1]:
                    arguments.append(field)
                else:
                    raise CaseError(f"{where}: unknown or empty argument '{field}'")
                continue
            key, _, value = field.partition("=")
            if key in REAL_PARAMETERS:
                pattern = REAL
            elif key in INTEGER_PARAMETERS:
                pattern = INTEGER
            else:
                raise CaseError(f"{where}: unknown model parameter '{field}'")
            if not pattern.match(value):
                raise CaseError(f"{where}: garbled value in '{field}'")
            parameters.append((key, value))
        cases.append({"name": name, "expect": expect, "parameters": parameters, "arguments": arguments})
    if not cases:
        raise CaseError("the case list holds no case")
    return cases


# BENCH OUTPUT
def verdict(name, output):
    """Returns (passed, reason, summary) or raises CaseError when the output decides nothing."""
    verdicts = []
    summary = {}
    for line in output.splitlines():
        match = VERDICT.match(line)
        if match:
            verdicts.append(match.groups())
            continue
        for pattern, field in ((CODE, "code"), (RESIDUAL, "residual"), (DONE, "done")):
            found = pattern.match(line)
            if found:
                index = int(found.group(1))
                summary.setdefault(index, {})[field] = found.groups()[1:]
    if len(verdicts) != 1:
        raise CaseError(f"printed {len(verdicts)} verdicts")
    word, printed_name, reason = verdicts[0]
    if printed_name != name:
        raise CaseError(f"printed a verdict for {printed_name}")
    if word == "FAIL" and not reason:
        raise CaseError("failed without a reason")
    if word == "PASS" and reason:
        raise CaseError("passed with a reason")
    if word == "PASS" and re.search(r"^error:", output, re.M):
        raise CaseError("passed and printed an error")
    return word == "PASS", reason or "", summary


def describe(summary):
    parts = []
    for index in sorted(summary):
        values = summary[index]
        text = []
        if "code" in values:
            text.append("code " + " ".join(values["code"]))
        if "residual" in values:
            text.append(f"residual {values['residual'][0]} nA")
        if "done" in values:
            text.append(f"done at {values['done'][0]}")
        parts.append(f"calibration {index}: " + ", ".join(text))
    return "; ".join(parts)


def judge(expect, passed):
    """Returns the label printed for a case and whether it counts as a failure."""
    if expect == "pass":
        return ("PASS", False) if passed else ("FAIL", True)
    return ("FAIL", True) if passed else ("MISS", False)


# RUN
def simulate(case, work):
    folder = work / case["name"]
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "logic_tb.vvp"
    if program.exists():
        program.unlink()
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program)]
    command += [f"-P{TOP}.{key}={value}" for key, value in case["parameters"]]
    command += [str(ROOT / source) for source in SOURCES]
    built = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    # iverilog exits 0 after rejecting a -P value, so its messages decide too.
    if built.returncode != 0 or re.search(r"error", built.stderr, re.I) or not program.exists():
        raise CaseError(f"iverilog failed ({folder / 'compile.log'})")
    ran = subprocess.run(["vvp", "-n", str(program), f"+name={case['name']}", *case["arguments"]],
                         capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise CaseError(f"vvp exited with {ran.returncode} ({folder / 'run.log'})")
    return verdict(case["name"], ran.stdout)


def main():
    parser = argparse.ArgumentParser(description="Runs the controller bench around the model, case by case.")
    parser.add_argument("cases", nargs="?", default=str(CASES))
    parser.add_argument("--only", help="run the cases whose names contain this text")
    options = parser.parse_args()

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    try:
        cases = read_cases(pathlib.Path(options.cases).read_text())
    except (OSError, UnicodeDecodeError, CaseError) as problem:
        print(f"error: {options.cases}: {problem}")
        return 1
    if options.only:
        cases = [case for case in cases if options.only in case["name"]]
        if not cases:
            print(f"error: no case matches '{options.only}'")
            return 1

    failures = 0
    misses = 0
    broken = 0
    for case in cases:
        try:
            passed, reason, summary = simulate(case, work)
        except (OSError, CaseError) as problem:
            broken += 1
            print(f"error: {case['name']}: {problem}")
            continue
        label, failed = judge(case["expect"], passed)
        failures += failed
        misses += label == "MISS"
        if case["expect"] == "miss" and passed:
            reason = "listed as a miss, but passed"
        elif label == "MISS":
            reason = f"listed miss: {reason}"
        detail = describe(summary)
        print(f"{label} {case['name']}" + (f": {reason}" if reason else "") + (f" ({detail})" if detail else ""))
        sys.stdout.flush()

    if broken:
        print(f"error: {broken} of {len(cases)} cases could not run or decided nothing")
        return 1
    print(f"cases = {len(cases)}")
    print(f"misses = {misses}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
