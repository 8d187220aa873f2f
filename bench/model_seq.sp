.subckt model_seq vdd vss clk dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half mark search_ok finished
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0

* INPUT BRIDGES
ain [%vd(clk vss) %vd(dec vss)] [dclk ddec] seq_in

* SEQUENCER
* The first node of each bracket list is the most significant bit of the vector.
aseq [dclk ddec]
+ [dcal dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dmark dsearch_ok dfinished dspare
+ dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] seq_core

* OUTPUT BRIDGES
aout [dcal dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dmark dsearch_ok dfinished
+ dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [%vd(cal vss) %vd(trim6 vss) %vd(trim5 vss) %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss)
+ %vd(trim1 vss) %vd(trim0 vss) %vd(half vss) %vd(mark vss) %vd(search_ok vss) %vd(finished vss)
+ %vd(c11 vss) %vd(c10 vss) %vd(c9 vss) %vd(c8 vss) %vd(c7 vss) %vd(c6 vss) %vd(c5 vss)
+ %vd(c4 vss) %vd(c3 vss) %vd(c2 vss) %vd(c1 vss) %vd(c0 vss)] seq_out

.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_core d_cosim simulation="$ROOT/build/cosim/model_seq_cosim.so" delay=10p irreversible=2
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends model_seq
