# outbuf layout

load outbuf -force
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a kit device centred at x y, gates horizontal
proc device {type w nf x y orient args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l 0.15 nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args]
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    return ${cell}_0
}

# Paint an mcon centred at x y
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Paint a met1 column at x with an mcon on each listed strip
proc column {x y1 y2 strips} {
    rect metal1 $x $y1 [expr {$x + 0.26}] $y2
    foreach y $strips {mcon [expr {$x + 0.13}] $y}
}

puts "outbuf: placing devices"

# Stage 1 and trim legs
# A device with one gate contact is centred on its outline, not its gate, so the one-sided
# devices are placed off their gate centre by half the missing contact's reach.
device pfet 4.5 1 2.87 5.015 90 topc 0
device nfet 1.8 1 4.045 2.985 90 topc 0
set stackp [device pfet 5 2 3.3 6.275 90h]
set stackn [device nfet 2.5 2 4.55 1.725 90]

# Stages 2 to 4
device pfet 6 2 10.1 5.275 90
device nfet 4 1 11.255 2.985 90 botc 0
device pfet 7.5 3 18.15 5.515 90
device nfet 3.75 2 20.025 2.725 90
device pfet 9 4 27.7 5.755 90
device nfet 4 3 30.2 2.485 90

# Open the inner node of each trim leg
# The generator contacts every diffusion strip, so each leg is drawn as two fingers and the
# contact between them is removed, leaving tp_x and tn_x as bare shared diffusion.
flatten -doinplace $stackp
flatten -doinplace $stackn
box values 0.78um 6.19um 5.82um 6.36um
erase pdiffc
erase locali
rect pdiff 0.8 6.19 5.8 6.36
box values 3.28um 1.64um 5.82um 1.81um
erase ndiffc
erase locali
rect ndiff 3.3 1.64 5.8 1.81

puts "outbuf: rails and taps"

# Substrate tap and vss rail
rect psubdiff 0.2 0.15 33.0 0.75
rect locali 0.2 0.15 33.0 0.75
rect psc 0.35 0.22 32.85 0.39
rect mcon 0.3 0.51 32.9 0.68
rect metal1 0 0 33.2 0.9
rect metal2 0 0 33.2 0.9
rect via1 0.1 0.32 33.1 0.58

# Well tap and vdd rail
rect nwell 0 4.47 33.2 8.1
rect nsubdiff 0.2 7.3 33.0 7.9
rect locali 0.2 7.3 33.0 7.9
rect nsc 0.35 7.37 32.85 7.54
rect mcon 0.3 7.66 32.9 7.83
rect metal1 0 7.15 33.2 8.05
rect metal2 6.8 7.15 33.2 8.05
rect via1 6.9 7.47 33.1 7.73

puts "outbuf: wiring stage 1"

# Input a to the stage 1 gates
rect locali 0.395 3.55 0.565 6.2
rect locali 2.94 1.8 3.11 4.05
rect metal1 0 3.55 3.17 4.05
mcon 0.48 3.8
mcon 3.025 3.8

# Trim gates, brought up to the top edge on met2
rect locali 5.99 1.32 6.205 6.68
mcon 6.1 6.55
rect metal1 5.94 6.39 6.26 6.71
rect via1 5.97 6.42 6.23 6.68
rect metal2 5.94 6.39 6.26 8.1

# Stage 1 output b1
rect locali 3.6 5.15 5.1 5.88
rect locali 4.0 2.12 5.0 2.85
column 4.3 2.34 5.66 {2.485 5.515}
rect metal1 4.3 3.55 6.895 4.05
mcon 6.78 3.8

# Stage 1 supplies
column 1.3 4.65 7.3 {6.755 4.795}
column 2.8 4.65 7.3 {6.755 4.795}
column 3.45 0.8 3.35 {1.245 3.205}
column 5.2 0.8 1.39 {1.245}

puts "outbuf: wiring stage 2"

# Stage 2 gates on b1
rect locali 6.695 3.55 6.865 5.68
rect locali 13.29 2.82 13.505 5.2
rect locali 6.695 4.28 13.505 4.45

# Stage 2 output b2
foreach x {10.0 12.0} {column $x 3.06 5.42 {3.205 5.275}}
rect metal1 12.0 3.55 14.195 4.05
mcon 14.08 3.8

# Stage 2 supplies
foreach x {7.5 9.0 11.0 12.7} {column $x 4.65 7.3 {5.755 4.795}}
foreach x {9.5 11.0 12.6} {column $x 0.8 2.91 {2.765}}

puts "outbuf: wiring stage 3"

# Stage 3 gates on b2
rect locali 13.995 3.55 14.165 6.16
rect locali 17.79 2.8 17.96 4.45
rect locali 22.09 2.32 22.305 5.68
rect locali 13.995 4.28 22.305 4.45

# Stage 3 output b3
foreach x {19.0 21.0} {column $x 2.58 5.9 {5.755 4.795 2.725}}
rect metal1 19.0 3.55 22.995 4.05
mcon 22.88 3.8

# Stage 3 supplies
foreach x {14.8 16.4 18.0 20.0 21.6} {column $x 5.13 7.3 {6.235 5.275}}
foreach x {18.4 20.0 21.6} {column $x 0.8 3.35 {2.245 3.205}}

puts "outbuf: wiring stage 4"

# Stage 4 gates on b3
rect locali 22.795 3.55 22.965 6.64
rect locali 27.84 1.84 28.01 4.45
rect locali 32.39 2.32 32.605 6.16
rect locali 22.795 4.28 32.605 4.45

# Output y, a wide bar on met1 and met2 out to the right edge
rect metal1 23.3 3.05 33.2 4.1
rect metal2 23.3 3.05 33.2 4.1
rect via1 23.4 3.445 33.1 3.705
for {set k 0} {$k < 9} {incr k} {
    set x [expr {23.85 + $k}]
    if {$x > 28} {
        column $x 2.1 6.38 {6.235 5.275 2.245}
    } else {
        column $x 3.05 6.38 {6.235 5.275}
    }
}
for {set k 0} {$k < 4} {incr k} {
    mcon [expr {28.48 + $k}] 3.205
    mcon [expr {28.98 + $k}] 3.205
}

# Stage 4 supplies
for {set k 0} {$k < 9} {incr k} {column [expr {23.35 + $k}] 4.65 7.3 {6.715 5.755 4.795}}
for {set k 0} {$k < 4} {incr k} {column [expr {28.35 + $k}] 0.8 2.87 {1.765 2.725}}

puts "outbuf: ports"

# Ports in the schematic's order
set index 0
foreach {name layer x1 y1 x2 y2} {
    vdd metal1 0 7.15 0.3 8.05
    vss metal1 0 0 0.3 0.9
    a metal1 0 3.55 0.3 4.05
    trim metal2 5.94 7.8 6.26 8.1
    y metal1 32.9 3.05 33.2 4.1
} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make [incr index]
}

puts "outbuf: checking and writing"
select top cell
drc check
drc catchup
puts "outbuf: magic drc count [drc list count total]"
foreach {why boxes} [drc listall why] {puts "outbuf: drc $why: [llength $boxes] [lrange $boxes 0 2]"}
gds write outbuf.gds
quit -noprompt
