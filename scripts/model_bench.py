#!/usr/bin/env python3
# Usage: scripts/model_bench.py            (as signoff's command bench, from the project root)
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)

SEARCH_STEP_NA = 0.25
# Two transistor runs of one sample repeat a threshold within this, and
# another mismatch draw moves it by tens of nA.
REPEATABILITY_NA = 1.0

# Mark rises of bench/model_blocks.sp
CODE_ZERO = 1
REF_BITS = range(2, 8)
REF_HALF = 8
IN_BITS = range(9, 15)
IN_HALF = 15
COPY = 16
SEARCH_ZERO = 17
SEARCH_BIT5 = 18   # code +32, bit 5 on the reference side
OVERDRIVES_NA = {3: 4.0, 5: 16.0}   # rising edges of start in bench/model_delay.sp


class BenchError(Exception):
    pass


# DECKS
def meter_slicer(text):
    """Put zero-volt meters on the core's input ports and the DAC's outputs."""
    core = "xcore vdd vss in ref "
    dac = "xdac vdd vss dacgate ref in dummy "
    if text.count(core) != 1 or text.count(dac) != 1:
        raise BenchError("the slicer's top no longer has the core and DAC lines that the meters expect")
    text = text.replace(core, "xcore vdd vss in_core ref_core ")
    text = text.replace(dac, "xdac vdd vss dacgate ref_dac in_dac dummy ")
    meters = ("\n* METERS\n"
              "vmeter_core_in in in_core 0\n"
              "vmeter_core_ref ref ref_core 0\n"
              "vmeter_dac_in in in_dac 0\n"
              "vmeter_dac_ref ref ref_dac 0\n"
              ".ends")
    head, tail = text.rsplit(".ends", 1)
    return head + meters + tail


def inline(path, transforms, depth=0):
    if depth > 8:
        raise BenchError(f"includes nest too deep at {path}")
    text = path.read_text()
    if path.name in transforms:
        text = transforms[path.name](text)

    def expand(match):
        return inline((path.parent / match.group(1)).resolve(), transforms, depth + 1)

    return INCLUDE.sub(expand, text.replace("$ROOT", str(ROOT)))


def write_deck(bench, header, netlist, folder, transforms, before=""):
    lines = inline(ROOT / "bench" / bench, transforms).splitlines()
    body = "\n".join(lines[1:])
    deck = folder / bench
    deck.write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{before}{body}\n")
    return deck


def start_ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=output, stderr=subprocess.STDOUT)
    return process, deck, log


def finish_ngspice(started):
    process, deck, log = started
    returncode = process.wait()
    if returncode != 0:
        raise BenchError(f"ngspice stopped with {returncode} on {deck.name} (see {log})")
    return log.read_text()


def run_ngspice(deck):
    return finish_ngspice(start_ngspice(deck))


def figures(text, names, source):
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = math.nan
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{source} printed no number for {', '.join(bad)}")
    return values


def block_names():
    names = ["tau_node_ns", "idd_average_na", "idd_static_na", "search_ok", "finished", "fstart"]
    for window in range(1, SEARCH_BIT5 + 1):
        for quantity in ("iin", "iref", "in_port", "ref_port", "dac_in", "dac_ref"):
            names.append(f"{quantity}_na_w{window}")
    return names


def delay_names():
    return [f"delay_ns_rise{edge}" for edge in OVERDRIVES_NA]


