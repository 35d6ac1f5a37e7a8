# Duty-cycle corrector layout

set devices {}
set made {}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place one kit device with its origin at (x, y)
proc place {name generator params x y {orient 0}} {
    global made
    set key "$generator $params"
    if {![dict exists $made $key]} {
        box values 0 0 0 0
        magic::gencell sky130::$generator $name {*}$params
        dict set made $key [instance list celldef $name]
        select cell $name
        delete
    }
    getcell [dict get $made $key] $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# Draw a MOS device whose diffusion edge on the rail side lies at rail_edge; side is 1 for a
# gate contact above the diffusion and -1 for one below
proc mos {name type w l x rail_edge side} {
    global devices
    if {$type eq "n"} {
        set generator sky130_fd_pr__nfet_01v8
        set offset 0.155
        set gate 0.12
    } else {
        set generator sky130_fd_pr__pfet_01v8
        set offset 0.18
        set gate 0.14
    }
    set top [expr {$side > 0 ? 1 : 0}]
    set y [expr {$rail_edge + $side * ($w / 2.0 + $offset)}]
    place $name $generator [list w $w l $l nf 1 guard 0 topc $top botc [expr {1 - $top}] viagate 0] $x $y
    dict set devices $name [dict create x $x l $l \
        left [expr {$x - $l / 2.0 - 0.145}] right [expr {$x + $l / 2.0 + 0.145}] \
        rail $rail_edge far [expr {$rail_edge + $side * $w}] \
        gate [expr {$y + $side * ($w / 2.0 + $gate)}] pad [expr {max($l / 2.0, 0.165)}]]
}

proc at {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc li_h {y x1 x2} {rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]}
proc li_v {x y1 y2} {rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2}
proc m1_v {x y1 y2} {rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]}
proc m1_h {y x1 x2} {rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.13}] [expr {max($x1, $x2)}] [expr {$y + 0.13}]}
proc m2_v {x y1 y2} {rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]}
proc m4_v {x y1 y2} {rect metal4 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Run a source or drain from its diffusion to y (a rail edge or a track)
proc sd {name side y} {
    set x [at $name $side]
    set rail [at $name rail]
    set far [at $name far]
    if {($y - $rail) * ($far - $rail) < 0} {
        m1_v $x $rail $y
    } else {
        m1_v $x $far $y
    }
}

# Join two devices' sources or drains across the channel
proc strap {x a b} {
    m1_v $x [at $a far] [at $b far]
}

# Jog a gate sideways on li to a column at x and drop a contact there
proc gate {name x} {
    set y [at $name gate]
    set pad [at $name pad]
    li_h $y [expr {min($x - 0.085, [at $name x] - $pad)}] [expr {max($x + 0.085, [at $name x] + $pad)}]
    mcon $x $y
}

proc track {y args} {
    set xs [lsort -real $args]
    li_h $y [expr {[lindex $xs 0] - 0.085}] [expr {[lindex $xs end] + 0.085}]
    foreach x $xs {mcon $x $y}
}

proc tap {type y x1 x2} {
    if {$type eq "p"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.05}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.21}] [expr {$x2 - 0.12}] [expr {$y - 0.04}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.29}] [expr {$x2 - 0.04}] [expr {$y + 0.29}]
    rect viali [expr {$x1 + 0.12}] [expr {$y + 0.03}] [expr {$x2 - 0.12}] [expr {$y + 0.2}]
}

