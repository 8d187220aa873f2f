#!/usr/bin/env python3
# Usage: scripts/model_bench.py [--iref-late]   (as signoff's command bench, from the project root)
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)
NUMBER = r"([-+0-9.eE]+)"
TRANSISTOR_COMPARISON = re.compile(
    rf"^comparison {NUMBER} cal {NUMBER} sign {NUMBER} magnitude {NUMBER} half {NUMBER} done {NUMBER} out {NUMBER}\s*$",
    re.M)
MODEL_COMPARISON = re.compile(rf"^comparison {NUMBER} difference_na {NUMBER} decision {NUMBER}\s*$", re.M)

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
OVERDRIVES_NA = {2: 4.0, 4: 16.0}   # rising edges of start in bench/model_delay.sp
BIAS_RUN_S = 85e-6                  # after the step of bench/model_bias.sp, before its final window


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



def record_comparisons(text):
    """Make the calib deck print cal, the code, half, done and out for every comparison."""
    save = "\nsave v(out) "
    end = "quit\n.endc"
    if text.count(save) != 1 or text.count(end) != 1 or "v(trim0)" not in text or "v(done)" not in text:
        raise BenchError("the deck no longer has the save and quit lines that the comparison record expects")
    text = text.replace(save, "\nsave v(cal) v(half) v(out) ")
    record = """* COMPARISONS
* Controller outputs in the middle of each start-high phase, and out 20 ns
* before start falls, where the controller takes it.
let count = floor($tstop * fstart)
let k = 1
while k le count
  let at = (k - 0.5) / fstart
  meas tran level find v(cal) at=$&at
  let cal_level = level gt half_vdd
  meas tran level find v(half) at=$&at
  let half_level = level gt half_vdd
  meas tran level find v(done) at=$&at
  let done_level = level gt half_vdd
  meas tran level find v(trim6) at=$&at
  let sign_level = level gt half_vdd
  let magnitude = 0
  let weight = 32
  foreach bit 5 4 3 2 1 0
    meas tran level find v(trim$bit) at=$&at
    if level gt half_vdd
      let magnitude = magnitude + weight
    end
    let weight = weight / 2
  end
  let at = (k - 0.25) / fstart - 20e-9
  meas tran level find v(out) at=$&at
  let out_level = level gt half_vdd
  echo "comparison $&k cal $&cal_level sign $&sign_level magnitude $&magnitude half $&half_level done $&done_level out $&out_level"
  let k = k + 1
end
"""
    return text.replace(end, record + end)



def with_klu(text):
    """Solve with KLU, which gave these decks' figures unchanged in less time than Sparse."""
    threads = ".control\nset num_threads=1\n"
    if text.count(threads) != 1:
        raise BenchError("the deck has no single control section that starts with num_threads")
    return text.replace(threads, threads + "option klu\n")


def calibration_deck(text):
    """The calib deck printing every comparison. It stops once its own trimmed search has finished."""
    return record_comparisons(text)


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
    text = inline(ROOT / "bench" / bench, transforms)
    if text.count("\nquit\n") != 1:
        raise BenchError(f"bench/{bench} has no single quit line to put the run statistics before")
    lines = text.replace("\nquit\n", "\nrusage all\nquit\n").splitlines()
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


def bias_names():
    return ["bias_onset_us", "bias_half_us", "bias_settle_us", "bias_final_na"]


def zero_names():
    return ["zero_ones_sign0", "zero_ones_sign1", "diode_current_na", "diode_time_us"]


def zero_parameters(values):
    """ZERO_DECISION_SIGN0, ZERO_DECISION_SIGN1 and DIODE_CHARGE from the run with iref held at zero.

    Each decision is the majority of the three comparisons at its sign. After
    cal rises the input port's current falls as 1/I = 1/I0 + t / DIODE_CHARGE
    from the detector's 1 uA, so I t at one window gives DIODE_CHARGE. A fit
    to two windows failed at ff_hot, where the port reaches its leakage floor
    within a period when Crep is missing."""
    result = {}
    for sign in (0, 1):
        ones = values[f"zero_ones_sign{sign}"]
        if ones not in (0, 1, 2, 3):
            raise BenchError(f"the zero-bias run counted {ones} decisions of 1 out of 3 at sign {sign}")
        result[f"ZERO_DECISION_SIGN{sign}"] = 1 if ones >= 2 else 0
    current, time = values["diode_current_na"], values["diode_time_us"]
    if not time > 0:
        raise BenchError(f"the zero-bias run's window lies {time} us after cal rose")
    if not 0 < current < 1000:
        raise BenchError(f"the input port carried {current} nA after cal rose with no bias")
    result["DIODE_CHARGE"] = current * 1e-9 * time * 1e-6
    return result