# PARAMETERS
def parameters(values, delays):
    """Model parameters from the block run's window averages (nA) and the delay run (ns)."""
    if values["search_ok"] != 1 or values["finished"] != 1:
        raise BenchError("the block run's searches left their window or did not finish")

    def window(quantity, index):
        return values[f"{quantity}_na_w{index}"]

    iref = window("iref", CODE_ZERO)
    if iref <= 0:
        raise BenchError(f"the block run delivered no reference current ({iref} nA)")

    result = {
        "REFERENCE_GAIN": window("ref_port", CODE_ZERO) / iref,
        "COPY_GAIN": window("in_port", COPY) / iref,
        "INPUT_LEAK": (window("in_port", CODE_ZERO) - window("iin", CODE_ZERO)) * 1e-9,
    }
    for bit, index in enumerate(REF_BITS):
        result[f"REF_BIT{bit}"] = (window("dac_ref", index) - window("dac_ref", CODE_ZERO)) / iref
    for bit, index in enumerate(IN_BITS):
        result[f"IN_BIT{bit}"] = (window("dac_in", index) - window("dac_in", CODE_ZERO)) / iref
    result["REF_HALF"] = (window("dac_ref", REF_HALF) - window("dac_ref", CODE_ZERO)) / iref
    result["IN_HALF"] = (window("dac_in", IN_HALF) - window("dac_in", CODE_ZERO)) / iref

    # The searches give the threshold as delivered iin, since the port meters
    # also carry the latch's kickback whenever a decision differs from the one
    # before. The reference port is taken from the settled windows at the
    # same codes. Each search parks on the lowest level that decided 1, so the
    # threshold lies half a step below the parked input on average.
    leak = window("in_port", CODE_ZERO) - window("iin", CODE_ZERO)
    in_zero = window("iin", SEARCH_ZERO) + leak - SEARCH_STEP_NA / 2
    in_bit5 = window("iin", SEARCH_BIT5) + leak - SEARCH_STEP_NA / 2
    ref_zero = window("ref_port", CODE_ZERO)
    ref_step = window("ref_port", REF_BITS[5]) - ref_zero
    if ref_step <= 0:
        raise BenchError(f"bit 5 on the reference side moved the reference port by {ref_step} nA")
    gain = (in_bit5 - in_zero) / ref_step
    result["MIRROR_ERROR"] = gain - 1
    result["LATCH_OFFSET"] = (in_zero - gain * ref_zero) * 1e-9

    result["NODE_TAU"] = values["tau_node_ns"] * 1e-9
    (low_edge, low_overdrive), (high_edge, high_overdrive) = sorted(OVERDRIVES_NA.items(), key=lambda item: item[1])
    low_delay = delays[f"delay_ns_rise{low_edge}"]
    high_delay = delays[f"delay_ns_rise{high_edge}"]
    unresolved = [delay for delay in (low_delay, high_delay) if not 0 < delay * 1e-9 < 0.5 / values["fstart"]]
    if unresolved:
        raise BenchError(f"a comparison of the delay run did not resolve while start was high ({unresolved} ns)")
    regeneration = (low_delay - high_delay) / math.log(high_overdrive / low_overdrive)
    if regeneration <= 0:
        raise BenchError(f"the decision was no faster at {high_overdrive} nA than at {low_overdrive} nA")
    result["REGENERATION_TAU"] = regeneration * 1e-9
    # Extrapolated to the 1 nA of the model's delay law.
    result["DECIDE_DELAY"] = (low_delay + regeneration * math.log(low_overdrive)) * 1e-9

    fstart = values["fstart"]
    result["STATIC_GAIN"] = (values["idd_static_na"] - window("iin", CODE_ZERO)) / iref
    result["DECISION_CHARGE"] = (values["idd_average_na"] - values["idd_static_na"]) * 1e-9 / fstart
    return result, iref * 1e-9, fstart


def raw_offset_na(values):
    return values[f"iin_na_w{SEARCH_ZERO}"] - values[f"iref_na_w{SEARCH_ZERO}"]


def raw_threshold_na(values):
    """Untrimmed threshold as delivered iin less iref, half a step below the parked level."""
    return raw_offset_na(values) - SEARCH_STEP_NA / 2


# MODEL
def level(sign, magnitude):
    """Signed trim level in LSB, half cell included."""
    return -(magnitude + 0.5) if sign else magnitude + 0.5


def tie(model_level, transistor_level, margin_na):
    return abs(model_level - transistor_level) == 1 and margin_na < REPEATABILITY_NA


