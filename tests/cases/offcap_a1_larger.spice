* junction capacitance on Z, and 1.5 fF more switched in while A is high
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
Rin A VGND 1meg
Rte TE_B VGND 1meg
D1 VGND Z junction
* the far plate follows Z while A is low, so the capacitor draws no charge
Cswitched Z far 1.5f
Bfar far VGND V = V(A, VGND) > 0.9 ? 0 : V(Z, VGND)
.model junction d cjo=2f vj=0.8 m=0.5
.ends
