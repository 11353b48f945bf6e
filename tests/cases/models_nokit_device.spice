* cell naming a device that the kit's models do not hold
.subckt nokit_cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB nokit_nfet w=0.65 l=0.15
.ends nokit_cell
