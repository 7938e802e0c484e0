# duffel_trip macro: magic -dnull -noconsole -rcfile sky130A.magicrc layout/duffel_trip.tcl

set core_gds build/layout/dt_core.gds
set bias_gds build/layout/dt_bias.gds
set out_gds build/layout/duffel_trip.gds
set out_lef build/layout/duffel_trip.lef

# pins along the south edge, west to east
set pin_order {VDD VSS INP INM VREF PD HYS0 HYS1 OUT}

source [file join [file dirname [info script]] draw.tcl]

# Routes run half their width past each end, so that their corners are square.
proc hroute {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vroute {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack from a landing on m1 or m2 up to m3 or m4, with an m3 pad
# large enough for the minimum area
proc rise {from to x y} {
    if {$from eq "m1"} {
        via1 $x $y
    }
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$to eq "m4"} {
        via3 $x $y
    }
}

# point of a port label and bounding box of a leaf, in the leaf's own um
proc label_at {cell net} {
    load $cell
    select top cell
    findlabel $net
    lassign [box values] x y
    return [list [magic::i2u $x] [magic::i2u $y]]
}

proc label_layer {cell net} {
    load $cell
    select top cell
    findlabel $net
    select clear
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    return $layer
}

proc cell_bounds {cell} {
    load $cell
    select top cell
    set bounds {}
    foreach value [box values] {
        lappend bounds [magic::i2u $value]
    }
    return $bounds
}

# leaves
gds read $core_gds
gds read $bias_gds
set core [cell_bounds dt_core]
set bias [cell_bounds dt_bias]
foreach net {VSS INP INM PD READY IBIAS OUT HYS0 HYS1} {
    set core_pin($net) [label_at dt_core $net]
}
foreach net {HYS0 HYS1} {
    set core_layer($net) [label_layer dt_core $net]
}
foreach net {VDD VSS VREF PD READY IBIAS} {
    set bias_pin($net) [label_at dt_bias $net]
}
lassign $core core_left core_bottom core_right core_top
lassign $bias bias_left bias_bottom bias_right bias_top

# dt_bias sits above dt_core with IBIAS straight above IBIAS, and a channel
# between them for the jogs of VDD, VSS, VREF, PD and READY
set gap 2.7
set bias_x [expr {[lindex $core_pin(IBIAS) 0] - [lindex $bias_pin(IBIAS) 0]}]
set bias_y [expr {$core_top + $gap - $bias_bottom}]
proc from_bias {point} {
    global bias_x bias_y
    lassign $point x y
    return [list [expr {$x + $bias_x}] [expr {$y + $bias_y}]]
}
foreach net [array names bias_pin] {
    set upper($net) [from_bias $bias_pin($net)]
}
set bias_north [expr {$bias_top + $bias_y}]
set bias_east [expr {$bias_right + $bias_x}]
set level_low [expr {$core_top + 0.9}]
set level_high [expr {$core_top + 1.8}]
set level_vss [expr {$core_top + 0.45}]

# south channel and the VSS ring around the macro
set channel [expr {$core_bottom - 1.0}]
set ring_south [expr {$channel - 1.2}]
set ring_west [expr {$core_left - 5.8}]
set ring_east [expr {max($core_right, $bias_east) + 1.2}]
set ring_north [expr {$bias_north + 1.2}]
set edge [expr {$ring_south - 0.5}]
set edge_north [expr {$ring_north + 0.5}]

# pin columns, west to east
set spine [expr {$ring_west + 2.0}]
set stripe_width 1.6
set pin_x(VDD) $spine
set pin_x(VSS) [expr {$spine + 2.2}]
set pin_x(INP) [lindex $core_pin(INP) 0]
set pin_x(INM) [lindex $core_pin(INM) 0]
set pin_x(VREF) [expr {[lindex $core_pin(INM) 0] + 2.3}]
set pin_x(PD) [expr {[lindex $core_pin(PD) 0] + 1.2}]
set pin_x(HYS0) [lindex $core_pin(HYS0) 0]
set pin_x(HYS1) [lindex $core_pin(HYS1) 0]
set pin_x(OUT) [expr {max($pin_x(PD) + 4.4, $pin_x(HYS1) + 2.0)}]

# HYS0 and HYS1 drop straight from their labels, so the pins keep the port
# order only while dt_core keeps its mode ports east of PD in that order.
foreach {west east} {PD HYS0 HYS0 HYS1} {
    if {$pin_x($east) - $pin_x($west) < 1.2} {
        puts "Error: pin $east at x = $pin_x($east) is not east of $west at x = $pin_x($west)"
        quit -noprompt
    }
}

# The macro is drawn in dt_core's own frame and shifted so that its lower
# left corner lands on the origin.
set shift [list [expr {0.205 - $ring_west}] [expr {-$edge}]]

cellname create duffel_trip
load duffel_trip
snap internal
getcell dt_core child 0 0 parent [lindex $shift 0]um [lindex $shift 1]um
lassign [from_bias {0 0}] x y
getcell dt_bias child 0 0 parent [expr {$x + [lindex $shift 0]}]um [expr {$y + [lindex $shift 1]}]um

# VSS ring, tied to dt_core's pair ring on the west, to its strip rail on the
# east and to dt_bias in the channel
tap_ring p $ring_west $ring_south $ring_east $ring_north
set pair_ring_y -12.0
hroute m1 $ring_west [expr {$core_left + 0.6}] $pair_ring_y 0.3
hroute m1 [expr {$core_right - 0.9}] $ring_east [lindex $core_pin(VSS) 1] 0.23
lassign $upper(VSS) x y
hroute m1 $ring_west $x $level_vss 0.3
vroute m1 $x $level_vss $y 0.3

# VDD spine on m3, tied to dt_core's cell ring and to dt_bias
hroute m1 $spine [expr {$core_left + 0.45}] 0 0.3
rise m1 m3 $spine 0
lassign $upper(VDD) x y
vroute m3 $spine $channel $level_low
hroute m3 $spine $x $level_low
vroute m3 $x $level_low $y
via2 $x $y

# inputs leave dt_core on its m3 risers
foreach net {INP INM} {
    lassign $core_pin($net) x y
    vroute m3 $x $channel $y 0.3
    via3 $x $channel
}

# OUT, m1 in dt_core's output strip, jogs east of PD in the south channel
lassign $core_pin(OUT) x y
rise m1 m4 $x $y
vroute m4 $x $channel $y
via3 $x $channel
hroute m3 $x $pin_x(OUT) $channel
via3 $pin_x(OUT) $channel

# PD, from dt_core's m2 track up to dt_bias and down to its pin
lassign $core_pin(PD) x y
set x $pin_x(PD)
rise m2 m4 $x $y
rect m4 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] $level_high
via3 $x $level_high
lassign $upper(PD) xb yb
hroute m3 $x $xb $level_high
vroute m3 $xb $level_high $yb

