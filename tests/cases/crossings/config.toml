kind = "models"
kit = "sky130"

[models]
no_liberty = "test case of scripts/crossings.py"

[library]
cells = ["quell_core", "quell_outlatch", "quell_refbias", "quell_trimdac", "quell_calsw"]
schematic = "build/xschem/{cell}.spice"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "sf_high_hot"
process = "sf"
vdd = 1.98
temp = 70

[[bench]]
name = "decision"
deck = "bench/decision.sp"

[[bench]]
name = "bias_dc"
deck = "bench/bias_dc.sp"

[[bench]]
name = "unjudged"
deck = "bench/power.sp"

[[spec]]
name = "decision_time"
figure = "decision.t_decide_ns"
max = 500
unit = "ns"
at = {iref = "1u"}

[[spec]]
name = "headroom"
figure = "bias_dc.in_v_1u6"
min = 0.5
unit = "V"

[[spec]]
name = "leakage_use"
figure = "bias_dc.in_leak_use_pa"
min = -1500
max = 1500
unit = "pA"
