#!/usr/bin/env python3
import importlib.util
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = CASES / "config.toml"
SCRIPT = ROOT / "scripts" / "crossings.py"

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

KNOWN = [
    "| slow_cold | decision | decision_time | 86.188 ns | at most 500 ns | met | 12.9 |",
    "| sf_high_hot | decision | decision_time | 61.52 ns | at most 500 ns | met | 12.2 |",
    "| slow_cold | bias_dc | headroom | 0.679413 V | at least 0.5 V | met | 40.0 |",
    "| sf_high_hot | bias_dc | headroom | 1.02318 V | at least 0.5 V | met | 40.8 |",
    "| slow_cold | bias_dc | leakage_use | -1.99607 pA | at least -1500, at most 1500 pA | met | 40.0 |",
    "| sf_high_hot | bias_dc | leakage_use | 2.83197 pA | at least -1500, at most 1500 pA | met | 40.8 |",
]
SLOW_BIAS = (2, 4)


def table(runs, config=CONFIG):
    with tempfile.TemporaryDirectory() as folder:
        output = pathlib.Path(folder) / "crossings.md"
        run = subprocess.run([sys.executable, str(SCRIPT), "table", str(config), str(runs), str(output)],
                             capture_output=True, text=True)
        text = output.read_text() if output.exists() else ""
    return run.returncode, text


def results(text):
    return [line for line in text.splitlines()
            if line.startswith("| slow_cold |") or line.startswith("| sf_high_hot |")][2:]


def variant(folder, change, core="extracted"):
    runs = pathlib.Path(folder)
    cases.good(runs, core)
    change(runs)
    return table(runs)


def edit(path, old, new):
    text = path.read_text()
    if old not in text:
        raise ValueError(f"{old!r} is not in {path}")
    path.write_text(text.replace(old, new))


def report(label, ok):
    print(("PASS" if ok else "FAIL"), label)
    return not ok


