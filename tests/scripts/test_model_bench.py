#!/usr/bin/env python3
import importlib.util
import math
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

failures = []


def check(name, condition, detail=""):
    if not condition:
        failures.append(f"{name} {detail}")


def close(name, value, expected, tolerance):
    check(name, abs(value - expected) <= tolerance, f"gave {value}, expected {expected}")


def raises(name, function, *arguments):
    try:
        function(*arguments)
    except bench.BenchError:
        return
    failures.append(f"{name} raised nothing")


# KNOWN ANSWER
# A block run typed from a slicer with a 2 % mirror error, a latch offset of
# -5 nA, Mr1 at 1.001, Mr2 at 0.997, a leak of 0.5 nA and cells 3 % above the
# nominal iref/250 on the reference side and 1 % below on the input side.
IREF = 1000.0
GAIN = 1.02
OFFSET = -5.0
LEAK = 0.5
values = {"tau_node_ns": 144.0, "idd_static_na": 3800.0, "idd_average_na": 5000.0,
          "search_ok": 1.0, "finished": 1.0, "fstart": 400e3}
# 60 ns at 1 nA and 5 ns a neper of overdrive, measured at 4 and 16 nA
delays = {"delay_ns_rise2": 60.0 - 5.0 * math.log(4.0), "delay_ns_rise4": 60.0 - 5.0 * math.log(16.0)}
for window in range(1, 19):
    values.update({f"iin_na_w{window}": IREF, f"iref_na_w{window}": IREF,
                   f"in_port_na_w{window}": IREF + LEAK, f"ref_port_na_w{window}": 1.001 * IREF,
                   f"dac_in_na_w{window}": 0.0, f"dac_ref_na_w{window}": 0.0})
for bit in range(6):
    ref_cell = 1.03 * 4.0 * 2 ** bit
    in_cell = 0.99 * 4.0 * 2 ** bit
    values[f"dac_ref_na_w{2 + bit}"] = ref_cell
    values[f"ref_port_na_w{2 + bit}"] = 1.001 * IREF + ref_cell
    values[f"dac_in_na_w{9 + bit}"] = in_cell
    values[f"in_port_na_w{9 + bit}"] = IREF + LEAK + in_cell
values["dac_ref_na_w8"] = 1.03 * 2.0
values["dac_in_na_w15"] = 0.99 * 2.0
values["in_port_na_w16"] = 0.997 * IREF
# The searches park a quarter step above each threshold.
threshold_zero = GAIN * 1.001 * IREF + OFFSET - LEAK
threshold_bit5 = GAIN * (1.001 * IREF + 1.03 * 128.0) + OFFSET - LEAK
values["iin_na_w17"] = threshold_zero + 0.125
values["iin_na_w18"] = threshold_bit5 + 0.125

result, iref, fstart = bench.parameters(values, delays)
close("mirror error", result["MIRROR_ERROR"], 0.02, 1e-6)
close("latch offset", result["LATCH_OFFSET"], -5e-9, 1e-13)
close("reference gain", result["REFERENCE_GAIN"], 1.001, 1e-9)
close("copy gain", result["COPY_GAIN"], 0.997, 1e-9)
close("input leak", result["INPUT_LEAK"], 0.5e-9, 1e-15)
close("reference bit 5", result["REF_BIT5"], 1.03 * 128 / 1000, 1e-9)
close("input bit 0", result["IN_BIT0"], 0.99 * 4 / 1000, 1e-9)
close("reference half", result["REF_HALF"], 1.03 * 2 / 1000, 1e-9)
close("input half", result["IN_HALF"], 0.99 * 2 / 1000, 1e-9)
close("regeneration", result["REGENERATION_TAU"], 5e-9, 1e-13)
close("decision delay at 1 nA", result["DECIDE_DELAY"], 60e-9, 1e-13)
close("node time constant", result["NODE_TAU"], 144e-9, 1e-15)
close("static gain", result["STATIC_GAIN"], 2.8, 1e-9)
close("decision charge", result["DECISION_CHARGE"], 1200e-9 / 400e3, 1e-18)
close("reference", iref, 1e-6, 1e-15)
close("raw offset", bench.raw_offset_na(values), threshold_zero + 0.125 - IREF, 1e-9)
close("raw threshold", bench.raw_threshold_na(values), threshold_zero - IREF, 1e-9)

# A swapped sign on the mirror error would put the offset 40 nA away.
values_negative = dict(values)
values_negative["iin_na_w18"] = (2 - GAIN) * (1.001 * IREF + 1.03 * 128.0) + OFFSET - LEAK + 0.125
values_negative["iin_na_w17"] = (2 - GAIN) * 1.001 * IREF + OFFSET - LEAK + 0.125
negative, _, _ = bench.parameters(values_negative, delays)
close("negative mirror error", negative["MIRROR_ERROR"], -0.02, 1e-6)

# TRIM LEVELS
# Sign 1 at magnitude 0 and sign 0 at magnitude 0 differ by the two half cells.
check("levels", bench.level(1, 0) == -0.5 and bench.level(0, 0) == 0.5 and bench.level(1, 63) == -63.5,
      f"gave {bench.level(1, 0)}, {bench.level(0, 0)}, {bench.level(1, 63)}")

