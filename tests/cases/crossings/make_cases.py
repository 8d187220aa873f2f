#!/usr/bin/env python3
# Usage: tests/cases/crossings/make_cases.py OUTPUT
# Writes the run folders of config.toml in the layout that mk/crossings.mk leaves.
import pathlib
import sys

SLOW = "Circuit: * run at ss, 1.62 v, 0 c, res high, cap high"
SF = "Circuit: * run at sf, 1.98 v, 70 c"
SCHEMATIC = """* NGSPICE file created from quell_core.sch
.subckt quell_core vdd vss in ref start vin vref
XMN1 vin vref tail1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
"""
EXTRACTED = """* quell_core, extracted by Magic
.subckt quell_core vdd vss in ref start vin vref
X0 vin vref tail1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=8
Cw0 in ref 4.9384e-15
Cw1 in vdd 1.26357e-14
Cw2 vin vss 3.81558e-15
.ends quell_core
"""


def run(runs, corner, bench, header, figures, verdicts, values, cpu, core=None):
    base = runs / corner
    folder = base / bench / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)

    # SIGNOFF LOG AND TABLE
    log = [f"{bench} {corner}: " + ", ".join(f"{name}={value}" for name, value in figures)]
    log += verdicts
    log.append(f"Not a sign-off. Schematic of quell_outlatch; runs in build/crossings/{corner}/{bench}/spec")
    (base / f"{bench}.log").write_text("\n".join(log) + "\n")
    (base / f"{bench}.time").write_text(cpu)
    (base / bench / "spec" / "values.csv").write_text(
        "\n".join(["row,where,value,unit,netlist"] + values) + "\n")

    # NGSPICE LOG
    text = ["", "Note: Compatibility modes selected: hs a", "", "", header, "",
            "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000", "", "No. of Data Rows : 1"]
    text += [f"{name} = {value}" for name, value in figures]
    (folder / "run.log").write_text("\n".join(text) + "\n")

    # NETLISTS
    netlists = base / bench / "netlists"
    netlists.mkdir(exist_ok=True)
    (netlists / "quell_outlatch.schematic.spice").write_text("* quell_outlatch\n")
    if core == "extracted":
        (netlists / "quell_core.spice").write_text(EXTRACTED)
    elif core == "schematic":
        (netlists / "quell_core.schematic.spice").write_text(SCHEMATIC)


def decision(runs, corner, header, time, cpu, core="extracted", status="met"):
    run(runs, corner, "decision", header, [("threshold_na", "-0.1261"), ("t_decide_ns", time)],
        [f"row decision_time, {status} on the schematic: {time} ns (at most 500) at {corner}"],
        [f"decision_time,{corner},{time},ns,schematic"], cpu, core)


def bias(runs, corner, header, headroom, leakage, cpu):
    run(runs, corner, "bias_dc", header, [("in_v_1u6", headroom), ("in_leak_use_pa", leakage)],
        [f"row headroom, met on the schematic: {headroom} V (at least 0.5) at {corner}",
         f"row leakage_use, met on the schematic: {leakage} pA (at least -1500, at most 1500) at {corner}"],
        [f"headroom,{corner},{headroom},V,schematic", f"leakage_use,{corner},{leakage},pA,schematic"], cpu)


def good(runs, core="extracted"):
    decision(runs, "slow_cold", SLOW, "86.188", "12.61 0.29\n", core)
    bias(runs, "slow_cold", SLOW, "0.679413", "-1.99607", "Command exited with non-zero status 1\n39.13 0.87\n")
    decision(runs, "sf_high_hot", SF, "61.52", "11.9 0.31\n", core)
    bias(runs, "sf_high_hot", SF, "1.02318", "2.83197", "40.02 0.8\n")


def missed(runs, corner="sf_high_hot", header=SF, time="551.129"):
    decision(runs, corner, header, time, "11.9 0.31\n", status="missed")


if __name__ == "__main__":
    good(pathlib.Path(sys.argv[1]))
