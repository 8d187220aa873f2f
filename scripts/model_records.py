#!/usr/bin/env python3
# Usage: scripts/model_records.py codes RUN OUTPUT
#        scripts/model_records.py draws RUNS OUTPUT
#        scripts/model_records.py iref RUNS OUTPUT
#        scripts/model_records.py late FOLDER OUTPUT
#        scripts/model_records.py noise CORNERS OUTPUT CORNER=SIGMA_NA ...
# RUN is one model-bench run folder (its command.log), RUNS a folder of them,
# FOLDER the signoff sim output of make model-iref-late, one folder a corner,
# CORNERS a folder of RUNS named after their corners.
import concurrent.futures
import math
import pathlib
import random
import re
import statistics
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMETER = re.compile(r"^parameter_([a-z0-9_]+) = ([-+0-9.eE]+)\s*$", re.M)
POINT = re.compile(r"^point (\d+) window_ok (\d) threshold_na ([-+0-9.]+) sign (\d) magnitude (\d+)\s*$", re.M)
FSTART = 400e3
LIMIT_NA = 12.0
DRAWS = 1000
NOISE_DRAWS = 5000              # the 99.9 % point needs a tail
JOBS = 2
CHUNK = 250                     # points in one Icarus bench
SEED = 1
IREFS_UA = [0.6, 0.8, 1.0, 1.2, 1.4, 1.6]
VOTES = [1, 3, 5, 7]
MARGIN_NA = 8.0                 # 99.9 % point of the offset after calibration
POINT_FRACTION = 0.999
OVERDRIVES_NA = [1, 2, 4, 8, 12, 16]


class RecordError(Exception):
    pass


# PARAMETERS
def read_parameters(run):
    log = pathlib.Path(run) / "command.log"
    if not log.exists():
        raise RecordError(f"{log} is missing")
    # A run may print parameters that the model no longer declares.
    declared = set(model_parameter_names()) | set(model_integer_names())
    found = {name.upper(): float(value) for name, value in PARAMETER.findall(log.read_text())
             if name.upper() in declared}
    needed = model_parameter_names()
    missing = [name for name in needed if name not in found]
    if missing:
        raise RecordError(f"{log} has no {', '.join(missing)}")
    bad = [name for name in needed if not math.isfinite(found[name])]
    if bad:
        raise RecordError(f"{log} has no number for {', '.join(bad)}")
    iref = re.search(r"^iref_na_w1 = ([-+0-9.eE]+)", (pathlib.Path(run) / "model_blocks.log").read_text(), re.M) \
        if (pathlib.Path(run) / "model_blocks.log").exists() else None
    return found, float(iref.group(1)) * 1e-9 if iref else 1e-6


def model_parameter_names():
    text = (ROOT / "model" / "quell_slicer_model.sv").read_text()
    names = re.findall(r"^\s*parameter real ([A-Z_0-9]+)", text, re.M)
    return [name for name in names if name not in ("NOISE", "CONTROLLER_CURRENT")]


def model_integer_names():
    text = (ROOT / "model" / "quell_slicer_model.sv").read_text()
    return re.findall(r"^\s*parameter int\s+([A-Z_0-9]+)", text, re.M)


def read_runs(folder):
    if not pathlib.Path(folder).is_dir():
        raise RecordError(f"{folder} is not a folder")
    runs = sorted((path for path in pathlib.Path(folder).iterdir() if (path / "command.log").exists()),
                  key=lambda path: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)])
    if not runs:
        raise RecordError(f"{folder} holds no model-bench runs")
    return [(run.name, read_parameters(run)[0]) for run in runs]


def statistics_of(parameter_sets):
    if len(parameter_sets) < 2:
        raise RecordError("block statistics need at least two runs")
    names = parameter_sets[0].keys()
    return {name: (statistics.fmean(values[name] for values in parameter_sets),
                   statistics.stdev(values[name] for values in parameter_sets)) for name in names}


