* quell_core, extracted by Magic
.subckt quell_core vdd vss in ref start vin
X0 vref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
Cw0 in vin 1.4e-15
Cw1 ref vref 1.4e-15
Cw2 in vref 3e-17
Cw3 ref vin 4e-17
Cw4 start vin 1.3e-15
Cw5 start vref 1.312e-15
Cw6 vdd vin 4e-15
Cw7 vdd vref 4.005e-15
Cw8 vin vss 5.2e-15
Cw9 vref vss 5.19e-15
Cw10 vin vref 2.6e-15
.ends quell_core