def bias_parameters(values, iref):
    """BIAS_DEAD_CHARGE and BIAS_CHARGE of the model from the bias run's step of iref from nothing.

    The model's bias stays at zero for a dead time and then settles with one
    time constant, fitted to the points where the input port reaches 1 % and
    stays within 0.1 %."""
    onset = values["bias_onset_us"] * 1e-6
    settled = values["bias_settle_us"] * 1e-6
    if not 0 < onset < settled < BIAS_RUN_S:
        raise BenchError(f"the bias run did not settle in order within its run: 1 % at {onset * 1e6:.2f} us, "
                         f"0.1 % at {settled * 1e6:.2f} us")
    final = values["bias_final_na"] * 1e-9
    if abs(final / iref - 1) > 0.05:
        raise BenchError(f"the bias run settled at {final * 1e9:.1f} nA for iref {iref * 1e9:.1f} nA")
    tau = (settled - onset) / (math.log(1000.0) - math.log(1 / 0.99))
    dead = onset - tau * math.log(1 / 0.99)
    return {"BIAS_DEAD_CHARGE": dead * iref, "BIAS_CHARGE": tau * iref}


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


# COMPARISONS
def transistor_comparisons(text, source):
    """Every comparison of the calibration run: (period, cal, sign, magnitude, half, done, out)."""
    lines = [line for line in text.splitlines() if line.startswith("comparison ")]
    found = TRANSISTOR_COMPARISON.findall(text)
    if not lines:
        raise BenchError(f"{source} printed no comparisons")
    if len(found) != len(lines):
        raise BenchError(f"{source} printed {len(lines) - len(found)} comparison lines that do not read")
    comparisons = []
    for fields in found:
        try:
            period, cal, sign, magnitude, half, done, out = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{source} printed a comparison that is not a number: {' '.join(fields)}")
        levels = (cal, sign, half, done, out)
        if any(value not in (0.0, 1.0) for value in levels) or magnitude not in range(64):
            raise BenchError(f"{source} printed a comparison out of range: {' '.join(fields)}")
        comparisons.append((int(period), int(cal), int(sign), int(magnitude), int(half), int(done), int(out)))
    periods = [comparison[0] for comparison in comparisons]
    if periods != list(range(1, len(periods) + 1)):
        raise BenchError(f"{source} printed comparisons out of order or with gaps")
    if not any(comparison[1] for comparison in comparisons):
        raise BenchError(f"{source} shows no comparison with cal high")
    return comparisons


def votes(comparisons):
    """Comparisons per magnitude trial in the transistors' calibration."""
    runs = []
    previous = None
    for _, cal, sign, magnitude, _, _, _ in comparisons:
        code = (sign, magnitude) if cal and magnitude else None
        if code is not None and code == previous:
            runs[-1] += 1
        elif code is not None:
            runs.append(1)
        previous = code
    if len(runs) != 6 or len(set(runs)) != 1:
        raise BenchError(f"the calibration run tried {len(runs)} magnitude codes for {runs} comparisons, "
                         "not six codes with the same count")
    return runs[0]


def write_replay(comparisons, path):
    path.write_text("".join(f"{period} {cal} {sign} {magnitude} {half} {done}\n"
                            for period, cal, sign, magnitude, half, done, _ in comparisons))


def model_comparisons(text, source):
    """The model's comparisons in the replay: period -> (difference in nA, decision)."""
    lines = [line for line in text.splitlines() if line.startswith("comparison ")]
    found = MODEL_COMPARISON.findall(text)
    if len(found) != len(lines):
        raise BenchError(f"{source} printed {len(lines) - len(found)} comparison lines that do not read")
    result = {}
    for period, difference, decision in found:
        try:
            result[int(float(period))] = (float(difference), int(float(decision)))
        except ValueError:
            raise BenchError(f"{source} printed a comparison that is not a number: {period} {difference} {decision}")
        if not math.isfinite(result[int(float(period))][0]) or decision not in ("0", "1"):
            raise BenchError(f"{source} printed a comparison out of range: {period} {difference} {decision}")
    return result


def calibration_error(transistor, model):
    """Largest |model difference| over the comparisons with cal high that the model decides otherwise."""
    worst = 0.0
    disagreements = []
    for period, cal, _, _, _, _, out in transistor:
        if not cal:
            continue
        if period not in model:
            raise BenchError(f"the model made no comparison in period {period} of the replay")
        difference, decision = model[period]
        if decision != out:
            disagreements.append(period)
            worst = max(worst, abs(difference))
    return worst, disagreements


# MODEL
def level(sign, magnitude):
    """Signed trim level in LSB, half cell included."""
    return -(magnitude + 0.5) if sign else magnitude + 0.5


