* ideal holding cells with kit port lists for the holding resistance tests
* inputs switch at 0.9 V, pull-down 2 kohm and pull-up 3 kohm unless noted

* inverter
.subckt holdinv A VGND VNB VPB VPWR Y
Bdown Y VGND I = v(A, VGND) > 0.9 ? v(Y, VGND) / 2k : 0
Bup VPWR Y I = v(A, VGND) > 0.9 ? 0 : v(VPWR, Y) / 3k
.ends

* inverter whose pull-down current doubles over 100 mV: chord 1 kohm,
* slope 2 kohm at the rail and 0.667 kohm at 100 mV
.subckt holdsquare A VGND VNB VPB VPWR Y
Bdown Y VGND I = v(A, VGND) > 0.9 ? v(Y, VGND) / 2k * (1 + v(Y, VGND) / 0.1) : 0
Bup VPWR Y I = v(A, VGND) > 0.9 ? 0 : v(VPWR, Y) / 3k
.ends

* nand2 with pull-ups of 4 kohm through A and 6 kohm through B
.subckt holdnand A B VGND VNB VPB VPWR Y
Bdown Y VGND I = v(A, VGND) > 0.9 && v(B, VGND) > 0.9 ? v(Y, VGND) / 2k : 0
Bupa VPWR Y I = v(A, VGND) > 0.9 ? 0 : v(VPWR, Y) / 4k
Bupb VPWR Y I = v(B, VGND) > 0.9 ? 0 : v(VPWR, Y) / 6k
.ends

* three-state buffer, enabled by TE_B low, leaking 1 Mohm to either rail when off
.subckt holdebuf A TE_B VGND VNB VPB VPWR Z
Bdown Z VGND I = v(TE_B, VGND) > 0.9 ? v(Z, VGND) / 1meg : (v(A, VGND) > 0.9 ? 0 : v(Z, VGND) / 2k)
Bup VPWR Z I = v(TE_B, VGND) > 0.9 ? v(VPWR, Z) / 1meg : (v(A, VGND) > 0.9 ? v(VPWR, Z) / 3k : 0)
.ends

* low level 1 mV inside the 100 mV excursion: 2 kohm carries 0.5 uA
.subckt holdoffset_inside A VGND VNB VPB VPWR Y
Voffset low VGND 0.099
Rdown Y low 2k
.ends

* low level 1 mV past the excursion: the current reverses
.subckt holdoffset_past A VGND VNB VPB VPWR Y
Voffset low VGND 0.101
Rdown Y low 2k
.ends
