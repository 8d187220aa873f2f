#!/usr/bin/env python3
# Usage: scripts/crossings.py list CONFIG
#        scripts/crossings.py table CONFIG RUNS OUTPUT
import csv
import hashlib
import pathlib
import re
import sys
import tomllib

from gnu_time import cpu_seconds

VERDICT = re.compile(r"^row ([A-Za-z0-9_]+), ([a-z ]+?)(?: on the [a-z ]+)?: (.*)$", re.M)
CORNER_LINE = re.compile(
    r"^Circuit: \* run at ([a-z]+), ([-+0-9.]+) v, ([-+0-9.]+) c(?:, res ([a-z]+), cap ([a-z]+))?$", re.M)
STATUSES = ("met", "missed", "failed")


def load(config):
    with open(config, "rb") as file:
        data = tomllib.load(file)
    corners = data.get("corner", [])
    benches = [bench["name"] for bench in data.get("bench", [])]
    rows = {bench: [] for bench in benches}
    for spec in data.get("spec", []):
        bench = spec["figure"].split(".", 1)[0]
        if bench in rows:
            rows[bench].append(spec)
    if not corners or not any(rows.values()):
        raise ValueError(f"{config} has no corners or no rows on its benches")
    return corners, [bench for bench in benches if rows[bench]], rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']}")
    if "max" in spec:
        parts.append(f"at most {spec['max']}")
    return ", ".join(parts) or "none"


def passives(corner):
    if corner.get("res") is None and corner.get("cap") is None:
        return "nominal"
    return f"res {corner.get('res')}, cap {corner.get('cap')}"


# RUN INPUTS
def corner_problem(corner, text):
    match = CORNER_LINE.search(text)
    if not match:
        return "run.log has no corner line"
    process, vdd, temp, res, cap = match.groups()
    expected = (corner["process"], float(corner["vdd"]), float(corner["temp"]),
                corner.get("res"), corner.get("cap"))
    if (process, float(vdd), float(temp), res, cap) != expected:
        return f"run.log is from {process}, {vdd} V, {temp} C, not from {corner['name']}"
    return None


def core_netlist(run):
    extracted = run / "netlists" / "quell_core.spice"
    schematic = run / "netlists" / "quell_core.schematic.spice"
    if extracted.is_file():
        path, view = extracted, "extracted layout"
    elif schematic.is_file():
        path, view = schematic, "schematic"
    else:
        return None
    text = path.read_bytes()
    kinds = [line[:1].lower() for line in text.decode(errors="replace").splitlines()]
    return view, kinds.count("c"), kinds.count("r"), hashlib.sha256(text).hexdigest()[:10]


