# dt_bias layout: magic -dnull -noconsole -rcfile sky130A.magicrc layout/dt_bias.tcl

# device sizes, W and L in um
set size(unit)     {0.55 2}     ;# Mmirror Mtail Mibias Msense, pfet_01v8
set size(stack)    {0.55 20}    ;# Mleg1..7 Mref1..7
set size(pair)     {2 8}        ;# Mpair_ref Mpair_vr
set size(load)     {0.5 8}      ;# Mload_diode Mload_out
set size(follower) {4 2}
set size(switch)   {0.42 0.5}   ;# clamps, leg and reference switches, Mleg_enable
set size(inv)      {0.42 1}     ;# READY buffer and PD inverter
set size(pull)     {0.42 4}     ;# Msense_pull
set size(start)    {4 1}        ;# Mstart_diode
set size(cap)      {7.5 7.5}    ;# Ccomp
set size(sense)    {4 4}        ;# Csense
set size(res)      {0.35 67.75} ;# one body of res_xhigh_po_0p35

set res_bodies 20
set stack_depth 7

# mirror row from the west end to the middle unit, then mirrored
# (M diode, T tail, I IBIAS, S sense)
set mirror_half {M T M I M I M T S S}
set mirror_middle I

set out_gds build/layout/dt_bias.gds

source [file join [file dirname [info script]] draw.tcl]

# Every device cell is made before drawing starts, because measuring one
# loads it as the edit cell.
foreach {model group} {
    pfet_01v8 unit pfet_01v8 stack pfet_01v8 pair nfet_01v8 load nfet_01v8 follower
    pfet_01v8 switch nfet_01v8 switch pfet_01v8 inv nfet_01v8 inv nfet_01v8 pull nfet_01v8 start
} {
    device $model {*}[dims $group]
}
lassign [dims res] res_w res_l
set res_count [expr {$res_bodies + 2}]
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 w $res_w l $res_l nx $res_count m 1 guard 0]
lassign [dims cap] cap_w cap_l
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
lassign [dims sense] sense_w sense_l
set sense_cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $sense_w l $sense_l]

cellname create dt_bias
load dt_bias
snap internal

# resistor array, a dummy body at each side
set res_pitch 0.83
set res_ring_west 0.33
set res_first [expr {$res_ring_west + 1.0}]
set res_last [expr {$res_first + ($res_count - 1) * $res_pitch}]
set res_ring_east [expr {$res_last + 1.0}]
set res_y 37.3
set res_ring_south [expr {$res_y - 36.7}]
set res_ring_north [expr {$res_y + 36.7}]
set head_inner 33.82
set head_outer 35.925
set north_edge [expr {$res_ring_north + 0.33}]
getcell $res_cell child 0 0 parent [on_grid [expr {($res_first + $res_last) / 2}]]um [on_grid $res_y]um

proc body_x {index} {
    global res_first res_pitch
    return [expr {$res_first + $index * $res_pitch}]
}

# R(k) sits at index res_count - 1 - k. It meets R(k+1) at the south end for
# odd k and at the north end for even k.
for {set k 1} {$k < $res_bodies} {incr k} {
    set east [body_x [expr {$res_count - 1 - $k}]]
    set west [expr {$east - $res_pitch}]
    if {$k % 2} {
        rect m1 [expr {$west - 0.125}] [expr {$res_y - $head_outer}] [expr {$east + 0.125}] [expr {$res_y - $head_outer + 0.5}]
    } else {
        rect m1 [expr {$west - 0.125}] [expr {$res_y + $head_outer - 0.5}] [expr {$east + 0.125}] [expr {$res_y + $head_outer}]
    }
}

# dummies on VSS at both ends, R20's free end on VSS
foreach index [list 0 [expr {$res_count - 1}]] {
    vwire m1 [body_x $index] $res_ring_south [expr {$res_y - $head_inner}] 0.25
    vwire m1 [body_x $index] [expr {$res_y + $head_inner}] $res_ring_north 0.25
}
vwire m1 [body_x 1] [expr {$res_y + $head_inner}] $res_ring_north 0.25
tap_ring p $res_ring_west $res_ring_south $res_ring_east $res_ring_north

