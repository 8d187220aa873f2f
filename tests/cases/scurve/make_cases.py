#!/usr/bin/env python3
# Writes the S-curve test logs in this folder: python3 make_cases.py
import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent


def cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def point_lines(index, overdrive, ones, decisions, ones_half, decisions_half, after):
    ones_one, after_one, ones_zero, after_zero = after
    return [
        f"point_{index}_overdrive_na = {overdrive:.6g}",
        f"point_{index}_decisions = {decisions}",
        f"point_{index}_ones = {ones}",
        f"point_{index}_decisions_half = {decisions_half}",
        f"point_{index}_ones_half = {ones_half}",
        f"point_{index}_unresolved = 0",
        f"point_{index}_repeats = {decisions // 2}",
        f"point_{index}_after_one_decisions = {after_one}",
        f"point_{index}_after_one_ones = {ones_one}",
        f"point_{index}_after_zero_decisions = {after_zero}",
        f"point_{index}_after_zero_ones = {ones_zero}",
    ]


# Expected counts of a comparator with noise sigma whose threshold lies at
# centre - h/2 after a one and centre + h/2 after a zero.
def curve(sigma, centre, overdrives, decisions=300, hysteresis=0.0):
    lines = ["ts_fine_ns = 1", "ts_coarse_ns = 50", "window_ns = 100", "threshold_na = 0"]
    for index, x in enumerate(overdrives, 1):
        after_one_p = cdf((x - centre + hysteresis / 2) / sigma)
        after_zero_p = cdf((x - centre - hysteresis / 2) / sigma)
        share = after_zero_p / (1 - after_one_p + after_zero_p)
        after_one = round(decisions * share)
        after_zero = decisions - after_one
        ones_one = round(after_one * after_one_p)
        ones_zero = round(after_zero * after_zero_p)
        ones = ones_one + ones_zero
        half = decisions // 2
        ones_half = round(half * ones / decisions)
        lines += point_lines(index, x, ones, decisions, ones_half, half, (ones_one, after_one, ones_zero, after_zero))
    return lines


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    grid = [-2.4, -1.6, -0.8, 0.0, 0.8, 1.6, 2.4]
    known = curve(1.5, 0.4, [0.4 + 1.5 * m for m in grid])
    write("known.log", known)
    write("wide.log", curve(3.0, -1.0, [-1.0 + 3.0 * m for m in grid]))
    write("memory.log", curve(1.5, 0.4, [0.4 + 1.5 * m for m in grid], hysteresis=0.8))

    # swapped sign: ones and zeros exchanged
    swapped = []
    for line in known:
        name, value = line.split(" = ")
        if name.endswith("_ones") or name.endswith("_ones_half"):
            index = name.split("_")[1]
            total = "decisions_half" if name.endswith("_half") else "decisions"
            decisions = [l for l in known if l.startswith(f"point_{index}_{total} = ")][0].split(" = ")[1]
            value = str(int(decisions) - int(value))
        swapped.append(f"{name} = {value}")
    write("swapped.log", swapped)

    write("missing.log", [line for line in known if not line.startswith("point_3_ones = ")])
    write("garbled.log", [line.replace("point_2_ones = ", "point_2_ones = 1x") for line in known])
    write("flat.log", curve(1.5, 5.0, [-2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0]))
    write("few.log", curve(1.5, 0.0, [-1.0, 0.0, 1.0]))
    write("step.log", curve(0.001, 0.0, [-0.3, -0.2, -0.1, 0.05, 0.1, 0.2, 0.3]))
    write("empty.log", ["ts_fine_ns = 1"])


if __name__ == "__main__":
    main()