def read_run(runs, corner, bench, specs):
    name = corner["name"]
    run = runs / name / bench
    problems = []

    # SIGNOFF LOG
    log = runs / name / f"{bench}.log"
    verdicts = {}
    if log.is_file():
        for row, status, rest in VERDICT.findall(log.read_text(errors="replace")):
            verdicts[row] = (status, rest)
    else:
        problems.append("no signoff log")

    # VALUES
    values = {}
    table = run / "spec" / "values.csv"
    if table.is_file():
        with open(table, newline="") as file:
            for line in csv.DictReader(file):
                values[line.get("row")] = line.get("value")
    else:
        problems.append("no values.csv")

    # CORNER OF THE RUN
    logs = sorted((run / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        problems.append(f"{len(logs)} run.log files where one was expected")
    else:
        problem = corner_problem(corner, logs[0].read_text(errors="replace"))
        if problem:
            problems.append(problem)

    cpu = cpu_seconds(runs / name / f"{bench}.time")
    if cpu is None:
        problems.append("no CPU time")

    # ROWS
    rows = []
    for spec in specs:
        status, rest = verdicts.get(spec["name"], (None, None))
        reason = None
        if status is None:
            status, reason = "failed", "no verdict in the signoff log"
        elif status not in ("met", "missed"):
            status, reason = "failed", f"signoff says {status}: {rest}"
        text = values.get(spec["name"])
        value = None
        figure = "none"
        if text is None:
            if status != "failed":
                status, reason = "failed", "no value in values.csv"
        else:
            try:
                value = float(text)
                figure = f"{text} {spec.get('unit', '')}".strip()
            except ValueError:
                status, reason = "failed", f"value {text!r} is not a number"
        if problems:
            status, reason = "failed", "; ".join(problems)
        rows.append({"name": spec["name"], "value": value, "figure": figure, "limit": limit_text(spec),
                     "unit": spec.get("unit", ""), "status": status, "reason": reason})

    worst = max((STATUSES.index(row["status"]) for row in rows), default=2)
    extracted = {path.name.removesuffix(".spice") for path in (run / "netlists").glob("*.spice")
                 if not path.name.endswith(".schematic.spice")}
    return {"corner": name, "bench": bench, "core": core_netlist(run), "cpu": cpu,
            "rows": rows, "status": STATUSES[worst], "problems": problems, "extracted": extracted}


# DOCUMENT
def header(config, runs, benches, rows, results):
    views = sorted({result["core"][0] for result in results if result["core"]})
    core_runs = sum(1 for result in results if result["core"])
    lines = [
        "# Crossings of the specification's ranges",
        "",
        "We ran each block's shortest bench once at every crossing of the specification's ranges "
        f"with `make crossings`. It copies the core's layout to `{runs}/quell_core.gds` and then calls "
        f"`signoff sim {config} BENCH --corner CROSSING --samples 0 -j 1 -D core_layout={runs}/quell_core.gds` "
        "once for each crossing and bench, two at a time. `scripts/crossings.py` writes this file from the "
        "runs, failures included. The limits and their sources are in the configuration, in each row's about.",
        "",
    ]
    if views == ["schematic"]:
        lines.append(f"- quell_core came from its schematic in each of the {core_runs} runs that contain it. "
                     "The schematic no longer carries its estimated wire loads, which the layout replaces, "
                     "so these figures of the core are a little optimistic.")
    elif views == ["extracted layout"]:
        parasitics = ("capacitance only" if all(result["core"][2] == 0 for result in results if result["core"])
                      else "with resistors")
        lines.append(f"- quell_core came from its extracted layout ({parasitics}) in each of the "
                     f"{core_runs} runs that contain it.")
    elif views:
        lines.append(f"- quell_core came from more than one view ({' and '.join(views)}): "
                     "see the netlist table.")
    else:
        lines.append("- No run that was read contains quell_core.")
    others = sorted(set().union(*(result["extracted"] for result in results)) - {"quell_core"})
    if others:
        lines.append(f"- Other blocks from an extracted layout: {', '.join(others)}. The rest came from "
                     "their schematics.")
    else:
        lines.append("- Every other block came from its schematic.")
    lines.append("- No mismatch sample was run (`--samples 0`).")
    for bench in benches:
        for spec in rows[bench]:
            if "at" in spec:
                settings = ", ".join(f"{key} = {value}" for key, value in spec["at"].items())
                lines.append(f"- {spec['name']} ran at {settings} only.")
    lines.append(f"- Benches that ran: {', '.join(benches)}. No other bench ran at these crossings.")
    counts = {status: sum(result["status"] == status for result in results) for status in STATUSES}
    cpu = sum(result["cpu"] or 0 for result in results)
    lines += ["", f"Of {len(results)} runs, {counts['met']} met every row, {counts['missed']} missed "
              f"at least one and {counts['failed']} failed. Their CPU time adds up to {cpu:.0f} s.", ""]
    return lines


def crossings_table(corners):
    lines = ["## Crossings", "",
             "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    lines += [f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
              f"{passives(corner)} |" for corner in corners]
    return lines + [""]


def results_table(benches, rows, results):
    lines = ["## Results", "",
             "| Crossing | Bench | Row | Figure | Limit | Result | CPU (s) |",
             "|---|---|---|---|---|---|---|"]
    for bench in benches:
        for index, spec in enumerate(rows[bench]):
            for result in results:
                if result["bench"] != bench:
                    continue
                row = result["rows"][index]
                cpu = f"{result['cpu']:.1f}" if result["cpu"] is not None else "not recorded"
                outcome = row["status"] if row["reason"] is None else f"{row['status']} ({row['reason']})"
                limit = f"{row['limit']} {row['unit']}".strip() if row["limit"] != "none" else "none"
                lines.append(f"| {result['corner']} | {bench} | {row['name']} | {row['figure']} | "
                             f"{limit} | {outcome} | {cpu} |")
    return lines + [""]


def spread(hits):
    if len(hits) == 1:
        return hits[0][1]["figure"]
    low = min(hits, key=lambda hit: hit[1]["value"])
    high = max(hits, key=lambda hit: hit[1]["value"])
    if low[1]["value"] == high[1]["value"]:
        return f"{low[1]['figure']} at each"
    return f"from {low[1]['figure']} at {low[0]} to {high[1]['figure']} at {high[0]}"


def misses(benches, rows, results, corners):
    lines = ["## Misses and failures", ""]
    found = False
    for bench in benches:
        for index, spec in enumerate(rows[bench]):
            runs = [result for result in results if result["bench"] == bench]
            for status in ("missed", "failed"):
                hits = [(result["corner"], result["rows"][index]) for result in runs
                        if result["rows"][index]["status"] == status]
                if not hits:
                    continue
                found = True
                where = ("every crossing" if len(hits) == len(corners)
                         else ", ".join(corner for corner, _ in hits))
                if status == "missed":
                    limit = f"{limit_text(spec)} {spec.get('unit', '')}".strip()
                    lines.append(f"- {spec['name']} ({bench}, {limit}) missed at {where}: {spread(hits)}.")
                else:
                    reasons = sorted({row["reason"] for _, row in hits})
                    lines.append(f"- {spec['name']} ({bench}) failed at {where}: {'; '.join(reasons)}.")
    if not found:
        lines.append("Every row was met at every crossing.")
    return lines + [""]


def netlist_table(results):
    cores = {}
    for result in results:
        if result["core"]:
            cores[result["core"]] = cores.get(result["core"], 0) + 1
    lines = ["## quell_core netlists", ""]
    if not cores:
        return lines + ["No run that was read contains quell_core.", ""]
    lines += ["| View | Capacitors | Resistors | Digest | Runs |", "|---|---|---|---|---|"]
    for (view, capacitors, resistors, digest), count in sorted(cores.items()):
        lines.append(f"| {view} | {capacitors} | {resistors} | {digest} | {count} |")
    return lines + [""]


def table(config, runs, output):
    corners, benches, rows = load(config)
    results = [read_run(runs, corner, bench, rows[bench]) for bench in benches for corner in corners]
    lines = (header(config, runs, benches, rows, results) + crossings_table(corners)
             + results_table(benches, rows, results) + misses(benches, rows, results, corners)
             + netlist_table(results))
    pathlib.Path(output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(output).write_text("\n".join(lines).rstrip("\n") + "\n")
    return 0 if all(result["status"] == "met" for result in results) else 1


def main(arguments):
    try:
        if len(arguments) == 2 and arguments[0] == "list":
            corners, benches, _ = load(arguments[1])
            for corner in corners:
                for bench in benches:
                    print(corner["name"], bench)
            return 0
        if len(arguments) == 4 and arguments[0] == "table":
            return table(arguments[1], pathlib.Path(arguments[2]), arguments[3])
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    print("usage: scripts/crossings.py list CONFIG | table CONFIG RUNS OUTPUT", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
