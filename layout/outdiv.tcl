# outdiv layout

drc off
cellname rename (UNNAMED) outdiv
set debug_labels 0

# Drawing procedures

set pitch 0.7
set tracks {}
set strips {}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc track {k} {
    return [expr {0.6 + 0.46 * $k}]
}

# Map a row's own height to the cell, flipping rows drawn upside down
proc rowy {row y} {
    upvar #0 row_$row r
    if {$r(flip)} {
        return [expr {$r(y0) + $r(height) - $y}]
    }
    return [expr {$r(y0) + $y}]
}

proc rowrect {row layer x0 y0 x1 y1} {
    rect $layer $x0 [rowy $row $y0] $x1 [rowy $row $y1]
}

# Note a met1 point of a net on one track of a row
proc pin {row k net x} {
    global tracks
    lappend tracks [list $row $k $net $x]
}

proc split_node {text} {
    set parts [split $text :]
    return [list [lindex $parts 0] [lrange $parts 1 end]]
}

# Draw one row of columns: slots (diffusion nodes) alternate with gates
proc row {name x0 y0 flip hn hp band elements} {
    global pitch
    upvar #0 row_$name r
    set r(x0) $x0
    set r(y0) $y0
    set r(flip) $flip
    set yn0 0.55
    set yn1 [expr {$yn0 + $hn}]
    set kb [expr {int(ceil(($yn1 + 0.3 - 0.6) / 0.46 - 1e-6))}]
    set r(band) [list $kb [expr {$kb + $band - 1}]]
    set yp0 [expr {[track [expr {$kb + $band - 1}]] + 0.33}]
    set yp1 [expr {$yp0 + $hp}]
    set r(height) [expr {ceil(($yp1 + 0.55) * 100.0 - 1e-6) / 100.0}]
    set height $r(height)
    set yp1 [expr {$height - 0.55}]
    set yp0 [expr {$yp1 - $hp}]
    set r(yn) [list $yn0 $yn1]
    set r(yp) [list $yp0 $yp1]
    set count [llength $elements]
    set xl [expr {$x0 - 0.45}]
    set xr [expr {$x0 + ($count - 1) * $pitch / 2.0 + 0.45}]
    set r(x1) $xr

    # rails, taps and well
    rowrect $name metal1 $xl -0.25 $xr 0.25
    rowrect $name metal1 $xl [expr {$height - 0.25}] $xr [expr {$height + 0.25}]
    rowrect $name psd $xl -0.205 $xr 0.205
    rowrect $name nsd $xl [expr {$height - 0.205}] $xr [expr {$height + 0.205}]
    rowrect $name locali $xl -0.17 $xr 0.17
    rowrect $name locali $xl [expr {$height - 0.17}] $xr [expr {$height + 0.17}]
    for {set x [expr {$xl + 0.2}]} {$x + 0.4 < $xr} {set x [expr {$x + 1.0}]} {
        rowrect $name psc $x -0.085 [expr {$x + 0.17}] 0.085
        rowrect $name nsc $x [expr {$height - 0.085}] [expr {$x + 0.17}] [expr {$height + 0.085}]
        if {$x + 0.87 < $xr} {
            rowrect $name mcon [expr {$x + 0.5}] -0.085 [expr {$x + 0.67}] 0.085
            rowrect $name mcon [expr {$x + 0.5}] [expr {$height - 0.085}] [expr {$x + 0.67}] [expr {$height + 0.085}]
        }
    }
    rowrect $name nwell [expr {$xl - 0.2}] [expr {$yp0 - 0.2}] [expr {$xr + 0.2}] [expr {$height + 0.4}]

    # diffusion strips, contacts and gates
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch / 2.0}]
        set element [lindex $elements $i]
        if {$i % 2 == 0} {
            set left {. . 0 0}
            set right {. . 0 0}
            if {$i > 0} {set left [lindex $elements [expr {$i - 1}]]}
            if {$i < $count - 1} {set right [lindex $elements [expr {$i + 1}]]}
            foreach side {p n} node $element gate_l [lrange $left 0 1] gate_r [lrange $right 0 1] \
                    w_l [lrange $left 2 3] w_r [lrange $right 2 3] {
                if {$gate_l eq "."} {set w_l 0}
                if {$gate_r eq "."} {set w_r 0}
                slot $name $side $x $node $w_l $w_r
            }
            join_slot $name $x $element
        } else {
            lassign $element gate_p gate_n wp wn
            gate $name $x $gate_p $gate_n $wp $wn
        }
    }
}

