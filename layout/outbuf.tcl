# Output buffer layout

set here [file dirname [file normalize [info script]]]
source [file join $here rows.tcl]
set out [file normalize [file join $here .. build layout]]
file mkdir $out

# Devices in x order: name, type, W, fingers, gate, source, drain, placement
set table {
    XM1  p 3    1 a  vdd b1 {}
    XM2  n 1    1 a  vss b1 {pair}
    XM3  p 5.6  1 b1 vdd b2 {}
    XM4  n 1.9  1 b1 vss b2 {pair}
    XM5  p 10.5 2 b2 vdd b3 {}
    XM6  n 3.5  1 b2 vss b3 {pair}
    XM7  p 21   2 b3 vdd b4 {}
    XM8  n 7.2  2 b3 vss b4 {pair}
    XM9  p 36   4 b4 vdd b5 {}
    XM10 n 12   4 b4 vss b5 {pair}
    XM11 p 63   5 b5 vdd y  {}
    XM12 n 20   5 b5 vss y  {pair}
}

# Draw the chain
drc off
snap internal
cellname create outbuf
load outbuf
rows::place $table
set labels {a left y right}
lassign [rows::draw {} $labels] xl yb xr yt y_vss y_vdd

# Label the ports
rows::ports {vdd vss a y} $labels [dict create vdd [list $xl $y_vdd] vss [list $xl $y_vss]]

# Write the cell
cd $out
gds write outbuf
puts "outbuf: [format %.2f [expr {$xr - $xl}]] x [format %.2f [expr {$yt - $yb}]] um"
quit -noprompt
