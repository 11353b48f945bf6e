* inv_1 on the kit's netlist by hand, 0.122474 ns input slew into 9.52062 fF
* @MODELS@ is replaced by the kit's combined model library before the run.
.lib "@MODELS@" tt
.temp 27

* the kit's subcircuit, typed in
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* supply
Vpwr vpwr 0 1.8

* 20-80% in 0.122474 ns, so 0.204123 ns rail to rail, from 50 ps
Vup   in_up   0 pwl(0 0   50p 0   254.123p 1.8)
Vdown in_down 0 pwl(0 1.8 50p 1.8 254.123p 0)

* one inverter for each output edge
Xfall in_up   0 0 vpwr vpwr out_fall sky130_fd_sc_hd__inv_1
Xrise in_down 0 0 vpwr vpwr out_rise sky130_fd_sc_hd__inv_1
Cfall out_fall 0 9.52062f
Crise out_rise 0 9.52062f

.tran 0.1p 1.5n
.meas tran output_rise trig v(in_down) val=0.9 fall=1 targ v(out_rise) val=0.9 rise=1
.meas tran output_fall trig v(in_up)   val=0.9 rise=1 targ v(out_fall) val=0.9 fall=1
.end
