#!/usr/bin/env python3
import argparse
import pathlib
import re
import shutil
import sys

# CONDITIONS
# Temperature (C) and supply (V) at which each calibrated code is held.
CONDITIONS = {
    "cold": (0, 1.8),
    "hot": (70, 1.8),
    "low_supply": (27, 1.62),
    "high_supply": (27, 1.98),
}
CHANGES = ["cold", "hot", "low_supply", "high_supply"]

# The changes are taken against the calibration run's own trimmed threshold.
# Two checks show that the held decks keep the sample's draw: the held code at
# 27 C and 1.8 V must repeat that threshold, and code +0 with the half cell
# off, as while rst_n is low, must repeat the raw offset.
BASE = "base"
BASE_SAMPLES = (1, 10, 20)
RAW_CHECK = "raw_check"
TOLERANCE_NA = 0.5

# At 400 kHz the bench's sequencer ends on the 33rd falling edge of start when
# done is high from the start: its raw search, then at once its trimmed search.
HELD_PERIODS = 46

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$", re.M)
SAMPLE = re.compile(r"_sample_(\d+)$")


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def read_figures(log, names):
    if not log.is_file():
        raise ValueError(f"missing {log}")
    found = figures(log.read_text(errors="replace"))
    absent = [name for name in names if name not in found]
    if absent:
        raise ValueError(f"{log} has no {', '.join(absent)}")
    return found


# CALIBRATIONS
def calibrations(runs):
    result = {}
    for folder in sorted(pathlib.Path(runs).iterdir()):
        match = SAMPLE.search(folder.name)
        if not folder.is_dir() or not match:
            continue
        found = read_figures(folder / "run.log", ["trim_sign", "trim_magnitude", "offset_na", "offset_raw_na"])
        sign, magnitude = found["trim_sign"], found["trim_magnitude"]
        if sign not in (0, 1) or magnitude != int(magnitude) or not 0 <= magnitude <= 63:
            raise ValueError(f"{folder}: no trim code in sign {sign}, magnitude {magnitude}")
        result[int(match.group(1))] = {
            "folder": folder,
            "sign": int(sign),
            "magnitude": int(magnitude),
            "offset": found["offset_na"],
            "raw": found["offset_raw_na"],
        }
    if not result:
        raise ValueError(f"no calibration runs in {runs}")
    return result


def signed_code(sign, magnitude):
    # Sign 0 sinks the cells from ref and raises the threshold. The half cell
    # is on the sign's side after every calibration.
    return (1 if sign == 0 else -1) * (magnitude + 0.5)


# HELD DECKS
def replace_once(text, pattern, replacement, what):
    text, count = re.subn(pattern, lambda match: replacement, text, flags=re.M)
    if count != 1:
        raise ValueError(f"expected one {what} in the run deck, found {count}")
    return text


def held_deck(text, temp, vdd, sign, magnitude, half):
    bits = [sign] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]
    sources = ["* CONTROLLER HELD", "vcal cal 0 0"]
    sources += [f"vtrim{6 - index} trim{6 - index} 0 {bit * vdd}" for index, bit in enumerate(bits)]
    sources += [f"vhalf half 0 {half * vdd}", f"vdone done 0 {vdd}"]

    text = replace_once(text, r"^xsar .*$", "\n".join(sources), "controller instance")
    text = replace_once(text, r"^\.temp \S+$", f".temp {temp}", ".temp line")
    # The deck picks its stop time by start rate just before this line, and
    # the held run overrides it.
    text = replace_once(text, r'^set tstop = "\$&value"$',
                        f'let value = {HELD_PERIODS} / v(probe_fstart)\nset tstop = "$&value"', "run length")
    text, count = re.subn(r"^\.param vdd=\S+$", f".param vdd={vdd}", text, flags=re.M)
    if count == 0:
        raise ValueError("no .param vdd in the run deck")
    title = f"* held code sign {sign} magnitude {magnitude} half {half}, {vdd} V, {temp} C"
    return title + "\n" + text.split("\n", 1)[1]


