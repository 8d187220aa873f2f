quell-slicer input-referred noise at the split level

* ngspice has no periodic noise analysis, so this is an estimate from .noise at the balanced latch point.
* KLU aborts .noise, so the deck runs on the Sparse solver.
.options sparse

* PARAMETERS
* groups=1 also prints each group's share. It names the core's devices as
* the schematic has them, so it runs with --schematic only.
.param groups=0 rnorton=50meg cnorton=300f

* PARAMETER PROBES
vprobe_groups probe_groups 0 {groups}
vprobe_rnorton probe_rnorton 0 {rnorton}

* SUPPLY AND START
Vdd vdd 0 {vdd}
Vstart start_source 0 DC 0 PULSE(0 {vdd} 100n 2n 2n 1u 2u)
Rstart start_source start 1k
Xstart_buffer start 0 0 vdd vdd start_core sky130_fd_sc_hd__buf_4

* COMPARATOR AND OUTPUT
Xcore vdd 0 in ref start_core vin vref quell_core
Xlatch vdd 0 vin vref dec quell_outlatch
Xout_buffer dec 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
Xout_load out 0 0 vdd vdd out_load sky130_fd_sc_hd__inv_1

* BALANCE FIXTURE
* The extracted core is not exactly symmetric, and its operating point with
* start high would latch. This inductor holds vin and vref together at DC
* and is open from 1 kHz up (6e15 ohm).
Lbalance vin vref 1e12

* CALIBRATION SWITCHES
* In use (cal = 0): iin to in, Mr2 parked on the dummy diode, Mr1 to ref.
Xcalsw vdd 0 iin in ref dummy mr1 mr2 cal_on cal_b quell_calsw
Rcal_on cal_on 0 1k
Rcal_b cal_b vdd 1k

* INPUT
* The detector's Norton source with its 300 fF.
Iin iin_norton 0 DC 1u AC 1
Rin iin_norton 0 {rnorton}
Vsense_in iin iin_norton 0
Cin iin 0 {cnorton}

* REFERENCE PATH
* quell_refbias sinks the reference through Mr1 from a Norton source on the
* iref pin. The DAC bias line is left to its own diode.
Iref 0 iref_norton DC 1u
Rref iref_norton 0 {rnorton}
Vsense_iref iref_norton iref 0
Cref iref 0 {cnorton}
Xbias vdd 0 iref mr1_cell mr2 dacgate quell_refbias
Vsense_ref mr1 mr1_cell 0

.control
set target = 1e-6

* SOURCE SETTINGS
* The reference pin gets 1 uA; the input gets what Mr1 sinks from ref, so
* the two mirrors carry the same current.
op
let value = v(probe_rnorton)
set rnorton = $&value
let value = v(probe_groups)
set groups = $&value
let value = 1.380649e-23*(@rin[temp] + 273.15)
set kt = $&value
let value = v(vdd)
set supply = $&value
set step = 0
while $step < 3
  let value = $target + v(iref)/$rnorton
  alter iref dc = $&value
  let value = i(vsense_ref) - v(iin)/$rnorton
  alter iin dc = $&value
  op
  let value = $step + 1
  set step = $&value
end
let value = i(vsense_ref)*1e9
echo "ref_current_na = $&value"

* RESET NOISE
* With start low the reset switch and the idle mirror outputs are the only
* noise sources on vin, so the integrated noise there is kT/C of the node.
noise v(vin) iin dec 10 1 100g
let reset_noise = onoise_total
if reset_noise = 0
  echo "error: zero noise, check the solver"
  quit 1
end
set reset_noise = $&reset_noise
let value = $kt/$reset_noise^2
set c_reset = $&value
let value = $c_reset*1e15
echo "c_reset_ff = $&value"

* SPLIT LEVEL
alter vstart dc = $supply
op
let value = abs(v(vin) - v(vref))
if value > 1e-3
  echo "error: the latch left its balanced point in the operating point"
  quit 1
end
let value = v(vin)
set split_level = $&value
echo "split_level_v = $split_level"

* SPLIT TIME
alter vstart dc = 0
tran 0.2n 300n
let value = 0.5*$supply
meas tran start_rise when v(start)=$&value rise=1
let value = $split_level + 0.1*($supply - $split_level)
meas tran split_time when v(vin)=$&value fall=1
let value = split_time - start_rise
set t_split = $&value
let value = $t_split*1e9
echo "t_split_ns = $&value"

* The sampled charge sqrt(kT C) on each node is weighed against the charge
* that the mirrors (gain 2) deliver until the nodes reach the split level.
let value = sqrt(2*$kt*$c_reset)/(2*$t_split)*1e9
echo "kt_c_na = $&value"
set kt_c_na = $&value

* SPLIT-LEVEL NOISE
* A decision compares DC currents, so the output noise over the band is
* referred through the gain at 1 kHz. Above the diode-node pole the
* frequency-dependent gain falls while the latch's own noise does not. The
* band ends at 1/(2 t_split), because the latch integrates its nodes'
* currents for about the split time before it regenerates.
alter vstart dc = $supply
let value = 0.5/$t_split
set f_high = $&value
let value = $f_high/1e6
echo "band_low_khz = 1"
echo "band_high_mhz = $&value"
noise v(vin,vref) iin dec 20 1k $f_high 1
let value = onoise_total
set onoise_band = $&value
setplot previous
let value = onoise_spectrum[0]/inoise_spectrum[0]
set gain = $&value
let value = $onoise_band/$gain*1e9
set in_rms = $&value
if $in_rms = 0
  echo "error: zero noise, check the solver"
  quit 1
end
echo "in_rms_na = $in_rms"
let value = sqrt($in_rms^2 + $kt_c_na^2)
echo "in_total_na = $&value"

