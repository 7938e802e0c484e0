# dt_core layout: magic -dnull -noconsole -rcfile sky130A.magicrc layout/dt_core.tcl

# device sizes, W and L in um
set size(cell)   {3 0.68}     ;# MLA MCA MLB MCB, pfet_01v8
set size(half)   {1.2 0.88}   ;# M01A M01B MAA MAB, pfet_01v8
set size(mode)   {1.5 0.15}   ;# MSDA MSDB MSCA MSCB MS01 MSMA, pfet_01v8
set size(pair)   {2 4}        ;# MP MM, nfet_01v8_lvt
set size(tail)   {1 8}        ;# MTD MHC1 MHC2
set size(mirror) {1.12 8}     ;# MT
set size(clamp)  {0.42 0.5}   ;# MCLA MCLB
set size(inv)    {0.42 0.5}   ;# MYP MYN MOP MON MPDP MPDN MHIP MHIN
set size(hold)   {0.42 1}     ;# MHR MHP MHS MTOFF
set size(down)   {0.5 1}      ;# MDD M02
set size(switch) {0.42 0.15}  ;# MCLY
set size(gate)   {0.42 0.15}  ;# MIkN MIkP MKkN MKkP
set size(decode) {0.42 0.5}   ;# MXEN MXEP MXON MXOP
set size(outclamp) {0.42 0.35} ;# MCLO, nfet_01v8_lvt
set size(cap)    {5 5}        ;# CHOLD

# unit counts
set count(tail)  5

# pair rows, a dummy added at each end (A: INP unit on node A, B: INM unit on node B)
set pair_pattern {{A B B A} {B A A B}}

set out_gds build/layout/dt_core.gds

source [file join [file dirname [info script]] draw.tcl]

# horizontal m2 between two vias, with their landing
proc link {xa xb y {width 0.28}} {
    hwire m2 [expr {min($xa, $xb) - 0.2}] [expr {max($xa, $xb) + 0.2}] $y $width
}

# via stack up to an m3 track, its x kept for the track's span
proc tap {track x y} {
    global taps
    via12 $x $y
    dict lappend taps $track $x
}

# ends of a mirrored pair of tracks, one running right to its riser edge at
# riser and the other left to -riser, both as long as the longer needs
proc mirrored_spans {right left riser} {
    global taps
    set right_taps [dict get $taps $right]
    set left_taps [dict get $taps $left]
    set inner [expr {max(-[tcl::mathfunc::min {*}$right_taps], [tcl::mathfunc::max {*}$left_taps]) + 0.15}]
    set outer [expr {max($riser, [tcl::mathfunc::max {*}$right_taps] + 0.15, 0.15 - [tcl::mathfunc::min {*}$left_taps])}]
    return [list [expr {-$inner}] $outer [expr {-$outer}] $inner]
}

set taps [dict create]

# Cell units on A or B keep drain and source m1 only around their vias, and
# units gated by A or B have only the gate contact that they use, to keep the
# sidewall capacitance between those nodes and VDD down.
proc unit_options {drain gate} {
    set options {}
    switch $drain {
        A { lappend options viasrc 50 viadrn -20 }
        B { lappend options viasrc 50 viadrn +20 }
    }
    switch $gate {
        A { lappend options botc 0 }
        B { lappend options topc 0 }
    }
    return $options
}

# nets of each unit: drain gate. A kind ending in S is a unit with a source
# switch (MLA2 MCA4 MLB2 MCB4); DUMMY_LOW has its gate contact at its foot.
set cell_nets [dict create LA {A A} CA {A B} LB {B B} CB {B A} LAS {A A} CAS {A B} LBS {B B} CBS {B A} \
    M01 {Y A} MA {DOWN B} DUMMY {VDD VDD} DUMMY_LOW {VDD VDD}]

# the switched units' switch gates, the side of the switch's gate contact, and
# where the switch's diffusion starts from the unit's centre: over the unit's
# source li, with the gate contact clear of the A gate contacts around it
set switch_gate [dict create LAS {Q1 w -0.79} LBS {Q1 w -0.9} CAS {XOFF e -0.7} CBS {XOFF w -0.79}]

# Every device cell is made before drawing starts, because measuring one
# loads it as the edit cell.
foreach {model group} {
    pfet_01v8 cell nfet_01v8_lvt pair nfet_01v8 tail nfet_01v8 mirror pfet_01v8 clamp
    pfet_01v8 inv nfet_01v8 inv pfet_01v8 hold nfet_01v8 hold nfet_01v8 down nfet_01v8 switch
    nfet_01v8_lvt outclamp
} {
    device $model {*}[dims $group]
}
foreach {drain gate} [concat {*}[dict values $cell_nets]] {
    device pfet_01v8 {*}[dims cell] [unit_options $drain $gate]
}
foreach {model group options} {
    pfet_01v8 cell {topc 0}
    pfet_01v8 half {botc 0} pfet_01v8 half {topc 0} pfet_01v8 half {topc 0 botc 0}
    pfet_01v8 mode {topc 0 viasrc 0 viadrn 0} pfet_01v8 mode {botc 0 viasrc 0 viadrn 0}
    pfet_01v8 inv {botc 0} pfet_01v8 inv {topc 0} nfet_01v8 inv {topc 0} nfet_01v8 inv {botc 0}
    pfet_01v8 gate {botc 0} pfet_01v8 gate {topc 0} nfet_01v8 gate {topc 0} nfet_01v8 gate {botc 0}
    pfet_01v8 decode {botc 0} pfet_01v8 decode {topc 0} nfet_01v8 decode {topc 0} nfet_01v8 decode {botc 0}
} {
    device $model {*}[dims $group] $options
}
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [lindex [dims cap] 0] l [lindex [dims cap] 1]]

cellname create dt_core
load dt_core
snap internal

lassign [dims cell] cell_w cell_l
lassign [dims pair] pair_w pair_l
lassign [dims tail] tail_w tail_l
lassign [dims mirror] mirror_w mirror_l
lassign [dims cap] cap_w cap_l

