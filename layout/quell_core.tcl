# SIZES
# Kind, width and length (um) of each device group, as in xschem/quell_core.sch.
array set size {
    mirror  {pfet_01v8_lvt 4 8}
    latch_p {pfet_01v8 1 4}
    latch_n {nfet_01v8 2 8}
    start   {nfet_01v8 2 1}
    reset   {pfet_01v8 0.5 0.5}
}
set pitch 10.0          ;# mirror column pitch
set axis_gap 3.0        ;# each half of the array moved out from the axis

# The kit's generator puts each diffusion contact 0.145 um beyond the gate and
# each poly contact 0.275 um (nfet) or 0.32 um (pfet) beyond the diffusion.
set contact_offset 0.145
array set poly_offset {nfet 0.275 pfet 0.32}

snap internal

# DRAWING PROCEDURES
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {x y side} {
    set half [expr {$side / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc via1 {x y} { square $x $y 0.26; sky130::via1_draw }
proc via2 {x y} { square $x $y 0.28; sky130::via2_draw }
proc stack {x y} { via1 $x $y; via2 $x $y }

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# An m3 drop from a device contact at (x, y1) to a metal2 track at y2.
proc drop {x y1 y2} {
    stack $x $y1
    vwire m3 $x $y1 $y2
    via2 $x $y2
}

# Tap strip: diffusion 0.41 um across, contact, li, mcon and metal1 along it.
proc tap {kind x1 y1 x2 y2} {
    set diff [dict get {n nsubdiff p psubdiff} $kind]
    set contact [dict get {n nsubdiffcont p psubdiffcont} $kind]
    set vertical [expr {abs($y2 - $y1) > abs($x2 - $x1)}]
    rect $diff $x1 $y1 $x2 $y2
    foreach {layer along across} [list $contact 0.12 0.12 li 0.04 0.12 mcon 0.12 0.12 m1 0.06 0.06] {
        if {$vertical} {
            rect $layer [expr {$x1 + $across}] [expr {$y1 + $along}] [expr {$x2 - $across}] [expr {$y2 - $along}]
        } else {
            rect $layer [expr {$x1 + $along}] [expr {$y1 + $across}] [expr {$x2 - $along}] [expr {$y2 - $across}]
        }
    }
}

proc htap {kind y x1 x2} { tap $kind $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}] }
proc vtap {kind x y1 y2} { tap $kind [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2 }

# DEVICES
# One generated cell a device group, so that every unit of a group is the same
# cell. Each cell is drawn at its origin; place puts that origin at (x, y).
proc device_cell {group topc botc} {
    global size
    lassign $size($group) kind width length
    set cell quell_core_$group
    cellname create $cell
    load $cell -silent
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf 1
    dict set parameters guard 0
    dict set parameters topc $topc
    dict set parameters botc $botc
    sky130::sky130_fd_pr__${kind}_draw $parameters
}

# Devices right of the axis are flipped, so that each is the mirror image of
# its partner on the left.
proc place {name group x y} {
    global size device
    box values [um $x] [um $y] [um $x] [um $y]
    if {$x > 0} {
        getcell quell_core_$group h child 0 0 parent [um $x] [um $y]
    } else {
        getcell quell_core_$group child 0 0 parent [um $x] [um $y]
    }
    set device($name) [list $group $x $y]
}

# Contact and gate positions of a placed device.
proc terminal {name side} {
    global size device contact_offset
    lassign $device($name) group x
    set length [lindex $size($group) 2]
    set offset [expr {$length / 2.0 + $contact_offset}]
    return [expr {$side eq "left" ? $x - $offset : $x + $offset}]
}

proc gate {name side} {
    global size device poly_offset
    lassign $device($name) group x y
    lassign $size($group) kind width
    set offset [expr {$width / 2.0 + $poly_offset([string index $kind 0]fet)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

proc half_width {name} {
    global size device
    return [expr {[lindex $size([lindex $device($name) 0]) 1] / 2.0}]
}

# Metal1 from a device contact across to a tap strip at tap_x. It stays under
# 3 um tall, so that it does not join the dummies' metal into one wide shape.
proc bridge {name side tap_x} {
    global device
    set y [lindex $device($name) 2]
    set x [terminal $name $side]
    set edge [expr {$tap_x > $x ? $x - 0.115 : $x + 0.115}]
    set tap_edge [expr {$tap_x > $x ? $tap_x + 0.145 : $tap_x - 0.145}]
    set half [expr {min([half_width $name], 1.4)}]
    rect m1 $edge [expr {$y - $half}] $tap_edge [expr {$y + $half}]
}

# Metal1 corner from a diffusion contact to the end of a poly contact.
proc strap {name side gate_side} {
    global device
    set y [lindex $device($name) 2]
    set x [terminal $name $side]
    set y_gate [gate $name $gate_side]
    set up [expr {$y_gate > $y ? 1 : -1}]
    set inward [expr {$side eq "left" ? 1 : -1}]
    rect m1 [expr {$x - 0.115 * $inward}] [expr {$y + $up * ([half_width $name] - 0.1)}] \
        [expr {$x + 0.3 * $inward}] [expr {$y_gate + 0.115 * $up}]
}

# Metal1 from a contact straight up or down, off the end of its diffusion.
proc riser {name side y_end} {
    global device
    set y [lindex $device($name) 2]
    set x [terminal $name $side]
    vwire m1 $x $y $y_end 0.23
}

device_cell mirror 1 1
device_cell latch_p 0 1
device_cell reset 0 1
device_cell latch_n 1 0
device_cell start 1 0
cellname create quell_core
load quell_core -silent

# FLOORPLAN
# Heights from the bottom vss rail up. Every left device has its mirror image
# at -x on the right, with vin and vref exchanged. On each side the high track
# carries that side's own output and the low track the other one.
lassign $size(mirror) - mirror_w mirror_l
lassign $size(latch_p) - latch_p_w latch_p_l
lassign $size(latch_n) - latch_n_w latch_n_l
lassign $size(start) - start_w start_l
lassign $size(reset) - reset_w reset_l

set y_vss 0
set y_latch_n 1.75
set y_latch_n_gate [expr {$y_latch_n + $latch_n_w / 2.0 + $poly_offset(nfet)}]
set track(start) [expr {$y_latch_n_gate + 0.8}]
set track(low) [expr {$track(start) + 0.7}]
set track(high) [expr {$track(low) + 1.0}]
set y_latch_p_gate [expr {$track(high) + 0.8}]
set y_vdd_low [expr {$y_latch_p_gate + 2.0}]
set y_bottom_gate [expr {$y_vdd_low + 0.7}]
set y_row [expr {$y_bottom_gate + $mirror_w / 2.0 + $poly_offset(pfet)}]
set y_top_gate [expr {$y_row + $mirror_w / 2.0 + $poly_offset(pfet)}]
set y_gate_track [expr {$y_top_gate + 0.65}]
set y_vdd_high [expr {$y_top_gate + 0.7}]

set x_edge [expr {4 * $pitch + $axis_gap}]
set x_latch_n [expr {$latch_n_l / 2.0 + 0.29 + 1.61}]
set x_tail [expr {$x_latch_n + $latch_n_l / 2.0 + $contact_offset}]
set x_start [expr {$x_tail + $start_l / 2.0 + $contact_offset}]
set x_start_gate [expr {$x_start + $start_l / 2.0 - 0.2}]
set x_tail_reset [expr {$x_tail - $reset_l / 2.0 - $contact_offset}]
set x_latch_p [expr {$latch_p_l / 2.0 + 0.29 + 1.21}]
set x_reset [expr {$x_latch_p + $latch_p_l / 2.0 + 0.29 + 0.6 + $reset_l / 2.0 + 0.29}]

# MIRRORS
# One row, each mirror in its own half with its outputs one column either
# side of its diode, and a dummy at each end. The halves are moved out from
# the axis so that the inner output drops pass outside the start switches.
#   name    column  drain  drain track
set mirror_units {
    MPIN1   -2.5    left   high
    MPIND   -1.5    left   diode
    MPIN2   -0.5    left   high
    MPREF2   0.5    right  high
    MPREFD   1.5    right  diode
    MPREF1   2.5    right  high
}

proc column_x {column} {
    global pitch axis_gap
    set sign [expr {$column < 0 ? -1 : 1}]
    return [expr {$column * $pitch + $sign * $axis_gap}]
}

foreach {name column drain target} $mirror_units {
    set x [column_x $column]
    place $name mirror $x $y_row
    set source [expr {$drain eq "left" ? "right" : "left"}]
    set tap_x [expr {$x + ($source eq "right" ? 0.5 : -0.5) * $pitch}]
    bridge $name $source $tap_x
    via1 $x $y_top_gate
    vwire m2 $x $y_top_gate $y_gate_track
    if {$target eq "diode"} {
        strap $name $drain bottom
    } else {
        drop [terminal $name $drain] $y_row $track($target)
    }
}

# Dummies: gate, drain and source all on the vdd taps either side.
foreach column {-3.5 3.5} {
    set name dummy_$column
    set x [column_x $column]
    place $name mirror $x $y_row
    foreach side {left right} offset {-0.5 0.5} {
        bridge $name $side [expr {$x + $offset * $pitch}]
        strap $name $side top
        strap $name $side bottom
    }
}

# CENTROIDS
# Printed from the placed coordinates, one line a matched group.
proc centroid {names} {
    global device
    set x 0.0
    set y 0.0
    foreach name $names {
        set x [expr {$x + [lindex $device($name) 1]}]
        set y [expr {$y + [lindex $device($name) 2]}]
    }
    set count [llength $names]
    return [list [expr {$x / $count}] [expr {$y / $count}]]
}

foreach {group names} {
    in_diode {MPIND}
    in_outputs {MPIN1 MPIN2}
    ref_diode {MPREFD}
    ref_outputs {MPREF1 MPREF2}
    latch_n {MN1 MN2}
    latch_p {MP1 MP2}
    start_switches {MNST1 MNST2}
    output_resets {MPRS1 MPRS2}
    tail_resets {MPRT1 MPRT2}
} {
    set centroid_of($group) $names
}

# LATCH
# P1/P2 beside the axis with the reset switches outside them, and N1/N2 below
# with the start switches outside them, each sharing its tail diffusion.
foreach {side sign} {1 -1 2 1} {
    place MP$side latch_p [expr {$sign * $x_latch_p}] [expr {$y_latch_p_gate + $latch_p_w / 2.0 + $poly_offset(pfet)}]
    place MN$side latch_n [expr {$sign * $x_latch_n}] $y_latch_n
}

# SWITCHES
foreach {side sign} {1 -1 2 1} {
    set y_reset [expr {$y_latch_p_gate + $reset_w / 2.0 + $poly_offset(pfet)}]
    place MPRS$side reset [expr {$sign * $x_reset}] $y_reset
    place MPRT$side reset [expr {$sign * $x_tail_reset}] $y_reset
    place MNST$side start [expr {$sign * $x_start}] $y_latch_n
}

# TAPS
htap n $y_vdd_high [expr {-$x_edge - 0.205}] [expr {$x_edge + 0.205}]
htap n $y_vdd_low [expr {-$x_edge - 0.205}] [expr {$x_edge + 0.205}]
for {set boundary 0} {$boundary <= 4} {incr boundary} {
    foreach sign {-1 1} {
        vtap n [expr {$sign * ($boundary * $pitch + $axis_gap)}] [expr {$y_vdd_low - 0.205}] [expr {$y_vdd_high + 0.205}]
    }
}
rect nwell [expr {-$x_edge - 0.6}] [expr {$y_latch_p_gate - 0.3}] [expr {$x_edge + 0.6}] [expr {$y_vdd_high + 0.6}]
htap p $y_vss [expr {-$x_start - 1.2}] [expr {$x_start + 1.2}]

# WIRING
# Metal2 runs along, metal3 across. Every crossing of two nets is a metal3
# drop over a metal2 track, except the vin and vref crossover on the axis.

# Mirror gates
set x_in_end [expr {[column_x 2.5] + 0.15}]
hwire m2 $y_gate_track [expr {-$x_in_end}] [expr {-[column_x 0.5] + 0.15}]
hwire m2 $y_gate_track [expr {[column_x 0.5] - 0.15}] $x_in_end

# Latch tracks
# vin and vref change tracks at the axis, so that each runs half its length on
# either track and both couple equally to start. The change is drawn in metal2
# as mirror images, and the two nets overlap only where they cross on the
# middle line, with vin lifted to metal3 there. The first stacked crossover
# (vin in metal3 over vref in metal1) gave vref 0.11 fF more to vss.
set x_high_end [expr {[column_x 2.5] + $mirror_l / 2.0 + $contact_offset + 0.2}]
set x_low_end [expr {$x_latch_n - $latch_n_l / 8.0 + 0.2}]
set x_turn 1.0          ;# where each net leaves its high track
set x_drop 0.25         ;# where each net reaches its low track
set y_cross [expr {($track(low) + $track(high)) / 2.0}]
hwire m2 $track(high) [expr {-$x_high_end}] [expr {-$x_turn + 0.15}]
hwire m2 $track(high) [expr {$x_turn - 0.15}] $x_high_end
hwire m2 $track(low) [expr {-$x_low_end}] [expr {-$x_drop + 0.15}]
hwire m2 $track(low) [expr {$x_drop - 0.15}] $x_low_end

# vin: lifted down from its high track, under vref, up from its low track
vwire m2 $x_drop $track(low) $y_cross
hwire m2 $y_cross [expr {$x_drop + 0.15}] [expr {-$x_turn - 0.15}]
vwire m2 [expr {-$x_turn}] $y_cross $track(high)
vwire m3 [expr {-$x_turn}] $y_cross $track(high) 0.41
via2 [expr {-$x_turn}] $track(high)

# vref: lifted all the way from its low track over vin to its high track
via2 [expr {-$x_drop}] $track(low)
vwire m3 [expr {-$x_drop}] $track(low) $y_cross 0.41
hwire m3 $y_cross [expr {-$x_drop - 0.205}] [expr {$x_turn + 0.205}] 0.41
vwire m3 $x_turn $y_cross $track(high) 0.41
via2 $x_turn $track(high)

set x_start_drop [expr {($x_reset + $x_tail_reset) / 2.0}]
hwire m2 $track(start) [expr {-$x_start_gate - 0.2}] [expr {$x_start_gate + 0.2}]

foreach {side sign} {1 -1 2 1} {
    # supplies
    riser MP$side [expr {$sign > 0 ? "left" : "right"}] $y_vdd_low
    riser MPRS$side [expr {$sign > 0 ? "right" : "left"}] $y_vdd_low
    riser MPRT$side [expr {$sign > 0 ? "left" : "right"}] $y_vdd_low
    riser MNST$side [expr {$sign > 0 ? "right" : "left"}] $y_vss

    # own output: P, N and reset drains
    set inner [expr {$sign > 0 ? "left" : "right"}]
    set outer [expr {$sign > 0 ? "right" : "left"}]
    set x_drain [terminal MP$side $outer]
    set x_reset_drain [terminal MPRS$side $inner]
    set y_reset [lindex $device(MPRS$side) 2]
    rect m1 $x_reset_drain [expr {$y_reset - $reset_w / 2.0}] $x_drain [expr {$y_reset + $reset_w / 2.0}]
    drop $x_drain [lindex $device(MP$side) 2] $track(high)
    drop [terminal MN$side $inner] $y_latch_n $track(high)

    # cross-coupled gates
    drop [expr {$sign * ($x_latch_p - $latch_p_l / 4.0)}] $y_latch_p_gate $track(low)
    drop [expr {$sign * ($x_latch_n - $latch_n_l / 8.0)}] $y_latch_n_gate $track(low)

    # tail: shared N source and start switch drain, up to the tail reset drain
    drop [expr {$sign * $x_tail}] $y_latch_n [lindex $device(MPRT$side) 2]
    stack [expr {$sign * $x_tail}] [lindex $device(MPRT$side) 2]

    # start: both reset gates, then the start switch gate
    hwire m1 $y_latch_p_gate [expr {$sign * $x_reset}] [expr {$sign * $x_tail_reset}] 0.23
    drop [expr {$sign * $x_start_drop}] $y_latch_p_gate $track(start)
    drop [expr {$sign * $x_start_gate}] [gate MNST$side top] $track(start)
}

# PORTS
set port_index 0
foreach {name layer x y} [list \
    vdd m1 0 [expr {$y_vdd_high + 0.115}] \
    vss m1 0 [expr {$y_vss + 0.115}] \
    in m2 [expr {-[column_x 1.5]}] $y_gate_track \
    ref m2 [column_x 1.5] $y_gate_track \
    start m2 0 $track(start) \
    vin m2 [expr {-[column_x 2]}] $track(high) \
    vref m2 [column_x 2] $track(high)] {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make [incr port_index]
}

# CENTROID REPORT
foreach group [lsort [array names centroid_of]] {
    lassign [centroid $centroid_of($group)] x y
    puts [format "centroid %-15s x %8.3f um  y %7.3f um" $group $x $y]
}

# OUTPUT
gds write quell_core.gds
quit -noprompt
