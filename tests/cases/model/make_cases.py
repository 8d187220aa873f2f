#!/usr/bin/env python3
# Writes the garbled block-run log: every figure present, one not a number and one cut short.
import importlib.util
import pathlib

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
