# quell_sar through the OpenROAD flow

The trim controller rtl/quell_sar.sv (seven votes a decision) was taken through the stock OpenROAD-flow-scripts flow on the sky130hd platform, from RTL to a routed GDS, by `flow/run.sh`. The same script is the command bench `flow` of signoff/slicer.toml. Every figure below is from the routed layout of one run of `make flow-power`, which runs `make flow` (flow/run.sh into build/flow), then `make flow-gatesim`, then the power report. A separate `signoff sim signoff/slicer.toml flow --corner tt` of the same sources printed the same three figures. Nothing that the flow writes (GDS, databases, logs, reports) is committed.

## Flow settings

- Synthesis reads the RTL through Yosys's slang front end and maps to the platform's typical Liberty (tt_025C_1v80), as the platform does by default.
- The flow repairs two corners (`CORNERS = slow fast`): sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95, with a hold margin of 0.2 ns.
- Timing repair after clock tree synthesis is skipped in the flow's own step and run from flow/post_cts.tcl instead, with the SDC read again once the tree is built.
- The clock tree is built of sky130_fd_sc_hd__clkbuf_2 only and without dummy loads (`CTS_ARGS`). With the flow's default tree the holding current below was 0.41 uA instead of 0.30 uA.
- Core utilisation is 30 %, and the flow runs on 2 cores.

## Constraints

The registers all trigger on the falling edge of start. The clock keeps start's waveform, so a register launches and captures at the falling edge, half a period after start rises. Periods and budgets scale with the start rate, except the decision time.

| Item | Constraint at 400 kHz | Reason |
|---|---|---|
| clk | clock start, 2500 ns, rising at 0 and falling at 1250 ns | start rate |
| dec | input delay 500 ns (max) and 0 ns (min) after start rises | the decision_time limit of the specification |
| cal, trim[6:0], half, done | output delay 1125 ns (max) and 0 ns (min) before start rises | the DAC settles during start low, and the logic gets its first tenth (125 ns) |
| rst_n | 125 ns from the pin to the synchroniser, no recovery or hold check | asynchronous to start |
| Drivers and loads | sky130_fd_sc_hd__buf_4 on clk, buf_2 on dec and rst_n, 10 fF on each output | kit buffers on both sides |
| Derate | 0.95 early, 1.05 late, on cells and nets | |

## Results at 400 kHz

| Figure | Value |
|---|---|
| Die | 67.0 um x 67.0 um (4489 um2), core 4029 um2 |
| Cells (without taps and fill) | 140: 24 flip-flops (sky130_fd_sc_hd__dfrtn_1), 98 logic cells, 15 buffers from timing repair, 3 clock buffers |
| Cell area | 1465 um2 including 50 tap cells, 36 % of the core |
| Routed wire length | 2299 um |
| route_violations | 0 |
| slack_slow_ns | 0.8098 |
| slack_fast_ns | 0.2593 |

route_violations is the sum of three counts, each read from the flow's own output and each 0 in this run:

- DRC violations of the detailed router after its last iteration (its metric and its report 5_route_drc.rpt, which must agree)
- nets with antenna violations after detailed routing
- markers of the platform's KLayout DRC deck on the final GDS (`make drc` of the flow, run on one thread), which checks the back-end layers and the grid only

Slack is the worst of setup, hold, recovery and removal, with the derate, on the routed netlist and the flow's OpenRCX extraction (6_final.spef), one Liberty corner loaded at a time in OpenSTA. Each corner is timed at both temperature ends of the kit at its supply, and the worse counts.

| Liberty corner | Worst setup (ns) | Worst hold (ns) |
|---|---|---|
| ss_100C_1v60 | 122.949 | 0.8098 |
| ss_n40C_1v60 | 122.806 | 0.8197 |
| ff_n40C_1v95 | 124.283 | 0.2593 |
| ff_100C_1v95 | 124.252 | 0.2779 |

