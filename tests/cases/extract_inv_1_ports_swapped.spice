* sky130_fd_sc_hd__inv_1  Magic RC extraction with ports in Magic's own order

.subckt sky130_fd_sc_hd__inv_1 VPB VNB VGND VPWR A Y
X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 VGND VGND.t0 166.951
R1 Y.n0 Y.t1 235.56
R2 Y Y.t0 152.889
R3 Y Y.n0 2.22659
R4 Y.n0 Y 1.55202
R5 VPWR VPWR.t0 264.904
R6 A.n0 A.t1 230.576
R7 A A.n0 158.667
R8 A.n0 A.t0 158.275
R9 VPB VPB.t0 350.853
R10 VNB VNB.t0 1612.5
C0 Y VGND 0.09986f
C1 VPWR Y 0.12759f
C2 VPWR VGND 0.03401f
C3 VPB Y 0.01774f
C4 VPB VGND 0.01319f
C5 A Y 0.0476f
C6 A VGND 0.04768f
C7 VPWR VPB 0.06649f
C8 VPWR A 0.04571f
C9 A VPB 0.04506f
C10 VGND.t0 VNB 0.0353093f
C11 VGND VNB 0.208901f
C12 Y.t1 VNB 0.0224167f
C13 Y VNB 0.0294696f
C14 Y.n0 VNB 0.0296101f
C15 Y.t0 VNB 0.0146036f
C16 VPWR.t0 VNB 0.0413741f
C17 VPWR VNB 0.164446f
C18 A.t1 VNB 0.0316372f
C19 A.t0 VNB 0.0197585f
C20 A.n0 VNB 0.0598546f
C21 A VNB 0.0217597f
C22 VPB.t0 VNB 0.212259f
C23 VPB VNB 0.126721f
.ends
