# Input-referred noise from .noise

Written by `make noise-records` (mk/noise.mk) from `signoff sim signoff/slicer.toml noise --corner CORNER`, the deck that CI runs at tt. ngspice has no periodic noise analysis, so every figure here is an estimate from .noise at the balanced latch point with start high, not a measurement of the clocked circuit. The transient measurement is the record Comparator noise from S-curves.

The deck simulates quell_core with quell_outlatch, quell_calsw in use and quell_refbias feeding ref through Mr1, from Norton sources on iin and iref. The output noise between vin and vref is integrated from 1 kHz to 1/(2 t_split), where t_split is the deck's own split time at that corner, and referred to the input through the gain at 1 kHz, because a decision compares DC currents. Flicker noise is included. The reset switches are off at the split level, so their sampled noise is the separate kt_c_na term, and in_total_na sums both in squares.

| Corner | in_rms (nA) | kt_c (nA) | in_total (nA) | Band (MHz) | t_split (ns) | C reset (fF) | Split level (V) | Core | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.78698 | 1.39421 | 3.11626 | 47.8735 | 10.4442 | 102.333 | 0.80941 | extracted | build/noise_records/tt |
| ss_cold | 2.78867 | 1.2995 | 3.07659 | 46.4904 | 10.7549 | 103.588 | 0.830543 | extracted | build/noise_records/ss_cold |
| ff_hot | 3.27107 | 1.64059 | 3.65943 | 52.9017 | 9.4515 | 101.5 | 0.823232 | extracted | build/noise_records/ff_hot |

## Group shares

Each group's output noise over the same band, thermal and flicker apart, referred through the same gain, from the deck with groups=1 on the schematic core (`--schematic --at groups=1`). Mirrors are P_in and P_ref, the latch is N1, N2, P1, P2 and the start switches, switches are quell_calsw, the reference path is all of quell_refbias with the iref source, input is the detector's Norton resistor, and other is what remains (output latch, kit cells). The schematic core lacks the extracted wiring, so its band and totals differ a little from the table above.

| Corner | Group | Thermal (nA) | Flicker (nA) |
|---|---|---|---|
| tt | mirror | 1.52894 | 0.0747335 |
| tt | latch | 2.23812 | 0.425838 |
| tt | reset | 0.000512648 | 1.01859E-10 |
| tt | switch | 0.0788173 | 0.00054499 |
| tt | reference | 1.09105 | 0.0702525 |
| tt | input | 0.0256623 | 0 |
| tt | other | 0.0115606 | 0 |
| ss_cold | mirror | 1.55151 | 0.081341 |
| ss_cold | latch | 2.16156 | 0.439415 |
| ss_cold | reset | 0.000516362 | 2.43225E-12 |
| ss_cold | switch | 0.112278 | 0.00924475 |
| ss_cold | reference | 1.14545 | 0.0744881 |
| ss_cold | input | 0.0260188 | 0 |
| ss_cold | other | 0.0102241 | 0 |
| ff_hot | mirror | 1.65694 | 0.0686116 |
| ff_hot | latch | 2.80722 | 0.477798 |
| ff_hot | reset | 0.000631147 | 1.04566E-08 |
| ff_hot | switch | 0.0776623 | 7.19627E-05 |
| ff_hot | reference | 1.09973 | 0.0681179 |
| ff_hot | input | 0.026243 | 0 |
| ff_hot | other | 0.0162192 | 0 |

Every run printed all its figures.