The worst setup path ends at an output, inside the 125 ns that the logic gets. The worst hold path is a flip-flop that holds its own value through its enable.

## The 1 MHz stretch rate

The same routed design was timed with a 1000 ns period. This is a record and no row.

| Liberty corner | Worst setup (ns) | Worst hold (ns) |
|---|---|---|
| ss_100C_1v60 | -3.165 | 0.8098 |
| ss_n40C_1v60 | -3.760 | 0.8199 |
| ff_n40C_1v95 | -0.858 | 0.2592 |
| ff_100C_1v95 | -0.840 | 0.2780 |

Setup fails on the paths from dec. At 1 MHz start is high for exactly 500 ns, so a decision that takes the full 500 ns of the decision_time limit leaves nothing for the input buffer, the vote logic and the flip-flop's setup. At ss_n40C_1v60 these need 3.8 ns more than the clock tree's own delay, so at 1 MHz the comparator must decide at least 3.8 ns inside the limit. The decision bench measures 91.1 ns at ss_cold with 1 nA of overdrive (extracted core), so in practice dec settles about 400 ns before the flip-flops need it, but the constraint at the limit does not close. The outputs arrive 47.7 ns inside their budget of 50 ns.

## Supply current

OpenSTA's report_power on the routed netlist with its parasitics, typical Liberty (tt_025C_1v80), 400 kHz. The current is the total power divided by 1.8 V.

| Phase | Activity | Power (uW) | Current (uA) | Flip-flops | Logic | Clock tree |
|---|---|---|---|---|---|---|
| Calibrating | every net's toggles from the gate-level run of offset +37.3 LSB, rst_n rising to done | 0.692 | 0.3846 | 63.7 % | 16.1 % | 20.2 % |
| Holding | every net still but the clock | 0.531 | 0.2952 | 73.6 % | 0.1 % | 26.4 % |

Once done is set the state is held by the flip-flops' enables, so the clock still reaches all 24 flip-flops, and their clock pins draw most of the holding current. Leakage at 25 C is below 1 nW.

## Gate-level simulation

`make flow-gatesim` simulates the routed netlist (6_final.v) in Icarus Verilog 13 with the kit's functional models (`FUNCTIONAL`, one unit of delay in each flip-flop, no SDF) in the logic bench tests/logic/sar_tb.sv. A small shell (flow/gatesim_shell.sv) gives the netlist the RTL's module name and its VOTES parameter, and stops with an error for any value but 7. Icarus does not support the bench's one `inside` expression, so the script compiles a copy in which it is written out as comparisons. Every seven-vote case of tests/logic/cases.txt that is expected to pass was run.

| Case | Result |
|---|---|
| sar_v7_plus_25_4 | pass |
| sar_v7_plus_37_3 | pass |
| sar_v7_minus_37_3 | pass |
| sar_v7_plus_0_2 | pass |
| sar_v7_minus_0_2 | pass |
| sar_v7_plus_62_6 | pass |
| sar_v7_minus_5_7 | pass |
| sar_v7_plus_80 | pass |
| sar_v7_minus_80 | pass |
| sar_v7_recalibrate | pass |
| sar_v7_noisy_plus_37_3 | pass |
| sar_v7_noisy_minus_0_2 | pass |

To check that the run can fail, three copies of the netlist, each with one nand2 changed to a nor2 (instances _123_, _148_ and _178_), were run through flow/gatesim.sh. Each failed all 12 cases.

## Not run

- The flow's LVS, which fails as installed, and sign-off of kind block on the controller.
- Parasitics at maximum and minimum RC. Both corners use the platform's single OpenRCX rule set.
- A gate-level run with timing (SDF), and the one-vote and five-vote controllers, which are not built.
- Power at corners other than typical, and activity from cases other than the one named above.
- Timing repair at 1 MHz. The flow closes at 400 kHz, and the 1 MHz figures come from the same layout.