# VR leaves R1's north end on m2
set vr_head [body_x [expr {$res_count - 2}]]
set vr_head_y [expr {$res_y + $head_outer - 1.0}]
via1 $vr_head $vr_head_y

# One VDD n-well holds the logic pfets, the mirror row and the stacks. The
# OTA pair has a well of its own on TAIL.
set east_west [expr {$res_ring_east + 1.77}]
set unit_pitch 1.75
set unit_first [expr {$east_west + 1.6}]
set mirror_row [concat DUMMY $mirror_half $mirror_middle [lreverse $mirror_half] DUMMY]
set mirror_units [llength $mirror_row]
set clamp_x [expr {$unit_first + $mirror_units * $unit_pitch}]
set east_east [expr {$clamp_x + 1.5}]

# logic strip levels (south)
set strip_vss $res_ring_south
set strip_n [expr {$strip_vss + 1.4}]
set strip_p [expr {$strip_n + 5.0}]
set strip_vdd [expr {$strip_p + 1.4}]

# SENSE is held by a few nA, so during a supply ramp its coupling to nets that
# follow VDD can raise READY before the loop runs. Its track therefore lies
# between PD and START, away from PD_B and READY.
set level [dict create PD [expr {$strip_n + 1.2}] SENSE [expr {$strip_n + 1.8}] START [expr {$strip_n + 2.4}] \
    PD_B [expr {$strip_n + 3.0}] SENSE_B [expr {$strip_n + 3.6}] READY [expr {$strip_n + 4.2}]]

# mirror row levels
set mirror_y [expr {$strip_vdd + 4.4}]
set mirror_vdd [expr {$mirror_y + 2.3}]
set mirror_track [dict create M [expr {$mirror_y - 2.0}] T [expr {$mirror_y - 2.55}] \
    I [expr {$mirror_y - 3.1}] S [expr {$mirror_y - 3.65}]]

# stack row levels
set stack_y [expr {$mirror_vdd + 12.7}]
set stack_top [expr {$stack_y + 13.0}]
set switch_y [expr {$stack_y + 11.4}]
set switch_out [expr {$stack_y + 12.3}]
set enable_y [expr {$stack_y - 11.6}]

# OTA row levels
set ota_y [expr {$stack_top + 11.2}]
set load_track [expr {$ota_y - 5.0}]
set g_track [expr {$ota_y - 5.55}]
set vr_track [expr {$ota_y - 1.0}]
set vref_pad [expr {$ota_y + 1.0}]
set ota_north [expr {$ota_y + 5.3}]
set ota_south [expr {$ota_y - 9.0}]
set pair_ring_south [expr {$ota_y - 6.4}]
set clamp_y [expr {$ota_y - 7.2}]
set pd_track [expr {$ota_y - 8.2}]

# risers on m3, each between two mirror units
proc between {index} {
    global unit_first unit_pitch
    return [expr {$unit_first + $index * $unit_pitch + 1.2}]
}
set riser [dict create TAIL [between 5] MIRROR [between 10] SENSE [between 13] PD [between 14] \
    READY [between 15] START [between 16] IBIAS [between 17]]

# logic strip columns, each at its offset from the west tap line with a pfet
# over an nfet, their sizes and nets (drain gate source)
set strip {
    {2.2 Mbuffer1_p inv {SENSE_B SENSE VDD} Mbuffer1_n inv {SENSE_B SENSE VSS}}
    {4.6 Mbuffer2_p inv {READY SENSE_B VDD} Mbuffer2_n inv {READY SENSE_B VSS}}
    {7.0 Mpd_p inv {PD_B PD VDD}            Mpd_n inv {PD_B PD VSS}}
    {9.4 {} {} {}                           Mclamp_sense switch {SENSE PD VSS}}
    {11.8 {} {} {}                          Mclamp_start switch {START PD VSS}}
    {15.4 {} {} {}                          Msense_pull pull {SENSE START VSS}}
}

set span [dict create]

