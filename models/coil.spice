* Centre-tapped tank coil, pi model
* This coil is the one ideal element of sawyer-clock. It stays a model outside every cell.

* Two coupled halves give 2.0 nH between tp and tn. The series loss (4.16 ohm across the winding)
* and the substrate loss at each end together give Q = 11 at 4.0 GHz, differentially with ct grounded.
.subckt coil tp tn ct
.param lhalf=0.6667n kmutual=0.5 rhalf=2.08 cox=30f rsub=500

* winding
lp tp wp {lhalf}
rp wp ct {rhalf}
ln ct wn {lhalf}
rn wn tn {rhalf}
kpn lp ln {kmutual}

* oxide and substrate
cop tp sp {cox}
rsp sp 0 {rsub}
con tn sn {cox}
rsn sn 0 {rsub}
.ends coil
