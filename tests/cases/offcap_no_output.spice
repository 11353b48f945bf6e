* port list of ebufn_2 with Z left out
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR
Rin A VGND 1meg
Rte TE_B VGND 1meg
.ends
