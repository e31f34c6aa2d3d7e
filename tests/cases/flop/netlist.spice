* a flop-like netlist for the inner-net reader
.subckt CELL CLK D RESET_B VGND VNB VPB VPWR Q
X0 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Q cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Cw0 cn m1 1e-17
Cw1 D VGND 2e-17
.ends CELL
