.subckt quell_core vdd vss in ref start vin vref
Cw0 in vin 1.4f
Cw1 ref vref 1.4f
Cw2 in vref 0.03f
Cw3 ref vin 0.04f
Cw4 start vin 1.39f
Cw5 start vref 1.3f
Cw6 vdd vin 4f
Cw7 vdd vref 4.005f
Cw8 vin vss 5.0f
Cw9 vref vss 5.05f
.ends
