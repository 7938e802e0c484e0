# dt_core layout: magic -dnull -noconsole -rcfile sky130A.magicrc layout/dt_core.tcl

# device sizes, W and L in um
set size(cell)   {3 0.68}     ;# MLA MCA MLB MCB M01 MA, pfet_01v8
set size(pair)   {2 4}        ;# MP MM, nfet_01v8_lvt
set size(tail)   {1 8}        ;# MTD MHC1 MHC2
set size(mirror) {1.12 8}     ;# MT
set size(clamp)  {0.42 0.5}   ;# MCLA MCLB
set size(inv)    {0.42 0.5}   ;# MYP MYN MOP MON MPDP MPDN MHIP MHIN
set size(hold)   {0.42 1}     ;# MHR MHP MHS MTOFF
set size(down)   {0.5 1}      ;# MDD M02
set size(switch) {0.42 0.15}  ;# MCLY
set size(outclamp) {0.42 0.35} ;# MCLO, nfet_01v8_lvt
set size(cap)    {5 5}        ;# CHOLD

# unit counts
set count(diode) 2
set count(cross) 4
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

# nets of each unit: drain gate
set cell_nets [dict create LA {A A} CA {A B} LB {B B} CB {B A} M01 {Y A} MA {DOWN B} DUMMY {VDD VDD}]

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
set channel_down [expr {$cell_w / 2 + 2.6}]
set channel_y [expr {$cell_w / 2 + 3.2}]
set channel_hold_b [expr {$cell_w / 2 + 3.8}]

set side_a {}
set side_b {}
for {set i 0} {$i < $count(cross) / 2} {incr i} {
    lappend side_a CA
    lappend side_b CB
}
set side_a [linsert $side_a [expr {[llength $side_a] / 2}] {*}[lrepeat [expr {$count(diode) / 2}] LA]]
set side_b [linsert $side_b [expr {[llength $side_b] / 2}] {*}[lrepeat [expr {$count(diode) / 2}] LB]]
set half {}
foreach a $side_a b $side_b {
    lappend half $a $b
}
set cell_row [concat {MCLB DUMMY MA} $half [lreverse $half] {M01 DUMMY MCLA}]
set cell_units [llength $cell_row]
set cell_left [expr {-($cell_units - 1) / 2.0 * $cell_pitch}]
set cell_right [expr {-$cell_left}]
set cell_ring_x [expr {$cell_right + 2.3}]

for {set i 0} {$i < $cell_units} {incr i} {
    set kind [lindex $cell_row $i]
    set x [expr {$cell_left + $i * $cell_pitch}]
    if {$kind eq "MCLA"} {
        set t [place pfet_01v8 {*}[dims clamp] $x $track_a]
        tap A [cx [dict get $t w]] $track_a
        hwire m1 [x1 [dict get $t e]] $cell_ring_x $track_a 0.3
        gate_to [dict get $t n] $cell_via
        via2 [cx [dict get $t n]] $cell_via
        vwire m3 [cx [dict get $t n]] $cell_via $channel_hold_b
        via2 [cx [dict get $t n]] $channel_hold_b
        set hold_b_start [cx [dict get $t n]]
        continue
    }
    if {$kind eq "MCLB"} {
        set t [place pfet_01v8 {*}[dims clamp] $x $track_b]
        tap B [cx [dict get $t e]] $track_b
        hwire m1 [expr {-$cell_ring_x}] [x2 [dict get $t w]] $track_b 0.3
        gate_to [dict get $t s] [expr {-$cell_vdd}]
        continue
    }
    lassign [dict get $cell_nets $kind] drain gate
    set t [place pfet_01v8 $cell_w $cell_l $x 0 0 [unit_options $drain $gate]]
    set west [dict get $t w]
    set east [dict get $t e]
    via1 [cx $east] $cell_vdd
    via1 [cx $east] [expr {-$cell_vdd}]
    switch $drain {
        A { tap A [cx $west] $track_a }
        B { tap B [cx $west] $track_b }
        VDD {
            via1 [cx $west] $cell_vdd
            via1 [cx $west] [expr {-$cell_vdd}]
        }
        default {
            set xs [strip_to $west w $cell_via]
            via12 $xs $cell_via
            if {$drain eq "Y"} {
                vwire m3 $xs $cell_via $channel_y
                via2 $xs $channel_y
                set y_start $xs
            } else {
                vwire m3 $xs $cell_via $channel_down
                via2 $xs $channel_down
                set down_start $xs
            }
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
            set pad [dict get $t n]
            rect m1 [x1 $west] [expr {$cell_vdd - 0.18}] [x2 $east] [y2 $pad]
        }
    }
}

# cell tracks, n-well and its ring
foreach y [list $cell_vdd [expr {-$cell_vdd}]] {
    hwire m2 [expr {-$cell_ring_x}] $cell_ring_x $y
    via1 [expr {-$cell_ring_x}] $y
    via1 $cell_ring_x $y
}
rect nwell [expr {-$cell_ring_x - 0.4}] [expr {-$cell_ring - 0.4}] [expr {$cell_ring_x + 0.4}] [expr {$cell_ring + 0.4}]
tap_ring n [expr {-$cell_ring_x}] [expr {-$cell_ring}] $cell_ring_x $cell_ring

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

# write
select top cell
puts "dt_core size: [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
