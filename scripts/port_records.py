#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$", re.M)

STEPS = [
    ("above_from_0", "0 uA to iref + 8 nA"),
    ("below_from_0", "0 uA to iref - 8 nA"),
    ("above_from_0u3", "0.3 uA to iref + 8 nA"),
    ("below_from_0u3", "0.3 uA to iref - 8 nA"),
    ("above_from_2u", "2 uA to iref + 8 nA"),
    ("below_from_2u", "2 uA to iref - 8 nA"),
]


# Figures of every run, as (corner, figures) in the order of the corners given.
# signoff sim names a run folder after its corner and swept parameters.
def read_runs(out, bench, corners, names):
    runs = {corner: [] for corner in corners}
    logs = sorted((pathlib.Path(out) / "spec" / bench).glob("*/run.log"))
    for log in logs:
        run = log.parent.name
        matches = [corner for corner in corners if run == corner or run.startswith(corner + "_")]
        if not matches:
            raise ValueError(f"{run} is not a run at any of {', '.join(corners)}")
        found = {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}
        absent = [name for name in names if name not in found]
        if absent:
            raise ValueError(f"{log} has no {', '.join(absent)}")
        runs[max(matches, key=len)].append(found)
    empty = [corner for corner, found in runs.items() if not found]
    if empty:
        raise ValueError(f"no {bench} runs at {', '.join(empty)} in {out}")
    return [(corner, found) for corner in corners for found in runs[corner]]


# INPUT SETUP
# Shortest swept lead from which a step is decided right at every longer lead
def least_lead(results):
    least = None
    for lead, wrong in sorted(results, reverse=True):
        if wrong:
            break
        least = lead
    return least


def setup_table(out, corners, output):
    names = ["lead_set_ns", "wrong_decisions"] + [f"wrong_{step}" for step, _ in STEPS]
    runs = read_runs(out, "setup", corners, names)

    lines = ["| Corner | Lead (ns) | " + " | ".join(label for _, label in STEPS) + " |",
             "|---|---|" + "---|" * len(STEPS)]
    for corner in corners:
        for found in sorted((found for name, found in runs if name == corner), key=lambda found: found["lead_set_ns"]):
            cells = ["wrong" if found[f"wrong_{step}"] else "right" for step, _ in STEPS]
            lines.append(f"| {corner} | {found['lead_set_ns']:.0f} | " + " | ".join(cells) + " |")

    lines += ["", "| Step | " + " | ".join(corners) + " | Setup time (ns) |", "|---|" + "---|" * (len(corners) + 1)]
    # A step decided right at the shortest lead that was run has no lower bound.
    def lead_text(lead, shortest):
        if lead is None:
            return "not met"
        return f"at most {lead:.0f}" if lead == shortest else f"{lead:.0f}"

    for step, label in STEPS:
        leads = []
        shortest = []
        for corner in corners:
            results = [(found["lead_set_ns"], found[f"wrong_{step}"]) for name, found in runs if name == corner]
            leads.append(least_lead(results))
            shortest.append(min(lead for lead, _ in results))
        cells = [lead_text(lead, low) for lead, low in zip(leads, shortest)]
        if None in leads:
            worst = "not met"
        else:
            worst = lead_text(max(leads), max(shortest) if all(lead == low for lead, low in zip(leads, shortest)) else None)
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {worst} |")
    pathlib.Path(output).write_text("\n".join(lines) + "\n")


# POWER-UP
def code(found):
    return f"{'-' if found['trim_sign'] else '+'}{found['trim_magnitude']:.0f}"


def powerup_table(out, corners, output):
    names = ["start_rate_khz", "iref_on_us", "release_us", "iref_at_release_na", "gate_line_at_release_mv",
             "done_after_release_periods", "trim_sign", "trim_magnitude", "wrong_decisions"]
    runs = read_runs(out, "powerup", corners, names)

    lines = ["| Corner | Start rate (kHz) | iref on (us) | rst_n rises (us) | iref at release (nA) | "
             "Gate line at release less at done (mV) | Done (periods after release) | Code | Wrong decisions |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, found in runs:
        arrival = "from the operating point" if found["iref_on_us"] == 0 else f"{found['iref_on_us']:g}"
        lines.append(f"| {corner} | {found['start_rate_khz']:g} | {arrival} | {found['release_us']:g} | "
                     f"{found['iref_at_release_na']:.1f} | {found['gate_line_at_release_mv']:.3f} | "
                     f"{found['done_after_release_periods']:.2f} | {code(found)} | {found['wrong_decisions']:.0f} |")

    lines += ["", "| Corner | Start rate (kHz) | Code, iref from the operating point | Code, iref switched on | Same code |",
              "|---|---|---|---|---|"]
    pairs = {}
    for corner, found in runs:
        key = (corner, found["start_rate_khz"])
        pairs.setdefault(key, {})["present" if found["iref_on_us"] == 0 else "switched"] = found
    for (corner, rate), pair in pairs.items():
        if set(pair) != {"present", "switched"}:
            raise ValueError(f"{corner} at {rate:g} kHz lacks the run with iref present or the run with iref switched on")
        same = code(pair["present"]) == code(pair["switched"])
        lines.append(f"| {corner} | {rate:g} | {code(pair['present'])} | {code(pair['switched'])} | {'yes' if same else 'no'} |")
    pathlib.Path(output).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["setup", "powerup"])
    parser.add_argument("out", help="output folder of signoff sim")
    parser.add_argument("output")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()

    try:
        if arguments.record == "setup":
            setup_table(arguments.out, arguments.corners, arguments.output)
        else:
            powerup_table(arguments.out, arguments.corners, arguments.output)
    except (OSError, ValueError) as error:
        print(f"port_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