foreach column $strip {
    lassign $column offset p_name p_size p_nets n_name n_size n_nets
    set x [expr {$east_west + $offset}]
    set nt [place nfet_01v8 {*}[dims $n_size] $x $strip_n]
    widen_pad [dict get $nt s]
    lassign $n_nets n_drain n_gate n_source
    if {$p_name ne ""} {
        set pt [place pfet_01v8 {*}[dims $p_size] $x $strip_p]
        strip_to [dict get $pt e] e $strip_vdd

        # inverter, shared gate and drain
        vwire m1 $x [y1 [dict get $nt n]] [y2 [dict get $pt s]] 0.2
        strip_net $n_gate $x
        set drain_x [strip_to [dict get $pt w] w [y1 [dict get $nt w]]]
        strip_to [dict get $nt w] w [y2 [dict get $pt w]]
        strip_net $n_drain $drain_x
    } else {
        gate_to [dict get $nt n] [dict get $level $n_gate]
        reach $n_gate $x
        set drain_x [strip_to [dict get $nt w] w [dict get $level $n_drain]]
        strip_net $n_drain $drain_x
    }
    strip_to [dict get $nt e] e $strip_vss
}

# START diode, turned so that it fits the nfet row
set start_x [expr {$east_west + 20.8}]
set t [place nfet_01v8 {*}[dims start] $start_x $strip_n 90]
set top [dict get $t n]
set pad [dict get $t e]
rect m1 [expr {[x2 $top] - 0.2}] [expr {[y1 $pad] + 0.7}] [x2 $pad] [y2 $top]
set start_drop [expr {$start_x - 1.0}]
vwire m1 $start_drop [y1 $top] [expr {[dict get $level START] + 0.13}]
strip_net START $start_drop
vwire m1 $start_x $strip_vss [y2 [dict get $t s]] 0.6

# strip rails
tap_line p $res_ring_west [expr {$strip_vss - 0.085}] $east_east [expr {$strip_vss + 0.085}]
hwire m1 $res_ring_west $east_east $strip_vss 0.23
tap_line n $east_west [expr {$strip_vdd - 0.085}] $east_east [expr {$strip_vdd + 0.085}]
hwire m1 $east_west $east_east $strip_vdd 0.23

# mirror row, turned units with the source north and the drain south
set gate_low {}
for {set i 0} {$i < $mirror_units} {incr i} {
    set kind [lindex $mirror_row $i]
    set x [expr {$unit_first + $i * $unit_pitch}]
    set t [place pfet_01v8 {*}[dims unit] $x $mirror_y 90]
    set source [dict get $t n]
    set drain [dict get $t s]
    set gate [dict get $t e]
    vwire m1 $x [y1 $source] $mirror_vdd
    if {$kind eq "DUMMY"} {
        rect m1 [x1 $source] [expr {[y2 $gate] - 0.25}] [x2 $gate] [y2 $source]
        rect m1 [x1 $drain] [y1 $drain] [x2 $gate] [expr {[y1 $gate] + 0.25}]
        continue
    }
    set track [dict get $mirror_track $kind]
    vwire m1 $x [expr {$track - 0.13}] [y2 $drain]
    via1 $x $track
    lappend drains($kind) $x
    via1 [cx $gate] $mirror_y
    lappend gate_low [cx $gate]
}

# PD_B clamp of the mirror gate at the east end of the row
set t [place pfet_01v8 {*}[dims switch] $clamp_x $mirror_y 90]
vwire m1 $clamp_x [y1 [dict get $t n]] $mirror_vdd
vwire m1 $clamp_x [expr {[dict get $mirror_track M] - 0.13}] [y2 [dict get $t s]]
via1 $clamp_x [dict get $mirror_track M]
set pd_b_pad [cx [dict get $t e]]
via1 $pd_b_pad $mirror_y
set pd_b_riser [expr {$clamp_x + 1.25}]
hwire m2 [expr {$pd_b_pad - 0.2}] [expr {$pd_b_riser + 0.2}] $mirror_y
via2 $pd_b_riser $mirror_y

