quell_slicer model blocks: port currents, DAC cells, copy, thresholds and supply

* PARAMETERS
.param ilsb=0.25n

.include ../spice/quell_slicer.sp
.include model_seq.sp
.include drive.sp

* SEQUENCER
* It sets cal, the code and the half cell in place of the controller, and a
* signed search code on the detector current.
xseq vdd vss clk dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half mark search_ok finished
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 model_seq

* SEARCH CURRENT
gcode11 iin_norton 0 c11 0 '-2048*ilsb/vdd'
gcode10 iin_norton 0 c10 0 '1024*ilsb/vdd'
gcode9 iin_norton 0 c9 0 '512*ilsb/vdd'
gcode8 iin_norton 0 c8 0 '256*ilsb/vdd'
gcode7 iin_norton 0 c7 0 '128*ilsb/vdd'
gcode6 iin_norton 0 c6 0 '64*ilsb/vdd'
gcode5 iin_norton 0 c5 0 '32*ilsb/vdd'
gcode4 iin_norton 0 c4 0 '16*ilsb/vdd'
gcode3 iin_norton 0 c3 0 '8*ilsb/vdd'
gcode2 iin_norton 0 c2 0 '4*ilsb/vdd'
gcode1 iin_norton 0 c1 0 '2*ilsb/vdd'
gcode0 iin_norton 0 c0 0 '1*ilsb/vdd'

.control
set num_threads=1
option klu

* NORTON CORRECTION
op
let rnorton = v(probe_rnorton)
alter iref_source dc = v(probe_iref) + v(iref) / rnorton
alter iin_source dc = v(probe_iref) - v(iin) / rnorton

let value = v(probe_fstart)
set fstart = "$&value"
let value = v(vdd) / 2
set half_vdd = "$&value"
* The sequencer finishes in period 64.
let value = 65 / v(probe_fstart)
set tstop = "$&value"

* DIODE-NODE TIME CONSTANT
* The input pin's impedance falls 3 dB at the pole of the input diode node
* with the detector's capacitance on it.
alter @iin_source[acmag] = 1
ac dec 40 1k 1g
let zpin = mag(v(iin))
let zlow = zpin[0]
let zpole = zlow / sqrt(2)
meas ac pole when zpin=zpole fall=1
let tau_node_ns = 1e9 / (2 * pi * pole)
echo "tau_node_ns = $&tau_node_ns"
alter @iin_source[acmag] = 0

save v(mark) v(search_ok) v(finished) i(vdd) i(vin_meter) i(vref_meter)
+ i(v.xdut.vmeter_core_in) i(v.xdut.vmeter_core_ref) i(v.xdut.vmeter_dac_in) i(v.xdut.vmeter_dac_ref)
tran 2n $tstop 0 25n
let fstart = $fstart
let half_vdd = $half_vdd

* WINDOWS
* Mark rises 1 to 16 are the DC settings, 17 and 18 the two searches' parked
* thresholds.
let window = 1
while window le 18
  meas tran from when v(mark)=$&half_vdd rise=$&window
  meas tran to when v(mark)=$&half_vdd fall=$&window
  meas tran iin avg i(vin_meter) from=$&from to=$&to
  meas tran iref avg i(vref_meter) from=$&from to=$&to
  meas tran in_port avg i(v.xdut.vmeter_core_in) from=$&from to=$&to
  meas tran ref_port avg i(v.xdut.vmeter_core_ref) from=$&from to=$&to
  meas tran dac_in avg i(v.xdut.vmeter_dac_in) from=$&from to=$&to
  meas tran dac_ref avg i(v.xdut.vmeter_dac_ref) from=$&from to=$&to
  let iin_na = iin * 1e9
  let iref_na = iref * 1e9
  let in_port_na = -in_port * 1e9
  let ref_port_na = -ref_port * 1e9
  let dac_in_na = dac_in * 1e9
  let dac_ref_na = dac_ref * 1e9
  echo "iin_na_w$&window = $&iin_na"
  echo "iref_na_w$&window = $&iref_na"
  echo "in_port_na_w$&window = $&in_port_na"
  echo "ref_port_na_w$&window = $&ref_port_na"
  echo "dac_in_na_w$&window = $&dac_in_na"
  echo "dac_ref_na_w$&window = $&dac_ref_na"
  let window = window + 1
end

* SUPPLY
* The first window holds code 0. Its start-low half ends in a quiet stretch
* that gives the static current.
meas tran from when v(mark)=$&half_vdd rise=1
meas tran to when v(mark)=$&half_vdd fall=1
let quiet_from = from + 0.6 / (2 * fstart)
let quiet_to = from + 0.95 / (2 * fstart)
meas tran idd_average avg i(vdd) from=$&from to=$&to
meas tran idd_static avg i(vdd) from=$&quiet_from to=$&quiet_to
let idd_average_na = -idd_average * 1e9
let idd_static_na = -idd_static * 1e9
echo "idd_average_na = $&idd_average_na"
echo "idd_static_na = $&idd_static_na"

let search_ok = v(search_ok)[length(v(search_ok)) - 1] gt half_vdd
let finished = v(finished)[length(v(finished)) - 1] gt half_vdd
echo "search_ok = $&search_ok"
echo "finished = $&finished"
echo "fstart = $fstart"
quit
.endc
.end
