* output transistor with a model that no library defines
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
M1 Z A VGND VNB nokit_nfet w=1u l=0.15u
Rte TE_B VGND 1meg
.ends