# CALIBRATION REPLAY
# A controller with three votes: four settling periods and the sign at code
# +0, then six trials. Period 2 has cal low and disagrees, which must not
# count.
def calibration(trial_votes, outs=None):
    rows = [(1, 0, 0, 0, 0, 0, 1), (2, 0, 0, 0, 0, 0, 0)]
    codes = [0] * (4 + trial_votes) + sum(([32 >> bit | 64 - (64 >> bit)] * trial_votes for bit in range(6)), [])
    for index, code in enumerate(codes):
        rows.append((3 + index, 1, 0, code & 63, 0, 0, 1))
    rows.append((len(rows) + 1, 0, 0, 1, 1, 1, 1))
    return rows


three = calibration(3)
check("three votes read back", bench.votes(three) == 3, f"gave {bench.votes(three)}")
check("one vote read back", bench.votes(calibration(1)) == 1, f"gave {bench.votes(calibration(1))}")
check("five votes read back", bench.votes(calibration(5)) == 5, f"gave {bench.votes(calibration(5))}")
uneven = [row for row in calibration(3) if row[0] != 20]
uneven = [(index + 1,) + row[1:] for index, row in enumerate(uneven)]
raises("a trial one comparison short", bench.votes, uneven)
raises("no magnitude trials", bench.votes, [(1, 1, 0, 0, 0, 0, 1), (2, 0, 0, 0, 0, 1, 1)])

# The model agrees everywhere but in periods 10 and 20, where it decides 0 by
# 1.5 and 2.5 nA, and in period 2 with cal low by 9 nA.
model = {row[0]: (4.0, 1) for row in three}
model[2] = (-9.0, 1)
model[10] = (-1.5, 0)
model[20] = (-2.5, 0)
error, periods = bench.calibration_error(three, model)
close("calibration error", error, 2.5, 1e-12)
check("disagreements", periods == [10, 20], f"gave {periods}")
model[10], model[20] = (-2.5, 0), (-1.5, 0)
close("calibration error, other order", bench.calibration_error(three, model)[0], 2.5, 1e-12)
model[10] = model[20] = (4.0, 1)
close("calibration error with every decision agreeing", bench.calibration_error(three, model)[0], 0.0, 0.0)
# A transistor decision of 0 against a model that decides 1 by 4 nA.
flipped = [row[:6] + (0,) if row[0] == 15 else row for row in three]
close("calibration error, transistors low", bench.calibration_error(flipped, model)[0], 4.0, 1e-12)
del model[15]
raises("a comparison that the model did not make", bench.calibration_error, three, model)

text = (CASES / "comparisons.log").read_text()
comparisons = bench.transistor_comparisons(text, "known")
check("comparisons read back", len(comparisons) == 90 and bench.votes(comparisons) == 5,
      f"gave {len(comparisons)} comparisons")
for name in ("comparisons_garbled", "comparisons_gap", "comparisons_level"):
    raises(f"{name} run log", bench.transistor_comparisons, (CASES / f"{name}.log").read_text(), name)
raises("no comparisons", bench.transistor_comparisons, "offset_na = 0.3\n", "empty")
replayed = bench.model_comparisons("comparison 1 difference_na -2.5000 decision 0\n"
                                   "comparison 2 difference_na 1.2500 decision 1\n", "known")
check("model comparisons read back", replayed == {1: (-2.5, 0), 2: (1.25, 1)}, f"gave {replayed}")
raises("garbled model comparison", bench.model_comparisons,
       "comparison 1 difference_na -2.5000 decision 0\ncomparison 2 difference_na x decision 1\n", "garbled")
raises("model decision out of range", bench.model_comparisons, "comparison 1 difference_na -2.5 decision 2\n", "range")

calib = (ROOT / "bench" / "calib.sp").read_text()
recorded = bench.record_comparisons(calib)
check("comparison record placed", "v(cal) v(half)" in recorded and recorded.index("echo \"comparison") < recorded.index("quit"))
raises("comparison record on a changed deck", bench.record_comparisons, calib.replace("quit\n.endc", ".endc"))
calibrated = bench.calibration_deck(calib)
check("calib deck keeps its stop", calibrated.count("/ v(probe_fstart)") == calib.count("/ v(probe_fstart)")
      and "echo \"comparison" in calibrated)
raises("deck without a control section", bench.with_klu, calib.replace("set num_threads=1", "set num_threads=2"))
check("KLU added once", bench.with_klu((ROOT / "bench" / "iref_first.sp").read_text()).count("option klu") == 1)

