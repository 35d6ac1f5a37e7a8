# Row drawing for the output stage cells

namespace eval rows {
    variable grid 0.005
    variable stub 0.26
    variable gate_gap 0.44
    variable column_gap 0.56
    variable track_pitch 0.42
    variable track_end 0.16
    variable track_gap 0.20
    variable riser_pitch 0.70
    variable rail_width 1.0
}

proc rows::q {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rows::rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc rows::pitch {nf} {
    # The generator spreads fingers apart when L is under 0.185 um
    return [expr {$nf == 1 ? 0.44 : 0.48}]
}

proc rows::rail {type} {
    return [expr {$type eq "p" ? "vdd" : "vss"}]
}

# Set the columns and stubs from the device table; a line "band" starts the upper band
proc rows::place {table} {
    variable gate_gap
    variable column_gap
    variable devs
    variable bands

    # Gather the columns of each band
    set columns {}
    set band 0
    foreach line [split $table \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$line eq "band"} {
            incr band
            continue
        }
        lassign $line name type w nf gate source drain flags
        set dev [dict create name $name type $type w $w nf $nf gate $gate source $source \
            drain $drain flags $flags pitch [pitch $nf] band $band]
        if {[lsearch $flags pair] >= 0} {
            set column [lindex $columns end]
            set first [lindex $column 0]
            if {[llength $column] != 1 || [dict get $first type] eq $type || [dict get $first band] != $band} {
                error "$name cannot share a column with the device above it"
            }
            lset columns end [linsert $column end $dev]
        } else {
            lappend columns [list $dev]
        }
    }
    set bands [expr {$band + 1}]

    # Set each column's contacts and its one gate stub x, past the wider device
    set devs {}
    set x0 0.0
    set band 0
    foreach column $columns {
        if {[dict get [lindex $column 0] band] != $band} {
            set band [dict get [lindex $column 0] band]
            set x0 0.0
        }
        set span 0.0
        foreach dev $column {
            set span [expr {max($span, [dict get $dev nf] * [dict get $dev pitch] + $gate_gap)}]
        }
        set mirror [expr {[lsearch [dict get [lindex $column 0] flags] mirror] >= 0}]
        foreach dev $column {
            dict with dev {
                if {[lsearch $flags swap] >= 0} {
                    set even $source; set odd $drain
                } else {
                    set even $drain; set odd $source
                }
                if {$mirror} {
                    set xg $x0
                    set left [expr {$x0 + $span - $nf * $pitch}]
                } else {
                    set xg [expr {$x0 + $span}]
                    set left $x0
                }
                set stubs [list [list $xg $gate gate]]
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [expr {$k % 2 ? $odd : $even}]
                    set xc [expr {$mirror ? $left + ($nf - $k) * $pitch : $left + $k * $pitch}]
                    lappend stubs [list $xc $net diff]
                }
            }
            dict set dev left $left
            dict set dev xg $xg
            dict set dev stubs $stubs
            dict set dev x0 $x0
            dict set dev span $span
            lappend devs $dev
        }
        set x0 [expr {$x0 + $span + $column_gap}]
    }
    check
}

# Channel stubs of each band as {x net device}, sorted by x
proc rows::channel_stubs {band} {
    variable devs
    set list {}
    foreach dev $devs {
        if {[dict get $dev band] != $band} continue
        foreach s [dict get $dev stubs] {
            lassign $s x net kind
            if {$net ne [rail [dict get $dev type]]} {lappend list [list $x $net [dict get $dev name]]}
        }
    }
    return [lsort -real -index 0 $list]
}

# Refuse channel stubs of two nets closer than a stub width and a met1 space
proc rows::check {} {
    variable bands
    variable stub
    for {set band 0} {$band < $bands} {incr band} {
        set list [channel_stubs $band]
        for {set i 1} {$i < [llength $list]} {incr i} {
            lassign [lindex $list [expr {$i - 1}]] xa na da
            lassign [lindex $list $i] xb nb db
            set gap [expr {$xb - $xa}]
            if {$gap < $stub + 0.14 - 1e-6 && !($na eq $nb && $gap < 1e-6)} {
                error "$da ($na) and $db ($nb) meet in the channel at x = [q $xb]"
            }
        }
    }
}

