* output held low whatever the input does
.subckt stuck A VGND VNB VPB VPWR X
Rin A VGND 1meg
Rout X VGND 1k
.ends
