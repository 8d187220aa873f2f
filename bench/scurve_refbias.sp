quell-slicer reference path noise for the S-curve

* PARAMETERS
.param rnorton=50meg cnorton=300f rtest=1g

* PARAMETER PROBES
vprobe_rnorton probe_rnorton 0 {rnorton}
vprobe_rtest probe_rtest 0 {rtest}

* SUPPLY AND START
* Start is held low: the core is in reset, and its P_ref diode loads ref as
* it does in the S-curve bench.
vdd vdd 0 {vdd}
vstart start 0 0
xstart_buffer start 0 0 vdd vdd start_core sky130_fd_sc_hd__buf_4

* CORE AND OUTPUT LATCH
xcore vdd 0 in ref start_core vin vref quell_core
xlatch vdd 0 vin vref dec quell_outlatch

* CALIBRATION SWITCHES
* In use (cal = 0): iin to in, Mr2 parked on the dummy diode, Mr1 to ref.
xcalsw vdd 0 iin in ref dummy mr1 mr2 cal_on cal_b quell_calsw
rcal_on cal_on 0 1k
rcal_b cal_b vdd 1k

* INPUT
iin_source iin_norton 0 DC 1u AC 1
rin iin_norton 0 {rnorton}
vin_meter iin iin_norton 0
cin iin 0 {cnorton}

* REFERENCE PATH
* Mr1 sinks the reference from the mr1 port and Mr2 from the dummy diode.
* The DAC bias line is left to its own diode.
iref_source 0 iref_norton DC 1u
rref iref_norton 0 {rnorton}
vref_meter iref_norton iref 0
cref iref 0 {cnorton}
xbias vdd 0 iref mr1 mr2 dacgate quell_refbias

* TEST RESISTOR
* Its known white noise, coupled to the mr1 port through a large capacitor,
* gives the integral of the transimpedance to ref squared over the band.
rtest mr1 test_node {rtest}
ctest test_node 0 1m

* KLU aborts .noise, so the deck runs on the Sparse solver.
.options sparse

.control
* SOURCE SETTINGS
op
let value = v(probe_rnorton)
set rnorton = $&value
let value = v(probe_rtest)
set rtest = $&value
let value = 1.380649e-23*(@rin[temp] + 273.15)
set kt = $&value
let value = 1e-6 + v(iref)/$rnorton
alter iref_source dc = $&value
let value = 1e-6 - v(iin)/$rnorton
alter iin_source dc = $&value
op
let value = 1e-6 + v(iref)/$rnorton
alter iref_source dc = $&value
op
let value = i(vref_meter)*1e9
echo "iref_delivered_na = $&value"

* NOISE AT REF
noise v(ref) iin_source dec 10 1k 10g 1
let value = onoise_total
if value <= 0
  echo "error: zero noise, check the solver"
  quit 1
end

* THERMAL PARTS
* Each device's integrated output noise less its flicker part. Bus members
* are named with brackets, which the loops put in through a variable.
set lb = "["
let md = 0
let mr1 = 0
let bias = 0
foreach stage 1 2 3 4 5 6
  foreach unit 0 1 2
    let md = md + "onoise_total.m.xbias.xmd$stage$lb$unit].msky130_fd_pr__nfet_01v8"^2 - "onoise_total.m.xbias.xmd$stage$lb$unit].msky130_fd_pr__nfet_01v8.1overf"^2
    let mr1 = mr1 + "onoise_total.m.xbias.xmr1$stage$lb$unit].msky130_fd_pr__nfet_01v8"^2 - "onoise_total.m.xbias.xmr1$stage$lb$unit].msky130_fd_pr__nfet_01v8.1overf"^2
    let bias = bias + "onoise_total.m.xbias.xmr2$stage$lb$unit].msky130_fd_pr__nfet_01v8"^2 - "onoise_total.m.xbias.xmr2$stage$lb$unit].msky130_fd_pr__nfet_01v8.1overf"^2
  end
end
let md = md + "onoise_total.m.xbias.xmcd.msky130_fd_pr__nfet_01v8"^2 - "onoise_total.m.xbias.xmcd.msky130_fd_pr__nfet_01v8.1overf"^2
let mr1 = mr1 + "onoise_total.m.xbias.xmcr1.msky130_fd_pr__nfet_01v8"^2 - "onoise_total.m.xbias.xmcr1.msky130_fd_pr__nfet_01v8.1overf"^2
foreach device xmcr2 xmcb xmb1 xmb2 xmb3 xmb4 xmb5 xmb6 xmk1 xmk2 xmk3 xmk4 xmk5 xmk6 xmk7 xmk8 xmk9
  let bias = bias + "onoise_total.m.xbias.{$device}.msky130_fd_pr__nfet_01v8"^2 - "onoise_total.m.xbias.{$device}.msky130_fd_pr__nfet_01v8.1overf"^2
end
let bias = bias + "onoise_total.m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt"^2 - "onoise_total.m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt.1overf"^2
foreach unit 0 1 2 3 4
  let bias = bias + "onoise_total.m.xbias.xmp1$lb$unit].msky130_fd_pr__pfet_01v8_lvt"^2 - "onoise_total.m.xbias.xmp1$lb$unit].msky130_fd_pr__pfet_01v8_lvt.1overf"^2
end
foreach unit 0 1 2
  let bias = bias + "onoise_total.m.xbias.xmp3$lb$unit].msky130_fd_pr__pfet_01v8_lvt"^2 - "onoise_total.m.xbias.xmp3$lb$unit].msky130_fd_pr__pfet_01v8_lvt.1overf"^2
end
let unit = 0
while unit <= 50
  set unit = $&unit
  let bias = bias + "onoise_total.m.xbias.xmu$lb$unit].msky130_fd_pr__nfet_01v8"^2 - "onoise_total.m.xbias.xmu$lb$unit].msky130_fd_pr__nfet_01v8.1overf"^2
  let unit = $unit + 1
end
let source = onoise_total_rref_thermal^2
let band = onoise_total_rtest_thermal^2/(4*$kt/$rtest)

* EQUIVALENT WHITE DENSITY
* The white current on ref that gives ref the same variance as the thermal
* noise of the reference path.
let value = md/band
echo "md_density_a2hz = $&value"
let value = mr1/band
echo "mr1_density_a2hz = $&value"
let value = bias/band
echo "bias_density_a2hz = $&value"
let value = source/band
echo "source_density_a2hz = $&value"
let value = (md + mr1 + bias + source)/band
if value <= 0
  echo "error: the reference path has no thermal noise"
  quit 1
end
echo "refdensity = $&value"
let value = sqrt(band)
echo "ref_transimpedance_band = $&value"
.endc
.end