def write_decks(runs, spiceinit, out):
    out = pathlib.Path(out)
    listed = []
    for sample, calibration in calibrations(runs).items():
        source = calibration["folder"]
        text = (source / "run.sp").read_text()
        runs_of_sample = {name: (temp, vdd, calibration["sign"], calibration["magnitude"], 1)
                          for name, (temp, vdd) in CONDITIONS.items()}
        if sample in BASE_SAMPLES:
            runs_of_sample[BASE] = (27, 1.8, calibration["sign"], calibration["magnitude"], 1)
        if sample == 1:
            runs_of_sample[RAW_CHECK] = (27, 1.8, 0, 0, 0)
        for name, (temp, vdd, sign, magnitude, half) in runs_of_sample.items():
            folder = out / f"sample_{sample}" / name
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(source / "cells.spice", folder / "cells.spice")
            shutil.copy(spiceinit, folder / ".spiceinit")
            (folder / "run.sp").write_text(held_deck(text, temp, vdd, sign, magnitude, half))
            listed.append(str(folder))
    print("\n".join(listed))


# TABLE
def fit(codes, changes):
    # Least-squares line of the change against the signed code
    count = len(codes)
    mean_code = sum(codes) / count
    mean_change = sum(changes) / count
    spread = sum((code - mean_code) ** 2 for code in codes)
    if spread == 0:
        raise ValueError("every sample ended at one code, so no slope can be fitted")
    slope = sum((code - mean_code) * (change - mean_change) for code, change in zip(codes, changes)) / spread
    return mean_change - slope * mean_code, slope


def number(value):
    return f"{value:.2f}"


def table(runs, held, output):
    held = pathlib.Path(held)
    calibration_runs = calibrations(runs)
    rows = []
    for sample, calibration in calibration_runs.items():
        thresholds = {BASE: calibration["offset"]}
        for name in CONDITIONS:
            log = held / f"sample_{sample}" / name / "run.log"
            thresholds[name] = read_figures(log, ["offset_na"])["offset_na"]
        rows.append((sample, calibration, thresholds))

    checks = []
    for sample in BASE_SAMPLES:
        if sample not in calibration_runs:
            raise ValueError(f"no calibration run of sample {sample} for the check at 27 C and 1.8 V")
        log = held / f"sample_{sample}" / BASE / "run.log"
        checks.append((f"sample {sample}, held code at 27 C and 1.8 V", read_figures(log, ["offset_na"])["offset_na"],
                       calibration_runs[sample]["offset"], "trimmed threshold"))
    log = held / "sample_1" / RAW_CHECK / "run.log"
    checks.append(("sample 1, code +0 without the half cell", read_figures(log, ["offset_raw_na"])["offset_raw_na"],
                   calibration_runs[1]["raw"], "raw offset"))

    codes = [signed_code(calibration["sign"], calibration["magnitude"]) for _, calibration, _ in rows]
    lines = [
        "| Sample | Code (LSB) | 27 C, 1.8 V (nA) | 0 C | 70 C | 1.62 V | 1.98 V |",
        "|---|---|---|---|---|---|---|",
    ]
    for (sample, calibration, thresholds), code in zip(rows, codes):
        changes = [number(thresholds[name] - thresholds[BASE]) for name in CHANGES]
        lines.append(f"| {sample} | {code:+.1f} | {number(thresholds[BASE])} | " + " | ".join(changes) + " |")

    lines += ["", "| Held at | Change at code 0 (nA) | Slope (nA/LSB) | Smallest change (nA) | Largest change (nA) |",
              "|---|---|---|---|---|"]
    for name, label in zip(CHANGES, ["0 C, 1.8 V", "70 C, 1.8 V", "27 C, 1.62 V", "27 C, 1.98 V"]):
        changes = [thresholds[name] - thresholds[BASE] for _, _, thresholds in rows]
        intercept, slope = fit(codes, changes)
        lines.append(f"| {label} | {number(intercept)} | {slope:.3f} | {number(min(changes))} | {number(max(changes))} |")

    lines += ["", "| Check | Held (nA) | Calibration run (nA) | Figure | Result |", "|---|---|---|---|---|"]
    repeated = True
    for label, value, reference, figure in checks:
        ok = abs(value - reference) <= TOLERANCE_NA
        repeated = repeated and ok
        lines.append(f"| {label} | {number(value)} | {number(reference)} | {figure} | "
                     f"{'repeats' if ok else 'differs'} (within {TOLERANCE_NA} nA) |")
    pathlib.Path(output).write_text("\n".join(lines) + "\n")
    return repeated


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks")
    decks.add_argument("runs")
    decks.add_argument("spiceinit")
    decks.add_argument("out")
    tables = commands.add_parser("table")
    tables.add_argument("runs")
    tables.add_argument("held")
    tables.add_argument("output")
    arguments = parser.parse_args()

    try:
        if arguments.command == "decks":
            write_decks(arguments.runs, arguments.spiceinit, arguments.out)
            return 0
        return 0 if table(arguments.runs, arguments.held, arguments.output) else 1
    except (OSError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
