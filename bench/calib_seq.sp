.subckt calib_seq vdd vss clk dec done fast rst_n raw_ok trim_ok raw_park trim_park finished
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0

* INPUT BRIDGES
ain [%vd(clk vss) %vd(dec vss) %vd(done vss) %vd(fast vss)] [dclk ddec ddone dfast] seq_in

* SEQUENCER
* The first node of each bracket list is the most significant bit of the vector.
aseq [dclk ddec ddone dfast]
+ [drst_n draw_ok dtrim_ok draw_park dtrim_park dfinished
+ dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] seq_core

* OUTPUT BRIDGES
aout [drst_n draw_ok dtrim_ok draw_park dtrim_park dfinished
+ dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [%vd(rst_n vss) %vd(raw_ok vss) %vd(trim_ok vss) %vd(raw_park vss) %vd(trim_park vss)
+ %vd(finished vss) %vd(c11 vss) %vd(c10 vss) %vd(c9 vss) %vd(c8 vss) %vd(c7 vss)
+ %vd(c6 vss) %vd(c5 vss) %vd(c4 vss) %vd(c3 vss) %vd(c2 vss) %vd(c1 vss) %vd(c0 vss)] seq_out

.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_core d_cosim simulation="$ROOT/build/cosim/calib_seq_cosim.so" delay=10p irreversible=2
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends calib_seq
