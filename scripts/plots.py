#!/usr/bin/env python3
# Usage: scripts/plots.py [--values CSV --values-run TEXT] [--decision MD] [--supply MD] [--trim MD]
#                         [--out FOLDER] [--check] [PLOT ...]
import argparse
import csv
import math
import pathlib
import re
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
PLOTS = ("offset", "decision", "supply", "trim")
FILES = {
    "offset": "offset_trim.png",
    "decision": "decision_overdrive.png",
    "supply": "supply_rate.png",
    "trim": "trim_threshold.png",
}
SIZE_INCHES = (6, 4)
DPI = 100
MAX_BYTES = 100_000

# CONDITIONS AND LIMITS
# Each plot names its conditions, and draws the specification's limit where
# one applies to what it shows.
CONDITIONS = {
    "offset": "iref 1 uA, 400 kHz, 20 samples a corner",
    "decision": "1 uA on each port, 400 kHz, untrimmed, no mismatch",
    "supply": "iref 1 uA, input at iref, no mismatch, no controller",
    "trim": "iref 1 uA, half-LSB cell on",
}
OFFSET_LIMIT_NA = 12.0          # after trim
DECISION_LIMIT_NS = 500.0       # at 1 nA, ss_cold
SUPPLY_LIMIT_UA = 16.0          # at tt, 400 kHz
LSB_NA = 4.0                    # nominal at iref 1 uA
FAILED = "missing"
MAKE_TARGET = re.compile(r"`(make [a-z0-9_-]+)`")
SAMPLE = re.compile(r"^([a-z_]+) sample (\d+)$")
TRIM_CODE = re.compile(r"^([+-]?)(\d+)$")


class InputError(Exception):
    pass


# NUMBERS
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise InputError(f"{path}: empty")
    return text


# MARKDOWN TABLES
def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def table(path, columns):
    """Rows of the first table whose header holds every one of columns."""
    lines = read_text(path).splitlines()
    for index, line in enumerate(lines):
        if not line.startswith("|") or index + 1 >= len(lines):
            continue
        header = cells(line)
        if not all(column in header for column in columns):
            continue
        if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[index + 1].strip()):
            raise InputError(f"{path}:{index + 2}: no separator under the header")
        rows = []
        for line_number, row_line in enumerate(lines[index + 2:], index + 3):
            if not row_line.startswith("|"):
                break
            row = cells(row_line)
            if len(row) != len(header):
                raise InputError(f"{path}:{line_number}: {len(row)} cells under {len(header)} columns")
            rows.append((line_number, dict(zip(header, row))))
        if not rows:
            raise InputError(f"{path}: the table has no rows")
        return rows
    raise InputError(f"{path}: no table with the columns {', '.join(columns)}")


def make_target(path):
    match = MAKE_TARGET.search(read_text(path))
    if not match:
        raise InputError(f"{path}: names no make target that wrote it")
    return match.group(1)


def netlist_view(path, rows):
    views = {row["Core"] for _, row in rows} - {FAILED}
    if len(views) != 1 or not views <= {"extracted", "schematic"}:
        raise InputError(f"{path}: the Core column gives {sorted(views) or 'nothing'}, not one netlist")
    return views.pop()


# RECORDED SWEEPS
def read_sweep(path, x_column, y_column):
    """Points of a recorded sweep by corner; a failed run has y None."""
    rows = table(path, ("Corner", x_column, y_column, "Core"))
    points = {}
    for line, row in rows:
        where = f"{path}:{line}"
        corner = row["Corner"]
        if corner not in CORNERS:
            raise InputError(f"{where}: unknown corner '{corner}'")
        x = number(row[x_column], where)
        y = None if row[y_column] == FAILED else number(row[y_column], where)
        if any(x == known for known, _ in points.get(corner, [])):
            raise InputError(f"{where}: {corner} at {row[x_column]} is given twice")
        points.setdefault(corner, []).append((x, y))
    for corner in points:
        points[corner].sort()
    return {"points": points, "run": make_target(path), "view": netlist_view(path, rows)}


def read_supply(path):
    return read_sweep(path, "Start rate (kHz)", "Supply current (uA)")


def read_decision(path):
    return read_sweep(path, "Overdrive (nA)", "Decision time (ns)")


# TRIM CODES
# A code is sign and magnitude written as a signed number, so -0 is sign 1 with
# magnitude 0 and +0 (or 0) is sign 0.
def trim_code(text, where):
    match = TRIM_CODE.match(text)
    if not match:
        raise InputError(f"{where}: '{text}' is not a trim code")
    sign = 1 if match.group(1) == "-" else 0
    magnitude = int(match.group(2))
    if magnitude > 63:
        raise InputError(f"{where}: magnitude {magnitude} is above 63")
    return sign, magnitude


