quell-slicer threshold against added coupling on vin and vref

* ADDED COUPLING
* One capacitor from vin or vref to a node of the core, set by a parameter.
* Every one of them stays in the deck at zero, which ngspice accepts.
.param vin_in=0 vin_ref=0 vref_in=0 vref_ref=0 vref_vdd=0 vref_vss=0 vref_start=0
Cadd_vin_in vin in {vin_in}
Cadd_vin_ref vin ref {vin_ref}
Cadd_vref_in vref in {vref_in}
Cadd_vref_ref vref ref {vref_ref}
Cadd_vref_vdd vref vdd {vref_vdd}
Cadd_vref_vss vref 0 {vref_vss}
Cadd_vref_start vref start_core {vref_start}

* SUPPLY AND START
Vdd vdd 0 {vdd}
Vstart start_source 0 PULSE(0 {vdd} 200n 2n 2n 1248n 2500n)
Rstart start_source start 1k
Xstart_buffer start 0 0 vdd vdd start_core sky130_fd_sc_hd__buf_4

* COMPARATOR AND OUTPUT
Xcore vdd 0 in ref start_core vin vref quell_core
Xlatch vdd 0 vin vref dec quell_outlatch
Xout_buffer dec 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
Xout_load out 0 0 vdd vdd out_load sky130_fd_sc_hd__inv_1

* NORTON SOURCES
Vsense_in in in_norton 0
Rin in_norton 0 50meg
Cin in 0 300f
Iin in_norton 0 DC 1u
Iin_step in_norton 0 PULSE(0 0 1u 100n 100n 10u 20u)
Vsense_ref ref ref_norton 0
Rref ref_norton 0 50meg
Cref ref 0 300f
Iref ref_norton 0 DC 1u

.control
set rnorton = 50e6
set target = 1e-6

* OPERATING POINT
op
let value = v(vdd)/2
set half_supply = $&value
let value = v(in)
set vin_pin = $&value
let value = $target - v(ref)/$rnorton
alter iref dc = $&value
op
let value = $target - v(ref)/$rnorton
alter iref dc = $&value

* THRESHOLD SEARCH
* The offsets are delivered currents above the delivered reference, so each
* run corrects the Norton setting with the pin voltage it has just seen.
* Every run compares twice and keeps the second decision, because the first
* comparison out of the operating point landed up to 1.5 nA away from the
* threshold of a running comparator (ss_cold, 1.6 uA).
set low = -256e-9
set high = 256e-9
set step = 0
while $step < 11
  let value = ($low + $high)/2
  set offset = $&value
  let value = $target + $offset - $vin_pin/$rnorton
  alter iin dc = $&value
  tran 1n 3.2u
  meas tran vin_seen avg v(in) from=2.3u to=2.69u
  meas tran dec_end find v(dec) at=3.2u
  set vin_pin = $&vin_seen
  if dec_end > $half_supply
    set high = $offset
  else
    set low = $offset
  end
  let value = $step + 1
  set step = $&value
end
meas tran iin_seen avg i(vsense_in) from=2.3u to=2.69u
meas tran iref_seen avg i(vsense_ref) from=2.3u to=2.69u
let threshold = ($low + $high)/2
let value = (iin_seen - iref_seen + threshold - $offset)*1e9
echo "threshold_na = $&value"
let value = iref_seen*1e9
echo "iref_delivered_na = $&value"
.endc
.end
