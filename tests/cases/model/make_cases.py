#!/usr/bin/env python3
# Writes the garbled block-run log (every figure present, one not a number and one cut short) and the broken comparison records.
import importlib.util
import pathlib
import re

HERE = pathlib.Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("model_bench", HERE.parents[2] / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

lines = []
for name in bench.block_names():
    value = "1"
    if name == "idd_average_na":
        value = "nan"
    if name == "tau_node_ns":
        value = "14e"
    lines.append(f"{name} = {value}")
(HERE / "garbled.log").write_text("\n".join(lines) + "\n")

# Comparison records made from comparisons.log, the calib run's lines of tt
# sample 1: one with a letter in a magnitude, one with a period left out, and
# one with out at 2.
lines = (HERE / "comparisons.log").read_text().splitlines()
garbled = [re.sub(r"magnitude (\d+)", r"magnitude \1x", line) if index == 40 else line for index, line in enumerate(lines)]
(HERE / "comparisons_garbled.log").write_text("\n".join(garbled) + "\n")
(HERE / "comparisons_gap.log").write_text("\n".join(lines[:30] + lines[31:]) + "\n")
level = [re.sub(r" out \d$", " out 2", line) if index == 50 else line for index, line in enumerate(lines)]
(HERE / "comparisons_level.log").write_text("\n".join(level) + "\n")