def read_trim(path):
    rows = table(path, ("code", "threshold_na"))
    codes = {}
    for line, row in rows:
        where = f"{path}:{line}"
        code = trim_code(row["code"], where)
        if code in codes:
            raise InputError(f"{where}: code {row['code']} is given twice")
        codes[code] = number(row["threshold_na"], where)
    return {"codes": codes, "run": make_target(path), "view": "model"}


# OFFSETS FROM SIGNOFF
# The values.csv of signoff has one line for each row and place. The offsets
# are the rows offset_raw (calib.offset_raw_na) and offset_trim (calib.offset_na).
OFFSET_ROWS = {"offset_raw": "before", "offset_trim": "after"}


def read_offsets(path, run, view=None):
    if not path:
        raise InputError("the offset plot needs --values")
    if not run:
        raise InputError("the offset plot needs --values-run to name the run")
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise InputError(f"{path}: not a values.csv of signoff (row, where, value, unit)")
    offsets = {}
    for line, entry in enumerate(reader, 2):
        if entry["row"] not in OFFSET_ROWS:
            continue
        where = f"{path}:{line}"
        match = SAMPLE.match(entry["where"] or "")
        if not match or match.group(1) not in CORNERS:
            raise InputError(f"{where}: '{entry['where']}' is not a corner and sample")
        if entry["unit"] != "nA":
            raise InputError(f"{where}: unit '{entry['unit']}', not nA")
        corner, sample = match.group(1), int(match.group(2))
        side = offsets.setdefault(corner, {}).setdefault(OFFSET_ROWS[entry["row"]], {})
        if sample in side:
            raise InputError(f"{where}: {entry['row']} at {corner} sample {sample} is given twice")
        side[sample] = number(entry["value"], where)
    for corner in CORNERS:
        sides = offsets.get(corner, {})
        before, after = sides.get("before", {}), sides.get("after", {})
        if not before or not after:
            raise InputError(f"{path}: no offset_raw or offset_trim samples at {corner}")
        if set(before) != set(after):
            raise InputError(f"{path}: offset_raw and offset_trim have different samples at {corner}")
    return {"offsets": offsets, "run": run, "view": view or values_view(path)}


def values_view(path):
    """The netlist of quell_core, from the netlists folder beside spec/."""
    netlists = pathlib.Path(path).resolve().parent.parent / "netlists"
    if (netlists / "quell_core.spice").is_file():
        return "extracted"
    if (netlists / "quell_core.schematic.spice").is_file():
        return "schematic"
    raise InputError(f"{path}: no netlists folder beside spec/ tells the core's netlist; give --values-view")


# DRAWING
def caption(data, bench=None, conditions=None):
    view = {"extracted": "extracted core", "schematic": "schematic core", "model": "model"}[data["view"]]
    return ", ".join(part for part in (data["run"], view, bench, conditions) if part)


def limit_line(axes, value, label):
    axes.axhline(value, color="red", linestyle="--", linewidth=1, label=label)


def new_figure(pyplot, title, subtitle):
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    figure.suptitle(title, fontsize=11)
    axes.set_title(textwrap.fill(subtitle, 90), fontsize=8)
    figure.subplots_adjust(top=0.82)
    return figure, axes


def failed_note(figure, failed):
    if failed:
        figure.text(0.01, 0.01, "Failed, not drawn: " + ", ".join(failed), fontsize=7, color="red")


def draw_sweep(pyplot, data, title, bench, x_label, x_unit, y_label, conditions, limit, limit_label, y_range):
    figure, axes = new_figure(pyplot, title, caption(data, bench, conditions))
    failed = []
    for corner in CORNERS:
        points = data["points"].get(corner, [])
        drawn = [(x, y) for x, y in points if y is not None]
        failed += [f"{corner} at {x:g} {x_unit}" for x, y in points if y is None]
        if drawn:
            axes.plot(*zip(*drawn), marker="o", markersize=4, label=corner)
    if not axes.lines:
        raise InputError(f"{title}: no run printed a figure")
    limit_line(axes, limit, limit_label)
    axes.set_ylim(*y_range)
    ticks = sorted({x for points in data["points"].values() for x, _ in points})
    axes.set_xscale("log")
    axes.set_xticks(ticks, [f"{x:g}" for x in ticks])
    axes.minorticks_off()
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    failed_note(figure, failed)
    return figure


