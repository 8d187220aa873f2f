#!/usr/bin/env python3
import importlib.util
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "scripts" / "plots.py"

specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def report(label, ok):
    print(("PASS" if ok else "FAIL"), label)
    return not ok


def fails(reader, *arguments):
    try:
        reader(*arguments)
    except plots.InputError:
        return True
    return False


def variant(folder, case, name, old, new):
    """A copy of a case with one line changed; old must be in the case."""
    text = (CASES / case).read_text()
    if old not in text:
        raise RuntimeError(f"{case} has no '{old}'")
    path = pathlib.Path(folder) / name
    path.write_text(text.replace(old, new, 1))
    return path


def command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), "--check", *map(str, arguments)], capture_output=True,
                          text=True)


def main():
    failures = 0
    folder = tempfile.TemporaryDirectory()
    scratch = pathlib.Path(folder.name)

    # OFFSETS, KNOWN ANSWERS
    offsets = plots.read_offsets(CASES / "values.csv", "CI run", "extracted")["offsets"]
    failures += report("raw offset at tt sample 2", offsets["tt"]["before"][2] == -13.3099)
    failures += report("trimmed offset at tt sample 2", offsets["tt"]["after"][2] == 0.3749)
    failures += report("raw offset at ss_cold sample 1", offsets["ss_cold"]["before"][1] == -41.8)
    failures += report("trimmed offset at ff_hot sample 1", offsets["ff_hot"]["after"][1] == -3.82)
    failures += report("two samples a corner, 1 MHz rows left out",
                       all(sorted(offsets[corner]["after"]) == [1, 2] for corner in plots.CORNERS))

    # OFFSETS, NETLIST FROM THE RUN FOLDER
    spec = scratch / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text((CASES / "values.csv").read_text())
    failures += report("no netlists folder fails", fails(plots.read_offsets, spec / "values.csv", "CI run"))
    (scratch / "run" / "netlists").mkdir()
    (scratch / "run" / "netlists" / "quell_core.schematic.spice").write_text(".subckt quell_core\n.ends\n")
    view = plots.read_offsets(spec / "values.csv", "CI run")["view"]
    failures += report("schematic core found", view == "schematic")
    (scratch / "run" / "netlists" / "quell_core.spice").write_text(".subckt quell_core\n.ends\n")
    view = plots.read_offsets(spec / "values.csv", "CI run")["view"]
    failures += report("extracted core found", view == "extracted")

    # OFFSETS, BAD INPUT
    cases = {
        "garbled value": variant(scratch, "values.csv", "garbled.csv", "sample 2,46.7,", "sample 2,46..7,"),
        "unpaired sample": variant(scratch, "values.csv", "unpaired.csv", "offset_trim,tt sample 2",
                                   "offset_trim,tt sample 3"),
        "wrong unit": variant(scratch, "values.csv", "unit.csv", "-0.6283,nA", "-0.6283,uA"),
        "place without sample": variant(scratch, "values.csv", "place.csv", "offset_raw,tt sample 1", "offset_raw,tt"),
        "not a values.csv": CASES / "supply_rate.md",
        "missing file": scratch / "absent.csv",
    }
    for label, path in cases.items():
        failures += report(f"offsets: {label} fails", fails(plots.read_offsets, path, "CI run", "extracted"))
    failures += report("offsets: no run name fails", fails(plots.read_offsets, CASES / "values.csv", "", "extracted"))
    corner = scratch / "corner_gone.csv"
    corner.write_text("".join(line + "\n" for line in (CASES / "values.csv").read_text().splitlines()
                              if ",ff_hot sample" not in line))
    failures += report("offsets: a corner without samples fails",
                       fails(plots.read_offsets, corner, "CI run", "extracted"))

    # SWEEPS, KNOWN ANSWERS
    supply = plots.read_supply(CASES / "supply_rate.md")
    failures += report("supply at tt in rate order",
                       supply["points"]["tt"] == [(100.0, 4.25), (400.0, 5.16), (1000.0, 6.5)])
    failures += report("failed supply run kept as failed", supply["points"]["ss_cold"] == [(100.0, 3.5), (1000.0, None)])
    failures += report("supply run and view", (supply["run"], supply["view"]) == ("make supply-rate", "extracted"))
    decision = plots.read_decision(CASES / "decision_overdrive.md")
    failures += report("decision at ss_cold", decision["points"]["ss_cold"] == [(0.5, 99.061), (1.0, 91.061)])
    failures += report("decision at ff_hot", decision["points"]["ff_hot"] == [(64.0, 34.431)])

    # SWEEPS, BAD INPUT
    cases = {
        "garbled value": (plots.read_supply, variant(scratch, "supply_rate.md", "supply_garbled.md", "| 4.25 |", "| 4.25x |")),
        "mixed netlists": (plots.read_supply, variant(scratch, "supply_rate.md", "supply_mixed.md",
                                                      "| 4.25 | 51.75 | 999.9 | extracted |",
                                                      "| 4.25 | 51.75 | 999.9 | schematic |")),
        "repeated rate": (plots.read_supply, variant(scratch, "supply_rate.md", "supply_repeat.md", "| tt | 400 |", "| tt | 100 |")),
        "unknown corner": (plots.read_supply, variant(scratch, "supply_rate.md", "supply_corner.md", "| ss_cold | 100 |", "| ss | 100 |")),
        "no make target": (plots.read_decision, variant(scratch, "decision_overdrive.md", "decision_target.md",
                                                        "`make decision-overdrive`", "the decision bench")),
        "short row": (plots.read_decision, variant(scratch, "decision_overdrive.md", "decision_row.md",
                                                   "| 0.5 | 0.5 | extracted |", "|")),
        "no rows": (plots.read_decision, variant(scratch, "decision_overdrive.md", "decision_empty.md",
                                                 "|---|---|---|---|---|---|---|---|---|---|\n",
                                                 "|---|---|---|---|---|---|---|---|---|---|\n\n")),
        "wrong table": (plots.read_decision, CASES / "supply_rate.md"),
        "missing file": (plots.read_supply, scratch / "absent.md"),
    }
    for label, (reader, path) in cases.items():
        failures += report(f"sweep: {label} fails", fails(reader, path))

    # TRIM CODES
    trim = plots.read_trim(CASES / "trim_codes.md")
    codes = trim["codes"]
    failures += report("code -5 is sign 1", codes.get((1, 5)) == -18.7)
    failures += report("code 5 is sign 0", codes.get((0, 5)) == 21.3)
    failures += report("codes -0 and +0 apart", (1, 0) in codes and (0, 0) in codes and len(codes) == 6)
    failures += report("code +63", codes.get((0, 63)) == 253.1)
    failures += report("trim run and view", (trim["run"], trim["view"]) == ("make trim-codes", "model"))
    cases = {
        "magnitude 64": variant(scratch, "trim_codes.md", "trim_64.md", "| +63 |", "| +64 |"),
        "repeated code": variant(scratch, "trim_codes.md", "trim_repeat.md", "| 5 |", "| +0 |"),
        "garbled code": variant(scratch, "trim_codes.md", "trim_code.md", "| -5 |", "| -5.5 |"),
        "garbled threshold": variant(scratch, "trim_codes.md", "trim_value.md", "| 21.3 |", "| nan |"),
        "missing file": scratch / "absent.md",
    }
    for label, path in cases.items():
        failures += report(f"trim: {label} fails", fails(plots.read_trim, path))

    # COMMAND LINE
    run = command("decision", "--decision", CASES / "decision_overdrive.md", "--trim", scratch / "absent.md")
    failures += report("a missing input of a plot not asked for is left alone",
                       run.returncode == 0 and "decision: make decision-overdrive, extracted" in run.stdout)
    run = command("decision", "trim", "--decision", CASES / "decision_overdrive.md", "--trim", scratch / "absent.md")
    failures += report("a missing input of a plot asked for fails", run.returncode != 0 and "trim:" in run.stderr)
    run = command("offset", "--values-run", "CI run")
    failures += report("the offset plot without --values fails", run.returncode != 0)
    run = command("offset", "--values", CASES / "values.csv", "--values-run", "CI run", "--values-view", "extracted")
    failures += report("the offset plot with its inputs", run.returncode == 0 and "offset: CI run, extracted" in run.stdout)
    run = command("offsets", "--decision", CASES / "decision_overdrive.md")
    failures += report("an unknown plot fails", run.returncode != 0)

    folder.cleanup()
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