# HYS0 and HYS1, from dt_core's mode ports straight down on m4
foreach net {HYS0 HYS1} {
    lassign $core_pin($net) x y
    switch $core_layer($net) {
        metal2 { rise m2 m4 $x $y }
        metal3 { via3 $x $y }
        default {
            puts "Error: $net is labelled on $core_layer($net) in dt_core, not on metal2 or metal3"
            quit -noprompt
        }
    }
    vroute m4 $x $channel $y
}

# READY, from dt_bias to dt_core's hold switches
lassign $core_pin(READY) x y
rise m1 m4 $x $y
vroute m4 $x $y $level_low
via3 $x $level_low
lassign $upper(READY) xb yb
hroute m3 $x $xb $level_low
vroute m3 $xb $level_low $yb

# IBIAS, straight down from dt_bias to dt_core's m3 riser
lassign $core_pin(IBIAS) x y
set y [expr {$y + 0.7}]
via3 $x $y
lassign $upper(IBIAS) xb yb
vroute m4 $x $y $yb
via3 $x $yb

# VREF, from dt_bias's north edge over both leaves to its pin
lassign $upper(VREF) xb yb
via3 $xb $yb
vroute m4 $xb $level_low $yb
via3 $xb $level_low
hroute m3 $xb $pin_x(VREF) $level_low
via3 $pin_x(VREF) $level_low
rect m4 [expr {$pin_x(VREF) - 0.2}] $edge [expr {$pin_x(VREF) + 0.2}] $level_low

# Power stripes run the macro's full height on m4 west of both leaves, clear
# of the A and B tracks, so that any m5 strap of a chip's grid crosses them.
set half [expr {$stripe_width / 2}]
foreach net {VDD VSS} {
    rect m4 [expr {$pin_x($net) - $half}] $edge [expr {$pin_x($net) + $half}] $edge_north
}
via3 $spine $channel
for {set y [expr {$channel + 4.0}]} {$y < $level_low - 1.0} {set y [expr {$y + 4.0}]} {
    via3 $spine $y
}
via3 $spine $level_low
foreach y [list $ring_south $pair_ring_y $ring_north] {
    foreach dx {-0.4 0.4} {
        rise m1 m4 [expr {$pin_x(VSS) + $dx}] $y
    }
}

# signal pins on m4 at the south edge
foreach net $pin_order {
    set x $pin_x($net)
    if {$net ni {VDD VSS PD VREF}} {
        rect m4 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] $channel
    }
}

# Every label covers its pin's metal, the whole stripe for VDD and VSS and
# the stub from the edge to the channel for the others, because the LEF
# takes each pin from the metal under its label.
foreach net $pin_order use {power ground signal signal signal signal signal signal signal} \
        class {inout inout input input input input input input output} {
    set x $pin_x($net)
    if {$net in {VDD VSS}} {
        setbox [expr {$x - $half}] $edge [expr {$x + $half}] $edge_north
    } else {
        setbox [expr {$x - 0.2}] $edge [expr {$x + 0.2}] $channel
    }
    label $net c metal4
    port make
    port use $use
    port class $class
}

# write
select top cell
puts "duffel_trip size: [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir [file dirname $out_gds]
gds write $out_gds
lef write $out_lef -hide
quit -noprompt
