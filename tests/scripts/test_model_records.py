#!/usr/bin/env python3
import importlib.util
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_records", ROOT / "scripts" / "model_records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

failures = []


def check(name, condition, detail=""):
    if not condition:
        failures.append(f"{name} {detail}")


def raises(name, function, *arguments):
    try:
        function(*arguments)
    except records.RecordError:
        return
    failures.append(f"{name} raised nothing")


# PARAMETERS READ BACK
parameters, iref = records.read_parameters(CASES / "run_good")
check("latch offset", parameters["LATCH_OFFSET"] == -1.2e-9, str(parameters.get("LATCH_OFFSET")))
check("bit 5", abs(parameters["REF_BIT5"] - 0.128) < 1e-9, str(parameters.get("REF_BIT5")))
check("delivered iref", abs(iref - 999.937e-9) < 1e-15, str(iref))
raises("short run log", records.read_parameters, CASES / "run_short")
raises("missing run", records.read_parameters, CASES / "no_such_run")
raises("missing folder", records.read_runs, CASES / "no_such_folder")
raises("folder without runs", records.read_runs, CASES / "run_short")

# IREF-LATE RUN LOG
late_log = "\n".join(f"{name} = 1" for name in records.LATE_FIGURES) + "\ndisagreement in period 12: code +0\n"
with tempfile.TemporaryDirectory() as folder:
    log = pathlib.Path(folder) / "command.log"
    log.write_text(late_log.replace("parameter_diode_charge = 1", "parameter_diode_charge = 2.5e-14"))
    found, disagreements = records.read_late(log)
    check("late diode charge", found["parameter_diode_charge"] == 2.5e-14, str(found.get("parameter_diode_charge")))
    check("late disagreements", disagreements == [("12", "code +0")], str(disagreements))
    log.write_text(late_log.replace("parameter_zero_decision_sign1 = 1\n", ""))
    raises("late log without a zero-bias decision", records.read_late, log)
    raises("late log missing", records.read_late, pathlib.Path(folder) / "no_such.log")

# STATISTICS
stats = records.statistics_of([{"A": 1.0, "B": 5.0}, {"A": 3.0, "B": 5.0}])
check("mean", stats["A"][0] == 2.0 and stats["B"][0] == 5.0, str(stats))
check("sigma", abs(stats["A"][1] - 2 ** 0.5) < 1e-12 and stats["B"][1] == 0.0, str(stats))
raises("one run only", records.statistics_of, [{"A": 1.0}])
first = records.draw({"A": (1.0, 0.5)}, 3, 7)
check("seeded draws repeat", first == records.draw({"A": (1.0, 0.5)}, 3, 7))
check("draws differ", len({values["A"] for values in first}) == 3)
integer = records.draw({"LATCH_OFFSET": (1e-9, 1e-9), "ZERO_DECISION_SIGN0": (0.4, 0.5)}, 2, 7)
check("integer parameters not drawn", all(set(values) == {"LATCH_OFFSET"} for values in integer), str(integer))

# BENCH OUTPUT
good = "point 1 window_ok 1 threshold_na -0.2500 sign 1 magnitude 9\npoint 0 window_ok 0 threshold_na 3.7500 sign 0 magnitude 63\n"
points = records.parse_points(good, 2)
check("points in order", points == [(False, 3.75, 0, 63), (True, -0.25, 1, 9)], str(points))
raises("a point missing", records.parse_points, good, 3)
raises("garbled point", records.parse_points, good.replace("-0.2500", "-0.2x00"), 2)
raises("bench error", records.parse_points, good + "error: the records bench ran 200 periods without finishing\n", 2)

# ONE MODEL, KNOWN ANSWER
# Nominal cells and a latch offset of +37.3 nA: the calibration ends at sign 1,
# magnitude 9 with the half cell, 38 nA, and the threshold lies 0.7 nA below
# iref, where the search parks on the next step up.
nominal = dict(parameters, LATCH_OFFSET=37.3e-9, MIRROR_ERROR=0.0, REFERENCE_GAIN=1.0, COPY_GAIN=1.0, INPUT_LEAK=0.0)
for bit in range(6):
    nominal[f"REF_BIT{bit}"] = nominal[f"IN_BIT{bit}"] = 2 ** bit / 250
nominal["REF_HALF"] = nominal["IN_HALF"] = 0.5 / 250
result = records.run_points([(nominal, 1e-6, None), (dict(nominal, LATCH_OFFSET=-37.3e-9), 1e-6, None)])
check("positive offset", result[0] == (True, -0.5, 1, 9), str(result[0]))
check("negative offset", result[1] == (True, 0.75, 0, 9), str(result[1]))

# NOISE RECORD
check("wrong decision at one sigma", 0.1586 < records.wrong_probability(2.0, 0.0, 2.0) < 0.1587,
      str(records.wrong_probability(2.0, 0.0, 2.0)))
check("wrong decision with the offset at the overdrive",
      abs(records.wrong_probability(2.0, 2.0, 2.0) - 0.5 * (0.5 + 0.0227501)) < 1e-6,
      str(records.wrong_probability(2.0, 2.0, 2.0)))
check("magnitude point, one order", records.quantile_of_magnitude([1.0, -5.0, 3.0], 0.999) == 5.0)
check("magnitude point, other order", records.quantile_of_magnitude([3.0, -5.0, 1.0], 0.999) == 5.0)
check("magnitude median", records.quantile_of_magnitude([-5.0, 3.0, 1.0], 0.5) == 3.0)
raises("no offsets", records.quantile_of_magnitude, [], 0.999)
check("sigma arguments", records.sigma_arguments(["tt=2.42", "ff_hot=2.24"]) == {"tt": 2.42, "ff_hot": 2.24})
for garbled in (["tt"], ["tt=abc"], ["tt=-1"], ["=2"], []):
    raises(f"sigma arguments {garbled}", records.sigma_arguments, garbled)

# Every parameter equal in both runs, so every drawn set is the known
# answer above: sign 1, magnitude 9, threshold 0.5 nA below iref. A sigma of
# 0.01 nA never moves a decision there, and one vote keeps the margin. With
# 30 nA no vote count does, and the record says so and fails.
records.NOISE_DRAWS = 8
with tempfile.TemporaryDirectory() as folder:
    output = pathlib.Path(folder) / "noise.md"
    chosen = records.noise(CASES / "noise", output, {"quiet": 0.01})
    text = output.read_text()
    check("quiet corner keeps the margin with one vote", chosen == 1, str(chosen))
    check("quiet corner offsets", "| quiet | 0.01 | 2 | 5 | 0 of 8 | -0.50 | 0.50 |" in text, text)
    raises("loud corner", records.noise, CASES / "noise", output, {"quiet": 0.01, "loud": 30.0})
    check("loud corner written", "No vote count keeps it at every corner, and the controller keeps its "
          f"{records.controller_votes()} votes." in output.read_text(), output.read_text())
    raises("missing corner", records.noise, CASES / "noise", output, {"no_such_corner": 2.0})

if failures:
    print("\n".join(failures))
    sys.exit(1)
print("model records script: all checks passed")
