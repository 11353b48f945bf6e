* ideal three-state buffer with a slow pull-down: Z is switched to VPWR through 1 kohm while A
* is high and to VGND through 3 kohm while A is low, both switches open while TE_B is above
* half the supply
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
Econtrol control VGND VPWR TE_B 1
Einverse inverse VGND VPWR A 1
Shigh VPWR high A VGND data
Slow low VGND inverse VGND data
Sup high Z control VGND up
Sdown low Z control VGND down
.model data sw vt=0.9 vh=0 ron=1m roff=1e12
.model up sw vt=0.9 vh=0 ron=1k roff=1e12
.model down sw vt=0.9 vh=0 ron=3k roff=1e12
.ends
