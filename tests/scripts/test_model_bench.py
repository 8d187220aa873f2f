#!/usr/bin/env python3
import importlib.util
import math
import pathlib
import sys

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
delays = {"delay_ns_rise3": 60.0 - 5.0 * math.log(4.0), "delay_ns_rise5": 60.0 - 5.0 * math.log(16.0)}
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

# CODE BOUNDARY
check("tie one LSB apart", bench.tie(0.5, -0.5, 0.2))
check("no tie with a clear margin", not bench.tie(0.5, -0.5, 1.2))
check("no tie two LSB apart", not bench.tie(2.5, 0.5, 0.2))
check("no tie two LSB apart, other order", not bench.tie(0.5, 2.5, 0.2))
check("tie, other order", bench.tie(-0.5, 0.5, 0.2))

# WRONG INPUTS
swapped = {"delay_ns_rise3": delays["delay_ns_rise5"], "delay_ns_rise5": delays["delay_ns_rise3"]}
raises("faster at 1 nA than at 16 nA", bench.parameters, values, swapped)
raises("search out of its window", bench.parameters, dict(values, search_ok=0.0), delays)
raises("unresolved comparison", bench.parameters, values, dict(delays, delay_ns_rise3=5056.6))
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
