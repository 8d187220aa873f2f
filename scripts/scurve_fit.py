#!/usr/bin/env python3
# Usage: scripts/scurve_fit.py fit RUN_LOG [--half]
#        scripts/scurve_fit.py memory RUN_LOG
#        scripts/scurve_fit.py table LIST RUNS OUTPUT
import hashlib
import math
import pathlib
import re
import sys

from gnu_time import cpu_seconds

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S*)\s*$", re.M)
POINT = re.compile(r"^point_([0-9]+)_(overdrive_na|decisions|ones|decisions_half|ones_half|unresolved|repeats)$")
FIELDS = ("overdrive_na", "decisions", "ones", "decisions_half", "ones_half", "unresolved", "repeats")
MIN_POINTS = 4
AIM_NA = 2.0
CONFIDENCE = 0.05


class FitError(Exception):
    pass


def phi(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)


def cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def probit(p):
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if cdf(middle) < p:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# READING
def figures(text):
    values = {}
    for name, value in FIGURE.findall(text):
        values.setdefault(name, []).append(value)
    return values


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{name} = {text!r} is not a number")
    if not math.isfinite(value):
        raise FitError(f"{name} = {text!r} is not finite")
    return value


def count(name, text):
    value = number(name, text)
    if value < 0 or value != int(value):
        raise FitError(f"{name} = {text!r} is not a count")
    return int(value)


def points(text, half=False):
    values = figures(text)
    found = {}
    for name, entries in values.items():
        match = POINT.match(name)
        if not match:
            continue
        if len(entries) != 1:
            raise FitError(f"{name} is printed {len(entries)} times")
        found.setdefault(int(match.group(1)), {})[match.group(2)] = entries[0]
    if not found:
        raise FitError("the log holds no S-curve points")
    result = []
    for index in sorted(found):
        entry = found[index]
        missing = [field for field in FIELDS if field not in entry]
        if missing:
            raise FitError(f"point {index} lacks {', '.join(missing)}")
        overdrive = number(f"point_{index}_overdrive_na", entry["overdrive_na"])
        suffix = "_half" if half else ""
        decisions = count(f"point_{index}_decisions{suffix}", entry["decisions" + suffix])
        ones = count(f"point_{index}_ones{suffix}", entry["ones" + suffix])
        if ones > decisions:
            raise FitError(f"point {index} has {ones} ones in {decisions} decisions")
        if decisions == 0:
            raise FitError(f"point {index} has no decisions")
        result.append((overdrive, ones, decisions))
    return result


