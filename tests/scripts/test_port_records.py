#!/usr/bin/env python3
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "port_records.py"
STEPS = ["above_from_0", "below_from_0", "above_from_0u3", "below_from_0u3", "above_from_2u", "below_from_2u"]


def setup_run(out, corner, lead, wrong):
    folder = out / "spec" / "setup" / f"{corner}_lead_{lead}n"
    folder.mkdir(parents=True)
    lines = [f"lead_set_ns = {lead}", f"wrong_decisions = {sum(wrong.values())}"]
    lines += [f"wrong_{step} = {wrong.get(step, 0)}" for step in STEPS]
    (folder / "run.log").write_text("trim_from           =  2.1e-04\n" + "\n".join(lines) + "\n")


# Corner one misses the step from 0 uA up to 600 ns and the step from 2 uA
# down at 400 ns but not at 300 ns, so its least lead is 500 ns. Corner two is
# the worse one for the step from 2 uA, so each corner sets one worst.
# The corner names overlap, as ss_cold and ss_cold_low would.
def setup_records(work):
    for lead in (300, 400, 500, 600, 700):
        setup_run(work, "one", lead, {"above_from_0": int(lead <= 600), "below_from_2u": int(lead == 400)})
        setup_run(work, "one_two", lead, {"above_from_0": int(lead <= 400), "below_from_2u": int(lead <= 500)})
    return ["one", "one_two"]


def powerup_run(out, corner, rate, irefon, sign, magnitude):
    folder = out / "spec" / "powerup" / f"{corner}_fstart_{rate}k_irefon_{irefon}u"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        f"start_rate_khz = {rate}\niref_on_us = {irefon}\nrelease_us = 82\niref_at_release_na = 600.2\n"
        f"gate_line_at_release_mv = 0.0123\ndone_after_release_periods = 43.75\ntrim_sign = {sign}\n"
        f"trim_magnitude = {magnitude}\nwrong_decisions = 0\n")


def run(record, corners, work):
    output = work / f"{record}.md"
    result = subprocess.run([sys.executable, str(SCRIPT), record, str(work), str(output)] + corners,
                            capture_output=True, text=True)
    return result.returncode, output.read_text() if output.exists() else ""


def report(label, ok):
    print(("PASS" if ok else "FAIL"), label)
    return not ok


def main():
    failures = 0
    work = pathlib.Path(tempfile.mkdtemp())

    # SETUP, KNOWN ANSWER
    status, text = run("setup", setup_records(work / "good"), work / "good")
    failures += report("setup runs", status == 0)
    failures += report("least lead", "| 0 uA to iref + 8 nA | 700 | 500 | 700 |" in text)
    failures += report("late miss counts", "| 2 uA to iref - 8 nA | 500 | 600 | 600 |" in text)
    failures += report("never missed", "| 0.3 uA to iref + 8 nA | at most 300 | at most 300 | at most 300 |" in text)
    failures += report("leads in order", "| one | 300 | wrong | right | right | right | right | right |" in text
                       and text.index("| one | 300 |") < text.index("| one | 700 |"))
    rows = text.splitlines()
    failures += report("corners apart", sum(row.startswith("| one | ") for row in rows) == 5
                       and sum(row.startswith("| one_two | ") for row in rows) == 5)

    corners = setup_records(work / "never")
    for folder in (work / "never" / "spec" / "setup").glob("one_lead_*"):
        log = folder / "run.log"
        log.write_text(log.read_text().replace("wrong_below_from_0 = 0", "wrong_below_from_0 = 1"))
    status, text = run("setup", corners, work / "never")
    failures += report("step never met", status == 0 and "| 0 uA to iref - 8 nA | not met | at most 300 | not met |" in text)

    # SETUP, MISSING AND GARBLED
    corners = setup_records(work / "missing")
    log = work / "missing" / "spec" / "setup" / "one_two_lead_500n" / "run.log"
    log.write_text(log.read_text().replace("wrong_above_from_2u = 0\n", ""))
    failures += report("missing figure fails", run("setup", corners, work / "missing")[0] != 0)

    corners = setup_records(work / "garbled")
    log = work / "garbled" / "spec" / "setup" / "one_lead_300n" / "run.log"
    log.write_text(log.read_text().replace("lead_set_ns = ", "lead_set_ns = ns"))
    failures += report("garbled figure fails", run("setup", corners, work / "garbled")[0] != 0)

    setup_records(work / "short")
    failures += report("corner without runs fails", run("setup", ["one", "one_two", "three"], work / "short")[0] != 0)
    failures += report("run at an unlisted corner fails", run("setup", ["one_two"], work / "short")[0] != 0)

    # POWER-UP
    power = work / "power"
    powerup_run(power, "sf_low_hot", 400, 0, 0, 3)
    powerup_run(power, "sf_low_hot", 400, 2, 0, 3)
    powerup_run(power, "sf_low_hot", 1000, 0, 1, 0)
    powerup_run(power, "sf_low_hot", 1000, 2, 0, 0)
    status, text = run("powerup", ["sf_low_hot"], power)
    failures += report("powerup runs", status == 0)
    failures += report("same code", "| sf_low_hot | 400 | +3 | +3 | yes |" in text)
    failures += report("sign of zero kept", "| sf_low_hot | 1000 | -0 | +0 | no |" in text)
    failures += report("run rows", "| sf_low_hot | 400 | from the operating point | 82 | 600.2 | 0.012 | 43.75 | +3 | 0 |" in text
                       and "| sf_low_hot | 400 | 2 | 82 |" in text)

    powerup_run(work / "alone", "tt", 400, 2, 0, 3)
    failures += report("run without its reference fails", run("powerup", ["tt"], work / "alone")[0] != 0)

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
