* Shared drive of the whole-circuit benches: supply, start clock, Norton
* sources on iref and iin, the slicer, and the out load. Each bench adds its own controller.

* PARAMETERS
* cdetector is the detector's output capacitance on iin, cnorton the source
* capacitance on iref.
.param fstart=400k
.param iref=1u
.param rnorton=50meg
.param cnorton=300f
.param cdetector=300f

* PARAMETER PROBES
* ngspice's control language cannot read .param values, so each one that the
* measurements need is also a node voltage.
vprobe_fstart probe_fstart 0 {fstart}
vprobe_iref probe_iref 0 {iref}
vprobe_rnorton probe_rnorton 0 {rnorton}

* TIME STEP AND SOLVER
* Steps of up to 100 ns left calib's figures at 400 kHz unchanged to 0.1 pA
* and cut its CPU by a sixth. At 1 MHz the untrimmed search moved by 1.5 nA
* with them, so faster start rates keep 25 ns. The benches that include this
* file solve with KLU (option klu in their control sections), which took
* another sixth off and left the figures unchanged.
.param maxstep={fstart > 500k ? 25n : 100n}
vprobe_maxstep probe_maxstep 0 {maxstep}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* START CLOCK
vstart start_source 0 pulse(0 {vdd} '0.25/fstart' 2n 2n '0.5/fstart-2n' '1/fstart')
rstart start_source start 1k

* REFERENCE CURRENT
* Norton source into the iref pin. The control section corrects it by
* V(iref)/R from the operating point, so the delivered current is iref.
iref_source 0 iref_norton {iref}
rref iref_norton 0 {rnorton}
vref_meter iref_norton iref 0
cref iref 0 {cnorton}

* INPUT CURRENT
* The detector sinks iin from the pin. The correction is -V(iin)/R here,
* because the Norton resistor sinks from the pin too.
* Both meters sit between the resistive part of their source and its
* capacitance. On the other side they would also read the charge that the
* latch kicks back into the capacitance at each decision, which follows the
* decision's sign and leans any average shorter than the whole run.
iin_source iin_norton 0 {iref}
rin iin_norton 0 {rnorton}
vin_meter iin iin_norton 0
cin iin 0 {cdetector}

* SLICER
xdut vdd vss iin iref start out clk dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half quell_slicer
xload out vss vss vdd vdd out_load sky130_fd_sc_hd__inv_1