# FIT
def check_curve(data):
    if len(data) < MIN_POINTS:
        raise FitError(f"{len(data)} points, at least {MIN_POINTS} are needed")
    if len({x for x, _, _ in data}) != len(data):
        raise FitError("two points share one overdrive")
    fractions = [ones / decisions for _, ones, decisions in data]
    if not any(f < 0.5 for f in fractions) or not any(f > 0.5 for f in fractions):
        raise FitError("the fraction of ones never crosses 50 %")
    ordered = sorted(data)
    low = [ones / decisions for _, ones, decisions in ordered[:len(ordered) // 2]]
    high = [ones / decisions for _, ones, decisions in ordered[-(len(ordered) // 2):]]
    if sum(high) / len(high) <= sum(low) / len(low):
        raise FitError("the fraction of ones falls with overdrive (swapped sign)")


# A clean step only bounds sigma. Above the bound, the point nearer the step
# would have shown at least one wrong decision with 95 % probability.
def step_bound(data):
    ordered = sorted(data)
    zeros = [x for x, ones, _ in ordered if ones == 0]
    full = [x for x, ones, decisions in ordered if ones == decisions]
    if len(zeros) + len(full) != len(ordered) or not zeros or not full or max(zeros) >= min(full):
        return None
    low, high = max(zeros), min(full)
    nearest = min(decisions for x, _, decisions in ordered if x in (low, high))
    z = probit(CONFIDENCE ** (1.0 / nearest))
    return {"low": low, "high": high, "sigma_bound": 0.5 * (high - low) / z}


def invert(matrix):
    size = len(matrix)
    work = [row[:] + [1.0 if i == j else 0.0 for j in range(size)] for i, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        if abs(work[pivot][column]) < 1e-300:
            raise FitError("the fit is singular")
        work[column], work[pivot] = work[pivot], work[column]
        scale = work[column][column]
        work[column] = [value / scale for value in work[column]]
        for row in range(size):
            if row != column:
                factor = work[row][column]
                work[row] = [a - factor * b for a, b in zip(work[row], work[column])]
    return [row[size:] for row in work]


def probit_mle(rows, start):
    # rows: (covariates, ones, decisions); p = cdf(sum(theta * covariates))
    theta = list(start)
    size = len(theta)
    for _ in range(200):
        gradient = [0.0] * size
        information = [[0.0] * size for _ in range(size)]
        for covariates, ones, decisions in rows:
            z = sum(t * c for t, c in zip(theta, covariates))
            p = min(max(cdf(z), 1e-15), 1 - 1e-15)
            density = phi(z)
            weight = decisions * density * density / (p * (1 - p))
            residual = (ones - decisions * p) * density / (p * (1 - p))
            for i in range(size):
                gradient[i] += residual * covariates[i]
                for j in range(size):
                    information[i][j] += weight * covariates[i] * covariates[j]
        covariance = invert(information)
        change = [sum(covariance[i][j] * gradient[j] for j in range(size)) for i in range(size)]
        theta = [t + d for t, d in zip(theta, change)]
        if theta[1] <= 0:
            raise FitError("the fraction of ones falls with overdrive (swapped sign)")
        if all(abs(d) <= 1e-10 * max(1.0, abs(t)) for d, t in zip(change, theta)):
            return theta, covariance
    raise FitError("the fit did not converge")


def start_line(data):
    xs = [x for x, _, _ in data]
    zs = []
    for x, ones, decisions in data:
        p = min(max(ones / decisions, 0.5 / decisions), 1 - 0.5 / decisions)
        zs.append(probit(p))
    mean_x = sum(xs) / len(xs)
    mean_z = sum(zs) / len(zs)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (z - mean_z) for x, z in zip(xs, zs)) / spread
    if slope <= 0:
        raise FitError("the fraction of ones falls with overdrive (swapped sign)")
    return mean_z - slope * mean_x, slope


def fit(data):
    check_curve(data)
    interior = [d for d in data if 0 < d[1] < d[2]]
    if not interior:
        bound = step_bound(data)
        if bound is None:
            raise FitError("no point lies inside the transition and the curve is no clean step")
        return dict(bound, kind="step", points=len(data), decisions=sum(d[2] for d in data))
    (a, b), covariance = probit_mle([((1.0, x), ones, decisions) for x, ones, decisions in data],
                                    start_line(data))

    # sigma = 1/b and centre = -a/b, errors from the inverse information
    sigma = 1 / b
    centre = -a / b
    sigma_error = math.sqrt(covariance[1][1]) / (b * b)
    centre_error = math.sqrt(covariance[0][0] / b ** 2 + a * a * covariance[1][1] / b ** 4
                             - 2 * a * covariance[0][1] / b ** 3)
    return {"kind": "fit", "sigma": sigma, "sigma_error": sigma_error, "centre": centre,
            "centre_error": centre_error, "points": len(data), "decisions": sum(d[2] for d in data)}


def fit_memory(text):
    # One sigma and two thresholds, after a one and after a zero. The
    # hysteresis is how much lower the threshold lies after a one.
    totals = {x: (ones, decisions) for x, ones, decisions in points(text)}
    values = figures(text)
    rows = []
    plain = []
    for index in range(1, 100):
        name = f"point_{index}_"
        if name + "overdrive_na" not in values:
            break
        try:
            x = number(name + "overdrive_na", values[name + "overdrive_na"][0])
            counts = [count(name + field, values[name + field][0]) for field in
                      ("after_one_ones", "after_one_decisions", "after_zero_ones", "after_zero_decisions")]
        except KeyError as missing:
            raise FitError(f"point {index} lacks {missing.args[0][len(name):]}")
        ones_one, after_one, ones_zero, after_zero = counts
        if ones_one > after_one or ones_zero > after_zero:
            raise FitError(f"point {index} has more ones than decisions after one side")
        ones, decisions = totals[x]
        if after_one + after_zero > decisions or ones_one + ones_zero > ones:
            raise FitError(f"point {index} splits more decisions than it has")
        if after_one:
            rows.append(((1.0, x, 1.0), ones_one, after_one))
        if after_zero:
            rows.append(((1.0, x, -1.0), ones_zero, after_zero))
        plain.append((x, ones_one + ones_zero, after_one + after_zero))
    check_curve(plain)
    if not any(0 < ones < decisions for _, ones, decisions in rows):
        raise FitError("no point lies inside the transition")
    a, b = start_line(plain)
    (a, b, c), covariance = probit_mle(rows, (a, b, 0.0))
    sigma = 1 / b
    hysteresis = 2 * c / b
    sigma_error = math.sqrt(covariance[1][1]) / (b * b)
    hysteresis_error = 2 * math.sqrt(covariance[2][2] / b ** 2 + c * c * covariance[1][1] / b ** 4
                                     - 2 * c * covariance[1][2] / b ** 3)
    return {"kind": "memory", "sigma": sigma, "sigma_error": sigma_error, "hysteresis": hysteresis,
            "hysteresis_error": hysteresis_error, "centre": -a / b,
            "decisions": sum(row[2] for row in rows)}


def fit_log(path, half=False):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"{path} does not exist")
    return fit(points(path.read_text(errors="replace"), half))


# TABLE
def read_list(path):
    rows = []
    for line_number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) < 3:
            raise FitError(f"{path}:{line_number}: expected a label, a corner and the sources")
        rows.append({"label": fields[0], "corner": fields[1], "sources": fields[2], "options": fields[3:]})
    if not rows:
        raise FitError(f"{path} lists no runs")
    return rows


def core_view(folder):
    for name, view in (("quell_core.spice", "extracted"), ("quell_core.schematic.spice", "schematic")):
        path = folder / "netlists" / name
        if path.is_file():
            return f"{view} {hashlib.sha256(path.read_bytes()).hexdigest()[:8]}"
    return None


def one_log(folder, bench):
    logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise FitError(f"{len(logs)} run.log files in {folder} where one was expected")
    return logs[0].read_text(errors="replace")


def last(values, name):
    entries = values.get(name, [])
    return entries[-1] if entries else None


def read_run(runs, row):
    folder = runs / row["label"]
    result = {"row": row, "folder": folder, "problems": [], "fit": None, "half": None, "memory": None}
    result["cpu"] = cpu_seconds(runs / f"{row['label']}.time")
    if result["cpu"] is None:
        result["problems"].append("no CPU time")
    try:
        text = one_log(folder, "scurve")
    except FitError as error:
        result["problems"].append(str(error))
        return result
    values = figures(text)
    for name in ("ts_fine_ns", "ts_coarse_ns", "window_ns", "pre_window_ns", "threshold_na"):
        result[name] = last(values, name)
    result["view"] = core_view(folder)
    if result["view"] is None:
        result["problems"].append("no core netlist in the run folder")
    result["repeats"] = repeats(text)
    try:
        result["fit"] = fit(points(text))
    except FitError as error:
        result["problems"].append(str(error))
        return result
    if row["sources"] != "none" and result["fit"]["kind"] != "fit":
        result["problems"].append("no point lies inside the transition")
    for key, action in (("half", lambda: fit(points(text, half=True))), ("memory", lambda: fit_memory(text))):
        try:
            result[key] = action()
        except FitError as error:
            if row["sources"] != "none":
                result["problems"].append(f"{key}: {error}")
    try:
        result["unresolved"] = sum(count(name, entry) for name, entries in values.items()
                                   if name.endswith("_unresolved") for entry in entries)
    except FitError as error:
        result["problems"].append(str(error))
    return result


def repeats(text):
    # Repeats of the previous decision against what independent decisions give.
    try:
        values = figures(text)
        seen = expected = 0.0
        for index in range(1, 100):
            name = f"point_{index}_"
            if name + "repeats" not in values:
                break
            decisions = count(name + "decisions", values[name + "decisions"][0])
            ones = count(name + "ones", values[name + "ones"][0])
            if not decisions:
                continue
            p = ones / decisions
            seen += count(name + "repeats", values[name + "repeats"][0])
            expected += decisions * (p * p + (1 - p) * (1 - p))
        return (seen, expected) if expected else None
    except FitError:
        return None


def sigma_text(result):
    if result is None:
        return "failed"
    if result["kind"] == "step":
        return f"below {result['sigma_bound']:.3f} (step)"
    return f"{result['sigma']:.2f} ± {result['sigma_error']:.2f}"


def centre_text(result):
    if result is None:
        return "failed"
    if result["kind"] == "step":
        return f"{result['low']:.3f} to {result['high']:.3f}"
    return f"{result['centre']:.2f} ± {result['centre_error']:.2f}"


def memory_text(result):
    if result is None:
        return "-"
    return f"{result['sigma']:.2f} ± {result['sigma_error']:.2f}", \
        f"{result['hysteresis']:.2f} ± {result['hysteresis_error']:.2f}"


def worst(results):
    fitted = [r for r in results if r.get("fit") and r["fit"]["kind"] == "fit"]
    if len(fitted) != len(results) or not fitted:
        return None
    return max(fitted, key=lambda r: r["fit"]["sigma"])


HEADER = ("| Run | Corner | Sources | Sigma (nA) | Centre (nA) | Sigma given the previous decision (nA) "
          "| Hysteresis (nA) | Decisions | TS fine / coarse (ns) | CPU (s) | Run folder | Core |\n"
          "|---|---|---|---|---|---|---|---|---|---|---|---|")


def row_text(result):
    row = result["row"]
    decisions = result["fit"]["decisions"] if result.get("fit") else "-"
    ts = "-"
    if result.get("ts_fine_ns") and result.get("ts_coarse_ns"):
        ts = f"{float(result['ts_fine_ns']):g} / {float(result['ts_coarse_ns']):g}"
    cpu = f"{result['cpu']:.0f}" if result.get("cpu") is not None else "missing"
    memory = memory_text(result.get("memory"))
    sigma_memory, hysteresis = memory if isinstance(memory, tuple) else ("-", "-")
    return (f"| {row['label']} | {row['corner']} | {row['sources']} | {sigma_text(result.get('fit'))} | "
            f"{centre_text(result.get('fit'))} | {sigma_memory} | {hysteresis} | {decisions} | {ts} | {cpu} | "
            f"{result['folder']} | {result.get('view') or 'missing'} |")


def reference_rows(runs, corners):
    lines = ["| Corner | Md | Mr1 | Bias and Mr2 | iref source | Total on ref (A^2/Hz) | Run folder |",
             "|---|---|---|---|---|---|---|"]
    problems = []
    for corner in corners:
        folder = runs / f"refbias_{corner}"
        try:
            values = figures(one_log(folder, "scurve_refbias"))
            cells = [last(values, name) for name in ("md_density_a2hz", "mr1_density_a2hz",
                                                      "bias_density_a2hz", "source_density_a2hz", "refdensity")]
            if None in cells:
                raise FitError("the reference run printed no density")
            cells = [f"{number('density', cell):.3g}" for cell in cells]
        except FitError as error:
            problems.append((f"refbias_{corner}", str(error)))
            cells = ["failed"] * 5
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {folder} |")
    return lines, problems


def table(list_path, runs, output):
    rows = read_list(list_path)
    runs = pathlib.Path(runs)
    results = [read_run(runs, row) for row in rows]
    corners = [r for r in results if r["row"]["sources"] == "all" and not r["row"]["options"]]
    checks = [r for r in results if r not in corners and r["row"]["sources"] in ("all", "none")]
    groups = [r for r in results if r not in corners and r not in checks]

    lines = [
        "# Comparator noise from S-curves",
        "",
        "Written by `make scurve` (mk/noise.mk, scripts/scurve_fit.py) from the runs listed below, each one "
        "`signoff sim bench/noise_records.toml scurve` at one corner. Sigma and centre come from a "
        "maximum-likelihood probit fit of the fraction of ones against the delivered overdrive (input "
        "current above the reference current), with one standard error. The second fit gives every "
        "decision a threshold that depends on the decision before it: sigma given the previous decision "
        "is the noise of one comparison, and the hysteresis is how much lower the threshold lies after a "
        "one than after a zero. The noise is thermal only, because a transient carries no flicker noise. "
        "Core is the view of quell_core that the run simulated, with the start of its netlist's SHA-256.",
        "",
        "The comparator is quell_core with quell_outlatch, quell_calsw in use and the kit buffers, fed by "
        "Norton sources, with start at 400 kHz. Every core device that makes noise gets a current source "
        "across its channel, sized from its own drain current density, which the deck takes from .noise of "
        "a replica biased at that device's split-level operating point (the reset level for the reset "
        "switches). Latch, mirror-output and reset-switch sources carry seeded Gaussian points TS fine "
        "apart in a window around each start rise. Diode-node and reference sources carry points TS coarse "
        "apart all the time. The latch sources act only while start is high and the reset switches only "
        "while it is low.",
        "",
        "## Corners",
        "",
        HEADER,
    ]
    lines += [row_text(r) for r in corners]
    highest = worst(corners)
    lines.append("")
    if highest is None:
        lines.append(f"Not every corner gave a fitted sigma, so the aim of at most {AIM_NA:g} nA is not shown met.")
    else:
        verdict = "meets" if highest["fit"]["sigma"] <= AIM_NA else "misses"
        lines.append(f"The largest sigma is {highest['fit']['sigma']:.2f} nA at {highest['row']['corner']}, "
                     f"which {verdict} the aim of at most {AIM_NA:g} nA.")

    lines += ["", "## Convergence at tt", "", HEADER]
    lines += [row_text(r) for r in checks]
    lines.append("")
    for r in corners + checks:
        if r.get("half") and r["half"]["kind"] == "fit" and r["fit"]["kind"] == "fit":
            lines.append(f"- {r['row']['label']}: the first half of each point's decisions gives "
                         f"{sigma_text(r['half'])} nA against {sigma_text(r['fit'])} nA from all of them.")
    for r in corners + checks + groups:
        if r.get("repeats"):
            seen, expected = r["repeats"]
            lines.append(f"- {r['row']['label']}: {seen:.0f} decisions repeat the one before, against "
                         f"{expected:.0f} for independent decisions at the same fractions.")
    for r in checks:
        if r["row"]["options"]:
            lines.append(f"- {r['row']['label']} ran with {', '.join(r['row']['options'])}.")

    lines += ["", "## Groups alone at tt", "", HEADER]
    lines += [row_text(r) for r in groups]
    fitted = [r["fit"]["sigma"] for r in groups if r.get("fit") and r["fit"]["kind"] == "fit"]
    if groups and len(fitted) == len(groups):
        lines += ["", f"The groups summed in squares give {math.sqrt(sum(s * s for s in fitted)):.2f} nA."]

    corner_names = list(dict.fromkeys(r["row"]["corner"] for r in results))
    reference, reference_problems = reference_rows(runs, corner_names)
    lines += ["", "## Reference path", "",
              "The reference group is a white current on the mr1 port, sized at each corner by "
              "bench/scurve_refbias.sp, a .noise run of quell_refbias feeding ref through quell_calsw into "
              "the core's P_ref diode. Each entry is the white density (A^2/Hz) that gives ref the same "
              "variance as that part's thermal noise over the band.", ""] + reference

    problems = [(r["row"]["label"], p) for r in results for p in r["problems"]] + reference_problems
    unresolved = [(r["row"]["label"], r["unresolved"]) for r in results if r.get("unresolved")]
    lines += ["", "## Failures", ""]
    if not problems and not unresolved:
        lines.append("Every run printed all its points and every fit converged.")
    for label, problem in problems:
        lines.append(f"- {label}: {problem}")
    for label, unresolved_count in unresolved:
        lines.append(f"- {label}: {unresolved_count} comparisons were still unresolved when start fell; "
                     "they are left out of the fractions.")
    pathlib.Path(output).write_text("\n".join(lines) + "\n")
    return 1 if problems else 0


def main(arguments):
    try:
        if len(arguments) >= 2 and arguments[0] == "fit" and len(arguments) <= 3:
            half = arguments[2:] == ["--half"]
            if len(arguments) == 3 and not half:
                raise FitError(f"unknown option {arguments[2]}")
            result = fit_log(arguments[1], half)
            for key in ("sigma", "sigma_error", "centre", "centre_error", "sigma_bound", "low", "high"):
                if key in result:
                    print(f"{key}_na = {result[key]:.6g}")
            print(f"points = {result['points']}")
            print(f"decisions = {result['decisions']}")
            return 0
        if len(arguments) == 2 and arguments[0] == "memory":
            path = pathlib.Path(arguments[1])
            if not path.is_file():
                raise FitError(f"{path} does not exist")
            result = fit_memory(path.read_text(errors="replace"))
            for key in ("sigma", "sigma_error", "hysteresis", "hysteresis_error", "centre"):
                print(f"{key}_na = {result[key]:.6g}")
            print(f"decisions = {result['decisions']}")
            return 0
        if len(arguments) == 4 and arguments[0] == "table":
            return table(*arguments[1:])
    except (FitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("usage: scurve_fit.py fit RUN_LOG [--half] | memory RUN_LOG | table LIST RUNS OUTPUT", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