def run_model(model_parameters, iref, fstart, folder, controller_votes, replay=None, iref_on=0.0, release=8,
              window=True):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".{name}({value!r})" for name, value in model_parameters.items()]
    lines.append(f".VOTES({controller_votes})")
    (folder / "model_parameters.svh").write_text(",\n".join(lines) + "\n")
    binary = folder / "model_tb.vvp"
    sources = [ROOT / "bench/model_tb.sv", ROOT / "bench/model_driver.sv", ROOT / "model/quell_slicer_model.sv",
               ROOT / "rtl/quell_sar.sv"]
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                       f"-Pmodel_tb.IREF={iref!r}", f"-Pmodel_tb.FSTART={fstart!r}",
                       f"-Pmodel_tb.IREF_ON={iref_on!r}", f"-Pmodel_tb.RELEASE={release}"]
    compiled = subprocess.run(compile_command + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the model bench:\n{compiled.stderr}")
    plusargs = [f"+replay={replay}"] if replay else []
    ran = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True, cwd=folder)
    (folder / ("model_tb_replay.log" if replay else "model_tb.log")).write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error" in ran.stdout.lower():
        raise BenchError(f"the model bench failed:\n{ran.stdout}{ran.stderr}")
    values = figures(ran.stdout, ["window_ok", "threshold_na", "trim_sign", "trim_magnitude", "margin_na",
                                  "cal_periods"], "the model bench")
    if window and values["window_ok"] != 1:
        raise BenchError("the model's threshold after calibration lies outside the search window")
    return values, ran.stdout


# MAIN
def environment():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this through signoff")


def model_runs(header, netlist, folder, transistor_deck):
    """Block, delay, bias and zero-bias runs for the parameters, with the transistor run beside them."""
    # The transistor run needs nothing from the block runs, so it runs beside
    # them, each ngspice on one thread.
    transistors = start_ngspice(transistor_deck)
    try:
        block_deck = write_deck("model_blocks.sp", header, netlist, folder, {"quell_slicer.sp": meter_slicer})
        block = figures(run_ngspice(block_deck), block_names(), "the block run")
        threshold = raw_threshold_na(block)
        delay_deck = write_deck("model_delay.sp", header, netlist, folder, {},
                                f".param raw_threshold={threshold * 1e-9!r}\n"
                                "vprobe_threshold probe_threshold 0 {raw_threshold}\n")
        delays = figures(run_ngspice(delay_deck), delay_names(), "the delay run")
        bias_deck = write_deck("model_bias.sp", header, netlist, folder, {"quell_slicer.sp": meter_slicer})
        bias = figures(run_ngspice(bias_deck), bias_names(), "the bias run")
        zero_deck = write_deck("model_zero.sp", header, netlist, folder, {"quell_slicer.sp": meter_slicer})
        unbiased = figures(run_ngspice(zero_deck), zero_names(), "the zero-bias run")
    finally:
        transistor_text = finish_ngspice(transistors)
    model_parameters, iref, fstart = parameters(block, delays)
    model_parameters.update(bias_parameters(bias, iref))
    model_parameters.update(zero_parameters(unbiased))
    return block, bias, model_parameters, iref, fstart, transistor_text


def replay_comparisons(model_parameters, iref, fstart, folder, comparisons, controller_votes, **timing):
    """The model through the transistors' controller outputs: its trimmed search and calibration error."""
    replay = folder / "model" / "replay.txt"
    write_replay(comparisons, replay)
    replayed, replay_text = run_model(model_parameters, iref, fstart, folder / "model", controller_votes, replay,
                                      **timing)
    final = comparisons[-1]
    if (replayed["trim_sign"], replayed["trim_magnitude"]) != (final[2], final[3]):
        raise BenchError("the replay did not hold the transistors' final code")
    model = model_comparisons(replay_text, "the model's replay")
    error, disagreements = calibration_error(comparisons, model)
    return replayed, error, [(period, comparisons[period - 1], model[period][0]) for period in disagreements]


def print_bias(bias, model_parameters, iref):
    """The bias run's half point beside the model's, as a check of the fit in between its two points."""
    half = (model_parameters["BIAS_DEAD_CHARGE"] + model_parameters["BIAS_CHARGE"] * math.log(2)) / iref
    print(f"bias_half_transistors_us = {bias['bias_half_us']:.3f}")
    print(f"bias_half_model_us = {half * 1e6:.3f}")


def print_calibration(comparisons, error, disagreements):
    print(f"calibration_comparisons = {sum(comparison[1] for comparison in comparisons)}")
    print(f"calibration_disagreements = {len(disagreements)}")
    for period, (_, _, sign, magnitude, _, _, out), difference in disagreements:
        print(f"disagreement in period {period}: code {'-' if sign else '+'}{magnitude}, "
              f"transistors {out}, model {difference:+.3f} nA")
    print(f"calibration_error_na = {error:.4f}")