# The model's integer parameters, the decisions with no bias, are not drawn
# and keep the model's defaults, since they act only without iref.
def draw(stats, count, seed):
    generator = random.Random(seed)
    integers = set(model_integer_names())
    return [{name: generator.gauss(mean, sigma) for name, (mean, sigma) in stats.items() if name not in integers}
            for _ in range(count)]


# BENCH
def bench_text(points, span=128, steps=8):
    """points: list of (parameters, iref, forced code or None)."""
    lines = ["`timescale 1ns / 1ps", "", "module records_tb;", "",
             "  logic start = 1'b0;",
             "  int finished = 0;", "",
             f"  localparam realtime PERIOD = {1e9 / FSTART!r};", "",
             "  initial begin",
             "    #(PERIOD / 4);",
             "    forever begin",
             "      start = 1'b1;",
             "      #(PERIOD / 2);",
             "      start = 1'b0;",
             "      #(PERIOD / 2);",
             "    end",
             "  end", ""]
    for index, (parameters, iref, forced) in enumerate(points):
        overrides = ", ".join(f".{name}({value!r})" for name, value in parameters.items())
        lines += [
            f"  real iin_{index}, idd_{index}, threshold_{index}, margin_{index};",
            f"  logic rst_{index}, out_{index}, done_{index}, finished_{index}, ok_{index};",
            f"  logic [6:0] trim_{index};",
            f"  int periods_{index};",
            f"  quell_slicer_model #({overrides}) model_{index} (.iin(iin_{index}), .iref({iref!r}),",
            f"    .start(start), .rst_n(rst_{index}), .out(out_{index}), .done(done_{index}),",
            f"    .trim(trim_{index}), .idd(idd_{index}));",
            f"  model_driver #(.IREF({iref!r}), .SPAN({span}), .STEPS({steps})) driver_{index} (.start(start), .out(out_{index}),",
            f"    .done(done_{index}), .cal(model_{index}.cal), .difference(model_{index}.difference),",
            f"    .iin(iin_{index}), .rst_n(rst_{index}), .finished(finished_{index}), .window_ok(ok_{index}),",
            f"    .threshold_na(threshold_{index}), .margin_na(margin_{index}), .cal_periods(periods_{index}));",
            f"  initial begin",
            f"    wait (finished_{index});",
            f'    $display("point {index} window_ok %0d threshold_na %.4f sign %0d magnitude %0d",',
            f"             ok_{index}, threshold_{index}, trim_{index}[6], trim_{index}[5:0]);",
            f"    finished++;",
            f"  end"]
        if forced is not None:
            lines += [f"  initial begin",
                      f"    @(posedge done_{index});",
                      f"    force model_{index}.trim = 7'd{(forced[0] << 6) | forced[1]};",
                      f"    force model_{index}.half = 1'b1;",
                      f"  end"]
        lines.append("")
    lines += ["  initial begin",
              f"    wait (finished == {len(points)});",
              "    #1 $finish;",
              "  end", "",
              "  initial begin",
              "    repeat (200) @(negedge start);",
              '    $display("error: the records bench ran 400 periods without finishing");',
              "    $finish;",
              "  end", "",
              "endmodule", ""]
    return "\n".join(lines)


def run_points(points, span=128, steps=8):
    # iverilog's time grows faster than the number of instances, so large
    # sets run as several benches.
    results = []
    for first in range(0, len(points), CHUNK):
        chunk = points[first:first + CHUNK]
        with tempfile.TemporaryDirectory() as folder:
            bench = pathlib.Path(folder) / "records_tb.sv"
            bench.write_text(bench_text(chunk, span, steps))
            binary = pathlib.Path(folder) / "records_tb.vvp"
            sources = [bench, ROOT / "bench/model_driver.sv", ROOT / "model/quell_slicer_model.sv",
                       ROOT / "rtl/quell_sar.sv"]
            compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                                      + [str(source) for source in sources], capture_output=True, text=True)
            if compiled.returncode != 0:
                raise RecordError(f"iverilog failed:\n{compiled.stderr}")
            ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        results += parse_points(ran.stdout, len(chunk), ran.returncode)
    return results