# mirror tracks, each only as long as its units and riser need
lappend drains(M) $clamp_x
lappend drains(T) [dict get $riser TAIL]
lappend drains(I) [dict get $riser IBIAS]
lappend drains(S) [dict get $riser SENSE] [between 18]
dict for {kind y} $mirror_track {
    hwire m2 [expr {[tcl::mathfunc::min {*}$drains($kind)] - 0.2}] [expr {[tcl::mathfunc::max {*}$drains($kind)] + 0.2}] $y
}
hwire m2 [expr {[tcl::mathfunc::min {*}$gate_low] - 0.2}] [expr {[tcl::mathfunc::max {*}$gate_low] + 0.2}] $mirror_y
tap_line n $east_west [expr {$mirror_vdd - 0.085}] $east_east [expr {$mirror_vdd + 0.085}]
hwire m1 $east_west $east_east $mirror_vdd 0.23

# start-up stacks, turned, Mleg7 .. Mleg1 then Mref1 .. Mref7
set stack_columns {}
for {set k $stack_depth} {$k >= 1} {incr k -1} {
    lappend stack_columns [list LEG $k]
}
for {set k 1} {$k <= $stack_depth} {incr k} {
    lappend stack_columns [list REF $k]
}
set stack_ends {}
set stack_x {}
set stack_strips {}
set column 0
foreach entry $stack_columns {
    lassign $entry prefix k
    set x [expr {$unit_first + $column * $unit_pitch}]
    incr column
    set t [place pfet_01v8 {*}[dims stack] $x $stack_y 90]
    set from [expr {$k == 1 ? "LEG_SUPPLY" : "$prefix[expr {$k - 1}]"}]
    set to $prefix$k
    if {$k % 2} {
        lappend stack_ends [list $to $from]
    } else {
        lappend stack_ends [list $from $to]
    }
    lappend stack_x $x
    lappend stack_strips [list [dict get $t n] [dict get $t s]]
    via1 [cx [dict get $t e]] $stack_y
    set gate_east [cx [dict get $t e]]
}

# gates on VSS through the resistor ring
hwire m2 $res_ring_east [expr {$gate_east + 0.2}] $stack_y
via1 $res_ring_east $stack_y

for {set c 0} {$c < [llength $stack_columns] - 1} {incr c} {
    lassign [lindex $stack_ends $c] north south
    lassign [lindex $stack_ends [expr {$c + 1}]] next_north next_south
    set xa [lindex $stack_x $c]
    set xb [lindex $stack_x [expr {$c + 1}]]
    lassign [lindex $stack_strips $c] strip_north strip_south
    if {$north eq $next_north} {
        rect m1 [expr {$xa - 0.275}] [y1 $strip_north] [expr {$xa + 0.275}] [expr {$stack_y + 10.9}]
        rect m1 [expr {$xb - 0.275}] [y1 $strip_north] [expr {$xb + 0.275}] [expr {$stack_y + 10.9}]
        rect m1 [expr {$xa - 0.275}] [expr {$stack_y + 10.6}] [expr {$xb + 0.275}] [expr {$stack_y + 10.9}]
    }
    if {$south eq $next_south} {
        rect m1 [expr {$xa - 0.275}] [expr {$stack_y - 10.9}] [expr {$xa + 0.275}] [y2 $strip_south]
        rect m1 [expr {$xb - 0.275}] [expr {$stack_y - 10.9}] [expr {$xb + 0.275}] [y2 $strip_south]
        rect m1 [expr {$xa - 0.275}] [expr {$stack_y - 10.9}] [expr {$xb + 0.275}] [expr {$stack_y - 10.6}]
    }
}

# leg supply switch under the first stages
set enable_x [expr {([lindex $stack_x [expr {$stack_depth - 1}]] + [lindex $stack_x $stack_depth]) / 2}]
set t [place pfet_01v8 {*}[dims switch] $enable_x $enable_y 90]
rect m1 [expr {$enable_x - 0.21}] [y1 [dict get $t n]] [expr {$enable_x + 0.21}] [expr {$stack_y - 10.6}]
vwire m1 $enable_x $mirror_vdd [y2 [dict get $t s]]
set enable_pad [cx [dict get $t e]]
via1 $enable_pad $enable_y
hwire m2 [expr {$enable_pad - 0.2}] [expr {[dict get $riser PD] + 0.2}] $enable_y
via2 [dict get $riser PD] $enable_y