def main():
    failures = 0
    work = pathlib.Path(tempfile.mkdtemp())

    # KNOWN TABLE
    status, text = variant(work / "good", lambda runs: None)
    failures += report("known table", status == 0 and results(text) == KNOWN)
    failures += report("summary", "Of 4 runs, 4 met every row, 0 missed at least one and 0 failed. "
                                  "Their CPU time adds up to 106 s." in text)
    failures += report("extracted core", "- quell_core came from its extracted layout (capacitance only) "
                                         "in each of the 2 runs that contain it." in text
                       and "| extracted layout | 3 | 0 | " in text and "optimistic" not in text)
    failures += report("other blocks schematic", "- Every other block came from its schematic." in text)
    failures += report("parameters named", "- decision_time ran at iref = 1u only." in text)
    failures += report("nothing missed", "Every row was met at every crossing." in text)
    failures += report("crossings listed", "| slow_cold | ss | 1.62 | 0 | res high, cap high |" in text
                       and "| sf_high_hot | sf | 1.98 | 70 | nominal |" in text)

    # CORE VIEWS
    status, text = variant(work / "schematic", lambda runs: None, core="schematic")
    failures += report("schematic core", status == 0 and results(text) == KNOWN
                       and "- quell_core came from its schematic in each of the 2 runs" in text
                       and "a little optimistic" in text and "| schematic | 0 | 0 | " in text)

    def mixed(runs):
        (runs / "sf_high_hot/decision/netlists/quell_core.spice").unlink()
        (runs / "sf_high_hot/decision/netlists/quell_core.schematic.spice").write_text(cases.SCHEMATIC)
    status, text = variant(work / "mixed", mixed)
    failures += report("mixed core views", "more than one view (extracted layout and schematic)" in text)

    def resistors(runs):
        for corner in ("slow_cold", "sf_high_hot"):
            edit(runs / corner / "decision/netlists/quell_core.spice", "Cw0 in ref", "Rw0 in ref 12.5\nCw0 in ref")
    status, text = variant(work / "resistors", resistors)
    failures += report("extracted core with resistors", "extracted layout (with resistors)" in text
                       and "| extracted layout | 3 | 1 | " in text)

    def other(runs):
        (runs / "slow_cold/decision/netlists/quell_outlatch.spice").write_text("* quell_outlatch\n")
    status, text = variant(work / "other", other)
    failures += report("other extracted block", "- Other blocks from an extracted layout: quell_outlatch." in text)

    # RUN LIST
    run = subprocess.run([sys.executable, str(SCRIPT), "list", str(CONFIG)], capture_output=True, text=True)
    expected = "slow_cold decision\nslow_cold bias_dc\nsf_high_hot decision\nsf_high_hot bias_dc\n"
    failures += report("run list skips benches without rows", run.returncode == 0 and run.stdout == expected)
    run = subprocess.run([sys.executable, str(SCRIPT), "list", str(ROOT / "bench" / "crossings.toml")],
                         capture_output=True, text=True)
    benches = {line.split()[1] for line in run.stdout.splitlines()}
    failures += report("project configuration lists runs",
                       run.returncode == 0 and benches == {"decision", "bias_dc", "decide"})

    # MISSED ROW
    status, text = variant(work / "missed", cases.missed)
    found = results(text)
    failures += report("missed row", status != 0 and found[1] ==
                       "| sf_high_hot | decision | decision_time | 551.129 ns | at most 500 ns | missed | 12.2 |"
                       and found[:1] + found[2:] == KNOWN[:1] + KNOWN[2:])
    failures += report("missed row listed", "- decision_time (decision, at most 500 ns) missed at sf_high_hot: "
                                            "551.129 ns." in text
                       and "Of 4 runs, 3 met every row, 1 missed at least one and 0 failed." in text)

    def both(runs):
        cases.missed(runs)
        cases.missed(runs, "slow_cold", cases.SLOW)
    status, text = variant(work / "both", both)
    failures += report("missed at every crossing", status != 0 and "missed at every crossing: "
                                                                   "551.129 ns at each." in text)

    # RANGE OF A MISS, BOTH ORDERS
    for slow, fast, expected in (("600.5", "551.129", "from 551.129 ns at sf_high_hot to 600.5 ns at slow_cold"),
                                 ("551.129", "600.5", "from 551.129 ns at slow_cold to 600.5 ns at sf_high_hot")):
        def spread(runs, slow=slow, fast=fast):
            cases.missed(runs, time=fast)
            cases.missed(runs, "slow_cold", cases.SLOW, slow)
        status, text = variant(work / f"spread_{slow}", spread)
        failures += report(f"range of a miss, slow_cold at {slow} ns",
                           status != 0 and f"missed at every crossing: {expected}." in text)

    # WORST OF A RUN, BOTH ORDERS
    log = pathlib.Path("slow_cold/bias_dc.log")
    for first, second in (("headroom", "leakage_use"), ("leakage_use", "headroom")):
        def one_missed(runs, row=first):
            edit(runs / log, f"row {row}, met", f"row {row}, missed")
        status, text = variant(work / f"missed_{first}", one_missed)
        found = results(text)
        marked = [line.split(" | ")[2] for line in found if line.endswith("| missed | 40.0 |")]
        failures += report(f"{first} missed and {second} met make the run missed",
                           status != 0 and marked == [first]
                           and "Of 4 runs, 3 met every row, 1 missed at least one and 0 failed." in text)

        def missed_and_failed(runs, missed=first, failed=second):
            text = (runs / log).read_text().replace(f"row {missed}, met", f"row {missed}, missed")
            (runs / log).write_text("\n".join(line for line in text.splitlines()
                                              if not line.startswith(f"row {failed},")) + "\n")
        status, text = variant(work / f"failed_{second}", missed_and_failed)
        found = results(text)
        statuses = {line.split(" | ")[2]: line.split(" | ")[5] for line in found if line.startswith("| slow_cold | bias")}
        failures += report(f"{first} missed and {second} failed make the run failed",
                           status != 0 and statuses == {first: "missed",
                                                        second: "failed (no verdict in the signoff log)"}
                           and "Of 4 runs, 3 met every row, 0 missed at least one and 1 failed." in text)

    # MISSING AND GARBLED INPUTS
    run_log = pathlib.Path("slow_cold/bias_dc/spec/bias_dc/slow_cold/run.log")
    values = pathlib.Path("slow_cold/bias_dc/spec/values.csv")
    time = pathlib.Path("slow_cold/bias_dc.time")
    whole_run = {
        "missing run.log": (lambda runs: (runs / run_log).unlink(),
                            "0 run.log files where one was expected"),
        "two run.log files": (lambda runs: shutil.copytree((runs / run_log).parent,
                                                           (runs / run_log).parent.with_name("slow_cold_again")),
                              "2 run.log files where one was expected"),
        "run.log without corner line": (lambda runs: edit(runs / run_log, cases.SLOW, ""),
                                        "run.log has no corner line"),
        "garbled corner line": (lambda runs: edit(runs / run_log, "1.62 v, 0 c", "1.62 v 0 c"),
                                "run.log has no corner line"),
        "run.log of another corner": (lambda runs: edit(runs / run_log, cases.SLOW, cases.SF),
                                      "run.log is from sf, 1.98 V, 70 C, not from slow_cold"),
        "passives of another corner": (lambda runs: edit(runs / run_log, "res high, cap high", "res low, cap low"),
                                       "run.log is from ss, 1.62 V, 0 C, not from slow_cold"),
        "missing signoff log": (lambda runs: (runs / log).unlink(), "no signoff log"),
        "missing values.csv": (lambda runs: (runs / values).unlink(), "no values.csv"),
        "missing CPU time": (lambda runs: (runs / time).unlink(), "no CPU time"),
        "garbled CPU time": (lambda runs: (runs / time).write_text("39.13\n"), "no CPU time"),
        "CPU time not a number": (lambda runs: (runs / time).write_text("39.13 0,87\n"), "no CPU time"),
        "missing run folder": (lambda runs: shutil.rmtree(runs / "slow_cold" / "bias_dc"), None),
    }
    for label, (change, reason) in whole_run.items():
        status, text = variant(work / label.replace(" ", "_"), change)
        found = results(text)
        slow = [found[index] for index in SLOW_BIAS] if len(found) == 6 else []
        rest = [line for index, line in enumerate(found) if index not in SLOW_BIAS]
        failures += report(f"{label} fails the run",
                           status != 0 and len(slow) == 2
                           and all("| failed (" in line for line in slow)
                           and (reason is None or all(reason in line for line in slow))
                           and rest == [line for index, line in enumerate(KNOWN) if index not in SLOW_BIAS]
                           and "1 failed" in text)

    one_row = {
        "verdict missing": (lambda runs: edit(runs / log, "row headroom, met on the schematic", "headroom met"),
                            "failed (no verdict in the signoff log)"),
        "verdict garbled": (lambda runs: edit(runs / log, "row headroom, met", "row headroom, mett"),
                            "failed (signoff says mett: 0.679413 V (at least 0.5) at slow_cold)"),
        "verdict failed": (lambda runs: edit(runs / log, "row headroom, met on the schematic: 0.679413 V (at least 0.5)",
                                             "row headroom, failed: no figure printed"),
                           "failed (signoff says failed: no figure printed at slow_cold)"),
        "value garbled": (lambda runs: edit(runs / values, "0.679413", "0.67x9413"),
                          "failed (value '0.67x9413' is not a number)"),
        "value missing": (lambda runs: edit(runs / values, "headroom,slow_cold,0.679413,V,schematic\n", ""),
                          "failed (no value in values.csv)"),
    }
    for label, (change, outcome) in one_row.items():
        status, text = variant(work / label.replace(" ", "_"), change)
        found = results(text)
        expected = list(KNOWN)
        expected[2] = " | ".join(KNOWN[2].split(" | ")[:3])
        failures += report(f"{label} fails its row alone",
                           status != 0 and len(found) == 6 and found[2].startswith(expected[2])
                           and f"| {outcome} | 40.0 |" in found[2]
                           and found[:2] + found[3:] == KNOWN[:2] + KNOWN[3:])

    # NO RUNS AT ALL
    status, text = table(work / "nonexistent")
    failures += report("no runs fails", status != 0 and len(results(text)) == 6
                       and all("| failed (no signoff log;" in line for line in results(text))
                       and "Of 4 runs, 0 met every row, 0 missed at least one and 4 failed." in text
                       and "No run that was read contains quell_core." in text)

    # BROKEN CONFIGURATION
    broken = work / "broken.toml"
    broken.write_text(CONFIG.read_text().replace("[[corner]]", "[[corner]", 1))
    status, text = table(work / "good", broken)
    failures += report("garbled configuration fails", status == 1 and text == "")
    broken.write_text(CONFIG.read_text().split("[[spec]]")[0])
    status, text = table(work / "good", broken)
    failures += report("configuration without rows fails", status == 1 and text == "")
    status, text = table(work / "good", work / "absent.toml")
    failures += report("missing configuration fails", status == 1 and text == "")
    run = subprocess.run([sys.executable, str(SCRIPT), "table", str(CONFIG)], capture_output=True, text=True)
    failures += report("wrong arguments fail", run.returncode == 2)

    shutil.rmtree(work)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