def run_model(model_parameters, iref, fstart, folder, forced=None):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".{name}({value!r})" for name, value in model_parameters.items()]
    (folder / "model_parameters.svh").write_text(",\n".join(lines) + "\n")
    binary = folder / "model_tb.vvp"
    sources = [ROOT / "bench/model_tb.sv", ROOT / "bench/model_driver.sv", ROOT / "model/quell_slicer_model.sv",
               ROOT / "rtl/quell_sar.sv"]
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                       f"-Pmodel_tb.IREF={iref!r}", f"-Pmodel_tb.FSTART={fstart!r}"]
    compiled = subprocess.run(compile_command + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the model bench:\n{compiled.stderr}")
    plusargs = [f"+sign={forced[0]}", f"+magnitude={forced[1]}"] if forced else []
    ran = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True, cwd=folder)
    (folder / ("model_tb_forced.log" if forced else "model_tb.log")).write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error" in ran.stdout.lower():
        raise BenchError(f"the model bench failed:\n{ran.stdout}{ran.stderr}")
    values = figures(ran.stdout, ["window_ok", "threshold_na", "trim_sign", "trim_magnitude", "margin_na"],
                     "the model bench")
    if values["window_ok"] != 1:
        raise BenchError("the model's threshold after calibration lies outside the search window")
    return values


# MAIN
def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this through signoff")

    # The calibration run needs nothing from the block runs, so it runs beside
    # them, each ngspice on one thread.
    calib_deck = write_deck("calib.sp", header, netlist, folder, {})
    calibration = start_ngspice(calib_deck)
    try:
        block_deck = write_deck("model_blocks.sp", header, netlist, folder, {"quell_slicer.sp": meter_slicer})
        block = figures(run_ngspice(block_deck), block_names(), "the block run")
        threshold = raw_threshold_na(block)
        delay_deck = write_deck("model_delay.sp", header, netlist, folder, {},
                                f".param raw_threshold={threshold * 1e-9!r}\n"
                                "vprobe_threshold probe_threshold 0 {raw_threshold}\n")
        delays = figures(run_ngspice(delay_deck), delay_names(), "the delay run")
    finally:
        calibration_text = finish_ngspice(calibration)
    model_parameters, iref, fstart = parameters(block, delays)
    transistor = figures(calibration_text, ["offset_raw_na", "offset_na", "trim_sign", "trim_magnitude"],
                         "the calibration run")

    # SAME DRAW
    # Both runs search the untrimmed threshold. Another mismatch draw would
    # move it by tens of nA.
    draw_difference = raw_offset_na(block) - transistor["offset_raw_na"]
    print(f"raw_offset_blocks_na = {raw_offset_na(block):.4f}")
    print(f"raw_offset_transistors_na = {transistor['offset_raw_na']:.4f}")
    if abs(draw_difference) > REPEATABILITY_NA:
        raise BenchError(f"the block run and the calibration run see different mismatch draws: "
                         f"raw offsets differ by {draw_difference:.2f} nA")

    model = run_model(model_parameters, iref, fstart, folder / "model")
    model_level = level(model["trim_sign"], model["trim_magnitude"])
    transistor_level = level(transistor["trim_sign"], transistor["trim_magnitude"])

    # ONE LSB APART
    # A calibration whose closest comparison came within the repeatability of
    # its threshold may end on either side of that code boundary in two runs
    # of the same circuit. If the transistors then ended one LSB away, the
    # model is judged at the transistors' code. Any other difference of code
    # is compared as it is.
    threshold = model["threshold_na"]
    judged_at_transistor_code = tie(model_level, transistor_level, model["margin_na"])
    if judged_at_transistor_code:
        forced = (int(transistor["trim_sign"]), int(transistor["trim_magnitude"]))
        threshold = run_model(model_parameters, iref, fstart, folder / "model", forced)["threshold_na"]

    for name, value in model_parameters.items():
        print(f"parameter_{name.lower()} = {value:.6g}")
    print(f"level_model = {model_level:.1f}")
    print(f"level_transistors = {transistor_level:.1f}")
    print(f"calibration_margin_na = {model['margin_na']:.4f}")
    print(f"judged_at_transistor_code = {int(judged_at_transistor_code)}")
    print(f"threshold_model_na = {threshold:.4f}")
    print(f"threshold_transistors_na = {transistor['offset_na']:.4f}")
    print(f"threshold_error_na = {threshold - transistor['offset_na']:.4f}")

if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