# leg and reference switches at the north ends, gates on READY
set ready_pads {}
foreach {x out} [list [lindex $stack_x 0] G [lindex $stack_x end] START] {
    set switch_x($out) $x
    set t [place pfet_01v8 {*}[dims switch] $x $switch_y 90]
    rect m1 [expr {$x - 0.21}] [expr {$stack_y + 10.03}] [expr {$x + 0.21}] [y2 [dict get $t s]]
    vwire m1 $x [y1 [dict get $t n]] [expr {$switch_out + 0.13}]
    via1 $x $switch_out
    set pad [cx [dict get $t e]]
    via1 $pad $switch_y
    lappend ready_pads $pad
}
hwire m2 [expr {[lindex $ready_pads 0] - 0.2}] [expr {[dict get $riser READY] + 0.2}] $switch_y
via2 [dict get $riser READY] $switch_y
hwire m2 [expr {$switch_x(START) - 0.2}] [expr {[dict get $riser START] + 0.2}] $switch_out
via2 [dict get $riser START] $switch_out

tap_line n $east_west [expr {$stack_top - 0.085}] $east_east [expr {$stack_top + 0.085}]
hwire m1 $east_west $east_east $stack_top 0.23
foreach x [list $east_west $east_east] {
    tap_line n [expr {$x - 0.085}] $strip_vdd [expr {$x + 0.085}] $stack_top
    vwire m1 $x $strip_vdd $stack_top 0.23
}
rect nwell [expr {$east_west - 0.4}] [expr {$strip_p - 1.0}] [expr {$east_east + 0.4}] [expr {$stack_top + 0.4}]

# OTA pair, turned, in its own well with a dummy at each end
set pair_pitch 3.2
set pair_first [expr {$east_west + 2.0}]
set pair_row {DUMMY REF VR DUMMY}
set pair_ring_east [expr {$pair_first + ([llength $pair_row] - 1) * $pair_pitch + 2.0}]
set j 0
foreach kind $pair_row {
    set x [expr {$pair_first + $j * $pair_pitch}]
    incr j
    set t [place pfet_01v8 {*}[dims pair] $x $ota_y 90]
    set source [dict get $t n]
    set drain [dict get $t s]
    set gate [dict get $t e]
    vwire m1 $x [y1 $source] $ota_north 0.5
    switch $kind {
        DUMMY {
            rect m1 [x1 $source] [expr {[y2 $gate] - 0.25}] [x2 $gate] [y2 $source]
            rect m1 [x1 $drain] [y1 $drain] [x2 $gate] [expr {[y1 $gate] + 0.25}]
        }
        REF {
            vwire m1 $x [expr {$load_track - 0.13}] [y2 $drain]
            via1 $x $load_track
            set load_west $x
            set vref_x [cx $gate]
            via12 $vref_x $vref_pad
        }
        VR {
            vwire m1 $x [expr {$g_track - 0.13}] [y2 $drain]
            via1 $x $g_track
            set vr_gate [cx $gate]
            via1 $vr_gate $vr_track
        }
    }
}
tap_ring n $east_west $pair_ring_south $pair_ring_east $ota_north
rect nwell [expr {$east_west - 0.4}] [expr {$pair_ring_south - 0.4}] [expr {$pair_ring_east + 0.4}] [expr {$ota_north + 0.4}]

# nfet loads, turned, drains south
set load_x [expr {$pair_ring_east + 2.6}]
set t [place nfet_01v8 {*}[dims load] $load_x $ota_y 90]
vwire m1 $load_x [y1 [dict get $t n]] $ota_north
set drain [dict get $t s]
rect m1 [x1 $drain] [y1 $drain] [x2 [dict get $t e]] [expr {[y1 [dict get $t e]] + 0.3}]
vwire m1 $load_x [expr {$load_track - 0.13}] [y2 $drain]
via1 $load_x $load_track