def agreement():
    header, netlist, folder = environment()
    calib_deck = write_deck("calib.sp", header, netlist, folder, {"calib.sp": calibration_deck})
    block, bias, model_parameters, iref, fstart, calibration_text = model_runs(header, netlist, folder, calib_deck)
    transistor = figures(calibration_text, ["offset_raw_na", "offset_na", "trim_sign", "trim_magnitude"],
                         "the calibration run")
    comparisons = transistor_comparisons(calibration_text, "the calibration run")
    controller_votes = votes(comparisons)

    # SAME DRAW
    # Both runs search the untrimmed threshold. Another mismatch draw would
    # move it by tens of nA.
    draw_difference = raw_offset_na(block) - transistor["offset_raw_na"]
    print(f"raw_offset_blocks_na = {raw_offset_na(block):.4f}")
    print(f"raw_offset_transistors_na = {transistor['offset_raw_na']:.4f}")
    if abs(draw_difference) > REPEATABILITY_NA:
        raise BenchError(f"the block run and the calibration run see different mismatch draws: "
                         f"raw offsets differ by {draw_difference:.2f} nA")

    # OWN CALIBRATION
    own, _ = run_model(model_parameters, iref, fstart, folder / "model", controller_votes)

    # REPLAY
    # The model takes the controller outputs of the transistors' run period by
    # period, so it makes the same comparisons, and then holds the
    # transistors' final code for the trimmed search.
    replayed, error, disagreements = replay_comparisons(model_parameters, iref, fstart, folder, comparisons,
                                                        controller_votes)

    for name, value in model_parameters.items():
        print(f"parameter_{name.lower()} = {value:.6g}")
    print_bias(bias, model_parameters, iref)
    print(f"votes = {controller_votes}")
    print(f"level_model = {level(own['trim_sign'], own['trim_magnitude']):.1f}")
    print(f"level_transistors = {level(transistor['trim_sign'], transistor['trim_magnitude']):.1f}")
    print(f"calibration_margin_na = {own['margin_na']:.4f}")
    print_calibration(comparisons, error, disagreements)
    print(f"threshold_model_na = {replayed['threshold_na']:.4f}")
    print(f"threshold_transistors_na = {transistor['offset_na']:.4f}")
    print(f"threshold_error_na = {replayed['threshold_na'] - transistor['offset_na']:.4f}")


def iref_late():
    """rst_n released before iref arrives, on the transistors (bench/iref_first.sp) and on the model."""
    header, netlist, folder = environment()
    try:
        iref_on = spice_number(os.environ["SIGNOFF_IREFON"])
        release = int(spice_number(os.environ["SIGNOFF_RSTPERIOD"]))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: give irefon and rstperiod with --at")

    def timing(text):
        text = record_comparisons(with_klu(text))
        for name, value in (("irefon", iref_on), ("rstperiod", release)):
            line = re.search(rf"^\.param {name}=\S+$", text, re.M)
            if not line:
                raise BenchError(f"bench/iref_first.sp no longer sets {name}")
            text = text.replace(line.group(0), f".param {name}={value!r}")
        return text

    late_deck = write_deck("iref_first.sp", header, netlist, folder, {"iref_first.sp": timing})
    _, bias, model_parameters, iref, fstart, late_text = model_runs(header, netlist, folder, late_deck)
    transistor = figures(late_text, ["code", "done_after_release_periods"], "the transistor run")
    comparisons = transistor_comparisons(late_text, "the transistor run")
    controller_votes = votes(comparisons)

    own, _ = run_model(model_parameters, iref, fstart, folder / "model", controller_votes,
                       iref_on=iref_on, release=release, window=False)
    _, error, disagreements = replay_comparisons(model_parameters, iref, fstart, folder, comparisons,
                                                 controller_votes, iref_on=iref_on, release=release, window=False)

    for name in ("BIAS_DEAD_CHARGE", "BIAS_CHARGE", "DIODE_CHARGE", "ZERO_DECISION_SIGN0", "ZERO_DECISION_SIGN1"):
        print(f"parameter_{name.lower()} = {model_parameters[name]:.6g}")
    print_bias(bias, model_parameters, iref)
    print(f"votes = {controller_votes}")
    print(f"code_transistors = {transistor['code']:.0f}")
    print(f"code_model = {(-1 if own['trim_sign'] else 1) * own['trim_magnitude']:.0f}")
    print(f"done_after_release_transistors = {transistor['done_after_release_periods']:.3f}")
    print(f"done_after_release_model = {own['cal_periods']:.0f}")
    print_calibration(comparisons, error, disagreements)


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--iref-late"]:
            iref_late()
        elif sys.argv[1:]:
            raise BenchError(f"unknown options {' '.join(sys.argv[1:])}")
        else:
            agreement()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