def parse_points(text, count, returncode=0):
    if returncode != 0 or "error" in text.lower():
        raise RecordError(f"the records bench failed:\n{text[-2000:]}")
    results = {}
    for index, ok, threshold, sign, magnitude in POINT.findall(text):
        results[int(index)] = (ok == "1", float(threshold), int(sign), int(magnitude))
    missing = [index for index in range(count) if index not in results]
    if missing:
        raise RecordError(f"the records bench gave no result for {len(missing)} of {count} points")
    return [results[index] for index in range(count)]


# RECORDS
def codes(run, output):
    parameters, iref = read_parameters(run)
    points = [(parameters, iref, (sign, magnitude)) for sign in (1, 0) for magnitude in range(64)]
    # The search spans +-512 nA here, against +-32 nA after calibration.
    results = run_points(points, span=2048, steps=12)
    rows = []
    for (_, _, (sign, magnitude)), (ok, threshold, _, _) in zip(points, results):
        if not ok:
            raise RecordError(f"code {sign}/{magnitude}: threshold outside the search window")
        rows.append((-(magnitude + 0.5) if sign else magnitude + 0.5, sign, magnitude, threshold))
    rows.sort()
    text = [f"# Model threshold against the trim code",
            "",
            f"Made by `make model-records`, which runs `scripts/model_records.py codes {run} {output}`, from the",
            "real-number model with the parameters of that model-bench run (extracted core). Each code is forced",
            "after the model's own calibration, with the half-LSB cell on as after any calibration, and its",
            "threshold found by the calib bench's trimmed search, widened to +-512 nA (0.25 nA steps). The",
            "threshold is the delivered iin less iref. A code is sign and magnitude written as a signed number,",
            "so -0 is sign 1 with magnitude 0.",
            "",
            "| code | level (LSB) | threshold_na |",
            "|---|---|---|"]
    text += [f"| {'-' if sign else '+'}{magnitude} | {level:+.1f} | {threshold:.2f} |"
             for level, sign, magnitude, threshold in rows]
    steps = [rows[index + 1][3] - rows[index][3] for index in range(len(rows) - 1)]
    text += ["", f"Steps between adjacent levels: {min(steps):.2f} to {max(steps):.2f} nA."]
    pathlib.Path(output).write_text("\n".join(text) + "\n")


def draws(runs, output):
    sets = read_runs(runs)
    stats = statistics_of([parameters for _, parameters in sets])
    iref = read_parameters(next(path for path in sorted(pathlib.Path(runs).iterdir())
                                if (path / "command.log").exists()))[1]
    drawn = draw(stats, DRAWS, SEED)
    results = run_points([(parameters, iref, None) for parameters in drawn])
    offsets = [threshold for ok, threshold, _, _ in results if ok]
    outside = [threshold for ok, threshold, _, _ in results if ok and abs(threshold) > LIMIT_NA]
    windowless = sum(1 for ok, _, _, _ in results if not ok)
    extremes = sum(1 for _, _, _, magnitude in results if magnitude == 63)
    within = (len(offsets) - len(outside)) / DRAWS
    ordered = sorted(offsets)
    text = ["# Model offset after calibration over mismatch draws",
            "",
            f"Made by `make model-records`, which runs `scripts/model_records.py draws {runs} {output}`,",
            "from the real-number model.",
            f"The block statistics are the mean and sigma of each model parameter over the {len(sets)} model-bench",
            f"runs in that folder (extracted core). We drew {DRAWS} parameter sets from independent Gaussians",
            f"(seed {SEED}), so correlations between parameters are not kept. Each set went through the model's",
            "calibration with quell_sar and the calib bench's trimmed search.",
            "",
            "| Result | Value |",
            "|---|---|",
            f"| draws | {DRAWS} |",
            f"| within +-{LIMIT_NA:g} nA | {within * 100:.1f} % |",
            f"| outside the search window (+-32 nA) | {windowless} |",
            f"| ended at magnitude 63 | {extremes} |",
            f"| mean | {statistics.fmean(offsets):.2f} nA |",
            f"| sigma | {statistics.stdev(offsets):.2f} nA |",
            f"| lowest, highest | {ordered[0]:.2f}, {ordered[-1]:.2f} nA |",
            f"| 0.5 % and 99.5 % points | {ordered[int(0.005 * len(ordered))]:.2f}, "
            f"{ordered[int(0.995 * len(ordered)) - 1]:.2f} nA |",
            "",
            "| Parameter | Mean | Sigma |",
            "|---|---|---|"]
    text += [f"| {name} | {mean:.6g} | {sigma:.3g} |" for name, (mean, sigma) in stats.items()
             if name not in model_integer_names()]
    pathlib.Path(output).write_text("\n".join(text) + "\n")


