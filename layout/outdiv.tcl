# Output stage divider layout

set here [file dirname [file normalize [info script]]]
source [file join $here rows.tcl]
set out [file normalize [file join $here .. build layout]]
file mkdir $out

# Devices in x order, in the order that signals flow, the lower band first: name, type, W,
# fingers, gate, source, drain, placement. A device marked pair shares the column of the device
# above it, swap puts the source on the first contact, and mirror draws the column right to left
# with its gate stub first.
set table {
    # Reset
    XM1   p 1     1 rstb     vdd       rst       {}
    XM2   n 0.5   1 rstb     vss       rst       {pair}

    # Run request
    XM3   p 2     1 load     vdd       runq_p    {}
    XM5   n 0.5   1 load     vss       runq      {swap pair}
    XM4   p 2     1 rst      runq_p    runq      {}
    XM6   n 0.5   1 rst      vss       runq      {pair}

    # Run request retimed on ck
    XM7   p 2     1 runq     vdd       sa_p      {}
    XM10  n 1     1 runq     vss       sa_n      {swap pair}
    XM8   p 2     1 ck       sa_p      sa        {}
    XM11  p 2     1 sa       vdd       sb_p      {}
    XM14  n 1     1 sa       vss       sb_n      {swap pair}
    XM12  p 2     1 ckb      sb_p      sb        {}
    XM9   n 1     1 ckb      sa_n      sa        {}
    XM13  n 1     1 ck       sb_n      sb        {}

    # Hold and run
    XM15  p 1     1 sb       vdd       hold      {}
    XM17  n 1     1 sb       hold_n    hold      {pair}
    XM16  p 1     1 rstb     vdd       hold      {}
    XM18  n 1     1 rstb     vss       hold_n    {swap pair}
    XM19  p 1     1 hold     vdd       run       {}
    XM20  n 0.5   1 hold     vss       run       {pair}

    # Divide-by-1 enable
    XM21  p 3     1 hold     vdd       e1_p1     {}
    XM25  n 1     1 hold     vss       e1_n      {swap pair}
    XM22  p 3     1 x1b      e1_p1     e1_p2     {}
    XM23  p 3     1 ck       e1_p2     e1        {}
    XM24  n 1     1 ckb      e1_n      e1        {}
    XM26  n 1     1 x1b      vss       e1_n      {}
    XM28  p 2     1 e1       vdd       e1b       {}
    XM29  n 1     1 e1       vss       e1b       {pair}
    XM27  n 0.5   1 rst      vss       e1        {}

    # Mode latch 1
    XM31  p 1     1 run      m1        x1        {}
    XM32  p 1     1 x1       vdd       x1b       {}
    XM33  n 0.5   1 x1       vss       x1b       {pair}
    XM34  p 1     1 x1b      vdd       x1f       {}
    XM35  n 0.5   1 x1b      vss       x1f       {pair}
    XM37  p 1     1 hold     x1f       x1        {}
    XM30  n 0.5   1 hold     m1        x1        {}
    XM36  n 0.5   1 run      x1f       x1        {}

    # Mode latch 2
    XM39  p 1     1 run      m2        x2        {}
    XM40  p 1     1 x2       vdd       x2b       {}
    XM41  n 0.5   1 x2       vss       x2b       {pair}
    XM42  p 1     1 x2b      vdd       x2f       {}
    XM43  n 0.5   1 x2b      vss       x2f       {pair}
    XM45  p 1     1 hold     x2f       x2        {}
    XM38  n 0.5   1 hold     m2        x2        {}
    XM44  n 0.5   1 run      x2f       x2        {}

    # Mode latch 3
    XM47  p 1     1 run      m3        x3        {}
    XM48  p 1     1 x3       vdd       x3b       {}
    XM49  n 0.5   1 x3       vss       x3b       {pair}
    XM50  p 1     1 x3b      vdd       x3f       {}
    XM51  n 0.5   1 x3b      vss       x3f       {pair}
    XM53  p 1     1 hold     x3f       x3        {}
    XM46  n 0.5   1 hold     m3        x3        {}
    XM52  n 0.5   1 run      x3f       x3        {}

    # Divide-by-2 enable
    XM54  p 1     1 x2f      vdd       en2_b     {}
    XM56  n 1     1 x2f      en2_n     en2_b     {pair}
    XM55  p 1     1 run      vdd       en2_b     {}
    XM57  n 1     1 run      vss       en2_n     {swap pair}

    # Divide by 2
    XM64  p 2     1 en2_b    vdd       div2_xp   {swap}
    XM66  n 0.6   1 en2_b    vss       div2_x    {pair}
    XM62  p 2     1 ck       div2_xc   div2_x    {mirror}
    XM63  p 2     1 div2     div2_xp   div2_xc   {swap}
    XM65  n 0.6   1 div2     vss       div2_x    {}
    XM68  n 2.25  1 div2_x   div2_yn   div2_y    {mirror}
    XM67  p 1.5   1 ck       vdd       div2_y    {}
    XM69  n 2.25  1 ck       vss       div2_yn   {swap pair}
    XM70  p 3     1 div2_y   vdd       div2      {mirror}
    XM72  n 1.5   1 div2_y   vss       div2_qn   {swap pair}
    XM71  n 1.5   1 ck       div2_qn   div2      {swap}
    XM73  n 0.42  1 rst      vss       div2      {}

    # Divide by 2 retimed
    XM99  p 1.2   1 div2     vdd       div2_b    {}
    XM100 n 0.6   1 div2     vss       div2_b    {pair}
    XM102 p 2     1 ck       div2_b    r2_m      {swap}
    XM101 n 1     1 ckb      div2_b    r2_m      {swap}
    XM103 p 2     1 r2_m     vdd       r2_mb     {swap}
    XM104 n 1     1 r2_m     vss       r2_mb     {pair}
    XM106 p 2     1 ckb      r2_mb     r2_s      {swap}
    XM105 n 1     1 ck       r2_mb     r2_s      {swap}
    XM107 n 0.42  1 rst      vss       r2_s      {}
    XM108 p 2.5   1 r2_s     vdd       r2b       {}
    XM109 n 1.2   1 r2_s     vss       r2b       {pair}

    band

    # Divide-by-3 enable
    XM58  p 2     1 x3b      vdd       en3_p     {}
    XM60  n 0.5   1 x3b      vss       en3       {swap pair}
    XM59  p 2     1 hold     en3_p     en3       {}
    XM61  n 0.5   1 hold     vss       en3       {pair}

    # Divide by 3, second flip-flop
    XM91  n 0.6   1 div3a_b  div3b_xn  div3b_x   {swap}
    XM89  p 2     1 en3      vdd       div3b_xp  {swap}
    XM92  n 0.6   1 en3      vss       div3b_xn  {pair}
    XM88  p 2     1 div3a_b  vdd       div3b_xp  {mirror}
    XM90  p 2     1 ck       div3b_xp  div3b_x   {swap}
    XM94  n 2.25  1 div3b_x  div3b_yn  div3b_y   {mirror}
    XM93  p 1.5   1 ck       vdd       div3b_y   {}
    XM95  n 2.25  1 ck       vss       div3b_yn  {swap pair}
    XM96  p 3     1 div3b_y  vdd       div3b     {mirror}
    XM98  n 1.5   1 div3b_y  vss       div3b_qn  {swap pair}
    XM97  n 1.5   1 ck       div3b_qn  div3b     {swap}

    # Divide by 3, first flip-flop
    XM86  p 1.2   1 div3a    vdd       div3a_b   {}
    XM87  n 0.6   1 div3a    vss       div3a_b   {pair}
    XM77  n 0.6   1 div3b    vss       div3a_x   {mirror}
    XM75  p 2     1 div3b    div3a_xc  div3a_xp  {mirror}
    XM74  p 2     1 ck       div3a_xc  div3a_x   {swap}
    XM76  p 2     1 div3a    vdd       div3a_xp  {}
    XM78  n 0.6   1 div3a    vss       div3a_x   {swap pair}
    XM80  n 2.25  1 div3a_x  div3a_yn  div3a_y   {mirror}
    XM79  p 1.5   1 ck       vdd       div3a_y   {}
    XM81  n 2.25  1 ck       vss       div3a_yn  {swap pair}
    XM82  p 3     1 div3a_y  vdd       div3a     {mirror}
    XM84  n 1.5   1 div3a_y  vss       div3a_qn  {swap pair}
    XM83  n 1.5   1 ck       div3a_qn  div3a     {swap}
    XM85  n 0.42  1 rst      vss       div3a     {}

    # Divide by 3 retimed
    XM110 p 1.5   1 div3a    vdd       r3_mp     {}
    XM113 n 0.75  1 div3a    vss       r3_mn     {swap pair}
    XM111 p 1.5   1 ck       r3_mp     r3_m      {}
    XM112 n 0.75  1 ckb      r3_mn     r3_m      {}
    XM114 p 2     1 r3_m     vdd       r3_mb     {}
    XM115 n 1     1 r3_m     vss       r3_mb     {pair}
    XM117 p 2     1 ckb      r3_mb     r3_s      {}
    XM116 n 1     1 ck       r3_mb     r3_s      {}
    XM118 n 0.42  1 rst      vss       r3_s      {}
    XM119 p 2     1 r3_s     vdd       r3n       {}
    XM120 n 1     1 r3_s     vss       r3n       {pair}

    # Half-cycle copy, r3 and r3c inverters mirrored about the NOR
    XM124 p 2     1 ck       r3        r3c_s     {}
    XM123 n 1     1 ckb      r3        r3c_s     {}
    XM125 n 0.42  1 rst      vss       r3c_s     {}
    XM126 p 2     1 r3c_s    vdd       r3cn      {}
    XM127 n 1     1 r3c_s    vss       r3cn      {pair}
    XM121 p 2     1 r3n      vdd       r3        {}
    XM122 n 1     1 r3n      vss       r3        {pair}
    XM131 p 3.5   1 r3       or3_p     div3_b    {}
    XM132 n 1.15  1 r3       vss       div3_b    {pair}
    XM130 p 3.5   1 r3c      vdd       or3_p     {swap mirror}
    XM133 n 1.15  1 r3c      vss       div3_b    {pair mirror}
    XM128 p 2     1 r3cn     vdd       r3c       {mirror}
    XM129 n 1     1 r3cn     vss       r3c       {pair mirror}

    # Divider merge and leg enables
    XM135 p 3.5   1 div3_b   vdd       nd        {}
    XM137 n 2     1 div3_b   vss       nd_n      {swap pair}
    XM134 p 3.5   1 r2b      vdd       nd        {}
    XM136 n 2     1 r2b      nd_n      nd        {pair}
    XM138 p 4     1 nd       vdd       ndb       {}
    XM139 n 1.5   1 nd       vss       ndb       {pair}
    XM140 p 1     1 x2b      vdd       ed        {}
    XM142 n 1     1 x2b      ed_n      ed        {pair}
    XM141 p 1     1 x3b      vdd       ed        {}
    XM143 n 1     1 x3b      vss       ed_n      {swap pair}
    XM144 p 2     1 x2f      vdd       edb_p     {}
    XM146 n 0.5   1 x2f      vss       edb       {swap pair}
    XM145 p 2     1 x3f      edb_p     edb       {}
    XM147 n 0.5   1 x3f      vss       edb       {pair}

    # Output legs and park
    XM156 p 2     1 e1       vdd       park_p    {}
    XM158 n 0.5   1 e1       vss       park      {swap pair}
    XM157 p 2     1 ed       park_p    park      {}
    XM159 n 0.5   1 ed       vss       park      {pair}
    XM148 p 12    2 e1b      vdd       l1_p      {}
    XM151 n 3.5   1 e1       vss       l1_n      {}
    XM152 p 12    2 edb      vdd       ld_p      {}
    XM155 n 3.5   1 ed       vss       ld_n      {}
    XM149 p 12    2 ckb      l1_p      o         {}
    XM150 n 3.5   1 ckb      l1_n      o         {}
    XM153 p 12    2 ndb      ld_p      o         {}
    XM154 n 3.5   1 ndb      ld_n      o         {}
    XM160 n 1     1 park     vss       o         {}
}

# Draw the bands. The clock pair is matched as a group on every other track over one span. r3
# and r3c are packed next, ahead of the other nets, which puts them on one track while their
# spans stay apart.
drc off
snap internal
cellname create outdiv
load outdiv
rows::place $table
set labels {ck left ckb left rstb left load left m1 left m2 left m3 left o right}
lassign [rows::draw {{ck ckb} r3 r3c} $labels] xl yb xr yt y_vss y_vdd

# Label the ports
rows::ports {vdd vss ck ckb rstb load m1 m2 m3 o} $labels [dict create vdd [list $xl $y_vdd] vss [list $xl $y_vss]]

# Write the cell
cd $out
gds write outdiv
puts "outdiv: [format %.2f [expr {$xr - $xl}]] x [format %.2f [expr {$yt - $yb}]] um"
quit -noprompt
