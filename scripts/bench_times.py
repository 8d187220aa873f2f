#!/usr/bin/env python3
# Usage: scripts/bench_times.py SIGNOFF_OUT [SIGNOFF_OUT ...]
# SIGNOFF_OUT is the folder of one signoff run, for example build/signoff/slicer.
import pathlib
import sys


class TimesError(Exception):
    pass


# RUN FOLDERS
# signoff writes NAME.log.cmd when a run starts and its log until it ends, so
# a run lasted from the first to the last write in its folder. One ngspice
# runs on one thread, so on a machine with a core for each run this is also
# its CPU time; the model bench runs two ngspice at once.
def run_seconds(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.log.cmd")]
    if not starts:
        raise TimesError(f"{folder} has no .log.cmd, so its start is unknown")
    logs = [path for path in folder.glob("*.log") if path.is_file()]
    if not logs:
        raise TimesError(f"{folder} has no log, so its end is unknown")
    if max(path.stat().st_mtime for path in logs) < min(starts):
        raise TimesError(f"{folder} has no log written after its start")
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return end - min(starts)


def bench_times(out):
    spec = pathlib.Path(out) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} is not a folder")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimesError(f"{bench} holds no runs")
        seconds = [run_seconds(run) for run in runs]
        rows.append((bench.name, len(runs), sum(seconds), max(seconds)))
    if not rows:
        raise TimesError(f"{spec} holds no benches")
    return rows


def table(out, rows):
    lines = [f"Run times in {out}:", "",
             "| Bench | Runs | Sum of run times (s) | Longest run (s) |",
             "|---|---|---|---|"]
    lines += [f"| {bench} | {runs} | {total:.0f} | {longest:.0f} |" for bench, runs, total, longest in rows]
    lines.append(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.0f} | "
                 f"{max(row[3] for row in rows):.0f} |")
    return "\n".join(lines)


def main(arguments):
    if not arguments:
        print("usage: bench_times.py SIGNOFF_OUT [SIGNOFF_OUT ...]", file=sys.stderr)
        return 2
    try:
        for out in arguments:
            print(table(out, bench_times(out)))
            print()
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
