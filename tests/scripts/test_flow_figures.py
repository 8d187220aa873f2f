#!/usr/bin/env python3
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "figures.py"


def figures(*arguments):
    run = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    return run.returncode, run.stdout


def route(metrics, router, klayout):
    return ["--route", metrics, router, klayout]


def clean_route(folder, **changed):
    files = {"metrics": CASES / "route_clean.json", "router": CASES / "router_clean.rpt",
             "klayout": CASES / "klayout_clean.lyrdb"}
    files.update({key: folder / name for key, name in changed.items()})
    return route(files["metrics"], files["router"], files["klayout"])


def variant(folder, source, name, change):
    path = folder / name
    text = (CASES / source).read_text()
    changed = change(text)
    if changed == text:
        raise ValueError(f"the change to {source} for {name} changed nothing")
    path.write_text(changed)
    return path


def swap_slack_lines(text):
    lines = text.splitlines(keepends=True)
    high = next(i for i, line in enumerate(lines) if line.startswith("worst slack max"))
    low = next(i for i, line in enumerate(lines) if line.startswith("worst slack min"))
    lines[high], lines[low] = lines[low], lines[high]
    return "".join(lines)


def report(label, ok):
    print(("PASS" if ok else "FAIL"), label)
    return not ok


def main():
    failures = 0
    work = pathlib.Path(tempfile.mkdtemp())

    # KNOWN ANSWERS
    # Router 2, antenna 1 and KLayout 6 make 9, so a source left out or
    # counted twice gives another number.
    failures += report("clean route", figures(*clean_route(work)) == (0, "route_violations = 0\n"))
    status, text = figures(*route(CASES / "route_violations.json", CASES / "router_violations.rpt",
                                  CASES / "klayout_violations.lyrdb"))
    failures += report("route violations add up", (status, text) == (0, "route_violations = 9\n"))
    failures += report("hold is the worst", figures("--slack", "fast", CASES / "timing_hold_worst.rpt")
                       == (0, "slack_fast_ns = 0.2480\n"))
    failures += report("negative setup is the worst", figures("--slack", "slow", CASES / "timing_setup_worst.rpt")
                       == (0, "slack_slow_ns = -3.0898\n"))
    failures += report("calibrating current", figures("--current", "calibrating", CASES / "power_calibrating.rpt", "1.8")
                       == (0, "idd_calibrating_ua = 0.5308\n"))
    failures += report("holding current", figures("--current", "holding", CASES / "power_holding.rpt", "1.8")
                       == (0, "idd_holding_ua = 0.4073\n"))
    status, text = figures(*clean_route(work), "--slack", "slow", CASES / "timing_setup_worst.rpt",
                           "--slack", "fast", CASES / "timing_hold_worst.rpt")
    failures += report("figures in order", (status, text) == (
        0, "route_violations = 0\nslack_slow_ns = -3.0898\nslack_fast_ns = 0.2480\n"))

    # BOTH ORDERS
    for name, expected in (("hold_worst", "0.2480"), ("setup_worst", "-3.0898")):
        swapped = variant(work, f"timing_{name}.rpt", f"swapped_{name}.rpt", swap_slack_lines)
        failures += report(f"{name} with min before max",
                           figures("--slack", "x", swapped) == (0, f"slack_x_ns = {expected}\n"))

    # TWO REPORTS AT ONE CORNER
    for order in ((CASES / "timing_hold_worst.rpt", CASES / "timing_setup_worst.rpt"),
                  (CASES / "timing_setup_worst.rpt", CASES / "timing_hold_worst.rpt")):
        failures += report(f"worst of {order[0].stem} and {order[1].stem}",
                           figures("--slack", "slow", *order) == (0, "slack_slow_ns = -3.0898\n"))

    # GARBLED OR MISSING
    broken = {
        "metrics missing": clean_route(work, metrics="none.json"),
        "metrics truncated": clean_route(work, metrics=variant(
            work, "route_clean.json", "truncated.json", lambda text: text[:200]).name),
        "router count missing": clean_route(work, metrics=variant(
            work, "route_clean.json", "no_count.json",
            lambda text: text.replace('"detailedroute__route__drc_errors": 0,', "")).name),
        "router count as text": clean_route(work, metrics=variant(
            work, "route_clean.json", "text_count.json",
            lambda text: text.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0"')).name),
        "antenna count negative": clean_route(work, metrics=variant(
            work, "route_clean.json", "negative.json",
            lambda text: text.replace('"detailedroute__antenna__violating__nets": 0',
                                      '"detailedroute__antenna__violating__nets": -1')).name),
        "router report missing": clean_route(work, router="none.rpt"),
        "router report short of the count": route(CASES / "route_violations.json", variant(
            work, "router_violations.rpt", "one_violation.rpt",
            lambda text: "".join(text.splitlines(keepends=True)[:3])), CASES / "klayout_violations.lyrdb"),
        "router report garbled": route(CASES / "route_violations.json", variant(
            work, "router_violations.rpt", "router_garbled.rpt",
            lambda text: text.replace("on Layer met2", "on met2")), CASES / "klayout_violations.lyrdb"),
        "klayout report missing": clean_route(work, klayout="none.lyrdb"),
        "klayout report truncated": clean_route(work, klayout=variant(
            work, "klayout_violations.lyrdb", "truncated.lyrdb", lambda text: text[:1500]).name),
        "klayout report without items": clean_route(work, klayout=variant(
            work, "klayout_clean.lyrdb", "no_items.lyrdb", lambda text: text.replace(" <items>\n </items>\n", "")).name),
        "klayout multiplicity garbled": clean_route(work, klayout=variant(
            work, "klayout_violations.lyrdb", "multiplicity.lyrdb",
            lambda text: text.replace("<multiplicity>1</multiplicity>", "<multiplicity>one</multiplicity>", 1)).name),
        "slack report missing": ["--slack", "slow", work / "none.rpt"],
        "one of two slack reports missing": ["--slack", "slow", CASES / "timing_hold_worst.rpt", work / "none.rpt"],
        "hold slack missing": ["--slack", "slow", variant(
            work, "timing_hold_worst.rpt", "no_min.rpt",
            lambda text: text.replace("worst slack min 0.2480\n", ""))],
        "setup slack twice": ["--slack", "slow", variant(
            work, "timing_hold_worst.rpt", "slack_twice.rpt",
            lambda text: text.replace("worst slack max 124.2973\n", "worst slack max 124.2973\nworst slack max 1.0\n"))],
        "slack garbled": ["--slack", "slow", variant(
            work, "timing_hold_worst.rpt", "slack_garbled.rpt",
            lambda text: text.replace("worst slack min 0.2480", "worst slack min 0.2480x"))],
        "slack infinite": ["--slack", "slow", variant(
            work, "timing_hold_worst.rpt", "infinite.rpt",
            lambda text: text.replace("worst slack max 124.2973", "worst slack max INF"))],
        "power report missing": ["--current", "x", work / "none.rpt", "1.8"],
        "power total missing": ["--current", "x", variant(
            work, "power_holding.rpt", "no_total.rpt",
            lambda text: "".join(line for line in text.splitlines(keepends=True) if not line.startswith("Total"))), "1.8"],
        "power total garbled": ["--current", "x", variant(
            work, "power_holding.rpt", "garbled_total.rpt",
            lambda text: text.replace("7.3312e-07", "7.3312e-07x")), "1.8"],
        "power parts do not add up": ["--current", "x", variant(
            work, "power_holding.rpt", "parts.rpt", lambda text: text.replace("7.3312e-07", "1.4662e-06")), "1.8"],
        "power not in watts": ["--current", "x", variant(
            work, "power_holding.rpt", "milliwatts.rpt", lambda text: text.replace("(Watts)", "(mW)")), "1.8"],
        "supply garbled": ["--current", "x", CASES / "power_holding.rpt", "1.8V"],
    }
    for label, arguments in broken.items():
        status, text = figures(*arguments)
        failures += report(f"{label} fails", status != 0 and text == "")

    # ONE FIGURE UNREADABLE
    status, text = figures(*clean_route(work, klayout="none.lyrdb"), "--slack", "fast", CASES / "timing_hold_worst.rpt")
    failures += report("readable figure kept, unreadable one left out",
                       status != 0 and text == "slack_fast_ns = 0.2480\n")

    shutil.rmtree(work)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