set x [expr {$load_x + 1.8}]
set t [place nfet_01v8 {*}[dims load] $x $ota_y 90]
vwire m1 $x [y1 [dict get $t n]] $ota_north
vwire m1 $x [expr {$g_track - 0.13}] [y2 [dict get $t s]]
via1 $x $g_track
set pad [dict get $t e]
vwire m1 [cx $pad] [expr {$load_track - 0.13}] [y1 $pad] 0.23
via1 [cx $pad] $load_track

# follower, drain on MIRROR and source on VR
set follower_x [expr {[dict get $riser MIRROR] + 1.145}]
set t [place nfet_01v8 {*}[dims follower] $follower_x $vr_track]
via12 [cx [dict get $t w]] [expr {$vr_track + 1.5}]
set vr_east [cx [dict get $t e]]
via1 $vr_east $vr_track
gate_to [dict get $t s] $g_track

# PD clamps of the load gate and the follower gate
set clamp_load_x [expr {$follower_x + 3.25}]
set clamp_g_x [expr {$clamp_load_x + 2.0}]
foreach {x track} [list $clamp_load_x $load_track $clamp_g_x $g_track] {
    set t [place nfet_01v8 {*}[dims switch] $x $clamp_y]
    set drain_x [strip_to [dict get $t w] w $track]
    via1 $drain_x $track
    strip_to [dict get $t e] e $ota_south
    gate_to [dict get $t s] $pd_track
}
hwire m2 [expr {$clamp_load_x - 0.2}] [expr {[dict get $riser PD] + 0.2}] $pd_track
via2 [dict get $riser PD] $pd_track

# OTA tracks
set ota_ring_west [expr {$pair_ring_east + 1.2}]
set ota_ring_east [expr {$clamp_g_x + 5.3}]
set cap_x [expr {$ota_ring_east + 1.42 + $cap_w / 2}]
set cap_y $ota_y
set g_stack [expr {$cap_x - 6.2}]
hwire m2 [expr {$switch_x(G) - 0.2}] [expr {$g_stack + 0.2}] $g_track
hwire m2 [expr {$load_west - 0.2}] [expr {$clamp_load_x - 0.4}] $load_track
hwire m2 [expr {$east_west - 1.05}] [expr {$vr_east + 0.2}] $vr_track

# G from the leg switch
via12 $switch_x(G) $switch_out
vwire m3 $switch_x(G) $switch_out $g_track
via2 $switch_x(G) $g_track

# VR to the resistor
set vr_riser [expr {$east_west - 1.05}]
vwire m2 $vr_riser [expr {$vr_track - 0.14}] [expr {$vr_head_y + 0.14}]
hwire m2 [expr {$vr_head - 0.2}] [expr {$vr_riser + 0.15}] $vr_head_y

# substrate ring of the OTA's nfets, tied to the resistor ring
tap_ring p $ota_ring_west $ota_south $ota_ring_east $ota_north
tap_line p $ota_ring_east [expr {$ota_south - 0.085}] [expr {$cap_x + 2.5}] [expr {$ota_south + 0.085}]
hwire m1 $ota_ring_east [expr {$cap_x + 2.5}] $ota_south 0.23
set strap_y [expr {$ota_south + 1.0}]
hwire m2 [expr {$res_ring_east - 0.2}] [expr {$ota_ring_west + 0.2}] $strap_y
via1 $res_ring_east $strap_y
via1 $ota_ring_west $strap_y

# compensation capacitor at the east edge, bottom plate on VSS
# The top plate reaches G through an m4 stub at its west side, because the via
# down to m3 must keep 1.34 um from the plate (capm.11).
getcell $cap_cell child 0 0 parent [on_grid $cap_x]um [on_grid $cap_y]um
via2 $g_stack $g_track
vwire m3 $g_stack $g_track $cap_y
rect m3 [expr {$g_stack - 0.3}] [expr {$cap_y - 0.3}] [expr {$g_stack + 0.3}] [expr {$cap_y + 0.3}]
via3 $g_stack $cap_y
hwire m4 [expr {$g_stack - 0.3}] [expr {$cap_x - $cap_w / 2 + 0.3}] $cap_y 0.6
vwire m3 [expr {$cap_x + 2.0}] $ota_south [expr {$cap_y - 3.5}] 1.0
via12 [expr {$cap_x + 2.0}] $ota_south

