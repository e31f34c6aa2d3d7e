* TIELO, extracted by Magic through signoff extract, kept as a test netlist
.subckt TIELO LO VGND VNB VPB VPWR
X0 VPWR n0 n0 VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 VGND n0 LO VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 LO n0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 n0 n0 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Cw0 LO VGND 1.0815e-16
Cw1 LO VNB 4.65e-18
Cw2 LO n0 1.536e-17
Cw3 VGND VNB 3.1447e-16
Cw4 VGND VPB 1.07e-17
Cw5 VGND VPWR 2.025e-17
Cw6 VGND n0 4.178e-17
Cw7 VNB VPB 6.1459e-16
Cw8 VNB VPWR 2.6028e-16
Cw9 VNB n0 5.1674e-16
Cw10 VPB VPWR 9.388e-17
Cw11 VPB n0 2.4977e-16
Cw12 VPWR n0 2.041e-16
.ends TIELO
