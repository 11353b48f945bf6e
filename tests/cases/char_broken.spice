* device with a model that no library defines
.subckt broken A VGND VNB VPB VPWR X
M1 X A VGND VNB no_such_model w=1u l=0.15u
.ends