# Diffusion between two gates, with its contact and its li
proc slot {row side x node w_l w_r} {
    upvar #0 row_$row r
    lassign [split_node $node] net taps
    if {$w_l == 0 && $w_r == 0} {
        if {$net ne "-" && $net ne "."} {error "$row: contact $net at $x has no diffusion"}
        return
    }
    if {$net eq "-" && ($w_l == 0 || $w_r == 0)} {error "$row: open diffusion end at $x"}
    set xa [expr {$w_l > 0 ? $x - 0.275 : $x - 0.145}]
    set xb [expr {$w_r > 0 ? $x + 0.275 : $x + 0.145}]
    set low [expr {min($w_l > 0 ? $w_l : 1e9, $w_r > 0 ? $w_r : 1e9)}]
    set high [expr {max($w_l, $w_r)}]
    set layer [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$side eq "n" ? "ndc" : "pdc"}]
    strip $row $side $layer $xa $xb $low
    if {$high > $low} {
        if {$w_l < $w_r} {set xa [expr {$x - 0.175}]} else {set xb [expr {$x + 0.175}]}
        strip $row $side $layer $xa $xb $high
    }
    if {$net eq "-"} return
    lassign [strip_y $row $side $high] ya yb
    rowrect $row $contact [expr {$x - 0.085}] [expr {$ya + 0.06}] [expr {$x + 0.085}] [expr {$yb - 0.06}]
    set la [expr {$ya - 0.02}]
    set lb [expr {$yb + 0.02}]
    if {$net eq "vss"} {set la 0}
    if {$net eq "vdd"} {set lb $r(height)}
    foreach k $taps {
        set la [expr {min($la, [track $k] - 0.085)}]
        set lb [expr {max($lb, [track $k] + 0.085)}]
        rowrect $row mcon [expr {$x - 0.085}] [expr {[track $k] - 0.085}] [expr {$x + 0.085}] [expr {[track $k] + 0.085}]
        pin $row $k $net $x
    }
    if {$la > $lb} {lassign [list $lb $la] la lb}
    rowrect $row locali [expr {$x - 0.085}] $la [expr {$x + 0.085}] $lb
    global strips
    lappend strips [list $row $x $side $net $la $lb]
}

# Join the P and N contacts of one slot when they are one net
proc join_slot {row x element} {
    global strips
    lassign [split_node [lindex $element 0]] net_p
    lassign [split_node [lindex $element 1]] net_n
    if {$net_p ne $net_n || $net_p in {- . vdd vss}} return
    set a {}
    set b {}
    foreach item $strips {
        lassign $item row2 x2 side net la lb
        if {$row2 ne $row || abs($x2 - $x) > 0.01} continue
        if {$side eq "n"} {set a [expr {min($la, $lb)}]}
        if {$side eq "p"} {set b [expr {max($la, $lb)}]}
    }
    if {$a eq "" || $b eq ""} return
    rowrect $row locali [expr {$x - 0.085}] $a [expr {$x + 0.085}] $b
}

proc strip_y {row side w} {
    upvar #0 row_$row r
    if {$side eq "n"} {
        set y [lindex $r(yn) 0]
        return [list $y [expr {$y + $w}]]
    }
    set y [lindex $r(yp) 1]
    return [list [expr {$y - $w}] $y]
}

proc strip {row side layer xa xb w} {
    lassign [strip_y $row $side $w] ya yb
    rowrect $row $layer $xa $ya $xb $yb
}

# One column: a PMOS gate over an NMOS gate, on one poly or two
proc gate {row x gate_p gate_n wp wn} {
    upvar #0 row_$row r
    lassign [split_node $gate_p] net_p taps_p
    lassign [split_node $gate_n] net_n taps_n
    set yn0 [lindex $r(yn) 0]
    set yp1 [lindex $r(yp) 1]
    if {$net_p ne "."} {
        strip $row p pdiff [expr {$x - 0.075}] [expr {$x + 0.075}] $wp
    }
    if {$net_n ne "."} {
        strip $row n ndiff [expr {$x - 0.075}] [expr {$x + 0.075}] $wn
    }
    if {$net_p ne "." && $net_p eq $net_n} {
        rowrect $row poly [expr {$x - 0.075}] [expr {$yn0 - 0.13}] [expr {$x + 0.075}] [expr {$yp1 + 0.13}]
        pad $row $x $net_p [concat $taps_p $taps_n] both
        return
    }
    if {$net_p ne "."} {
        set k [lindex $taps_p 0]
        rowrect $row poly [expr {$x - 0.075}] [expr {[track $k] - 0.165}] [expr {$x + 0.075}] [expr {$yp1 + 0.13}]
        pad $row $x $net_p $taps_p up
    }
    if {$net_n ne "."} {
        set k [lindex $taps_n 0]
        rowrect $row poly [expr {$x - 0.075}] [expr {$yn0 - 0.13}] [expr {$x + 0.075}] [expr {[track $k] + 0.165}]
        pad $row $x $net_n $taps_n down
    }
    if {$net_p ne "." && $net_n ne "." && [lindex $taps_p 0] - [lindex $taps_n 0] < 2} {
        error "$row: gate pads at $x too close"
    }
}