def draw_offset(pyplot, data):
    from matplotlib.ticker import MaxNLocator

    figure, axes = new_figure(pyplot, "Offset before and after trim",
                              caption(data, "calib bench", CONDITIONS["offset"]))
    colours = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))
    for shift, corner in zip((-0.2, 0, 0.2), CORNERS):
        sides = data["offsets"][corner]
        samples = sorted(sides["before"])
        axes.plot([s + shift for s in samples], [sides["before"][s] for s in samples], "o", markersize=4,
                  markerfacecolor="none", color=colours[corner], label=f"{corner} before")
        axes.plot([s + shift for s in samples], [sides["after"][s] for s in samples], "o", markersize=4,
                  color=colours[corner], label=f"{corner} after")
    limit_line(axes, OFFSET_LIMIT_NA, f"limit after trim, +-{OFFSET_LIMIT_NA:g} nA")
    limit_line(axes, -OFFSET_LIMIT_NA, None)
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("Mismatch sample")
    axes.set_ylabel("Input-referred offset (nA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    return figure


def draw_trim(pyplot, data):
    figure, axes = new_figure(pyplot, "Threshold against trim code", caption(data, conditions=CONDITIONS["trim"]))
    for sign, label in ((0, "sign 0 (to ref)"), (1, "sign 1 (to in)")):
        codes = sorted(magnitude for code_sign, magnitude in data["codes"] if code_sign == sign)
        if codes:
            positions = [magnitude if sign == 0 else -magnitude for magnitude in codes]
            axes.plot(positions, [data["codes"][(sign, magnitude)] for magnitude in codes], ".", label=label)
    span = [-64, 64]
    axes.plot(span, [level * LSB_NA for level in span], "--", color="grey", linewidth=1,
              label=f"nominal step, {LSB_NA:g} nA a code")
    axes.set_xlabel("Trim code (sign and magnitude, sign 1 drawn negative)")
    axes.set_ylabel("Threshold (nA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    return figure


def save(pyplot, figure, path):
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise InputError(f"{path}: {size} bytes, above {MAX_BYTES}")


# MAIN
def arguments(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--values", help="spec/values.csv of a signoff run with the calib offset rows")
    parser.add_argument("--values-run", help="the run that wrote --values, for the offset plot's title")
    parser.add_argument("--values-view", choices=("extracted", "schematic"),
                        help="quell_core's netlist in that run, where no netlists folder lies beside spec/")
    parser.add_argument("--decision", default=ROOT / "doc/results/decision_overdrive.md")
    parser.add_argument("--supply", default=ROOT / "doc/results/supply_rate.md")
    parser.add_argument("--trim", default=ROOT / "doc/results/model_trim_codes.md")
    parser.add_argument("--out", default=ROOT / "doc/plots")
    parser.add_argument("--check", action="store_true", help="read the inputs and draw nothing")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    requested = list(dict.fromkeys(options.plots or PLOTS))
    unknown = [plot for plot in requested if plot not in PLOTS]
    if unknown:
        print(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}", file=sys.stderr)
        return 2
    readers = {
        "offset": lambda: read_offsets(options.values, options.values_run, options.values_view),
        "decision": lambda: read_decision(options.decision),
        "supply": lambda: read_supply(options.supply),
        "trim": lambda: read_trim(options.trim),
    }
    data = {}
    errors = []
    for plot in requested:
        try:
            data[plot] = readers[plot]()
        except InputError as error:
            errors.append(f"{plot}: {error}")
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1
    if options.check:
        for plot in requested:
            print(f"{plot}: {data[plot]['run']}, {data[plot]['view']}")
        return 0

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    draw = {
        "offset": lambda: draw_offset(pyplot, data["offset"]),
        "decision": lambda: draw_sweep(pyplot, data["decision"], "Decision time against overdrive",
                                       "decision bench", "Overdrive (nA)", "nA", "Decision time (ns)",
                                       CONDITIONS["decision"], DECISION_LIMIT_NS,
                                       f"limit at 1 nA, {DECISION_LIMIT_NS:g} ns", (0, 1.1 * DECISION_LIMIT_NS)),
        "supply": lambda: draw_sweep(pyplot, data["supply"], "Supply current against start rate",
                                     "power bench", "Start rate (kHz)", "kHz", "Supply current (uA)",
                                     CONDITIONS["supply"], SUPPLY_LIMIT_UA,
                                     f"limit at 400 kHz, {SUPPLY_LIMIT_UA:g} uA", (0, 1.1 * SUPPLY_LIMIT_UA)),
        "trim": lambda: draw_trim(pyplot, data["trim"]),
    }
    for plot in requested:
        try:
            save(pyplot, draw[plot](), out / FILES[plot])
        except InputError as error:
            print(f"{plot}: {error}", file=sys.stderr)
            return 1
        print(out / FILES[plot])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
