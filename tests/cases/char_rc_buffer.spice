* ideal buffer behind 1 kohm, a cell port list for deck tests
.subckt rcbuf A VGND VNB VPB VPWR X
Edrive drive VGND A VGND 1
Rout drive X 1k
.ends