# risers
set x [dict get $riser TAIL]
via2 $x [dict get $mirror_track T]
vwire m3 $x [expr {[dict get $mirror_track T] - 0.2}] $pair_ring_south
via12 $x $pair_ring_south
set x [dict get $riser MIRROR]
via2 $x [dict get $mirror_track M]
via2 $x $mirror_y
vwire m3 $x [expr {[dict get $mirror_track M] - 0.2}] [expr {$vr_track + 1.5}]
set x [dict get $riser SENSE]
via2 $x [dict get $level SENSE]
via2 $x [dict get $mirror_track S]
vwire m3 $x [expr {[dict get $level SENSE] - 0.2}] [expr {[dict get $mirror_track S] + 0.2}]
reach SENSE $x
set x [dict get $riser IBIAS]
via2 $x [dict get $mirror_track I]
vwire m3 $x 0 [expr {[dict get $mirror_track I] + 0.2}]
set x [dict get $riser PD]
via2 $x [dict get $level PD]
vwire m3 $x 0 [expr {$pd_track + 0.2}]
reach PD $x
set x [dict get $riser READY]
via2 $x [dict get $level READY]
vwire m3 $x 0 [expr {$switch_y + 0.2}]
reach READY $x
set x [dict get $riser START]
via2 $x [dict get $level START]
vwire m3 $x [expr {[dict get $level START] - 0.2}] [expr {$switch_out + 0.2}]
reach START $x
via2 $pd_b_riser [dict get $level PD_B]
vwire m3 $pd_b_riser [expr {[dict get $level PD_B] - 0.2}] [expr {$mirror_y + 0.2}]
reach PD_B $pd_b_riser

# SENSE load, Csense at the east edge of the stacks' well
# The bottom plate goes to VSS on Ccomp's strap, and the top plate comes down
# to the SENSE riser on m4, landing 2 um south of the plate (capm.11).
set sense_riser [between 18]
set sense_cap_x [expr {$cap_x + 0.5}]
set sense_cap_y [expr {$mirror_vdd + 9.0}]
set sense_landing [expr {$sense_cap_y - $sense_w / 2 - 2.0}]
getcell $sense_cap_cell child 0 0 parent [on_grid $sense_cap_x]um [on_grid $sense_cap_y]um
via2 $sense_riser [dict get $mirror_track S]
vwire m3 $sense_riser [expr {[dict get $mirror_track S] - 0.2}] [expr {$sense_landing + 0.3}]
rect m3 [expr {$sense_riser - 0.3}] [expr {$sense_landing - 0.3}] [expr {$sense_riser + 0.3}] [expr {$sense_landing + 0.3}]
via3 $sense_riser $sense_landing
vwire m4 $sense_riser [expr {$sense_landing - 0.3}] $sense_cap_y 0.6
hwire m4 [expr {$sense_riser - 0.3}] $sense_cap_x $sense_cap_y 0.6
vwire m3 [expr {$cap_x + 2.0}] $sense_cap_y $ota_south 1.0

# VREF to the north edge
vwire m3 $vref_x $vref_pad $north_edge

# strip tracks
dict for {net bounds} $span {
    lassign $bounds low high
    hwire m2 [expr {$low - 0.2}] [expr {$high + 0.2}] [dict get $level $net]
}

# supplies down to the south edge
set vdd_drop [expr {$east_west + 0.4}]
via1 $vdd_drop $strip_vdd
vwire m2 $vdd_drop 0 $strip_vdd
set vss_drop [expr {$east_west + 18.2}]
vwire m1 $vss_drop 0 $strip_vss 0.5

# labels
port_label VDD metal2 $vdd_drop 0.3
port_label VSS metal1 $vss_drop 0.2
port_label VREF metal3 $vref_x [expr {$north_edge - 0.3}]
port_label PD metal3 [dict get $riser PD] 0.3
port_label IBIAS metal3 [dict get $riser IBIAS] 0.3
port_label READY metal3 [dict get $riser READY] 0.3

# write
select top cell
puts "dt_bias size: [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
