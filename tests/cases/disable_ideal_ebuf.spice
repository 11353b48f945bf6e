* ideal three-state buffer: 1 kohm switch from A to Z, open while TE_B is above half the supply
.subckt idealebuf A TE_B VGND VNB VPB VPWR Z
Edrive drive VGND A VGND 1
Econtrol control VGND VPWR TE_B 1
Sout drive Z control VGND switch
.model switch sw vt=0.9 vh=0 ron=1k roff=1e12
.ends