proc port_label {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

cellname create dcc
load dcc
snap internal

# Rails and wells
set vss_a 0.55
set vdd_rail 8.85
set vss_b 17.25
foreach y [list $vss_a $vss_b] {
    rect metal1 0 [expr {$y - 0.35}] 47.6 [expr {$y + 0.35}]
}
rect metal1 0 [expr {$vdd_rail - 0.35}] 45.9 [expr {$vdd_rail + 0.35}]
rect metal1 46.5 [expr {$vss_a - 0.35}] 47.2 [expr {$vss_b + 0.35}]
rect nwell 0.7 6.4 42.5 12.3
tap p $vss_a 1.0 31.5
tap n $vdd_rail 1.0 42.2
tap p $vss_b 9.0 42.2

# Band A rows and tracks
set an 1.4
set ap 8.0
set rail_a [expr {$vss_a + 0.35}]
set rail_v [expr {$vdd_rail - 0.35}]
set t0 4.2
set t1 4.66
set t2 5.12
set t3 5.58
set t4 6.04

proc inverter {n p x w_n w_p an ap rail_n rail_p} {
    mos $n n $w_n 0.15 $x $an [expr {$an > $rail_n ? 1 : -1}]
    mos $p p $w_p 0.15 $x $ap [expr {$ap > $rail_p ? 1 : -1}]
    sd $n left $rail_n
    sd $p left $rail_p
    strap [at $n right] $n $p
    gate $n [expr {$x + 0.62}]
    gate $p [expr {$x + 0.62}]
    m1_v [expr {$x + 0.62}] [at $n gate] [at $p gate]
}

# Delay inverters and run gate
inverter XM22 XM21 2.0 0.5 1 $an $ap $rail_a $rail_v
inverter XM30 XM29 3.3 0.5 1 $an $ap $rail_a $rail_v
mos XM25 n 1 0.15 5.1 $an 1
mos XM26 n 1 0.15 5.65 $an 1
mos XM23 p 1 0.15 5.1 $ap -1
mos XM24 p 1 0.15 5.65 $ap -1
sd XM26 right $rail_a
sd XM23 left $rail_v
sd XM24 right $rail_v
foreach {n p x} {XM25 XM23 4.48 XM26 XM24 6.27} {
    gate $n $x
    gate $p $x
    m1_v $x [at $n gate] [at $p gate]
}
sd XM25 left $t2
m1_v 5.375 [at XM23 far] $t2
inverter XM28 XM27 7.5 0.5 1 $an $ap $rail_a $rail_v
inverter XM4 XM3 9.0 0.5 1 $an $ap $rail_a $rail_v
track $t0 2.22 3.92
track $t1 3.52 4.48

# Hold gates
mos XM17 n 0.5 0.15 11.23 $an 1
mos XM18 p 0.5 0.15 11.23 $ap -1
mos XM19 n 0.5 0.15 13.08 $an 1
mos XM20 p 0.5 0.15 13.08 $ap -1
foreach {a b} {XM17 XM18 XM19 XM20} {
    strap [at $a left] $a $b
    strap [at $a right] $a $b
}
gate XM17 11.85
m1_v 11.85 [at XM17 gate] $t3
gate XM18 10.61
m1_v 10.61 [at XM18 gate] $t2
gate XM19 13.70
m1_v 13.70 [at XM19 gate] $t2
gate XM20 12.46
m1_v 12.46 [at XM20 gate] $t3
track $t2 4.88 5.375 8.12 10.61 13.70
track $t3 7.72 11.85 12.46

# OTA
mos XM7 n 2 1 15.28 $an 1
mos XM8 n 2 1 16.72 $an 1
mos XM9 p 1 1 15.28 $ap -1
mos XM10 p 1 1 16.72 $ap -1
strap 14.635 XM7 XM9
strap 17.365 XM8 XM10
m1_v 16.0 [at XM9 rail] $rail_v
m1_v 16.0 [at XM7 far] $t1
li_h [at XM9 gate] 14.55 17.22
mcon 14.635 [at XM9 gate]
mcon 15.28 [at XM7 gate]
m1_v 15.28 [at XM7 gate] $t0
mcon 16.72 [at XM8 gate]
m1_v 16.72 [at XM8 gate] $t2
track $t4 11.45 12.86 17.365
track $t0 13.30 14.635

# Bias
mos XM11 n 1 2 19.08 $an 1
mos XM16 n 1 2 21.52 $an 1
mos XM15 p 0.42 8 26.81 $ap -1
m1_v 20.3 [at XM11 rail] $rail_a
sd XM11 left $t1
track $t1 16.0 17.935
strap 22.665 XM16 XM15
li_h [at XM11 gate] 18.08 22.75
mcon 22.665 [at XM11 gate]
sd XM15 right $rail_v
mcon 24.3 [at XM15 gate]
m1_v 24.3 $rail_a [at XM15 gate]

# Band B rows and tracks
set bp 9.7
set bn 16.4
set rail_w [expr {$vdd_rail + 0.35}]
set rail_b [expr {$vss_b - 0.35}]
set u0 12.4
set u1 12.86
set u2 13.32
set u3 13.74

# Reset gates
mos XM14a p 2 0.15 10.24 $bp 1
mos XM14b p 2 0.15 10.79 $bp 1
mos XM13 n 2 0.15 10.79 $bn -1
li_h [at XM14a gate] 9.535 10.955
mcon 9.62 [at XM14a gate]
rect metal1 10.40 [at XM14a far] 10.685 [at XM13 far]
strap 11.01 XM14b XM13
sd XM14a left $u1
gate XM13 11.41
m1_v 11.41 [at XM13 gate] $u0

# Capacitor gates, one group a mode
set u_rst [list 11.41]
set u_trim [list 10.02 11.01]
foreach {k x} {1 12.5 2 26.5 3 37.0} {
    set tn XM[expr {23 + 8 * $k}]
    set tp XM[expr {24 + 8 * $k}]
    set nor_p1 XM[expr {25 + 8 * $k}]
    set nor_p2 XM[expr {26 + 8 * $k}]
    set nor_n1 XM[expr {28 + 8 * $k}]
    set nor_n2 XM[expr {27 + 8 * $k}]
    set inv_p XM[expr {29 + 8 * $k}]
    set inv_n XM[expr {30 + 8 * $k}]

    mos $tp p 2 0.15 $x $bp 1
    mos $tn n 2 0.15 $x $bn -1
    strap [at $tp left] $tp $tn
    strap [at $tp right] $tp $tn
    gate $tp [expr {$x - 0.62}]
    m1_v [expr {$x - 0.62}] [at $tp gate] $u2
    gate $tn [expr {$x + 0.62}]
    m1_v [expr {$x + 0.62}] [at $tn gate] $u3

    set xa [expr {$x + 2.0}]
    set xb [expr {$x + 2.55}]
    mos $nor_p1 p 1 0.15 $xa $bp 1
    mos $nor_p2 p 1 0.15 $xb $bp 1
    mos $nor_n1 n 0.5 0.15 $xa $bn -1
    mos $nor_n2 n 0.5 0.15 $xb $bn -1
    sd $nor_p1 left $rail_w
    sd $nor_p2 right $u2
    sd $nor_n1 left $rail_b
    sd $nor_n2 right $rail_b
    m1_v [expr {$x + 2.275}] [at $nor_n1 far] $u2
    foreach {n p c} [list $nor_n1 $nor_p1 [expr {$x + 1.38}] $nor_n2 $nor_p2 [expr {$x + 3.17}]] {
        gate $n $c
        gate $p $c
        m1_v $c [at $n gate] [at $p gate]
    }

    set xi [expr {$x + 4.0}]
    inverter $inv_n $inv_p $xi 0.5 1 $bn $bp $rail_b $rail_w

    track $u2 [expr {$x - 0.62}] [expr {$x + 2.275}] [expr {$x + 2.77}] [expr {$x + 4.62}]
    track $u3 [expr {$x + 0.62}] [expr {$x + 4.22}]
    lappend u_rst [expr {$x + 1.38}]
    lappend u_trim [expr {$x - 0.22}]
    set hk($k) [expr {$x + 0.22}]
    set sk($k) [expr {$x + 3.17}]
}
track $u0 9.22 {*}$u_rst
track $u1 {*}$u_trim

# Resistors, in rows far enough apart that each keeps its own implant
set res sky130_fd_pr__res_high_po_0p35
place XR4 $res {w 0.35 l 15.94 nx 4 snake 1 guard 0} 8.57 19.92 90
place XR2 $res {w 0.35 l 15.04 nx 4 snake 1 guard 0} 26.26 19.92 270
place XR6 $res {w 0.35 l 15.04 nx 4 snake 1 guard 0} 8.12 24.52 270
place XR3 $res {w 0.35 l 3.6 guard 0} 21.72 23.275 90
place XR5 $res {w 0.35 l 3.6 guard 0} 31.68 23.275 90
place XR1 $res {w 0.35 l 20 guard 0} 34.08 28.0 90

# Contact the snake heads, which their generator leaves bare
foreach {x y} {0.6 18.675 0.6 21.165 31.62 18.675 31.62 21.165 13.48 23.275 13.48 25.765} {
    rect viali [expr {$x + 0.09}] [expr {$y - 0.095}] [expr {$x + 2.07}] [expr {$y + 0.095}]
    rect metal1 [expr {$x + 0.03}] [expr {$y - 0.125}] [expr {$x + 2.13}] [expr {$y + 0.125}]
}

# Resistor wiring
via1 2.62 18.675
m1_h 21.165 2.6 6.27
via1 6.27 21.165
via1 32.0 18.675
li_h 23.275 15.5 18.0
via1 14.0 25.765
via1 14.0 $vss_b
m2_v 14.0 $vss_b 25.765
li_h 23.275 25.4 28.0
m1_h 23.275 21.5 23.6
via1 21.5 23.275
li_v 33.6 21.165 23.275
mcon 33.6 22.4
m1_h 22.4 10.55 33.6
via1 10.55 22.4
m1_h 28.0 23.5 25.6
via1 25.6 28.0
m1_h 28.0 45.0 47.6

# Straps between groups
via1 2.62 3.8
m2_v 2.62 3.8 18.675
via1 6.27 3.8
m2_v 6.27 3.8 21.165
via1 32.0 $vdd_rail
m2_v 32.0 $vdd_rail 18.675
via1 9.22 3.8
via1 9.22 $u0
m2_v 9.22 3.8 $u0
via1 9.62 3.8
via1 9.62 [at XM14a gate]
m2_v 9.62 3.8 [at XM14a gate]
via1 11.01 3.8
via1 11.01 $u1
m2_v 11.01 3.8 $u1
via1 10.55 13.6
m2_v 10.55 13.6 22.4
track $t0 15.28 21.5
via1 21.5 $t0
m2_v 21.5 $t0 23.275
track $t2 16.72 25.6
via1 25.6 $t2
m2_v 25.6 $t2 28.0

# Capacitors: integrators along the top, half supply, run delay and low-pass below
set mim sky130_fd_pr__cap_mim_m3_1
place XC3 $mim {w 14 l 14} 7.93 23.1
place XC5 $mim {w 14 l 14} 23.78 23.1
place XC6 $mim {w 14 l 14} 39.63 23.1
place XC4 $mim {w 10 l 10} 5.93 5.2
place XC2 $mim {w 10 l 10} 17.78 5.2
place XC1 $mim {w 5 l 5} 28.4 2.7
rect metal3 11.5 0 12.2 10.4

# Top plates down to their nets
foreach k {1 2 3} {
    via1 $hk($k) 13.0
    via2 $hk($k) 13.0
    via3 $hk($k) 13.0
    m4_v $hk($k) 13.0 16.5
}
foreach {x top} {2.62 10.0 21.5 10.0 25.6 5.0} {
    via2 $x 11.8
    via3 $x 11.8
    m4_v $x [expr {$top - 0.1}] 11.8
}

# Bottom plates to vss
foreach x {14.48 30.33 46.18} {
    via1 $x $vss_b
    via2 $x $vss_b
}
foreach x {10.48 22.33 30.45} {
    via1 $x $vss_a
    via2 $x $vss_a
}

# Ports
port_label vdd 1 metal1 0 [expr {$vdd_rail - 0.35}] 0.4 [expr {$vdd_rail + 0.35}]
port_label vss 2 metal1 0 [expr {$vss_a - 0.35}] 0.4 [expr {$vss_a + 0.35}]
port_label rstb 3 metal2 9.52 5.0 9.72 5.4
port_label active 4 metal2 6.17 14.0 6.37 14.4
port_label y 5 metal1 47.2 27.87 47.6 28.13
port_label trim 6 metal2 10.91 5.0 11.11 5.4
foreach k {1 2 3} {
    port_label s$k [expr {6 + $k}] metal1 [expr {$sk($k) - 0.115}] 14.6 [expr {$sk($k) + 0.115}] 14.9
}

# Flatten the transistors, so that pairs sharing a diffusion are one shape
foreach name [dict keys $devices] {
    flatten -doinplace $name
}

select top cell
gds write dcc.gds
quit -noprompt
