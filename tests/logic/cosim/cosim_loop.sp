Controller and sequencer through d_cosim with a behavioural comparator

* PARAMETERS
.param vdd=1.8
.param raw_na=37.0 trim_na=-3.1

* LOGIC
.include ../../../spice/quell_sar_cosim.sp
.include ../../../bench/calib_seq.sp

* FORCE
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1.25u 2n 2n 1.248u 2.5u)
vfast fast 0 0

* The threshold moves when rst_n rises so that both searches have a known answer.
bcode code 0 v = (-2048*v(c11) + 1024*v(c10) + 512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6)
+ + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}
bdec dec 0 v = (0.25*v(code) > (v(rst_n) > {vdd/2} ? {trim_na} : {raw_na})) ? {vdd} : 0

* DUT
xsar vdd 0 clk rst_n dec cal t6 t5 t4 t3 t2 t1 t0 half done quell_sar_cosim
xseq vdd 0 clk dec done fast rst_n raw_ok trim_ok raw_park trim_park finished
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 calib_seq

.control
set num_threads=1
save clk rst_n done cal half t6 t5 t0 code raw_ok trim_ok raw_park trim_park finished
tran 10n 250u
meas tran t_rst when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran t_raw_park when v(raw_park)=0.9 rise=1
meas tran t_trim_park when v(trim_park)=0.9 rise=1
let raw_mid = t_raw_park + 1u
let trim_mid = t_trim_park + 1u
meas tran raw_code find v(code) at=$&raw_mid
meas tran trim_code find v(code) at=$&trim_mid
meas tran raw_ok_end find v(raw_ok) at=245u
meas tran trim_ok_end find v(trim_ok) at=245u
meas tran finished_end find v(finished) at=245u
meas tran trim6_end find v(t6) at=245u
meas tran trim5_end find v(t5) at=245u
meas tran trim0_end find v(t0) at=245u
meas tran half_end find v(half) at=245u
meas tran cal_end find v(cal) at=245u
let done_periods = (t_done - t_rst) / 2.5u
echo "done_periods = $&done_periods"
.endc
.end
