# Coupling of vin and vref in the extracted core

Made by `make core-balance` from the extraction (capacitance only) of layout/quell_core.tcl at commit 8f53294.

| Term | vin to | C (fF) | vref to | C (fF) | Difference (fF) |
|---|---|---|---|---|---|
| vdd | vdd | 4.0170 | vdd | 4.0336 | -0.0166 |
| vss | vss | 5.2211 | vss | 5.2198 | +0.0013 |
| start | start | 1.3256 | start | 1.3297 | -0.0042 |
| in and ref | in + ref | 1.4244 | in + ref | 1.4132 | +0.0112 |
| own diode | in | 1.3832 | ref | 1.3832 | +0.0000 |
| other diode | ref | 0.0412 | in | 0.0300 | +0.0112 |

Same node, no limit:

| Node | C(vin, node) (fF) | C(vref, node) (fF) | Difference (fF) |
|---|---|---|---|
| in | 1.3832 | 0.0300 | +1.3533 |
| ref | 0.0412 | 1.3832 | -1.3421 |

worst_term = vdd
worst_difference_ff = 0.0166