# Give each net of each channel a span and a track. The groups in first come first, each group
# on one span, then the rest by left end, each on the lowest track where it clears the nets
# already there. A net in both bands first gets its riser x, which both spans reach.
proc rows::tracks {first labels} {
    variable bands
    variable track_end
    variable track_gap
    variable riser_pitch
    variable track_of
    variable spans
    variable risers
    set spans [dict create]
    for {set band 0} {$band < $bands} {incr band} {
        foreach s [channel_stubs $band] {
            lassign $s x net
            if {[dict exists $spans $band $net]} {
                lassign [dict get $spans $band $net] a b
                dict set spans $band $net [list [expr {min($a, $x - $track_end)}] [expr {max($b, $x + $track_end)}]]
            } else {
                dict set spans $band $net [list [expr {$x - $track_end}] [expr {$x + $track_end}]]
            }
        }
    }

    # Label ends
    dict for {net side} $labels {
        set band [expr {[dict exists $spans 0 $net] ? 0 : 1}]
        lassign [dict get $spans $band $net] a b
        if {$side eq "right"} {set b [expr {$b + 0.6}]} else {set a [expr {$a - 0.6}]}
        dict set spans $band $net [list $a $b]
    }

    set order [concat {*}$first]

    # Risers, at the start of the overlap of the two spans or where the gap between them closes,
    # moved right until clear of the others
    set risers [dict create]
    if {$bands > 1} {
        set cross {}
        foreach net [concat $order [lsort [dict keys [dict get $spans 0]]]] {
            if {[dict exists $spans 0 $net] && [dict exists $spans 1 $net] && [lsearch -exact $cross $net] < 0} {lappend cross $net}
        }
        foreach net $cross {
            lassign [dict get $spans 0 $net] a0 b0
            lassign [dict get $spans 1 $net] a1 b1
            set lo [expr {max($a0, $a1)}]
            set hi [expr {min($b0, $b1)}]
            set x [expr {$lo <= $hi ? min($lo + 0.3, ($lo + $hi) / 2.0) : $hi}]
            set x [q $x]
            while {1} {
                set clear 1
                dict for {other xo} $risers {
                    if {abs($x - $xo) < $riser_pitch - 1e-6} {set clear 0; break}
                }
                if {$clear} break
                set x [q [expr {$x + $riser_pitch}]]
            }
            dict set risers $net $x
            foreach band {0 1} {
                lassign [dict get $spans $band $net] a b
                dict set spans $band $net [list [expr {min($a, $x - 0.29)}] [expr {max($b, $x + 0.29)}]]
            }
        }
    }

    # Matched groups share one span in each band
    for {set band 0} {$band < $bands} {incr band} {
        foreach group $first {
            set lo 1e9; set hi -1e9
            foreach net $group {
                if {![dict exists $spans $band $net]} continue
                lassign [dict get $spans $band $net] a b
                set lo [expr {min($lo, $a)}]; set hi [expr {max($hi, $b)}]
            }
            foreach net $group {
                if {[dict exists $spans $band $net]} {dict set spans $band $net [list $lo $hi]}
            }
        }
    }

    # Tracks
    set track_of [dict create]
    for {set band 0} {$band < $bands} {incr band} {
        set rest {}
        dict for {net span} [dict get $spans $band] {
            if {[lsearch -exact $order $net] < 0} {lappend rest [list $net [lindex $span 0]]}
        }
        set list {}
        foreach net $order {
            if {[dict exists $spans $band $net]} {lappend list $net}
        }
        foreach item [lsort -real -index 1 $rest] {lappend list [lindex $item 0]}
        # A matched group takes every other track from the lowest, the ones between left empty
        set used {}
        set t 0
        foreach group $first {
            if {[llength $group] < 2 || ![dict exists $spans $band [lindex $group 0]]} continue
            lassign [dict get $spans $band [lindex $group 0]] a b
            foreach net $group {
                dict set track_of $band $net $t
                lappend used $t $a $b [expr {$t + 1}] $a $b
                incr t 2
            }
        }
        foreach net $list {
            if {[dict exists $track_of $band $net]} continue
            lassign [dict get $spans $band $net] a b
            set t 0
            while {1} {
                set free 1
                foreach {u ua ub} $used {
                    if {$u == $t && $a < $ub + $track_gap && $b > $ua - $track_gap} {set free 0; break}
                }
                if {$free} break
                incr t
            }
            lappend used $t $a $b
            dict set track_of $band $net $t
        }
    }
}