# A gate contact on the band, with li on to further tracks over its own gate
proc pad {row x net taps way} {
    upvar #0 row_$row r
    lassign $r(band) k0 k1
    set k [lindex $taps 0]
    if {$k < $k0 || $k > $k1} {error "$row: gate pad of $net at $x off the band"}
    set y [track $k]
    rowrect $row poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rowrect $row pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set la [expr {$y - 0.165}]
    set lb [expr {$y + 0.165}]
    if {$net in {vdd vss}} {
        if {$net eq "vdd"} {set lb $r(height)} else {set la 0}
        rowrect $row locali [expr {$x - 0.085}] $la [expr {$x + 0.085}] $lb
        return
    }
    if {[llength $taps] > 1} {set taps [lrange $taps 1 end]}
    foreach t $taps {
        set yt [track $t]
        if {($way eq "up" && $t < $k) || ($way eq "down" && $t > $k)} {
            error "$row: gate tap of $net at $x runs over the other gate"
        }
        set la [expr {min($la, $yt - 0.085)}]
        set lb [expr {max($lb, $yt + 0.085)}]
        rowrect $row mcon [expr {$x - 0.085}] [expr {$yt - 0.085}] [expr {$x + 0.085}] [expr {$yt + 0.085}]
        pin $row $t $net $x
    }
    rowrect $row locali [expr {$x - 0.085}] $la [expr {$x + 0.085}] $lb
}

# An li jumper between two tracks, in a slot free of diffusion li
proc jump {row x net k1 k2} {
    foreach t [list $k1 $k2] {
        set yt [track $t]
        rowrect $row mcon [expr {$x - 0.085}] [expr {$yt - 0.085}] [expr {$x + 0.085}] [expr {$yt + 0.085}]
        pin $row $t $net $x
    }
    rowrect $row locali [expr {$x - 0.085}] [expr {[track $k1] - 0.085}] [expr {$x + 0.085}] [expr {[track $k2] + 0.085}]
    global strips
    lappend strips [list $row $x j $net [expr {[track $k1] - 0.085}] [expr {[track $k2] + 0.085}]]
}

# A via1 onto a track, for a met2 strap
proc port {row k net x} {
    set y [rowy $row [track $k]]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    pin $row $k $net $x
    return $y
}

# Join the points of each net along its tracks, and refuse crossings
proc draw_tracks {} {
    global tracks
    array set span {}
    foreach item $tracks {
        lassign $item row k net x
        set key [list $row $k $net]
        if {[info exists span($key)]} {
            lassign $span($key) a b
            set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            set span($key) [list $x $x]
        }
    }
    set keys [lsort [array names span]]
    foreach key $keys {
        lassign $key row k net
        lassign $span($key) a b
        set a [expr {$a - 0.145}]
        set b [expr {$b + 0.145}]
        if {$b - $a < 0.37} {set b [expr {$a + 0.37}]}
        set span($key) [list $a $b]
        foreach other $keys {
            if {$other eq $key} continue
            lassign $other row2 k2 net2
            if {$row2 ne $row || $k2 != $k || ![info exists done($other)]} continue
            lassign $span($other) c d
            if {$a < $d + 0.14 && $c < $b + 0.14} {
                error "track $k of $row: $net and $net2 cross"
            }
        }
        set done($key) 1
        set y [track $k]
        rowrect $row metal1 $a [expr {$y - 0.115}] $b [expr {$y + 0.115}]
        set name [lindex [split $net ~] 0]
        box values [um [expr {($a + $b) / 2.0}]] [um [rowy $row $y]] [um [expr {($a + $b) / 2.0}]] [um [rowy $row $y]]
        if {$::debug_labels} {label $name c metal1}
    }
}

# Refuse li strips of two nets that meet in one slot
proc check_strips {} {
    global strips
    foreach one $strips {
        lassign $one row x side net a b
        foreach two $strips {
            lassign $two row2 x2 side2 net2 c d
            if {$row2 ne $row || abs($x2 - $x) > 0.01 || $net2 eq $net} continue
            if {$a < $d + 0.17 && $c < $b + 0.17} {error "$row: li of $net and $net2 meet at $x"}
        }
    }
}

