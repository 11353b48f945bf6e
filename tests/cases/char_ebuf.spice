* ideal three-state buffer port list for deck tests
.subckt ebuf A TE_B VGND VNB VPB VPWR Z
Rin A VGND 1meg
Rte TE_B VGND 1meg
Rout Z VGND 1meg
.ends
