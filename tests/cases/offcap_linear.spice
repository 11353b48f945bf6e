* plain 3 fF capacitor on Z with the port list of ebufn_2
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
Rin A VGND 1meg
Rte TE_B VGND 1meg
C1 Z VGND 3f
.ends
