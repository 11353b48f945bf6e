* plain 10 fF capacitor with a cell's port list, for the capacitance bench
.subckt capcell A VGND VNB VPB VPWR X
C1 A VGND 10f
R1 X VGND 1k
.ends