* GROUP SHARES
* Each group's integrated output noise over the band, thermal and flicker
* apart, referred through the same gain. Bus members are named with
* brackets, which the loops put in through a variable.
if $groups > 0
  setplot next
  set lb = "["
  let mirror_all = 0
  let mirror_flicker = 0
  foreach device xmpin1 xmpin2 xmpind xmpref1 xmpref2 xmprefd
    let mirror_all = mirror_all + "onoise_total.m.xcore.{$device}.msky130_fd_pr__pfet_01v8_lvt"^2
    let mirror_flicker = mirror_flicker + "onoise_total.m.xcore.{$device}.msky130_fd_pr__pfet_01v8_lvt.1overf"^2
  end
  let latch_all = 0
  let latch_flicker = 0
  foreach device xmn1 xmn2 xmnst1 xmnst2
    let latch_all = latch_all + "onoise_total.m.xcore.{$device}.msky130_fd_pr__nfet_01v8"^2
    let latch_flicker = latch_flicker + "onoise_total.m.xcore.{$device}.msky130_fd_pr__nfet_01v8.1overf"^2
  end
  foreach device xmp1 xmp2
    let latch_all = latch_all + "onoise_total.m.xcore.{$device}.msky130_fd_pr__pfet_01v8"^2
    let latch_flicker = latch_flicker + "onoise_total.m.xcore.{$device}.msky130_fd_pr__pfet_01v8.1overf"^2
  end
  let reset_all = 0
  let reset_flicker = 0
  foreach device xmprs1 xmprs2 xmprt1 xmprt2
    let reset_all = reset_all + "onoise_total.m.xcore.{$device}.msky130_fd_pr__pfet_01v8"^2
    let reset_flicker = reset_flicker + "onoise_total.m.xcore.{$device}.msky130_fd_pr__pfet_01v8.1overf"^2
  end
  let switch_all = 0
  let switch_flicker = 0
  foreach device xmnin xmndi xmnci xmncd xmnrr xmnrd
    let switch_all = switch_all + "onoise_total.m.xcalsw.{$device}.msky130_fd_pr__nfet_01v8"^2
    let switch_flicker = switch_flicker + "onoise_total.m.xcalsw.{$device}.msky130_fd_pr__nfet_01v8.1overf"^2
  end
  foreach device xmpin xmpdi xmpci xmpcd xmprr xmprd xmpd
    let switch_all = switch_all + "onoise_total.m.xcalsw.{$device}.msky130_fd_pr__pfet_01v8_lvt"^2
    let switch_flicker = switch_flicker + "onoise_total.m.xcalsw.{$device}.msky130_fd_pr__pfet_01v8_lvt.1overf"^2
  end
  let reference_all = onoise_total_rref^2
  let reference_flicker = 0
  foreach stage 1 2 3 4 5 6
    foreach unit 0 1 2
      foreach chain d r1 r2
        let reference_all = reference_all + "onoise_total.m.xbias.xm$chain$stage$lb$unit].msky130_fd_pr__nfet_01v8"^2
        let reference_flicker = reference_flicker + "onoise_total.m.xbias.xm$chain$stage$lb$unit].msky130_fd_pr__nfet_01v8.1overf"^2
      end
    end
  end
  foreach device xmcd xmcr1 xmcr2 xmcb xmb1 xmb2 xmb3 xmb4 xmb5 xmb6 xmk1 xmk2 xmk3 xmk4 xmk5 xmk6 xmk7 xmk8 xmk9
    let reference_all = reference_all + "onoise_total.m.xbias.{$device}.msky130_fd_pr__nfet_01v8"^2
    let reference_flicker = reference_flicker + "onoise_total.m.xbias.{$device}.msky130_fd_pr__nfet_01v8.1overf"^2
  end
  let reference_all = reference_all + "onoise_total.m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt"^2
  let reference_flicker = reference_flicker + "onoise_total.m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt.1overf"^2
  foreach unit 0 1 2 3 4
    let reference_all = reference_all + "onoise_total.m.xbias.xmp1$lb$unit].msky130_fd_pr__pfet_01v8_lvt"^2
    let reference_flicker = reference_flicker + "onoise_total.m.xbias.xmp1$lb$unit].msky130_fd_pr__pfet_01v8_lvt.1overf"^2
  end
  foreach unit 0 1 2
    let reference_all = reference_all + "onoise_total.m.xbias.xmp3$lb$unit].msky130_fd_pr__pfet_01v8_lvt"^2
    let reference_flicker = reference_flicker + "onoise_total.m.xbias.xmp3$lb$unit].msky130_fd_pr__pfet_01v8_lvt.1overf"^2
  end
  let unit = 0
  while unit <= 50
    set unit = $&unit
    let reference_all = reference_all + "onoise_total.m.xbias.xmu$lb$unit].msky130_fd_pr__nfet_01v8"^2
    let reference_flicker = reference_flicker + "onoise_total.m.xbias.xmu$lb$unit].msky130_fd_pr__nfet_01v8.1overf"^2
    let unit = $unit + 1
  end
  let input_all = onoise_total_rin^2
  let input_flicker = 0
  let named = mirror_all + latch_all + reset_all + switch_all + reference_all + input_all
  let other_all = $onoise_band^2 - named
  let other_flicker = 0
  foreach group mirror latch reset switch reference input other
    let value = sqrt(abs({$group}_all - {$group}_flicker))/$gain*1e9
    echo "{$group}_thermal_na = $&value"
    let value = sqrt(abs({$group}_flicker))/$gain*1e9
    echo "{$group}_flicker_na = $&value"
  end
end
.endc
.end