# hysteresis cell row
set cell_pitch [expr {$cell_l + 1.2}]
# The VDD straps run inside the A and B tracks, which keeps A and B as far
# apart as the unit strips allow.
set cell_vdd 0.6
set track_a [expr {max(1.2, $cell_w / 2 - 0.3)}]
set track_b [expr {-$track_a}]
set cell_via [expr {$cell_w / 2 + 0.85}]
set cell_ring [expr {$cell_w / 2 + 1.6}]
# The ring's top side stands ring_lift higher than its bottom, to make room
# for the source switches; the channels above it move up with it.
set ring_lift 1.0
set cell_ring_top [expr {$cell_ring + $ring_lift}]
set channel_down [expr {$cell_w / 2 + 2.6 + $ring_lift}]
set channel_y [expr {$cell_w / 2 + 3.2 + $ring_lift}]
set channel_hold_b [expr {$cell_w / 2 + 3.8 + $ring_lift}]

# The row, west to east, one unit a pitch. Its east half is its west half
# turned about the axis with A and B exchanged, so that each node sees the
# same row. The units that the mode pins switch off (kinds ending in S) are
# the two cross units at the middle and one diode unit a side, mirrored. In
# pitches from the axis, east positive, the centroids become:
#   A's cross units    0 with all four on,  -1/6 with MCA4 off (+0.5 off)
#   B's cross units    0 with all four on,  +1/6 with MCB4 off (-0.5 off)
#   A's diode units +1/2 with both on,      -2.5 with MLA2 off (+3.5 off)
#   B's diode units -1/2 with both on,      +2.5 with MLB2 off (-3.5 off)
# A's and B's diode centroids cannot both stay on the axis once the switched
# units mirror each other, so they sit half a pitch to either side, and the
# outer units are the switched ones, leaving the single units nearer the axis.
# M01 and MA are each two halves stacked in one unit's place (split_unit), so
# the row keeps today's length. The clamps MCLA and MCLB stand next to M01 and
# MA, inside the end dummies, so that the A and B tracks end at their risers,
# 1.9 um shorter than before, which pays for part of what the switches add.
set cell_row {DUMMY MCLB MA CB CA LBS LA CA CBS CAS CB LB LAS CB CA M01 MCLA DUMMY_LOW}
set cell_units [llength $cell_row]
set cell_left [expr {-($cell_units - 1) / 2.0 * $cell_pitch}]
set cell_right [expr {-$cell_left}]
set cell_ring_x [expr {$cell_right + 2.3}]

# The source switches lie turned in a row between the units' tops and the
# raised ring, as far from A's gate contacts as the lines above them allow.
# Their drain rows take the units' sources on li and their source rows reach
# the ring's top tap on li, the shortest way to VDD. Their gates take Q1 and
# XOFF on m1 lines right under the ring, whose m1 screens them from the DOWN
# channel above it.
set switch_y [expr {$cell_ring_top - 1.22}]
set track_q1 [expr {$switch_y + 0.435}]
set track_xoff [expr {$switch_y + 0.835}]
set switch_pads [dict create]

