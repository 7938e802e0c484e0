# Drawing helpers of the layout scripts, in um. Each script sources this file.

# sizes as reals, so that halves are never rounded
proc dims {group} {
    global size
    lassign $size($group) w l
    return [list [expr {double($w)}] [expr {double($l)}]]
}

# geometry helpers, all in um
# Magic owns the commands snap and array, so the helpers use neither name.
proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# A script that draws in another cell's frame sets shift to move its output.
set shift {0 0}

proc setbox {x1 y1 x2 y2} {
    global shift
    lassign $shift dx dy
    set left [on_grid [expr {min($x1, $x2) + $dx}]]
    set right [on_grid [expr {max($x1, $x2) + $dx}]]
    set bottom [on_grid [expr {min($y1, $y2) + $dy}]]
    set top [on_grid [expr {max($y1, $y2) + $dy}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.28}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# via1 with its m1 surround along y and its m2 surround along x, to suit
# vertical m1 and horizontal m2
proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    setbox [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint m1
    setbox [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint m2
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc tap_line {kind x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    if {$kind eq "n"} {
        paint nsc
        set implant nsd
    } else {
        paint psc
        set implant psd
    }
    pushbox
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        box grow e 0.08um
        box grow w 0.08um
    } else {
        box grow n 0.08um
        box grow s 0.08um
    }
    paint li
    box grow c 0.04um
    paint $implant
    popbox
    sky130::mcon_draw
}

# a ring of taps through the centre lines x1..x2, y1..y2
proc tap_ring {kind x1 y1 x2 y2} {
    set h 0.085
    tap_line $kind [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    tap_line $kind [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    tap_line $kind [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    tap_line $kind [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    foreach {xa ya xb yb} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        vwire m1 $xa $ya $yb 0.23
    }
    foreach y [list $y1 $y2] {
        hwire m1 $x1 $x2 $y 0.23
    }
}

proc port_label {net layer x y} {
    setbox $x $y $x $y
    label $net c $layer
    port make
}

# device cells, with the m1 of each terminal in the cell's own frame
proc device {model w l {options {}}} {
    global devices
    set key "$model $w $l $options"
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 m 1 guard 0 {*}$options]
    load $cell
    set half [expr {$w / 2.0}]
    set found [dict create]
    foreach {side x1 y1 x2 y2} [list \
            w -50 [expr {0.001 - $half}] -0.001 [expr {$half - 0.001}] \
            e 0.001 [expr {0.001 - $half}] 50 [expr {$half - 0.001}] \
            n -50 [expr {$half + 0.01}] 50 50 \
            s -50 -50 50 [expr {-$half - 0.01}]] {
        setbox $x1 $y1 $x2 $y2
        select clear
        select area metal1
        set bounds {}
        foreach value [select bbox] {
            lappend bounds [magic::i2u $value]
        }
        dict set found $side $bounds
    }
    select clear
    set devices($key) [list $cell $found]
    return $devices($key)
}

# place a device centred at x y, turned 0 or 90 degrees clockwise, and return
# its terminal boxes by side in the top cell's frame
proc place {model w l x y {orient 0} {options {}}} {
    lassign [device $model $w $l $options] cell found
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $cell $orient child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
    set result [dict create]
    dict for {side bounds} $found {
        if {$bounds eq ""} {
            continue
        }
        lassign $bounds x1 y1 x2 y2
        switch $orient {
            0 {
                set moved [list $side $x1 $y1 $x2 $y2]
            }
            90 {
                set turned [dict get {w n e s n e s w} $side]
                set moved [list $turned $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
            }
        }
        lassign $moved to a b c d
        dict set result $to [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
    }
    return $result
}

proc cx {bounds} {
    return [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
}

proc cy {bounds} {
    return [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
}

proc x1 {bounds} { return [lindex $bounds 0] }
proc y1 {bounds} { return [lindex $bounds 1] }
proc x2 {bounds} { return [lindex $bounds 2] }
proc y2 {bounds} { return [lindex $bounds 3] }

# the unused pad of a short gate is below the m1 minimum area
proc widen_pad {pad} {
    set area [expr {([x2 $pad] - [x1 $pad]) * ([y2 $pad] - [y1 $pad])}]
    if {$area < 0.09} {
        rect m1 [x1 $pad] [expr {[y1 $pad] - 0.15}] [x2 $pad] [y2 $pad]
    }
}

# vertical m1 from a gate pad to a track, with its via
proc gate_to {pad y} {
    set x [cx $pad]
    if {$y > [cy $pad]} {
        vwire m1 $x [y1 $pad] [expr {$y + 0.13}] 0.2
    } else {
        vwire m1 $x [expr {$y - 0.13}] [y2 $pad] 0.2
    }
    via1 $x $y
}

# m1 beside a strip, on its outer side, from the strip to y
proc strip_to {strip side y} {
    if {$side eq "w"} {
        set x [expr {[x1 $strip] - 0.1}]
    } else {
        set x [expr {[x2 $strip] + 0.1}]
    }
    rect m1 [expr {$x - 0.1}] [expr {min($y, [y1 $strip] + 0.05)}] [expr {$x + 0.1}] [expr {max($y, [y2 $strip] - 0.05)}]
    rect m1 [expr {min($x - 0.1, [x1 $strip])}] [y1 $strip] [expr {max($x + 0.1, [x2 $strip])}] [y2 $strip]
    return $x
}

# span of a strip track, widened to each x that reaches it
proc reach {net x} {
    global span
    if {![dict exists $span $net]} {
        dict set span $net [list $x $x]
    }
    lassign [dict get $span $net] low high
    dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc strip_net {net x} {
    global level
    if {[dict exists $level $net]} {
        via1 $x [dict get $level $net]
        reach $net $x
    }
}