proc rows::track_y {band net} {
    variable track_of
    variable track_pitch
    variable y_channel
    return [expr {[lindex $y_channel $band] + [dict get $track_of $band $net] * $track_pitch}]
}

proc rows::ntracks {band} {
    variable track_of
    return [expr {[lindex [lsort -integer [dict values [dict get $track_of $band]]] end] + 1}]
}

proc rows::via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc rows::via2 {x y} {
    rect metal2 [expr {$x - 0.29}] [expr {$y - 0.14}] [expr {$x + 0.29}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc rows::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc rows::vstub {x y1 y2} {
    variable stub
    set h [expr {$stub / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Paint a tap strip and its rail. Magic will not stack mcon on a tap contact, so the two
# contact strips lie side by side on one li strip.
proc rows::tap {diff contact xl xr y} {
    variable rail_width
    set a [expr {$xl + 0.3}]
    set b [expr {$xr - 0.3}]
    rect $diff $a [expr {$y - 0.4}] $b [expr {$y + 0.4}]
    rect locali [expr {$a + 0.02}] [expr {$y - 0.33}] [expr {$b - 0.02}] [expr {$y + 0.33}]
    rect $contact [expr {$a + 0.12}] [expr {$y - 0.3}] [expr {$b - 0.12}] [expr {$y - 0.13}]
    rect mcon [expr {$a + 0.12}] [expr {$y + 0.13}] [expr {$b - 0.12}] [expr {$y + 0.3}]
    set h [expr {$rail_width / 2.0}]
    rect metal1 $xl [expr {$y - $h}] $xr [expr {$y + $h}]
}

# Place one device with its gate straps and stubs. edge is the y of the diffusion's edge on the
# channel side, and up is 1 where the device grows upward from it.
proc rows::device {dev edge up y_rail} {
    variable track_end
    set type [dict get $dev type]
    set band [dict get $dev band]
    set nf [dict get $dev nf]
    set p [dict get $dev pitch]
    set wf [expr {[dict get $dev w] / double($nf)}]
    set xc [expr {[dict get $dev left] + $nf * $p / 2.0}]
    set yc [expr {$edge + $up * $wf / 2.0}]
    set g [expr {$type eq "p" ? 0.32 : 0.275}]
    set near [expr {$edge - $up * $g}]
    set far [expr {$edge + $up * ($wf + $g)}]

    # Place the generator's device, which takes the width of one finger
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 w [q $wf] l 0.15 \
        nf $nf m 1 guard 0 topc 1 botc 1 viagate 0 viasrc 100 viadrn 100]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [q $xc]um [q $yc]um
    identify [dict get $dev name]

    # Strap the gate contacts to the gate stub
    set xg [dict get $dev xg]
    set left [dict get $dev left]
    set ys [list $near]
    if {$nf > 1} {lappend ys $far}
    foreach y $ys {
        set fingers {}
        for {set j 0} {$j < $nf} {incr j} {
            # The generator puts even fingers' gate contacts at the bottom, odd ones' at the top
            set bottom [expr {$j % 2 == 0}]
            set at_bottom [expr {$y < $yc}]
            if {$nf == 1 || $bottom == $at_bottom} {lappend fingers [expr {$left + ($j + 0.5) * $p}]}
        }
        set a [expr {min([lindex $fingers 0] - 0.165, $xg - 0.085)}]
        set b [expr {max([lindex $fingers end] + 0.165, $xg + 0.085)}]
        rect locali $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
        mcon $xg $y
    }

    # Run each stub to its rail or track
    foreach s [dict get $dev stubs] {
        lassign $s x net kind
        set y0 [expr {$kind eq "gate" ? [lindex $ys end] + $up * 0.145 : $yc}]
        if {$net eq [rail $type]} {
            vstub $x $y0 $y_rail
        } else {
            set yt [track_y $band $net]
            vstub $x $y0 [expr {$yt - $up * $track_end}]
            via $x $yt
        }
    }
}

# Draw the bands, taps, rails, stubs, tracks and risers; return the cell's box and rails
proc rows::draw {first labels} {
    variable devs
    variable bands
    variable track_pitch
    variable spans
    variable risers
    variable y_channel
    variable rail_width
    tracks $first $labels
    set h [expr {$rail_width / 2.0}]

    # Tallest fingers
    set xmax 0.0
    foreach key {p0 n0 p1 n1} {set tall($key) 0.0}
    foreach dev $devs {
        set wf [expr {[dict get $dev w] / double([dict get $dev nf])}]
        set key [dict get $dev type][dict get $dev band]
        set tall($key) [expr {max($tall($key), $wf)}]
        set xmax [expr {max($xmax, [dict get $dev x0] + [dict get $dev span])}]
    }
    set margin [expr {$bands > 1 ? 1.6 : 0.6}]
    set xl [expr {-$margin}]
    set xr [expr {$xmax + $margin}]

    # Rows from the bottom up
    set y_vss0 0.0
    set y_n0 [expr {$y_vss0 + 1.2 + $tall(n0)}]
    set y_channel [list [expr {$y_n0 + 1.0}]]
    set y_p0 [expr {[lindex $y_channel 0] + ([ntracks 0] - 1) * $track_pitch + 1.0}]
    set y_vdd [expr {$y_p0 + $tall(p0) + 1.2}]
    set top [expr {$y_vdd + $h}]
    set y_well [expr {$y_vdd + 0.6}]
    if {$bands > 1} {
        set y_p1 [expr {$y_vdd + 1.2 + $tall(p1)}]
        lappend y_channel [expr {$y_p1 + 1.0}]
        set y_n1 [expr {[lindex $y_channel 1] + ([ntracks 1] - 1) * $track_pitch + 1.0}]
        set y_vss1 [expr {$y_n1 + $tall(n1) + 1.2}]
        set top [expr {$y_vss1 + $h}]
        set y_well [expr {$y_p1 + 0.6}]
    }

    foreach dev $devs {
        if {[dict get $dev band] == 0} {
            if {[dict get $dev type] eq "p"} {device $dev $y_p0 1 $y_vdd} else {device $dev $y_n0 -1 $y_vss0}
        } else {
            if {[dict get $dev type] eq "p"} {device $dev $y_p1 -1 $y_vdd} else {device $dev $y_n1 1 $y_vss1}
        }
    }

    # Tracks
    dict for {band list} $spans {
        dict for {net span} $list {
            lassign $span a b
            set y [track_y $band $net]
            rect metal2 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
        }
    }

    # Risers
    dict for {net x} $risers {
        set ya [track_y 0 $net]
        set yb [track_y 1 $net]
        rect metal3 [expr {$x - 0.17}] [expr {$ya - 0.17}] [expr {$x + 0.17}] [expr {$yb + 0.17}]
        via2 $x $ya
        via2 $x $yb
    }

    # N well over the P rows, with its tap under the vdd rail
    rect nwell $xl [expr {$y_p0 - 0.6}] $xr $y_well
    tap nsd nsc $xl $xr $y_vdd

    # Substrate taps under the vss rails
    tap psd psc $xl $xr $y_vss0
    # Join the two vss rails on met2 at both ends, clear of the tracks
    if {$bands > 1} {
        tap psd psc $xl $xr $y_vss1
        foreach x [list [expr {$xl + 0.1}] [expr {$xr - 0.7}]] {
            rect metal2 $x [expr {$y_vss0 - $h}] [expr {$x + 0.6}] [expr {$y_vss1 + $h}]
            rect via1 $x [expr {$y_vss0 - 0.3}] [expr {$x + 0.6}] [expr {$y_vss0 + 0.3}]
            rect via1 $x [expr {$y_vss1 - 0.3}] [expr {$x + 0.6}] [expr {$y_vss1 + 0.3}]
        }
    }

    return [list $xl [expr {$y_vss0 - $h}] $xr $top $y_vss0 $y_vdd]
}

# Label the ports in the schematic's order: rails on met1 at the left end, signals at the end
# of their tracks given in labels, which tracks has left clear of vias
proc rows::ports {names labels where} {
    variable spans
    set index 1
    foreach name $names {
        if {$name eq "vdd" || $name eq "vss"} {
            lassign [dict get $where $name] x y
            set layer metal1
        } else {
            set band [expr {[dict exists $spans 0 $name] ? 0 : 1}]
            lassign [dict get $spans $band $name] a b
            set y [track_y $band $name]
            set x [expr {[dict get $labels $name] eq "right" ? $b - 0.3 : $a + 0.3}]
            set layer metal2
        }
        box values [q $x]um [q $y]um [q $x]um [q $y]um
        label $name c $layer
        port make $index
        incr index
    }
}