# via1 with its m1 landing along x, for the m1 lines under the ring
proc via1_x {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# a source switch whose diffusion runs east from d0, whose drain row takes the
# unit's source li at li_x, and whose gate contact lies on side (w or e)
proc source_switch {d0 li_x side gate} {
    global switch_y cell_ring_top switch_pads track_xoff track_q1
    set d1 [expr {$d0 + [lindex [dims mode] 0]}]
    if {$li_x < $d0 || $li_x + 0.17 > $d1} {
        error "source switch at $d0 misses its li at $li_x"
    }
    if {$side eq "w"} {
        set t [place pfet_01v8 {*}[dims mode] [expr {$d0 + 0.57}] $switch_y 90 {topc 0 viasrc 0 viadrn 0}]
    } else {
        set t [place pfet_01v8 {*}[dims mode] [expr {$d0 + 0.93}] $switch_y 90 {botc 0 viasrc 0 viadrn 0}]
    }
    rect li [expr {$d0 + 0.1}] [expr {$switch_y + 0.2}] [expr {$d1 - 0.1}] $cell_ring_top
    set pad [dict get $t $side]
    dict lappend switch_pads $gate [cx $pad]
    if {$gate eq "Q1"} {
        rect m1 [x1 $pad] [y1 $pad] [x2 $pad] [expr {$track_q1 + 0.07}]
    } else {
        # over the Q1 line on m2
        via1 [cx $pad] $switch_y
        vwire m2 [cx $pad] $switch_y $track_xoff 0.28
        via1_x [cx $pad] $track_xoff
    }
}

# M01 and MA: two halves stacked in one unit's place with their gates joined
# on poly between them. The lower half's source is on VDD, the upper half's
# goes to its switch; the gate contact is on A's side for M01, B's for MA.
proc split_unit {kind x} {
    global cell_vdd track_a track_b cell_via switch_y
    lassign [dims half] w l
    if {$kind eq "M01"} {
        set upper [place pfet_01v8 $w $l $x 0.9 0 {botc 0}]
        set lower [place pfet_01v8 $w $l $x -0.75 0 {topc 0 botc 0}]
        set pad [dict get $upper n]
        gate_to $pad $track_a
        tap A [cx $pad] $track_a
        # The upper source's li passes the gate contact 0.17 um east of it.
        rect li [expr {$x + 0.5}] 1.0 [expr {$x + 0.78}] 1.34
        rect li [expr {$x + 0.61}] 1.3 [expr {$x + 0.78}] [expr {$switch_y - 0.2}]
        source_switch [expr {$x - 0.37}] [expr {$x + 0.61}] e Q1
    } else {
        set upper [place pfet_01v8 $w $l $x 0.75 0 {topc 0 botc 0}]
        set lower [place pfet_01v8 $w $l $x -0.9 0 {topc 0}]
        set pad [dict get $lower s]
        gate_to $pad $track_b
        tap B [cx $pad] $track_b
        rect li [expr {$x + 0.5}] 1.3 [expr {$x + 0.67}] [expr {$switch_y - 0.2}]
        source_switch [expr {$x - 0.56}] [expr {$x + 0.5}] e Q1
    }
    rect poly [expr {$x - $l / 2}] -0.15 [expr {$x + $l / 2}] 0.15
    set west [dict get $upper w]
    rect m1 [x1 $west] -0.3 [x2 $west] 0.3
    via1 [cx [dict get $lower e]] [expr {-$cell_vdd}]
    set xs [strip_to $west w $cell_via]
    via12 $xs $cell_via
    return $xs
}

for {set i 0} {$i < $cell_units} {incr i} {
    set kind [lindex $cell_row $i]
    set x [expr {$cell_left + $i * $cell_pitch}]
    if {$kind eq "MCLA"} {
        set t [place pfet_01v8 {*}[dims clamp] $x $track_a]
        tap A [cx [dict get $t w]] $track_a
        hwire m1 [x1 [dict get $t e]] $cell_ring_x $track_a 0.3
        gate_to [dict get $t n] $cell_via
        via2 [cx [dict get $t n]] $cell_via
        # HOLD_B rises past the end dummy, where it rose before the clamp
        # moved in, so that its channel keeps its length beside Y's
        set hold_b_start [expr {$x + $cell_pitch}]
        hwire m3 [cx [dict get $t n]] [expr {$hold_b_start + 0.15}] $cell_via 0.33
        vwire m3 $hold_b_start [expr {$cell_via - 0.165}] $channel_hold_b
        via2 $hold_b_start $channel_hold_b
        continue
    }
    if {$kind eq "MCLB"} {
        set t [place pfet_01v8 {*}[dims clamp] $x $track_b]
        tap B [cx [dict get $t e]] $track_b
        hwire m1 [expr {-$cell_ring_x}] [x2 [dict get $t w]] $track_b 0.3
        gate_to [dict get $t s] [expr {-$cell_vdd}]
        continue
    }
    if {$kind eq "M01"} {
        set y_start [split_unit M01 $x]
        vwire m3 $y_start $cell_via $channel_y
        via2 $y_start $channel_y
        continue
    }
    if {$kind eq "MA"} {
        set down_start [split_unit MA $x]
        vwire m3 $down_start $cell_via $channel_down
        via2 $down_start $channel_down
        continue
    }
    lassign [dict get $cell_nets $kind] drain gate
    set options [unit_options $drain $gate]
    if {$kind eq "DUMMY_LOW"} {
        set options {topc 0}
    }
    set t [place pfet_01v8 $cell_w $cell_l $x 0 0 $options]
    set west [dict get $t w]
    set east [dict get $t e]
    set switched [dict exists $switch_gate $kind]
    if {!$switched} {
        via1 [cx $east] $cell_vdd
        via1 [cx $east] [expr {-$cell_vdd}]
    }
    switch $drain {
        A { tap A [cx $west] $track_a }
        B { tap B [cx $west] $track_b }
        VDD {
            via1 [cx $west] $cell_vdd
            via1 [cx $west] [expr {-$cell_vdd}]
        }
    }
    if {$drain eq $gate && $drain in {A B}} {
        set level [expr {$drain eq "A" ? $track_a : $track_b}]
        rect m1 [x1 $west] [expr {$level - 0.18}] [expr {$x + 0.13}] [expr {$level + 0.18}]

        # The drain and gate vias of a diode unit are too close for separate
        # m2 landings, so one m2 bar joins them.
        rect m2 [expr {[cx $west] - 0.18}] [expr {$level - 0.13}] [expr {$x + 0.18}] [expr {$level + 0.13}]
    }
    switch $gate {
        A {
            gate_to [dict get $t n] $track_a
            if {$drain ne "A"} { tap A [cx [dict get $t n]] $track_a }
        }
        B {
            gate_to [dict get $t s] $track_b
            if {$drain ne "B"} { tap B [cx [dict get $t s]] $track_b }
        }
        VDD {
            if {$kind eq "DUMMY_LOW"} {
                set pad [dict get $t s]
                rect m1 [x1 $west] [y1 $pad] [x2 $east] [expr {0.18 - $cell_vdd}]
            } else {
                set pad [dict get $t n]
                rect m1 [x1 $west] [expr {$cell_vdd - 0.18}] [x2 $east] [y2 $pad]
            }
        }
    }

    # A switched unit's source runs up on li to its switch; past an A gate
    # contact the li steps 0.11 um east to keep 0.17 um from it.
    if {$switched} {
        lassign [dict get $switch_gate $kind] switch_net side d0
        if {$gate eq "A"} {
            set li_x [expr {$x + 0.51}]
            rect li [expr {$x + 0.4}] 1.0 [expr {$li_x + 0.17}] 1.34
            set li_from 1.3
        } else {
            set li_x [expr {$x + 0.4}]
            set li_from 1.6
        }
        rect li $li_x $li_from [expr {$li_x + 0.17}] [expr {$switch_y - 0.2}]
        source_switch [expr {$x + $d0}] $li_x $side $switch_net
    }
}

# the Q1 and XOFF lines, from their m3 in the ring's east end, clear of the
# A track's end and of MCLA's HOLD_B riser
set xoff_x [expr {$cell_right + 0.92}]
set q1_x [expr {$cell_right + 1.77}]
foreach {net x y} [list Q1 $q1_x $track_q1 XOFF $xoff_x $track_xoff] {
    hwire m1 [expr {[tcl::mathfunc::min {*}[dict get $switch_pads $net]] - 0.115}] $x $y 0.14
    via1_x $x $y
    via2 $x $y
}

# cell tracks, n-well and its ring
foreach y [list $cell_vdd [expr {-$cell_vdd}]] {
    hwire m2 [expr {-$cell_ring_x}] $cell_ring_x $y
    via1 [expr {-$cell_ring_x}] $y
    via1 $cell_ring_x $y
}
rect nwell [expr {-$cell_ring_x - 0.4}] [expr {-$cell_ring - 0.4}] [expr {$cell_ring_x + 0.4}] [expr {$cell_ring_top + 0.4}]
tap_ring n [expr {-$cell_ring_x}] [expr {-$cell_ring}] $cell_ring_x $cell_ring_top

# input pair, two rows
set pair_pitch [expr {$pair_l + 1.2}]
set pair_track [expr {min(0.6, $pair_w / 2 - 0.2)}]
set pair_gate_near [expr {$pair_w / 2 + 0.9}]
set pair_gate_far [expr {$pair_w / 2 + 1.5}]
set pair_units [expr {[llength [lindex $pair_pattern 0]] + 2}]
set pair_left [expr {-($pair_units - 1) / 2.0 * $pair_pitch}]
set pair_right [expr {-$pair_left}]
set pair_reach [expr {$pair_right + $pair_l / 2 + 0.3}]
set ring_left [expr {-$pair_reach - 1.2}]
set ring_middle [expr {$pair_reach + 1.2}]
set riser_inm [expr {$pair_reach + 1.7}]
set riser_tail [expr {$pair_reach + 2.7}]
set riser_inp [expr {-$riser_inm}]

# A and B rise in the gap between each end dummy of the cell row and its
# neighbour, clear of their m1, so that their tracks stop short of the pair ends.
set riser_a [expr {$cell_right - 1.5 * $cell_pitch + 0.1}]
set riser_b [expr {-$riser_a}]

set ring_half [expr {max(($pair_w + 1.2) / 2 + $pair_w / 2 + 2.1, $tail_l / 2 + 0.9)}]
set ring_top [expr {-$cell_ring - 1.5}]
set row_mid [expr {$ring_top - $ring_half}]
set ring_bottom [expr {$row_mid - $ring_half}]
set pair_rows [list [expr {$row_mid + ($pair_w + 1.2) / 2}] [expr {$row_mid - ($pair_w + 1.2) / 2}]]

foreach row {0 1} {
    set y [lindex $pair_rows $row]
    if {$row == 0} {
        set pad n
        set inp [expr {$y + $pair_gate_far}]
        set inm [expr {$y + $pair_gate_near}]
    } else {
        set pad s
        set inp [expr {$y - $pair_gate_near}]
        set inm [expr {$y - $pair_gate_far}]
    }
    for {set j 0} {$j < $pair_units} {incr j} {
        set x [expr {$pair_left + $j * $pair_pitch}]
        set t [place nfet_01v8_lvt $pair_w $pair_l $x $y]
        set west [dict get $t w]
        set east [dict get $t e]
        if {$j == 0 || $j == $pair_units - 1} {
            set top [y2 [dict get $t n]]
            set bottom [y1 [dict get $t s]]
            if {$j == 0} {
                rect m1 $ring_left $bottom [expr {[x1 [dict get $t n]] + 0.08}] $top
            } else {
                rect m1 [expr {[x2 [dict get $t n]] - 0.08}] $bottom $ring_middle $top
            }
            hwire m1 [x1 $west] [x2 $east] $y 0.3
            continue
        }
        via1 [cx $east] $y
        if {[lindex $pair_pattern $row [expr {$j - 1}]] eq "A"} {
            tap A$row [cx $west] [expr {$y + $pair_track}]
            gate_to [dict get $t $pad] $inp
            dict lappend taps INP$row [cx [dict get $t $pad]]
        } else {
            tap B$row [cx $west] [expr {$y - $pair_track}]
            gate_to [dict get $t $pad] $inm
            dict lappend taps INM$row [cx [dict get $t $pad]]
        }
    }

    # A and B on m3 and the inputs on m2, each only as far as its units and riser
    lassign [mirrored_spans A$row B$row [expr {$riser_a + 0.15}]] a_low a_high b_low b_high
    hwire m3 $a_low $a_high [expr {$y + $pair_track}] 0.3
    hwire m3 $b_low $b_high [expr {$y - $pair_track}] 0.3
    lassign [mirrored_spans INM$row INP$row [expr {$riser_inm + 0.2}]] inm_low inm_high inp_low inp_high
    hwire m2 $inp_low $inp_high $inp
    hwire m2 $inm_low $inm_high $inm
    hwire m2 [expr {$pair_left}] [expr {$riser_tail + 0.2}] $y
    via2 $riser_tail $y
    via2 $riser_inp $inp
    via2 $riser_inm $inm
    lappend pair_inp $inp
    lappend pair_inm $inm
}

# cell tracks and the A and B risers, equal in length
lassign [mirrored_spans A B [expr {$riser_a + 0.15}]] a_low a_high b_low b_high
hwire m3 $a_low $a_high $track_a 0.3
hwire m3 $b_low $b_high $track_b 0.3
# each track's end, its riser's top and the clamp's tap in one piece of m3
rect m3 $riser_a [expr {$track_a - 0.165}] [expr {$a_high + 0.04}] [expr {$track_a + 0.2}]
rect m3 [expr {$b_low - 0.04}] [expr {$track_b - 0.165}] $riser_b [expr {$track_b + 0.165}]
set low_row [lindex $pair_rows 1]
set riser_start [expr {$low_row + $pair_track - 0.2}]
set riser_length [expr {$track_a + 0.2 - $riser_start}]
vwire m3 $riser_a $riser_start [expr {$riser_start + $riser_length}]

# B's lowest pair track is nearer to its cell track than A's is, so B's riser
# runs on past the cell track to the same length as A's.
set riser_start [expr {$low_row - $pair_track - 0.2}]
vwire m3 $riser_b $riser_start [expr {$riser_start + $riser_length}]
vwire m3 $riser_inp [expr {[lindex $pair_inp 1] - 0.2}] [expr {[lindex $pair_inp 0] + 0.2}]
vwire m3 $riser_inm [expr {[lindex $pair_inm 1] - 0.2}] [expr {[lindex $pair_inm 0] + 0.2}]

# tail mirror and hold copy, units turned so that the long gate runs vertically
set tail_width [expr {max($tail_w, $mirror_w)}]
set tail_pitch [expr {$tail_width + 1.2}]
set tail_first [expr {$ring_middle + 1.2 + $tail_width / 2 + 0.45}]
set tail_track [expr {$row_mid - $tail_l / 2 + 0.6}]
set ibias_track [expr {$tail_track + 0.7}]
set release_track [expr {$tail_track + 1.4}]
set copy_track [expr {$row_mid + $tail_l / 2 - 0.6}]
set tail_row {DUMMY}
for {set i 0} {$i < $count(tail) / 2} {incr i} { lappend tail_row MT }
lappend tail_row MTD
for {set i 0} {$i < ($count(tail) + 1) / 2} {incr i} { lappend tail_row MT }
lappend tail_row MHC1 MHC2 DUMMY
set tail_units [llength $tail_row]
set ring_right [expr {$tail_first + ($tail_units - 1) * $tail_pitch + $tail_width / 2 + 0.45 + 1.2}]

for {set k 0} {$k < $tail_units} {incr k} {
    set kind [lindex $tail_row $k]
    set x [expr {$tail_first + $k * $tail_pitch}]
    if {$kind eq "MT"} {
        set t [place nfet_01v8 $mirror_w $mirror_l $x $row_mid 90]
    } else {
        set t [place nfet_01v8 $tail_w $tail_l $x $row_mid 90]
    }
    set upper [dict get $t n]
    set lower [dict get $t s]
    set gate [dict get $t w]
    if {$kind eq "DUMMY"} {
        vwire m1 $x [y2 $upper] $ring_top 0.3
        vwire m1 $x $ring_bottom [y1 $lower] 0.3
        vwire m1 [cx $gate] [y1 $gate] $ring_top 0.23
        continue
    }
    if {$kind eq "MHC1"} {
        vwire m1 $x [expr {$copy_track - 0.13}] [y2 $upper] 0.3
        via1 $x $copy_track
        set release_x $x
    } else {
        vwire m1 $x [y2 $upper] $ring_top 0.3
    }
    switch $kind {
        MT { set level $tail_track }
        MTD { set level $ibias_track }
        MHC1 { set level $release_track }
        MHC2 { set level $copy_track }
    }
    vwire m1 $x [y1 $lower] [expr {$level + 0.13}] 0.3
    via1 $x $level
    via1 [cx $gate] $ibias_track
    if {$kind eq "MHC2"} {
        set copy_x $x
    }
}
link $riser_tail [expr {$tail_first + ($count(tail) + 1) * $tail_pitch}] $tail_track
via2 $riser_tail $tail_track
vwire m3 $riser_tail [expr {$tail_track - 0.2}] [expr {[lindex $pair_rows 0] + 0.2}]
link $release_x $copy_x $copy_track

tap_ring p $ring_left $ring_bottom $ring_right $ring_top
tap_line p [expr {$ring_middle - 0.085}] [expr {$ring_bottom - 0.085}] [expr {$ring_middle + 0.085}] [expr {$ring_top + 0.085}]
vwire m1 $ring_middle $ring_bottom $ring_top 0.23

# side strip: inverters, PD and hold switches, DOWN mirror
set strip_pitch 2.4
set strip_first [expr {$cell_ring_x + 3.0}]
set strip_vss $ring_top
set strip_n [expr {$strip_vss + 1.4}]
set strip_p [expr {$strip_n + 5.0}]
set strip_vdd [expr {$strip_p + 1.4}]
set track_pd [expr {$strip_n + 1.2}]
set track_y [expr {$strip_n + 1.8}]
set track_hold [expr {$strip_n + 2.4}]
set track_mix [expr {$strip_n + 3.0}]
set track_spare [expr {$strip_n + 3.6}]
set track_out [expr {$strip_n + 4.2}]

# columns of a pfet over an nfet: name, size and nets (drain gate source)
set strip {
    {MYP inv {Y_B Y VDD}        MYN inv {Y_B Y VSS}}
    {MOP inv {OUT Y_B VDD}      MON inv {OUT Y_B VSS}}
    {MPDP inv {PD_B PD VDD}     MPDN inv {PD_B PD VSS}}
    {MHIP inv {HOLD_B HOLD VDD} MHIN inv {HOLD_B HOLD VSS}}
    {MHR hold {HOLD READY VDD}  MHS hold {HOLD READY RELEASE}}
    {MHP hold {HOLD PD_B VDD}   MCLY switch {Y HOLD VSS}}
    {{} {} {}                   MDD down {DOWN DOWN VSS}}
    {{} {} {}                   M02 down {Y DOWN VSS}}
    {{} {} {}                   MTOFF hold {IBIAS PD VSS}}
    {{} {} {}                   MCLO outclamp {OUT HOLD VSS} nfet_01v8_lvt}
}
set level [dict create PD $track_pd Y $track_y HOLD $track_hold PD_B $track_mix Y_B $track_mix DOWN $track_mix OUT $track_out]

set span [dict create]

set strip_end [expr {$strip_first + ([llength $strip] - 1) * $strip_pitch + 1.6}]
set p_columns 0
foreach column $strip {
    if {[lindex $column 0] ne ""} {
        incr p_columns
    }
}
set p_end [expr {$strip_first + ($p_columns - 1) * $strip_pitch + 1.4}]
set column_index 0
foreach column $strip {
    lassign $column p_name p_size p_nets n_name n_size n_nets n_model
    if {$n_model eq ""} {
        set n_model nfet_01v8
    }
    set x [expr {$strip_first + $column_index * $strip_pitch}]
    incr column_index
    set nt [place $n_model {*}[dims $n_size] $x $strip_n]
    widen_pad [dict get $nt s]
    lassign $n_nets n_drain n_gate n_source
    set paired 0
    if {$p_name ne ""} {
        set pt [place pfet_01v8 {*}[dims $p_size] $x $strip_p]
        lassign $p_nets p_drain p_gate p_source
        strip_to [dict get $pt e] e $strip_vdd
        set paired [expr {$p_gate eq $n_gate}]
    }

    # shared gate and drain of an inverter-like pair
    if {$paired} {
        vwire m1 $x [y1 [dict get $nt n]] [y2 [dict get $pt s]] 0.2
        strip_net $n_gate $x
        set drain_x [strip_to [dict get $pt w] w [y1 [dict get $nt w]]]
        strip_to [dict get $nt w] w [y2 [dict get $pt w]]
        switch $n_drain {
            HOLD_B {
                via12 $drain_x $track_spare
                vwire m3 $drain_x $track_spare $channel_hold_b
                via2 $drain_x $channel_hold_b
                set hold_b_end $drain_x
            }
            OUT {
                port_label OUT metal1 $drain_x [expr {($strip_n + $strip_p) / 2}]
                strip_net OUT $drain_x
            }
            default {
                strip_net $n_drain $drain_x
            }
        }
        if {$n_gate eq "READY"} {
            port_label READY metal1 $x $track_spare
        }
    } else {
        if {$p_name ne ""} {
            gate_to [dict get $pt s] [dict get $level $p_gate]
            reach $p_gate $x
            set drain_x [strip_to [dict get $pt w] w [dict get $level $p_drain]]
            strip_net $p_drain $drain_x
        }
        if {$n_gate eq $n_drain} {
            set drain_x [strip_to [dict get $nt w] w [y2 [dict get $nt n]]]
            rect m1 $drain_x [y1 [dict get $nt n]] $x [y2 [dict get $nt n]]
            gate_to [dict get $nt n] [dict get $level $n_gate]
            reach $n_gate $x
            reach $n_gate $drain_x
        } else {
            gate_to [dict get $nt n] [dict get $level $n_gate]
            reach $n_gate $x
            if {$n_drain eq "IBIAS"} {
                set ibias_x [strip_to [dict get $nt w] w $strip_n]
                via12 $ibias_x $strip_n
            } else {
                set drain_x [strip_to [dict get $nt w] w [dict get $level $n_drain]]
                strip_net $n_drain $drain_x
            }
        }
    }

    # sources
    if {$n_source eq "VSS"} {
        strip_to [dict get $nt e] e $strip_vss
    } else {
        set release_drop [strip_to [dict get $nt e] e $strip_n]
        via12 $release_drop $strip_n
    }
    if {$n_name eq "MDD"} {
        set down_drop [expr {$x + $strip_pitch / 2}]
    }
}

# strip rails and n-well
set strip_left [expr {$strip_first - 1.6}]
set rail_right [expr {$strip_end + $cap_w + 3.2}]
rect nwell $cell_ring_x [expr {$strip_p - 1.0}] $p_end [expr {$strip_vdd + 0.5}]
tap_line n $strip_left [expr {$strip_vdd - 0.085}] [expr {$p_end - 0.4}] [expr {$strip_vdd + 0.085}]
tap_line p $strip_left [expr {$strip_vss - 0.085}] $rail_right [expr {$strip_vss + 0.085}]
hwire m1 $cell_ring_x $strip_left $strip_vdd 0.23

# drops from the top channel into the strip
set y_drop [expr {$strip_first - 1.2}]
reach Y $y_drop
via2 $y_drop $track_y
vwire m3 $y_drop $track_y $channel_y
via2 $y_drop $channel_y
link $y_start $y_drop $channel_y
reach DOWN $down_drop
via2 $down_drop $track_mix
vwire m3 $down_drop $track_mix $channel_down
via2 $down_drop $channel_down
link $down_start $down_drop $channel_down
link $hold_b_start $hold_b_end $channel_hold_b

# RELEASE and IBIAS down to the tail row
vwire m3 $release_drop $release_track $strip_n
via2 $release_drop $release_track
link $release_x $release_drop $release_track
vwire m3 $ibias_x $ibias_track $strip_n
via2 $ibias_x $ibias_track
link [expr {$tail_first + $tail_pitch - 0.8}] $ibias_x $ibias_track

# hold capacitor, top plate on HOLD, bottom plate on VDD
set cap_x [expr {$strip_end + 2.1 + $cap_w / 2 + 0.95}]
set cap_y [expr {($strip_vss + $strip_vdd) / 2}]
getcell $cap_cell child 0 0 parent [on_grid $cap_x]um [on_grid $cap_y]um
set hold_x [expr {$strip_end + 0.3}]
reach HOLD $hold_x
via2 $hold_x $track_hold
rect m3 [expr {$hold_x - 0.3}] [expr {$track_hold - 0.3}] [expr {$hold_x + 0.3}] [expr {$track_hold + 0.3}]
via3 $hold_x $track_hold
hwire m4 [expr {$hold_x - 0.2}] [expr {$cap_x - $cap_w / 2}] $track_hold 0.4
set plate_top [expr {$cap_y + $cap_l / 2 - 0.1}]
hwire m1 [expr {$p_end - 0.6}] [expr {$cap_x - 0.7}] $strip_vdd 0.3
vwire m3 [expr {$cap_x - 1.0}] $plate_top $strip_vdd 1.0
via12 [expr {$cap_x - 1.0}] $strip_vdd

# Mode block, in the free corner under the hold capacitor and east of the
# tail ring: the two code latches, HOLD_D and the xor, in two tiers of
# columns that share a VDD rail, tier a hanging from the strip's VSS rail and
# tier b standing on the tail ring's bottom tap. Each column is a pfet and an
# nfet with one gate; the nets of each side (west, east) of each device go to
# their m2 level in the tier, VDD and VSS to the rails. HYS0 and HYS1 each
# join a pfet's and an nfet's side on m1 between the latch's two gate columns.
set mode_pitch 1.8
set mode_x [expr {$ring_right + 1.5}]
set mode_vss(a) $strip_vss
set mode_vss(b) $ring_bottom
set mode_vdd [expr {$strip_vss - 4.6}]
set mode_n(a) [expr {$strip_vss - 0.8}]
set mode_p(a) [expr {$strip_vss - 3.75}]
set mode_p(b) [expr {$strip_vss - 5.45}]
set mode_n(b) [expr {$strip_vss - 8.6}]
set mode_levels(a) {}
set mode_levels(b) {}
for {set k 0} {$k < 4} {incr k} {
    lappend mode_levels(a) [expr {$strip_vss - 1.45 - 0.5 * $k}]
    lappend mode_levels(b) [expr {$strip_vss - 6.3 - 0.5 * $k}]
}

# columns: place in pitches from mode_x, gate, pfet {size west east},
# nfet {size west east}
set mode_columns(a) {
    0 HOLD_B {inv HOLD_D VDD}   {inv HOLD_D VSS}
    1 HOLD_B {gate X0 HYS0}     {gate X0 Q0}
    2 HOLD_D {gate Q0 X0}       {gate HYS0 X0}
    3 X0     {inv VDD Q0_B}     {inv VSS Q0_B}
    4 Q0_B   {inv VDD Q0}       {inv VSS Q0}
    5 Q1     {decode Q0 XOFF}   {decode Q0_B XOFF}
}
set mode_columns(b) {
    1 HOLD_B {gate X1 HYS1}     {gate X1 Q1}
    2 HOLD_D {gate Q1 X1}       {gate HYS1 X1}
    3 X1     {inv VDD Q1_B}     {inv VSS Q1_B}
    4 Q1_B   {inv VDD Q1}       {inv VSS Q1}
    5 Q1_B   {decode Q0_B XOFF} {decode Q0 XOFF}
}
# a: MHDP/MHDN, MI0P/MK0N, MK0P/MI0N, MX0P/MX0N, MQ0P/MQ0N, MXOP/MXEN
# b: MI1P/MK1N, MK1P/MI1N, MX1P/MX1N, MQ1P/MQ1N, MXEP/MXON
# Nets on one level share it side by side. Where a column side holds two
# nets, the pfet's is the level nearer the pfets (Q0 under Q0_B in tier a,
# Q0_B over Q0 in tier b).
set mode_level(a) {HOLD_B 0 Q0_B 0 X0 1 Q1 1 HOLD_D 2 XOFF 2 Q0 3}
set mode_level(b) {HOLD_B 0 HOLD_D 0 Q0_B 0 X1 1 Q1_B 1 Q1 2 XOFF 2 Q0 3}
set mode_span [dict create]

proc mode_y {tier net} {
    global mode_level mode_levels
    return [lindex $mode_levels($tier) [dict get $mode_level($tier) $net]]
}

# a via1 onto net's level, if it has one in the tier
proc mode_via {tier net x} {
    global mode_level mode_span
    if {![dict exists $mode_level($tier) $net]} {
        return
    }
    via1 $x [mode_y $tier $net]
    mode_reach $tier $net $x
}

proc mode_reach {tier net x} {
    global mode_span
    set key [list $tier $net]
    if {![dict exists $mode_span $key]} {
        dict set mode_span $key [list $x $x]
    }
    lassign [dict get $mode_span $key] low high
    dict set mode_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Tier a has its pfets under the levels and its nfets over them, tier b the
# other way; each device has only the gate contact that faces the levels.
proc mode_column {tier k gate p n} {
    global mode_x mode_pitch mode_p mode_n mode_vdd mode_vss mode_level
    set x [expr {$mode_x + $k * $mode_pitch}]
    lassign $p p_size p_west p_east
    lassign $n n_size n_west n_east
    if {$tier eq "a"} {
        set pt [place pfet_01v8 {*}[dims $p_size] $x $mode_p(a) 0 {botc 0}]
        set nt [place nfet_01v8 {*}[dims $n_size] $x $mode_n(a) 0 {topc 0}]
        set p_pad [dict get $pt n]
        set n_pad [dict get $nt s]
    } else {
        set pt [place pfet_01v8 {*}[dims $p_size] $x $mode_p(b) 0 {topc 0}]
        set nt [place nfet_01v8 {*}[dims $n_size] $x $mode_n(b) 0 {botc 0}]
        set p_pad [dict get $pt s]
        set n_pad [dict get $nt n]
    }
    vwire m1 $x [expr {min([y1 $p_pad], [y1 $n_pad])}] [expr {max([y2 $p_pad], [y2 $n_pad])}] 0.26
    mode_via $tier $gate $x
    foreach side {w e} p_net [list $p_west $p_east] n_net [list $n_west $n_east] {
        set p_strip [dict get $pt $side]
        set n_strip [dict get $nt $side]
        if {$p_net eq $n_net} {
            set xs [strip_to $p_strip $side [cy $n_strip]]
            strip_to $n_strip $side [cy $p_strip]
            mode_via $tier $p_net $xs
            continue
        }
        foreach strip [list $p_strip $n_strip] net [list $p_net $n_net] {
            if {$net eq "VDD"} {
                strip_to $strip $side $mode_vdd
            } elseif {$net eq "VSS"} {
                strip_to $strip $side $mode_vss($tier)
            } elseif {[dict exists $mode_level($tier) $net]} {
                mode_via $tier $net [strip_to $strip $side [mode_y $tier $net]]
            }
        }
    }
    return [list $pt $nt]
}

foreach tier {a b} {
    foreach {k gate p n} $mode_columns($tier) {
        set mode_column($tier,$k) [mode_column $tier $k $gate $p $n]
    }
}

# HYS0 and HYS1: from the pfet's east side in column 1 across to the nfet's
# west side in column 2, with a via stack to m3 for the port: HYS0's at its
# pfet end, clear of the lines above tier a, HYS1's at its nfet end and moved
# one pitch east on m3
set hys_x [expr {$mode_x + 1.5 * $mode_pitch}]
foreach tier {a b} net {HYS0 HYS1} {
    lassign $mode_column($tier,1) pt
    lassign $mode_column($tier,2) - nt
    set p_strip [dict get $pt e]
    set n_strip [dict get $nt w]
    if {$tier eq "a"} {
        set p_join [expr {$mode_p(a) - 0.18}]
        set n_join [expr {$mode_n(a) + 0.155}]
    } else {
        set p_join [expr {$mode_p(b) + 0.18}]
        set n_join [expr {$mode_n(b) - 0.155}]
    }
    rect m1 [x1 $p_strip] [expr {$p_join - 0.1}] [expr {$hys_x + 0.1}] [expr {$p_join + 0.1}]
    vwire m1 $hys_x [expr {min($p_join, $n_join) - 0.1}] [expr {max($p_join, $n_join) + 0.1}] 0.2
    rect m1 [expr {$hys_x - 0.1}] [expr {$n_join - 0.1}] [x2 $n_strip] [expr {$n_join + 0.1}]
    set hys_y($net) [expr {$tier eq "a" ? $p_join : $n_join}]
    set hys_via($net) [expr {$tier eq "a" ? $p_join + 0.5 : $n_join}]
    via12 $hys_x $hys_via($net)
}
# The two ports stand 1.8 um apart in x, so that each can go straight down
# on m4 to the macro's south edge.
set hys_port(HYS0) [list $hys_x $hys_y(HYS0)]
set hys_port(HYS1) [list [expr {$hys_x + $mode_pitch}] $hys_y(HYS1)]
hwire m3 [expr {$hys_x - 0.15}] [expr {[lindex $hys_port(HYS1) 0] + 0.15}] $hys_y(HYS1) 0.3
rect m3 [expr {$hys_x - 0.25}] $hys_y(HYS0) [expr {$hys_x + 0.25}] [expr {$hys_via(HYS0) + 0.19}]
# each port's label on plain m3, off the via stacks
foreach net {HYS0 HYS1} {
    lassign $hys_port($net) x y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Lines under the strip: HOLD_B from the drain of MHIN just above the strip's
# VSS rail, XOFF and Q1 from the cell row over the tail ring's top and tier
# a's n row, so that their m3 into the block keeps 1.34 um from the hold
# capacitor. HOLD_B's edges must not reach the latches' loops through these
# lines: an m2 strap on the VSS rail screens XOFF from HOLD_B, and Q1 lies
# beyond XOFF.
set gap_hold_b [expr {$strip_vss + 0.45}]
set gap_xoff [expr {$strip_vss - 0.45}]
set gap_q1 [expr {$strip_vss - 0.95}]

# m3 between the tiers and up to those lines, each with a via2 onto every
# level or line that it meets. HOLD_B and HOLD_D drop at the tier b column
# that they gate; Q1, Q0_B and Q0 between columns 3 and 5, where their levels
# run; XOFF east of column 5, where its m3 keeps 1.34 um from the capacitor.
proc mode_drop {net x ys} {
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    foreach y $ys {
        via2 $x $y
    }
}
foreach {k gate p n} $mode_columns(b) {
    set column_of($gate) $k
}
set drops [list \
    HOLD_B [expr {$mode_x + $column_of(HOLD_B) * $mode_pitch}] \
    HOLD_D [expr {$mode_x + $column_of(HOLD_D) * $mode_pitch}] \
    Q1 [expr {$mode_x + 6.1}] Q0_B [expr {$mode_x + 6.8}] Q0 [expr {$mode_x + 7.5}] \
    XOFF [expr {$mode_x + 9.9}]]
set gap_y [dict create HOLD_B $gap_hold_b Q1 $gap_q1 XOFF $gap_xoff]
foreach {net x} $drops {
    set ys {}
    foreach tier {a b} {
        if {[dict exists $mode_level($tier) $net]} {
            lappend ys [mode_y $tier $net]
            mode_reach $tier $net $x
        }
    }
    if {[dict exists $gap_y $net]} {
        lappend ys [dict get $gap_y $net]
        set gap_end($net) $x
    }
    mode_drop $net $x $ys
}

# levels, each checked against the other nets that share it
dict for {key bounds} $mode_span {
    lassign $key tier net
    lassign $bounds low high
    dict for {other other_bounds} $mode_span {
        lassign $other other_tier other_net
        if {$other_tier ne $tier || $other_net eq $net} {
            continue
        }
        if {[dict get $mode_level($tier) $net] != [dict get $mode_level($tier) $other_net]} {
            continue
        }
        lassign $other_bounds other_low other_high
        if {$low < $other_high + 0.6 && $other_low < $high + 0.6} {
            error "mode block: $net and $other_net overlap on their level in tier $tier"
        }
    }
    hwire m2 [expr {$low - 0.2}] [expr {$high + 0.2}] [mode_y $tier $net]
}

# the three lines: Q1 and XOFF down the east end of the cell ring, HOLD_B
# down MHIN's drain strip
mode_drop Q1 $q1_x [list $track_q1 $gap_q1]
mode_drop XOFF $xoff_x [list $track_xoff $gap_xoff]
vwire m1 $hold_b_end [expr {$gap_hold_b - 0.18}] $strip_n 0.2
via1 $hold_b_end $gap_hold_b
hwire m2 [expr {$hold_b_end - 0.4}] [expr {$gap_end(HOLD_B) - 0.5}] $strip_vss
# tied to VSS where the tail units' m1 reaches the ring
for {set k 0} {$k < $tail_units} {incr k} {
    set x [expr {$tail_first + $k * $tail_pitch}]
    if {[lindex $tail_row $k] ne "MHC1" && $x > $hold_b_end + 0.5 && $x < $gap_end(HOLD_B) - 0.6} {
        via1 $x $strip_vss
    }
}
foreach {net x} [list HOLD_B $hold_b_end Q1 $q1_x XOFF $xoff_x] {
    hwire m2 $x $gap_end($net) [dict get $gap_y $net]
}

# rails: VDD from the capacitor's bottom plate, VSS along the tail ring's
# bottom tap
set mode_east [expr {$mode_x + 5 * $mode_pitch + 0.7}]
rect nwell [expr {$mode_x - 1.0}] [expr {$mode_p(a) + 0.75}] [expr {$mode_east + 0.3}] [expr {$mode_p(b) - 0.75}]
tap_line n [expr {$mode_x - 0.7}] [expr {$mode_vdd - 0.085}] $mode_east [expr {$mode_vdd + 0.085}]
hwire m1 [expr {$mode_x - 0.7}] $mode_east $mode_vdd 0.23
set vdd_x [expr {$mode_x + 5.0}]
vwire m3 $vdd_x [expr {$mode_vdd - 0.165}] [expr {$cap_y - $cap_l / 2 + 0.3}]
via12 $vdd_x $mode_vdd
tap_line p $ring_right [expr {$mode_vss(b) - 0.085}] $mode_east [expr {$mode_vss(b) + 0.085}]
hwire m1 $ring_right $mode_east $mode_vss(b) 0.23

# strip tracks
dict for {net bounds} $span {
    lassign $bounds low high
    hwire m2 [expr {$low - 0.2}] [expr {$high + 0.2}] [dict get $level $net]
}

# labels
port_label VDD metal2 0 $cell_vdd
port_label VSS metal1 [expr {$rail_right - 1.0}] $strip_vss
port_label INP metal3 $riser_inp $row_mid
port_label INM metal3 $riser_inm $row_mid
port_label PD metal2 [expr {[lindex [dict get $span PD] 0] - 0.17}] $track_pd
port_label IBIAS metal3 $ibias_x [expr {$ibias_track + 1.0}]
port_label A metal3 0 $track_a
port_label B metal3 0 $track_b
port_label TAIL metal2 0 [lindex $pair_rows 0]
foreach net {HYS0 HYS1} {
    port_label $net metal3 {*}$hys_port($net)
}

# write
select top cell
puts "dt_core size: [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