def iref_sweep(runs, output):
    sets = read_runs(runs)
    points = [(parameters, iref_ua * 1e-6, None) for _, parameters in sets for iref_ua in IREFS_UA]
    results = run_points(points)
    text = ["# Model residual offset against iref",
            "",
            f"Made by `make model-records`, which runs `scripts/model_records.py iref {runs} {output}`, from",
            "the real-number model with the parameters of each model-bench run in that folder (extracted core). The reference branches, the",
            "DAC cells and the mirror error scale with iref in the model; the latch offset, the leak and the",
            "time constants stay at their values at 1 uA. The residual is the threshold after calibration",
            "less iref, in nA, and half an LSB is iref/500.",
            "",
            "| Run | " + " | ".join(f"{iref:.1f} uA" for iref in IREFS_UA) + " |",
            "|---|" + "---|" * len(IREFS_UA)]
    for row, (name, _) in enumerate(sets):
        cells = []
        for column in range(len(IREFS_UA)):
            ok, threshold, _, _ = results[row * len(IREFS_UA) + column]
            cells.append(f"{threshold:.2f}" if ok else "outside window")
        text.append(f"| {name} | " + " | ".join(cells) + " |")
    worst = []
    for column in range(len(IREFS_UA)):
        column_results = [results[row * len(IREFS_UA) + column] for row in range(len(sets))]
        values = [threshold for ok, threshold, _, _ in column_results if ok]
        worst.append(f"{max(values, key=abs):.2f}" if len(values) == len(sets) else "outside window")
    text.append("| largest magnitude | " + " | ".join(worst) + " |")
    pathlib.Path(output).write_text("\n".join(text) + "\n")


def quantile_of_magnitude(values, fraction):
    """The smallest magnitude that at least fraction of the values lie within."""
    if not values:
        raise RecordError("no offsets to rank")
    ordered = sorted(abs(value) for value in values)
    return ordered[max(0, math.ceil(fraction * len(ordered)) - 1)]


def wrong_probability(overdrive_na, offset_na, sigma_na):
    """Chance that one comparison at iref plus or minus the overdrive is decided wrong, both signs averaged."""
    def below(x):
        return 0.5 * math.erfc(x / math.sqrt(2))
    return 0.5 * (below((overdrive_na - offset_na) / sigma_na) + below((overdrive_na + offset_na) / sigma_na))


