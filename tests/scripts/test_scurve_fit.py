#!/usr/bin/env python3
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "scurve"
SCRIPT = ROOT / "scripts" / "scurve_fit.py"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    return result.returncode, dict(FIGURE.findall(result.stdout)), result.stderr


def report(label, ok):
    print(("PASS" if ok else "FAIL"), label)
    return not ok


def near(values, name, expected, tolerance):
    try:
        return abs(float(values[name]) - expected) <= tolerance
    except (KeyError, ValueError):
        return False


# RUN FOLDERS FOR THE TABLE
def runs_folder(folder, logs, missing=()):
    runs = pathlib.Path(folder)
    lines = []
    for label, corner, sources, case in logs:
        lines.append(f"{label} {corner} {sources}")
        if label in missing:
            continue
        log = runs / label / "spec" / "scurve" / corner / "run.log"
        log.parent.mkdir(parents=True)
        shutil.copy(CASES / case, log)
        (runs / label / "netlists").mkdir()
        (runs / label / "netlists" / "quell_core.spice").write_text(".subckt quell_core\n.ends\n")
        (runs / f"{label}.time").write_text("100.0 2.0\n")
    for corner in sorted({entry[1] for entry in logs}):
        log = runs / f"refbias_{corner}" / "spec" / "scurve_refbias" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("md_density_a2hz = 1e-27\nmr1_density_a2hz = 2e-25\nbias_density_a2hz = 3e-27\n"
                       "source_density_a2hz = 1e-29\nrefdensity = 2.1e-25\n")
    (runs / "list").write_text("\n".join(lines) + "\n")
    return runs


def table(logs, missing=()):
    with tempfile.TemporaryDirectory() as folder:
        runs = runs_folder(folder, logs, missing)
        output = runs / "scurve.md"
        code, _, _ = run("table", runs / "list", runs, output)
        return code, output.read_text() if output.exists() else ""


def main():
    failures = 0

    # KNOWN ANSWERS
    code, values, _ = run("fit", CASES / "known.log")
    failures += report("sigma 1.5 nA recovered", code == 0 and near(values, "sigma_na", 1.5, 0.045))
    failures += report("centre 0.4 nA recovered", code == 0 and near(values, "centre_na", 0.4, 0.05))
    code, values, _ = run("fit", CASES / "wide.log")
    failures += report("sigma 3 nA recovered", code == 0 and near(values, "sigma_na", 3.0, 0.09))
    failures += report("centre -1 nA recovered", code == 0 and near(values, "centre_na", -1.0, 0.05))
    code, values, _ = run("fit", CASES / "known.log", "--half")
    failures += report("half of the decisions", code == 0 and near(values, "sigma_na", 1.5, 0.045))

    # MEMORY
    code, values, _ = run("memory", CASES / "memory.log")
    failures += report("sigma given the previous decision", code == 0 and near(values, "sigma_na", 1.5, 0.045))
    failures += report("hysteresis 0.8 nA recovered", code == 0 and near(values, "hysteresis_na", 0.8, 0.08))
    code, values, _ = run("memory", CASES / "known.log")
    failures += report("no hysteresis without memory", code == 0 and near(values, "hysteresis_na", 0.0, 0.05))
    with tempfile.TemporaryDirectory() as folder:
        text = (CASES / "memory.log").read_text()
        text = text.replace("after_one", "after_other").replace("after_zero", "after_one")
        text = text.replace("after_other", "after_zero")
        path = pathlib.Path(folder) / "reversed.log"
        path.write_text(text)
        code, values, _ = run("memory", path)
        failures += report("hysteresis sign follows the previous decision",
                           code == 0 and near(values, "hysteresis_na", -0.8, 0.08))

    # STEP
    code, values, _ = run("fit", CASES / "step.log")
    failures += report("clean step gives a bound", code == 0 and "sigma_bound_na" in values
                       and "sigma_na" not in values and float(values["sigma_bound_na"]) < 0.05)

    # BAD CURVES AND INPUTS
    for case in ("swapped", "missing", "garbled", "flat", "few", "empty"):
        code, _, _ = run("fit", CASES / f"{case}.log")
        failures += report(f"{case} fails", code != 0)
    code, _, _ = run("fit", CASES / "absent.log")
    failures += report("absent log fails", code != 0)
    code, _, _ = run("memory", CASES / "garbled.log")
    failures += report("garbled log fails the memory fit", code != 0)

    # WORST CORNER, BOTH ORDERS
    for first, second, expected in (("known.log", "wide.log", "ss_cold"), ("wide.log", "known.log", "tt")):
        code, text = table([("tt", "tt", "all", first), ("ss_cold", "ss_cold", "all", second)])
        ok = code == 0 and f"at {expected}, which misses" in text
        failures += report(f"largest sigma found at {expected}", ok)
    code, text = table([("tt", "tt", "all", "known.log"), ("ss_cold", "ss_cold", "all", "known.log")])
    failures += report("aim met below 2 nA", code == 0 and "which meets the aim" in text)

    # FAILED RUNS
    code, text = table([("tt", "tt", "all", "known.log"), ("ss_cold", "ss_cold", "all", "wide.log")],
                       missing=("ss_cold",))
    failures += report("missing run fails the table", code != 0 and "- ss_cold:" in text
                       and "not shown met" in text)
    code, text = table([("tt", "tt", "all", "known.log"), ("tt_latch", "tt", "latch", "garbled.log")])
    failures += report("garbled run fails the table", code != 0 and "- tt_latch:" in text)

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
