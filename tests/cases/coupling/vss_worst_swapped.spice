.subckt quell_core vdd vss in ref start vref vin
Cw0 in vref 1.4f
Cw1 ref vin 1.4f
Cw2 in vin 0.03f
Cw3 ref vref 0.04f
Cw4 start vref 1.3f
Cw5 start vin 1.35f
Cw6 vdd vref 4f
Cw7 vdd vin 4.005f
Cw8 vref vss 5.0f
Cw9 vin vss 5.0f
Cw10 vss vin 120a
.ends
