#!/usr/bin/env python3
import importlib.util
import os
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]

spec = importlib.util.spec_from_file_location("bench_times", ROOT / "scripts" / "bench_times.py")
times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(times)

failures = []


def check(name, condition, detail=""):
    if not condition:
        failures.append(f"{name} {detail}")


def raises(name, function, *arguments):
    try:
        function(*arguments)
    except times.TimesError:
        return
    failures.append(f"{name} raised nothing")


def write(path, text, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (mtime, mtime))


with tempfile.TemporaryDirectory() as folder:
    out = pathlib.Path(folder) / "slicer"

    # KNOWN ANSWER
    # calib: runs of 70 s and 30 s, given in both orders of their folders.
    # model: a command bench whose last write is a deck's log, 120 s in.
    write(out / "spec/calib/tt_sample_1/run.log.cmd", "", 1000)
    write(out / "spec/calib/tt_sample_1/run.sp", "", 1000)
    write(out / "spec/calib/tt_sample_1/run.log", "", 1070)
    write(out / "spec/calib/tt_sample_2/run.log.cmd", "", 1005)
    write(out / "spec/calib/tt_sample_2/run.log", "", 1035)
    write(out / "spec/model/tt_sample_1/command.log.cmd", "", 2000)
    write(out / "spec/model/tt_sample_1/command.log", "", 2110)
    write(out / "spec/model/tt_sample_1/calib.log", "", 2120)
    rows = times.bench_times(out)
    check("calib row", rows[0] == ("calib", 2, 100.0, 70.0), str(rows))
    check("model row", rows[1] == ("model", 1, 120.0, 120.0), str(rows))
    text = times.table(out, rows)
    check("total line", "| all | 3 | 220 | 120 |" in text, text)

    write(out / "spec/calib/tt_sample_1/run.log", "", 1030)
    write(out / "spec/calib/tt_sample_2/run.log", "", 1075)
    rows = times.bench_times(out)
    check("longest in the other order", rows[0] == ("calib", 2, 100.0, 70.0), str(rows))

    # MISSING OR GARBLED
    write(out / "spec/decide/tt_iref_1u/run.log", "", 3000)
    raises("run without start", times.bench_times, out)
    (out / "spec/decide/tt_iref_1u/run.log").unlink()
    write(out / "spec/decide/tt_iref_1u/run.log.cmd", "", 3000)
    raises("run without log", times.bench_times, out)
    write(out / "spec/decide/tt_iref_1u/run.log", "", 2990)
    raises("run ending before it starts", times.bench_times, out)
    raises("missing folder", times.bench_times, pathlib.Path(folder) / "no_such_run")
    (out / "spec/empty_bench").mkdir()
    raises("bench without runs", times.bench_times, out)
    empty = pathlib.Path(folder) / "empty"
    (empty / "spec").mkdir(parents=True)
    raises("no benches", times.bench_times, empty)
    check("usage", times.main([]) == 2)

if failures:
    print("\n".join(failures))
    sys.exit(1)
print("bench times script: all checks passed")