def noisy_calibrations(drawn, iref, sigma_na, votes, seed_base):
    """Each set calibrates with noise on every comparison. The code that it ends on is then
    forced on the same set without noise, and the threshold found at that code."""
    noisy = [(dict(parameters, NOISE=sigma_na * 1e-9, SEED=seed_base + index, VOTES=votes), iref, None)
             for index, parameters in enumerate(drawn)]
    codes_reached = [(sign, magnitude) for _, _, sign, magnitude in run_points(noisy)]
    forced = [(dict(parameters, VOTES=votes), iref, code) for parameters, code in zip(drawn, codes_reached)]
    # A wrong early decision can leave the threshold beyond the calib bench's
    # +-32 nA, so the search spans +-512 nA here.
    results = run_points(forced, span=2048, steps=12)
    if not all(ok for ok, _, _, _ in results):
        raise RecordError("a forced code put the threshold beyond +-512 nA")
    return [threshold for _, threshold, _, _ in results], codes_reached


def controller_votes():
    match = re.search(r"parameter int VOTES = (\d+)", (ROOT / "rtl" / "quell_sar.sv").read_text())
    if not match:
        raise RecordError("rtl/quell_sar.sv has no default VOTES")
    return int(match.group(1))


def noise(corners_folder, output, sigmas):
    rows = []
    offsets_of = {}
    for corner_index, (corner, sigma_na) in enumerate(sigmas.items()):
        runs = pathlib.Path(corners_folder) / corner
        sets = read_runs(runs)
        stats = statistics_of([parameters for _, parameters in sets])
        iref = read_parameters(runs / sets[0][0])[1]
        drawn = draw(stats, NOISE_DRAWS, SEED)
        quiet = run_points([(parameters, iref, None) for parameters in drawn])
        if not all(ok for ok, _, _, _ in quiet):
            raise RecordError(f"{corner}: a noiseless calibration left the search window")
        rows.append((corner, sigma_na, len(sets), "none", [threshold for _, threshold, _, _ in quiet],
                     sum(1 for _, _, _, magnitude in quiet if magnitude == 63)))
        # Each vote count is one Icarus run of its own, so they run side by side.
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            results = list(pool.map(lambda votes: noisy_calibrations(drawn, iref, sigma_na, votes,
                                                                     1 + 100000 * corner_index), VOTES))
        for votes, (offsets, reached) in zip(VOTES, results):
            offsets_of[corner, votes] = offsets
            rows.append((corner, sigma_na, len(sets), str(votes), offsets,
                         sum(1 for _, magnitude in reached if magnitude == 63)))

    # VOTES
    keeping = [votes for votes in VOTES
               if all(quantile_of_magnitude(offsets_of[corner, votes], POINT_FRACTION) <= MARGIN_NA
                      for corner in sigmas)]
    chosen = keeping[0] if keeping else controller_votes()

    text = ["# Offset after calibration with comparator noise",
            "",
            f"Made by `make noise-votes`, which runs `scripts/model_records.py noise {corners_folder} {output}`",
            "with the S-curve sigma of each corner, from the real-number model. The block statistics of each",
            "corner are the mean and sigma of every model parameter over the model-bench runs in its folder",
            f"(extracted core). We drew {NOISE_DRAWS} parameter sets from independent Gaussians (seed {SEED}), the same",
            "sets at every vote count. Each set calibrates with Gaussian noise of the corner's sigma on every",
            "comparison (seeded, one seed a set). The code that the calibration ends on is then forced on the",
            "same set without noise and its threshold found by bisection over +-512 nA in 0.25 nA",
            "steps, so the offset is the threshold that the chip keeps. The rows without votes are the",
            "noiseless calibrations.",
            "",
            f"| Corner | Sigma (nA) | Runs | Votes | Beyond +-{LIMIT_NA:g} nA | Worst (nA) | 99.9 % point (nA) "
            "| Mean (nA) | Sigma of offset (nA) | At magnitude 63 |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, sigma_na, runs, votes, offsets, extremes in rows:
        beyond = sum(1 for offset in offsets if abs(offset) > LIMIT_NA)
        worst = max(offsets, key=abs)
        text.append(f"| {corner} | {sigma_na:.2f} | {runs} | {votes} | {beyond} of {len(offsets)} | {worst:.2f} | "
                    f"{quantile_of_magnitude(offsets, POINT_FRACTION):.2f} | {statistics.fmean(offsets):.2f} | "
                    f"{statistics.stdev(offsets):.2f} | {extremes} |")
    text += ["",
             f"The margin is the 99.9 % point within {MARGIN_NA:g} nA at every corner. "
             + (f"The fewest votes that keep it at every corner: {chosen}." if keeping
                else f"No vote count keeps it at every corner, and the controller keeps its {chosen} votes."),
             "",
             "## Wrong decisions in use",
             "",
             "The chance that one comparison at iref plus or minus the overdrive is decided wrong, from the",
             "corner's sigma as a Gaussian noise at the input. The mean is taken over both input signs and",
             f"the offsets after calibration with {chosen} {'vote' if chosen == 1 else 'votes'} a decision above. "
             "The last column puts the input on the",
             "near side of the threshold when it lies at the 99.9 % point of those offsets.",
             "",
             "| Corner | Sigma (nA) | Overdrive (nA) | No offset | Mean over offsets | 99.9 % offset (nA) "
             "| At the 99.9 % offset |",
             "|---|---|---|---|---|---|---|"]
    for corner, sigma_na in sigmas.items():
        offsets = offsets_of[corner, chosen]
        point = quantile_of_magnitude(offsets, POINT_FRACTION)
        for overdrive in OVERDRIVES_NA:
            zero = wrong_probability(overdrive, 0.0, sigma_na)
            mean = statistics.fmean(wrong_probability(overdrive, offset, sigma_na) for offset in offsets)
            near = 0.5 * math.erfc((overdrive - point) / sigma_na / math.sqrt(2))
            text.append(f"| {corner} | {sigma_na:.2f} | {overdrive} | {zero:.2e} | {mean:.2e} | {point:.2f} "
                        f"| {near:.2e} |")
    pathlib.Path(output).write_text("\n".join(text) + "\n")
    if not keeping:
        raise RecordError(f"no vote count keeps the 99.9 % point within {MARGIN_NA:g} nA at every corner")
    return chosen


def sigma_arguments(arguments):
    sigmas = {}
    for argument in arguments:
        corner, _, value = argument.partition("=")
        try:
            sigma = float(value)
        except ValueError:
            raise RecordError(f"{argument!r} is not CORNER=SIGMA_NA")
        if not corner or not math.isfinite(sigma) or sigma <= 0:
            raise RecordError(f"{argument!r} is not CORNER=SIGMA_NA")
        sigmas[corner] = sigma
    if not sigmas:
        raise RecordError("no corner given")
    return sigmas


LATE_FIGURES = ["code_transistors", "code_model", "done_after_release_transistors", "done_after_release_model",
                "calibration_comparisons", "calibration_disagreements", "calibration_error_na",
                "parameter_bias_dead_charge", "parameter_bias_charge", "bias_half_transistors_us", "bias_half_model_us",
                "parameter_diode_charge", "parameter_zero_decision_sign0", "parameter_zero_decision_sign1"]
LATE_FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", re.M)
DISAGREEMENT = re.compile(r"^disagreement in period (\d+): (.*)$", re.M)


def read_late(log):
    if not log.exists():
        raise RecordError(f"{log} is missing")
    text = log.read_text()
    found = {}
    for name, value in LATE_FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise RecordError(f"{log} has no number for {name}")
    missing = [name for name in LATE_FIGURES if name not in found]
    if missing:
        raise RecordError(f"{log} has no {', '.join(missing)}")
    return found, DISAGREEMENT.findall(text)


def late(folder, output):
    corners = ["tt", "ss_cold", "ff_hot"]
    rows = []
    bias_rows = []
    notes = []
    for corner in corners:
        logs = sorted(pathlib.Path(folder).glob(f"{corner}/spec/model_iref_late/*/command.log"))
        if len(logs) != 1:
            rows.append(f"| {corner} | no run ({len(logs)} logs) | | | | | | |")
            continue
        try:
            found, disagreements = read_late(logs[0])
        except RecordError as error:
            rows.append(f"| {corner} | failed: {error} | | | | | | |")
            continue
        run = logs[0].parent.name
        rows.append(f"| {run} | {found['code_transistors']:+.0f} | {found['code_model']:+.0f} "
                    f"| {found['done_after_release_transistors']:.2f} | {found['done_after_release_model']:.0f} "
                    f"| {found['calibration_comparisons']:.0f} | {found['calibration_disagreements']:.0f} "
                    f"| {found['calibration_error_na']:.2f} |")
        bias_rows.append(f"| {run} | {found['parameter_bias_dead_charge'] * 1e12:.2f} "
                         f"| {found['parameter_bias_charge'] * 1e12:.2f} | {found['bias_half_transistors_us']:.2f} "
                         f"| {found['bias_half_model_us']:.2f} | {found['parameter_diode_charge'] * 1e15:.1f} "
                         f"| {found['parameter_zero_decision_sign0']:.0f} | {found['parameter_zero_decision_sign1']:.0f} |")
        notes += [f"- {run}, period {period}: {text}" for period, text in disagreements]
    text = ["# The model against the transistors with rst_n released 50 us before iref arrives",
            "",
            "Made by `make model-iref-late`, which runs `scripts/model_bench.py --iref-late` through",
            "`signoff sim bench/records.toml model_iref_late` at each corner with `--samples 0 --at irefon=70u",
            f"--at rstperiod=8`, then `scripts/model_records.py late {folder} {output}`. The transistors",
            "run bench/iref_first.sp on the extracted core and the schematic netlists of the other blocks. The model",
            "takes its parameters from the model bench's block runs at the same corner, calibrates with its own",
            "quell_sar, and then replays the transistors' controller outputs period by period. The calibration",
            "error is the largest margin of a comparison with cal high that the model decides otherwise than the",
            "transistors, and 0 when all agree.",
            "",
            "| Run | Code, transistors | Code, model | done after release, transistors (periods) "
            "| done after release, model (periods) | Comparisons with cal high | Decided otherwise "
            "| calibration_error_na |",
            "|---|---|---|---|---|---|---|---|"] + rows
    text += ["",
             "The bias parameters come from bench/model_bias.sp, which steps iref from nothing at the same",
             "corner. The half points check the fit between the 1 % and 0.1 % points that it uses. The",
             "input diode's charge and the decisions with no current at codes +0 and -0 come from",
             "bench/model_zero.sp, which holds iref at zero.",
             "",
             "| Run | BIAS_DEAD_CHARGE (pC) | BIAS_CHARGE (pC) | Half point, transistors (us) | Half point, model (us) "
             "| DIODE_CHARGE (fC) | ZERO_DECISION_SIGN0 | ZERO_DECISION_SIGN1 |",
             "|---|---|---|---|---|---|---|---|"] + bias_rows
    if notes:
        text += ["", "Comparisons that the model decided otherwise (code, the transistors' decision, the model's margin):",
                 ""] + notes
    pathlib.Path(output).write_text("\n".join(text) + "\n")
    if any("no run" in row or "failed" in row for row in rows):
        raise RecordError("a corner has no usable run; the record lists it")


def main(arguments):
    commands = {"codes": codes, "draws": draws, "iref": iref_sweep, "late": late, "noise": None}
    if len(arguments) < 3 or arguments[0] not in commands or (arguments[0] != "noise" and len(arguments) != 3):
        print("usage: model_records.py codes|draws|iref|late INPUT OUTPUT, or noise CORNERS OUTPUT CORNER=SIGMA_NA ...",
              file=sys.stderr)
        return 2
    try:
        if arguments[0] == "noise":
            noise(arguments[1], arguments[2], sigma_arguments(arguments[3:]))
        else:
            commands[arguments[0]](arguments[1], arguments[2])
    except RecordError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