# Element positions
proc at {row i} {
    upvar #0 row_$row r
    return [expr {$r(x0) + 0.35 * $i}]
}

proc ty {row k} {
    return [rowy $row [track $k]]
}

# A met2 strap through via1 points on tracks, given as row, track and element
proc strap {net points} {
    set xy {}
    foreach {row k i} $points {
        set x [at $row $i]
        set y [port $row $k $net $x]
        lappend xy $x $y
    }
    wire2 $xy
}

# met2 through a list of corners
proc wire2 {xy} {
    set n [expr {[llength $xy] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        rect metal2 [expr {min($x0, $x1) - 0.13}] [expr {min($y0, $y1) - 0.16}] \
            [expr {max($x0, $x1) + 0.13}] [expr {max($y0, $y1) + 0.16}]
    }
}

# met1 through a list of corners
proc wire1 {xy} {
    set n [expr {[llength $xy] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        rect metal1 [expr {min($x0, $x1) - 0.115}] [expr {min($y0, $y1) - 0.115}] \
            [expr {max($x0, $x1) + 0.115}] [expr {max($y0, $y1) + 0.115}]
    }
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Via stack from met1 up to met4, or to a lower metal
proc stack {x y {top 4}} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    if {$top < 4} return
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Control group
row c1 5.05 0 0 1 2 3 {
    {rst:9 rst} {rstb:3:0 rstb 1 0.5} {vdd vss} {late:5:7 late 1 0.5} {lateb:8 lateb}
    {. . 0 0}
    {vdd vss} {lateb:5:8 lateb 2 0.5} {- stop:4} {rstb:3:0 rstb 2 0.5} {stop:4 vss}
    {. . 0 0}
    {stopb:6 stopb} {stop:4 stop 2 0.8} {vdd vss} {rst:3:9 rst 2 0.5} {- runq:4} {load:3:1 load 2 0.5} {runq:4 vss}
    {. . 0 0}
    {vdd vss} {runq:4 runq 1.2 0.6} {- -} {krl:5:9 krbl:3:1 1.2 0.6} {sa:4 sa}
    {. . 0 0}
    {sb:7 sb} {krbl:5:8 krl:3:0 1.2 0.6} {- -} {sa:4 sa 1.2 0.6}
    {vdd vss} {stopb:3:6 stopb 1.5 1} {hold:4 -} {sb:5:7 sb 1.5 1} {vdd hold:4}
    {. . 0 0}
    {run:8 run} {hold:4 hold 1.5 0.6}
    {vdd vss} {x1b:3:2 x1b 2 0.5} {- e1q:5} {hold:4:4:9 hold 2 0.5} {e1q:5 vss}
    {. . 0 0}
    {vdd vss} {e1:3:1 e1 1.5 0.5} {- idle:4} {en2:5:8 en2 1.5 0.5} {- vss} {en3:3:0 en3 1.5 0.5} {idle:4 idle}
    {. . 0 0}
    {active:7 active} {idle:4 idle 1 0.5}
    {vdd vss} {stopb:3:6 stopb 1 0.5} {g3b:5 g3b_n:2} {s3:4 s3 1 0.5} {- g3b:5} {hold:3:9 hold 1 0.5} {vdd g3b_n:2}
    {. . 0 0}
    {vdd vss} {g3b:5 g3b 1 0.5} {g3:7 g3}
}
row c2 5.05 $row_c1(height) 1 1 2 3 {
    {x1f:5 m1:1} {hold:3:0 hold 1 0.5} {s1:4 s1} {run:3:9 run 1 0.5} {m1:8 x1f:5}
    {. . 0 0}
    {x1f:5 x1f} {x1b:3 x1b 1 0.5} {vdd vss} {s1:4 s1 1 0.5} {x1b:3 x1b}
    {. . 0 0}
    {x2f:5 m2:1} {hold:3:0 hold 1 0.5} {s2:4 s2} {run:3:9 run 1 0.5} {m2:8 x2f:5}
    {. . 0 0}
    {x2f:5 x2f} {x2b:3 x2b 1 0.5} {vdd vss} {s2:4 s2 1 0.5} {x2b:3 x2b}
    {. . 0 0}
    {vdd vss} {x2b:3 x2b 2 0.5} {- en2:5:7} {hold:3:0 hold 2 0.5} {en2:5 vss}
    {. . 0 0}
    {vdd vss} {stopb:3:6 stopb 1 0.5} {g2b:5 g2b_n:2} {s2:4 s2 1 0.5} {- g2b:5} {hold:3:0 hold 1 0.5} {vdd g2b_n:2}
    {. . 0 0}
    {vdd vss} {g2b:5 g2b 1 0.5} {g2:7 g2}
    {. . 0 0}
    {x3f:5 m3:1} {hold:3:0 hold 1 0.5} {s3:4 s3} {run:3:9 run 1 0.5} {m3:8 x3f:5}
    {. . 0 0}
    {x3f:5 x3f} {x3b:3 x3b 1 0.5} {vdd vss} {s3:4 s3 1 0.5} {x3b:3 x3b}
    {. . 0 0}
    {vdd vss} {x3b:3 x3b 2 0.5} {- en3:5} {hold:3:0 hold 2 0.5} {en3:5 vss}
}

# Control straps
strap x1b {c1 2 10 c2 3 10}
strap stopb {c1 6 31 c2 6 31}
strap run {c1 8 36 c2 9 36}
strap en2 {c1 8 38 c2 7 38}
strap hold {c1 9 41 c2 0 41}
strap s3 {c1 4 55 c2 4 55}
strap en3 {c1 0 58 c2 5 58}
strap m1 {c2 1 2 c2 8 2}
strap m2 {c2 1 14 c2 8 14}
strap m3 {c2 1 44 c2 8 44}

# Stop delay
box values -0.4um 0.78um -0.4um 0.78um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r1 w 0.35 l 10 nx 5 snake 1 guard 0
box values 4.8um 3.5um 4.8um 3.5um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w 8 l 8

# resistor ends to late and rst
rect mcon 3.01 9.615 3.18 9.785
rect metal1 2.95 9.585 3.24 9.815
wire1 {3.095 9.7 4.2 9.7 4.2 2.0}
wire1 {4.2 3.82 5.05 3.82}
pin c1 7 late 5.05
rect mcon -0.31 1.775 -0.14 1.945
rect metal1 -0.37 1.745 -0.08 1.975
via1 -0.225 1.86
wire2 {-0.225 1.86 -0.225 4.74 5.05 4.74}
port c1 9 rst 5.05

# capacitor plates to late and vss, the top plate through met4 below the capacitor
stack 4.2 2.0
rect metal4 3.9 1.7 5.8 2.3
rect metal4 5.2 1.7 5.8 4.2
stack 13.6 11.56 3

# Clock column: load retimer clocks and trunk drivers
row k1 28.35 0 0 3.2 4 3 {
    {krbl:13 krbl} {krbl_b:9 krbl_b 2.5 1} {vdd vss} {stopb:8 stopb 1.8 1.4} {krbl_b:9 -} {ckbs:10:0 ckbs 1.8 1.4} {vdd krbl_b:9}
    {. . 0 0}
    {krl:14 krl} {krl_b:9 krl_b 2.5 1} {vdd vss} {vdd:8 vdd 1.8 1.4} {krl_b:9 -} {cks:10:5 cks 1.8 1.4} {vdd krl_b:9}
    {. . 0 0}
    {vdd vss} {stopb:8 stopb 4 3.2} {cks:12 cks_n:2} {ckb:10 ckb 4 3.2} {vdd cks:5} {ckb:10 ckb 4 3.2} {cks:12 cks_n:2} {stopb:8 stopb 4 3.2}
    {vdd vss} {stopb:8 stopb 4 3.2} {cks:12 cks_n:2} {ckb:10 ckb 4 3.2} {vdd cks:5} {ckb:10 ckb 4 3.2} {cks:12 cks_n:2} {stopb:8 stopb 4 3.2}
    {vdd vss} {stopb:8 stopb 2.75 2.25} {ckbs:12 ckbs_n:2} {ck:10 ck 2.75 2.25} {vdd ckbs:0} {ck:10 ck 2.75 2.25} {ckbs:12 ckbs_n:2} {stopb:8 stopb 2.75 2.25}
    {vdd vss} {stopb:8 stopb 2.75 2.25} {ckbs:12 ckbs_n:2} {ck:10 ck 2.75 2.25} {vdd ckbs:0} {ck:10 ck 2.75 2.25} {ckbs:12 ckbs_n:2} {stopb:8 stopb 2.75 2.25}
    {vdd vss}
}

# Trunk risers, joining each trunk's PMOS and NMOS tracks
strap cks {k1 5 24 k1 12 24}
strap ckbs {k1 0 40 k1 12 40}

# Track metal, then the GDS
draw_tracks
check_strips
puts "outdiv: drawn control group and trunk drivers"
gds write outdiv
quit -noprompt