# BIAS
# A dead time of 14 us and a time constant of 3 us at 1 uA: 1 % at 14.0302 us
# and 0.1 % at 34.7233 us.
bias_values = {"bias_onset_us": 14.0302, "bias_half_us": 16.08, "bias_settle_us": 34.7233, "bias_final_na": 1000.0}
bias = bench.bias_parameters(bias_values, 1e-6)
close("bias dead charge", bias["BIAS_DEAD_CHARGE"], 14e-12, 0.001e-12)
close("bias charge", bias["BIAS_CHARGE"], 3e-12, 0.001e-12)
raises("bias onset after its settling", bench.bias_parameters,
       dict(bias_values, bias_onset_us=34.7233, bias_settle_us=14.0302), 1e-6)
raises("bias not settled within its run", bench.bias_parameters, dict(bias_values, bias_settle_us=86.0), 1e-6)
raises("bias settled elsewhere", bench.bias_parameters, dict(bias_values, bias_final_na=600.0), 1e-6)

# NO BIAS
# 2.6 nA 7.6875 us after cal rises gives 20 fC.
zero_values = {"zero_ones_sign0": 3.0, "zero_ones_sign1": 1.0, "diode_current_na": 20e-15 / 7.6875e-6 * 1e9,
               "diode_time_us": 7.6875}
zero = bench.zero_parameters(zero_values)
close("diode charge", zero["DIODE_CHARGE"], 20e-15, 0.001e-15)
check("zero-bias decisions", (zero["ZERO_DECISION_SIGN0"], zero["ZERO_DECISION_SIGN1"]) == (1, 0), str(zero))
other = bench.zero_parameters(dict(zero_values, zero_ones_sign0=1.0, zero_ones_sign1=2.0))
check("zero-bias decisions, other order", (other["ZERO_DECISION_SIGN0"], other["ZERO_DECISION_SIGN1"]) == (0, 1),
      str(other))
check("zero-bias decisions, unanimous", bench.zero_parameters(dict(zero_values, zero_ones_sign0=0.0,
                                                                   zero_ones_sign1=3.0))["ZERO_DECISION_SIGN1"] == 1)
raises("input current gone", bench.zero_parameters, dict(zero_values, diode_current_na=0.0))
raises("input current of the wrong sign", bench.zero_parameters, dict(zero_values, diode_current_na=-2.6))
raises("window before cal rose", bench.zero_parameters, dict(zero_values, diode_time_us=-7.6875))
raises("four ones out of three", bench.zero_parameters, dict(zero_values, zero_ones_sign1=4.0))
raises("a fraction of a decision", bench.zero_parameters, dict(zero_values, zero_ones_sign0=1.5))
raises("zero-bias run log cut short", bench.figures, "zero_ones_sign0 = 3\nzero_ones_sign1 = 0\n",
       bench.zero_names(), "short")
raises("zero-bias run log garbled", bench.figures,
       "\n".join(f"{name} = {'x1' if name == 'diode_current_na' else 1}" for name in bench.zero_names()),
       bench.zero_names(), "garbled")

# The latch offset of +7.2 nA at 1 uA, which ss_cold gave, with iref arriving
# 70 us in and rst_n released in period 8. The input diode keeps nanoamperes
# after cal rises, so every comparison before the bias decides 1 and the
# search stays on sign 0, at +48 with seven votes. An offset that stayed at
# 7.2 nA with no bias turned the sign and ended at -56.
late_parameters = {"LATCH_OFFSET": 7.2e-9, "DIODE_CHARGE": 20e-15,
                   "BIAS_DEAD_CHARGE": 14.75e-12, "BIAS_CHARGE": 3.33e-12}
with tempfile.TemporaryDirectory() as folder:
    late, _ = bench.run_model(late_parameters, 1e-6, 400e3, pathlib.Path(folder), 7, iref_on=70e-6, release=8,
                              window=False)
check("iref late, own calibration", (late["trim_sign"], late["trim_magnitude"]) == (0, 48),
      f"gave sign {late['trim_sign']}, magnitude {late['trim_magnitude']}")

# WRONG INPUTS
swapped = {"delay_ns_rise2": delays["delay_ns_rise4"], "delay_ns_rise4": delays["delay_ns_rise2"]}
raises("faster at 1 nA than at 16 nA", bench.parameters, values, swapped)
raises("search out of its window", bench.parameters, dict(values, search_ok=0.0), delays)
raises("unresolved comparison", bench.parameters, values, dict(delays, delay_ns_rise2=5056.6))
raises("no reference", bench.parameters, dict(values, iref_na_w1=0.0), delays)

for name in ("garbled", "missing"):
    text = (CASES / f"{name}.log").read_text()
    raises(f"{name} run log", bench.figures, text, bench.block_names(), name)
known = bench.figures((CASES / "known.log").read_text(), ["tau_node_ns", "search_ok"], "known")
close("figure read back", known["tau_node_ns"], 143.787, 1e-9)

slicer = (ROOT / "spice" / "quell_slicer.sp").read_text()
metered = bench.meter_slicer(slicer)
check("meters placed", metered.count("vmeter_") == 4 and "xcore vdd vss in_core ref_core " in metered)
raises("meters on a changed top", bench.meter_slicer, slicer.replace("xcore vdd vss in ref ", "xcore vdd vss in2 ref "))

if failures:
    print("\n".join(failures))
    sys.exit(1)
print("model bench script: all checks passed")
